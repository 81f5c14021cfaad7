v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cff cancels the pole of the tap's 750 kohm with the input pair's gate} 400 80 0 0 0.3 0.3 {}
T {no decoupling on vcm: it would put a pole and zero into the feedback factor} 200 370 0 0 0.3 0.3 {}
T {eight equal 400 kohm units, 0.25 ua at 0.8 v} 200 550 0 0 0.3 0.3 {}
N -240 -80 0 -80 {lab=vrefp}
N 0 -80 280 -80 {lab=vrefp}
N 0 -80 0 -30 {lab=vrefp}
N 280 -80 280 70 {lab=vrefp}
N 0 30 0 70 {lab=d1}
N 0 130 0 170 {lab=d2}
N 0 230 0 250 {lab=fb}
N 0 250 0 270 {lab=fb}
N 0 250 280 250 {lab=fb}
N 280 130 280 250 {lab=fb}
N 280 250 560 250 {lab=fb}
N 0 330 0 350 {lab=vcm}
N 0 350 0 370 {lab=vcm}
N 0 350 560 350 {lab=vcm}
N 0 430 0 470 {lab=d5}
N 0 530 0 570 {lab=d6}
N 0 630 0 670 {lab=d7}
N 0 730 0 780 {lab=vss}
N -240 780 0 780 {lab=vss}
C {devices/iopin.sym} -240 -80 0 1 {name=p1 lab=vrefp}
C {devices/opin.sym} 560 250 0 0 {name=p2 lab=fb}
C {devices/opin.sym} 560 350 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -240 780 0 1 {name=p4 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=123e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=R2 w=0.5e-6 l=123e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R3 w=0.5e-6 l=123e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R4 w=0.5e-6 l=123e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R5 w=0.5e-6 l=123e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=R6 w=0.5e-6 l=123e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R7 w=0.5e-6 l=123e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 700 0 0 {name=R8 w=0.5e-6 l=123e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 280 100 0 0 {name=CFF model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} 0 50 0 0 {name=l1 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 0 150 0 0 {name=l2 sig_type=std_logic lab=d2}
C {devices/lab_wire.sym} 0 450 0 0 {name=l3 sig_type=std_logic lab=d5}
C {devices/lab_wire.sym} 0 550 0 0 {name=l4 sig_type=std_logic lab=d6}
C {devices/lab_wire.sym} 0 650 0 0 {name=l5 sig_type=std_logic lab=d7}
