v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input gate} -20 -110 0 0 0.3 0.3 {}
T {1u/2u: 51 kohm at vin 0.55 V ss_cold, the 128-unit group settles in 40 tau of a 2 us sample} -20 -80 0 0 0.2 0.2 {}
T {to vrefp} 300 -110 0 0 0.3 0.3 {}
T {6 kohm at ss_cold, the 128-unit group within 0.1 % in 45 ns} 300 -80 0 0 0.2 0.2 {}
T {to vss} 460 -110 0 0 0.3 0.3 {}
T {1.9 kohm at ss_cold} 460 -80 0 0 0.2 0.2 {}
T {one size serves all nine plates, since the smaller groups only settle faster} -20 -160 0 0 0.2 0.2 {}
T {break-before-make} -20 200 0 0 0.3 0.3 {}
T {each gate waits for the gate nodes of the other switches, so the input gate, the pmos and the nmos never conduct together} -20 230 0 0 0.2 0.2 {}
T {logic pmos at l=0.3u, a sixth of the off-leakage at ff_hot; nmos leakage rises with length here, so nmos stay at 0.15u/0.13u} -20 255 0 0 0.2 0.2 {}
T {smpb} -20 350 0 0 0.2 0.2 {}
T {tgn} 140 350 0 0 0.2 0.2 {}
T {tgoff} 300 350 0 0 0.2 0.2 {}
T {pgb} 460 350 0 0 0.2 0.2 {}
T {ngb} 620 350 0 0 0.2 0.2 {}
T {tgp = nand(smp, pg, ngb)} 780 230 0 0 0.2 0.2 {}
T {pg = nand(smpb, d, tgoff, ngb)} 1260 230 0 0 0.2 0.2 {}
T {ng = nor(smp, d, tgn, pgb)} 1900 230 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=bot}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vin}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vrefp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=smp}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=d}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sym/nfet.sym} 0 0 0 0 {name=M1 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=tgn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 160 0 0 0 {name=M2 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=tgp}
C {devices/lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 320 0 0 0 {name=M3 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l9 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 340 30 0 0 {name=l11 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 480 0 0 0 {name=M4 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l13 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 500 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 0 400 0 0 {name=M5 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 20 430 0 0 {name=l19 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 0 600 0 0 {name=M6 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l21 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 20 630 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 160 400 0 0 {name=M7 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 180 370 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 400 0 0 {name=l26 sig_type=std_logic lab=tgp}
C {devices/lab_pin.sym} 180 430 0 0 {name=l27 sig_type=std_logic lab=tgn}
C {devices/lab_pin.sym} 180 400 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 160 600 0 0 {name=M8 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 180 570 0 0 {name=l29 sig_type=std_logic lab=tgn}
C {devices/lab_pin.sym} 140 600 0 0 {name=l30 sig_type=std_logic lab=tgp}
C {devices/lab_pin.sym} 180 630 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 600 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 320 400 0 0 {name=M9 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 400 0 0 {name=l34 sig_type=std_logic lab=tgn}
C {devices/lab_pin.sym} 340 430 0 0 {name=l35 sig_type=std_logic lab=tgoff}
C {devices/lab_pin.sym} 340 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 320 600 0 0 {name=M10 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 0 {name=l37 sig_type=std_logic lab=tgoff}
C {devices/lab_pin.sym} 300 600 0 0 {name=l38 sig_type=std_logic lab=tgn}
C {devices/lab_pin.sym} 340 630 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 600 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 480 400 0 0 {name=M11 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 400 0 0 {name=l42 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 500 430 0 0 {name=l43 sig_type=std_logic lab=pgb}
C {devices/lab_pin.sym} 500 400 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 480 600 0 0 {name=M12 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l45 sig_type=std_logic lab=pgb}
C {devices/lab_pin.sym} 460 600 0 0 {name=l46 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 500 630 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 600 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 640 400 0 0 {name=M13 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 400 0 0 {name=l50 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 660 430 0 0 {name=l51 sig_type=std_logic lab=ngb}
C {devices/lab_pin.sym} 660 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 640 600 0 0 {name=M14 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 0 {name=l53 sig_type=std_logic lab=ngb}
C {devices/lab_pin.sym} 620 600 0 0 {name=l54 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 660 630 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 600 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 800 300 0 0 {name=M15 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l58 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 820 330 0 0 {name=l59 sig_type=std_logic lab=tgp}
C {devices/lab_pin.sym} 820 300 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 960 300 0 0 {name=M16 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 300 0 0 {name=l62 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 980 330 0 0 {name=l63 sig_type=std_logic lab=tgp}
C {devices/lab_pin.sym} 980 300 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1120 300 0 0 {name=M17 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 1140 270 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l66 sig_type=std_logic lab=ngb}
C {devices/lab_pin.sym} 1140 330 0 0 {name=l67 sig_type=std_logic lab=tgp}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 800 500 0 0 {name=M18 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l69 sig_type=std_logic lab=tgp}
C {devices/lab_pin.sym} 780 500 0 0 {name=l70 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 820 530 0 0 {name=l71 sig_type=std_logic lab=n3a}
C {devices/lab_pin.sym} 820 500 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 800 600 0 0 {name=M19 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l73 sig_type=std_logic lab=n3a}
C {devices/lab_pin.sym} 780 600 0 0 {name=l74 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 820 630 0 0 {name=l75 sig_type=std_logic lab=n3b}
C {devices/lab_pin.sym} 820 600 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 800 700 0 0 {name=M20 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l77 sig_type=std_logic lab=n3b}
C {devices/lab_pin.sym} 780 700 0 0 {name=l78 sig_type=std_logic lab=ngb}
C {devices/lab_pin.sym} 820 730 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 700 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1280 300 0 0 {name=M21 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l82 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l83 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1440 300 0 0 {name=M22 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l86 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1460 330 0 0 {name=l87 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1600 300 0 0 {name=M23 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l90 sig_type=std_logic lab=tgoff}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l91 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1760 300 0 0 {name=M24 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 1780 270 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l94 sig_type=std_logic lab=ngb}
C {devices/lab_pin.sym} 1780 330 0 0 {name=l95 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1280 500 0 0 {name=M25 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l97 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1260 500 0 0 {name=l98 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l99 sig_type=std_logic lab=n4a}
C {devices/lab_pin.sym} 1300 500 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1280 600 0 0 {name=M26 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l101 sig_type=std_logic lab=n4a}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l102 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l103 sig_type=std_logic lab=n4b}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1280 700 0 0 {name=M27 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 1300 670 0 0 {name=l105 sig_type=std_logic lab=n4b}
C {devices/lab_pin.sym} 1260 700 0 0 {name=l106 sig_type=std_logic lab=tgoff}
C {devices/lab_pin.sym} 1300 730 0 0 {name=l107 sig_type=std_logic lab=n4c}
C {devices/lab_pin.sym} 1300 700 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1280 800 0 0 {name=M28 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l109 sig_type=std_logic lab=n4c}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l110 sig_type=std_logic lab=ngb}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1920 300 0 0 {name=M29 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 1940 270 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 300 0 0 {name=l114 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 1940 330 0 0 {name=l115 sig_type=std_logic lab=p4a}
C {devices/lab_pin.sym} 1940 300 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1920 400 0 0 {name=M30 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 1940 370 0 0 {name=l117 sig_type=std_logic lab=p4a}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l118 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1940 430 0 0 {name=l119 sig_type=std_logic lab=p4b}
C {devices/lab_pin.sym} 1940 400 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1920 500 0 0 {name=M31 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 1940 470 0 0 {name=l121 sig_type=std_logic lab=p4b}
C {devices/lab_pin.sym} 1900 500 0 0 {name=l122 sig_type=std_logic lab=tgn}
C {devices/lab_pin.sym} 1940 530 0 0 {name=l123 sig_type=std_logic lab=p4c}
C {devices/lab_pin.sym} 1940 500 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1920 600 0 0 {name=M32 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 1940 570 0 0 {name=l125 sig_type=std_logic lab=p4c}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l126 sig_type=std_logic lab=pgb}
C {devices/lab_pin.sym} 1940 630 0 0 {name=l127 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1940 600 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 2080 500 0 0 {name=M33 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l129 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2060 500 0 0 {name=l130 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 2100 530 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 500 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2240 500 0 0 {name=M34 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 2260 470 0 0 {name=l133 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l134 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 2260 530 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 500 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2400 500 0 0 {name=M35 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l137 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l138 sig_type=std_logic lab=tgn}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2560 500 0 0 {name=M36 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 2580 470 0 0 {name=l141 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2540 500 0 0 {name=l142 sig_type=std_logic lab=pgb}
C {devices/lab_pin.sym} 2580 530 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l144 sig_type=std_logic lab=vss}
