v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dummy drive} 1210 -1060 0 0 0.3 0.3 {}
T {0.3u/0.13u: vcm sits behind 400 kohm} 480 -220 0 0 0.3 0.3 {}
T {and tracks for 80 us, so speed is no} 480 -190 0 0 0.3 0.3 {}
T {concern} 480 -160 0 0 0.3 0.3 {}
T {two in series: a single off switch} 480 -110 0 0 0.3 0.3 {}
T {conducted once top fell below vss at} 480 -80 0 0 0.3 0.3 {}
T {the msb trial (375 na at -0.28 v,} 480 -50 0 0 0.3 0.3 {}
T {ff_hot), and the stack holds it off} 480 -20 0 0 0.3 0.3 {}
T {one gate wire, so top and hold open} 680 -900 0 0 0.3 0.3 {}
T {on the same falling edge of cm} 680 -870 0 0 0.3 0.3 {}
T {half-size dummies take back the} 20 -880 0 0 0.3 0.3 {}
T {channel charge, 2.5 uv left} 20 -850 0 0 0.3 0.3 {}
T {differential at tt} 20 -820 0 0 0.3 0.3 {}
N 0 -600 320 -600 {lab=top}
N 320 -600 420 -600 {lab=top}
N 420 -600 500 -600 {lab=top}
N 500 -600 500 -530 {lab=top}
N 500 -470 500 -410 {lab=mid_top}
N 500 -350 500 -280 {lab=vcm}
N 500 -280 800 -280 {lab=vcm}
N 800 -350 800 -280 {lab=vcm}
N 0 -280 500 -280 {lab=vcm}
N 800 -600 860 -600 {lab=hold}
N 860 -600 960 -600 {lab=hold}
N 960 -600 1320 -600 {lab=hold}
N 800 -600 800 -530 {lab=hold}
N 800 -470 800 -410 {lab=mid_hold}
N 470 -500 500 -500 {lab=vss}
N 470 -380 500 -380 {lab=vss}
N 800 -500 830 -500 {lab=vss}
N 800 -380 830 -380 {lab=vss}
N 540 -500 560 -500 {lab=cm}
N 560 -500 560 -440 {lab=cm}
N 560 -440 560 -380 {lab=cm}
N 540 -380 560 -380 {lab=cm}
N 740 -500 760 -500 {lab=cm}
N 740 -500 740 -440 {lab=cm}
N 740 -440 740 -380 {lab=cm}
N 740 -380 760 -380 {lab=cm}
N 560 -440 650 -440 {lab=cm}
N 650 -440 740 -440 {lab=cm}
N 0 -930 650 -930 {lab=cm}
N 650 -930 650 -440 {lab=cm}
N 320 -670 320 -600 {lab=top}
N 320 -760 320 -730 {lab=top}
N 320 -760 420 -760 {lab=top}
N 420 -760 420 -600 {lab=top}
N 320 -700 350 -700 {lab=vss}
N 260 -700 280 -700 {lab=cmb}
N 960 -670 960 -600 {lab=hold}
N 960 -760 960 -730 {lab=hold}
N 860 -760 960 -760 {lab=hold}
N 860 -760 860 -600 {lab=hold}
N 930 -700 960 -700 {lab=vss}
N 1000 -700 1020 -700 {lab=cmb}
N 0 -1100 1120 -1100 {lab=vdd}
N 1120 -1100 1120 -1060 {lab=vdd}
N 1120 -1060 1120 -1030 {lab=vdd}
N 1120 -1000 1150 -1000 {lab=vdd}
N 1150 -1060 1150 -1000 {lab=vdd}
N 1120 -1060 1150 -1060 {lab=vdd}
N 1120 -970 1120 -930 {lab=cmb}
N 1120 -930 1120 -890 {lab=cmb}
N 1120 -830 1120 -800 {lab=vss}
N 1120 -800 1120 -760 {lab=vss}
N 1120 -760 1320 -760 {lab=vss}
N 1120 -860 1150 -860 {lab=vss}
N 1150 -860 1150 -800 {lab=vss}
N 1120 -800 1150 -800 {lab=vss}
N 1060 -1000 1080 -1000 {lab=cm}
N 1060 -1000 1060 -930 {lab=cm}
N 1060 -930 1060 -860 {lab=cm}
N 1060 -860 1080 -860 {lab=cm}
N 650 -930 1060 -930 {lab=cm}
N 1120 -930 1180 -930 {lab=cmb}
C {devices/iopin.sym} 0 -600 0 1 {name=p1 lab=top}
C {devices/iopin.sym} 1320 -600 0 0 {name=p2 lab=hold}
C {devices/iopin.sym} 0 -280 0 1 {name=p3 lab=vcm}
C {devices/ipin.sym} 0 -930 0 0 {name=p4 lab=cm}
C {devices/iopin.sym} 0 -1100 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 1320 -760 0 0 {name=p6 lab=vss}
C {sym/nfet.sym} 520 -500 0 1 {name=M1 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/nfet.sym} 520 -380 0 1 {name=M1B w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/nfet.sym} 780 -500 0 0 {name=M3 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/nfet.sym} 780 -380 0 0 {name=M3B w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_wire.sym} 500 -440 0 0 {name=l1 sig_type=std_logic lab=mid_top}
C {devices/lab_wire.sym} 800 -440 0 1 {name=l2 sig_type=std_logic lab=mid_hold}
C {devices/lab_pin.sym} 470 -500 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -380 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 -500 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 -380 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 300 -700 2 1 {name=M2 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 350 -700 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -700 0 0 {name=l8 sig_type=std_logic lab=cmb}
C {sym/nfet.sym} 980 -700 2 0 {name=M4 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 930 -700 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l10 sig_type=std_logic lab=cmb}
C {sym/pfet.sym} 1100 -1000 0 0 {name=M5 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/nfet.sym} 1100 -860 0 0 {name=M6 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 1180 -930 0 1 {name=l11 sig_type=std_logic lab=cmb}
