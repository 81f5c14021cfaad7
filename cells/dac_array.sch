v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {128 units, msb} 10 90 0 0 0.25 0.25 {}
T {64 units} 270 90 0 0 0.25 0.25 {}
T {32 units} 530 90 0 0 0.25 0.25 {}
T {16 units} 790 90 0 0 0.25 0.25 {}
T {8 units} 1050 90 0 0 0.25 0.25 {}
T {4 units} 1310 90 0 0 0.25 0.25 {}
T {2 units} 1570 90 0 0 0.25 0.25 {}
T {1 unit, lsb} 1830 90 0 0 0.25 0.25 {}
T {dummy unit} 2090 90 0 0 0.25 0.25 {}
T {ring of 68 dummy units,} 2550 -40 0 0 0.25 0.25 {}
T {18 + 18 + 16 + 16 around} 2550 -15 0 0 0.25 0.25 {}
T {the 16 x 16 units, both} 2550 10 0 0 0.25 0.25 {}
T {plates on vss} 2550 35 0 0 0.25 0.25 {}
T {unit 2.2 x 2.2 um, 7.6 ff, sigma 0.45 %: mid-scale dnl sigma about 0.07 lsb} 0 -300 0 0 0.3 0.3 {}
T {one instance line per unit (no m=), so each unit gets its mismatch draw} 0 -270 0 0 0.3 0.3 {}
N 0 -140 0 -30 {lab=top}
N 0 30 0 220 {lab=b7}
N 260 -140 260 -30 {lab=top}
N 260 30 260 220 {lab=b6}
N 520 -140 520 -30 {lab=top}
N 520 30 520 220 {lab=b5}
N 780 -140 780 -30 {lab=top}
N 780 30 780 220 {lab=b4}
N 1040 -140 1040 -30 {lab=top}
N 1040 30 1040 220 {lab=b3}
N 1300 -140 1300 -30 {lab=top}
N 1300 30 1300 220 {lab=b2}
N 1560 -140 1560 -30 {lab=top}
N 1560 30 1560 220 {lab=b1}
N 1820 -140 1820 -30 {lab=top}
N 1820 30 1820 220 {lab=b0}
N 2080 -140 2080 -30 {lab=top}
N 2080 30 2080 220 {lab=bd}
N -200 -140 0 -140 {lab=top}
N 0 -140 260 -140 {lab=top}
N 260 -140 520 -140 {lab=top}
N 520 -140 780 -140 {lab=top}
N 780 -140 1040 -140 {lab=top}
N 1040 -140 1300 -140 {lab=top}
N 1300 -140 1560 -140 {lab=top}
N 1560 -140 1820 -140 {lab=top}
N 1820 -140 2080 -140 {lab=top}
N 2380 -70 2380 -30 {lab=vss}
N 2380 -70 2520 -70 {lab=vss}
N 2520 -70 2520 100 {lab=vss}
N 2380 100 2520 100 {lab=vss}
N 2380 30 2380 100 {lab=vss}
N 2380 100 2380 220 {lab=vss}
C {devices/iopin.sym} -200 -140 0 1 {name=p1 lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cb7[127:0] model=cap_cmim w=2.2e-6 l=2.2e-6 spiceprefix=X}
C {devices/iopin.sym} 0 220 1 0 {name=p2 lab=b7}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=Cb6[63:0] model=cap_cmim w=2.2e-6 l=2.2e-6 spiceprefix=X}
C {devices/iopin.sym} 260 220 1 0 {name=p3 lab=b6}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=Cb5[31:0] model=cap_cmim w=2.2e-6 l=2.2e-6 spiceprefix=X}
C {devices/iopin.sym} 520 220 1 0 {name=p4 lab=b5}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=Cb4[15:0] model=cap_cmim w=2.2e-6 l=2.2e-6 spiceprefix=X}
C {devices/iopin.sym} 780 220 1 0 {name=p5 lab=b4}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=Cb3[7:0] model=cap_cmim w=2.2e-6 l=2.2e-6 spiceprefix=X}
C {devices/iopin.sym} 1040 220 1 0 {name=p6 lab=b3}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=Cb2[3:0] model=cap_cmim w=2.2e-6 l=2.2e-6 spiceprefix=X}
C {devices/iopin.sym} 1300 220 1 0 {name=p7 lab=b2}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=Cb1[1:0] model=cap_cmim w=2.2e-6 l=2.2e-6 spiceprefix=X}
C {devices/iopin.sym} 1560 220 1 0 {name=p8 lab=b1}
C {sg13g2_pr/cap_cmim.sym} 1820 0 0 0 {name=Cb0 model=cap_cmim w=2.2e-6 l=2.2e-6 spiceprefix=X}
C {devices/iopin.sym} 1820 220 1 0 {name=p9 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=Cbd model=cap_cmim w=2.2e-6 l=2.2e-6 spiceprefix=X}
C {devices/iopin.sym} 2080 220 1 0 {name=p10 lab=bd}
C {sg13g2_pr/cap_cmim.sym} 2380 0 0 0 {name=Cring[67:0] model=cap_cmim w=2.2e-6 l=2.2e-6 spiceprefix=X}
C {devices/iopin.sym} 2380 220 1 0 {name=p11 lab=vss}
