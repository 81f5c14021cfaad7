v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {16 x 130.4 fF and a 30 fF run match the extracted top node: 256 units, 136 fF of array wiring and a 30 fF run} -20 -140 0 0 0.2 0.2 {}
T {the comparator input and the cm_switch junction load both nodes alike, so they drop out} -20 -115 0 0 0.2 0.2 {}
T {within 1 % at every cap corner: the wiring does not follow the mim corner, so hold is sized at tt} -20 -90 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=hold}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=9.27e-6 l=9.27e-6 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C2 model=cap_cmim w=9.27e-6 l=9.27e-6 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 120 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C3 model=cap_cmim w=9.27e-6 l=9.27e-6 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C4 model=cap_cmim w=9.27e-6 l=9.27e-6 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l7 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 360 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C5 model=cap_cmim w=9.27e-6 l=9.27e-6 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l9 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 480 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C6 model=cap_cmim w=9.27e-6 l=9.27e-6 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l11 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 600 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C7 model=cap_cmim w=9.27e-6 l=9.27e-6 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l13 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 720 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C8 model=cap_cmim w=9.27e-6 l=9.27e-6 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l15 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 840 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C9 model=cap_cmim w=9.27e-6 l=9.27e-6 spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 0 {name=l17 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 0 190 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 160 0 0 {name=C10 model=cap_cmim w=9.27e-6 l=9.27e-6 spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 0 {name=l19 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 120 190 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 160 0 0 {name=C11 model=cap_cmim w=9.27e-6 l=9.27e-6 spiceprefix=X}
C {devices/lab_pin.sym} 240 130 0 0 {name=l21 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 240 190 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 160 0 0 {name=C12 model=cap_cmim w=9.27e-6 l=9.27e-6 spiceprefix=X}
C {devices/lab_pin.sym} 360 130 0 0 {name=l23 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 360 190 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 160 0 0 {name=C13 model=cap_cmim w=9.27e-6 l=9.27e-6 spiceprefix=X}
C {devices/lab_pin.sym} 480 130 0 0 {name=l25 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 480 190 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 160 0 0 {name=C14 model=cap_cmim w=9.27e-6 l=9.27e-6 spiceprefix=X}
C {devices/lab_pin.sym} 600 130 0 0 {name=l27 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 600 190 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 160 0 0 {name=C15 model=cap_cmim w=9.27e-6 l=9.27e-6 spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 0 {name=l29 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 720 190 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 160 0 0 {name=C16 model=cap_cmim w=9.27e-6 l=9.27e-6 spiceprefix=X}
C {devices/lab_pin.sym} 840 130 0 0 {name=l31 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 840 190 0 0 {name=l32 sig_type=std_logic lab=vss}
