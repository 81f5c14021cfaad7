v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {top and hold switches share one gate wire, so both open on the same falling edge of cm} -20 -130 0 0 0.2 0.2 {}
T {0.3u/0.13u: vcm sits behind 400 kohm and tracks for 80 us, so speed is no concern} -20 -105 0 0 0.2 0.2 {}
T {half-size dummies take back the channel charge, 2.5 uV left differential at tt} -20 -80 0 0 0.2 0.2 {}
T {each switch is two in series: a single off switch conducted once top fell below vss at the msb trial (375 nA at -0.28 V, ff_hot), and the stack holds it off} -20 -155 0 0 0.2 0.2 {}
T {dummy drive} 620 -110 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=hold}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=cm}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sym/nfet.sym} 0 0 0 0 {name=M1 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=mid_top}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 160 0 0 0 {name=M2 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=cmb}
C {devices/lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 320 0 0 0 {name=M3 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l9 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 340 30 0 0 {name=l11 sig_type=std_logic lab=mid_hold}
C {devices/lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 0 0 0 {name=M4 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l13 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=cmb}
C {devices/lab_pin.sym} 500 30 0 0 {name=l15 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 500 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 640 -20 0 0 {name=M5 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 660 -50 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l18 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 660 10 0 0 {name=l19 sig_type=std_logic lab=cmb}
C {devices/lab_pin.sym} 660 -20 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 640 80 0 0 {name=M6 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 660 50 0 0 {name=l21 sig_type=std_logic lab=cmb}
C {devices/lab_pin.sym} 620 80 0 0 {name=l22 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 660 110 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 80 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 120 0 0 {name=M1B w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l25 sig_type=std_logic lab=mid_top}
C {devices/lab_pin.sym} -20 120 0 0 {name=l26 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 20 150 0 0 {name=l27 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 120 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 320 120 0 0 {name=M3B w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 340 90 0 0 {name=l29 sig_type=std_logic lab=mid_hold}
C {devices/lab_pin.sym} 300 120 0 0 {name=l30 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 340 150 0 0 {name=l31 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 340 120 0 0 {name=l32 sig_type=std_logic lab=vss}
