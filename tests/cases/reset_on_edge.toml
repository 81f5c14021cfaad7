about = "the whole circuit with the real logic: rst_n falls on the rising edge that ends valid, and pd_a, ready and data must follow"
bench = "tests/cases/reset_on_edge.sp"

[expect]
code_before = [36, 0]
pd_a_after = [1.2, 0.1]
ready_after = [0, 0.1]
code_after = [0, 0]
