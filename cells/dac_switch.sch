v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {smp inverter} 40 -900 0 0 0.3 0.3 {}
T {tgp = nand(smp, pg, ngb)} 380 -900 0 0 0.3 0.3 {}
T {pg = nand(smpb, d, tgoff, ngb)} 1280 -900 0 0 0.3 0.3 {}
T {ng = nor(smp, d, tgn, pgb)} 2180 -900 0 0 0.3 0.3 {}
T {break-before-make} 0 -1260 0 0 0.3 0.3 {}
T {each gate waits for the gate nodes of the other} 0 -1230 0 0 0.3 0.3 {}
T {switches, so the input gate, the pmos and the} 0 -1200 0 0 0.3 0.3 {}
T {nmos never conduct together} 0 -1170 0 0 0.3 0.3 {}
T {logic pmos at l=0.3u for a sixth of the} 1280 -1260 0 0 0.3 0.3 {}
T {off-leakage at ff_hot. nmos leakage rises} 1280 -1230 0 0 0.3 0.3 {}
T {with length here, so the logic nmos stay} 1280 -1200 0 0 0.3 0.3 {}
T {at 0.15u/0.13u} 1280 -1170 0 0 0.3 0.3 {}
T {input gate} 3000 -1180 0 0 0.3 0.3 {}
T {m1, m2 1u/2u: 51 kohm at vin 0.55 v} 3000 -930 0 0 0.3 0.3 {}
T {and ss_cold, so the 128-unit group} 3000 -900 0 0 0.3 0.3 {}
T {settles in 40 tau of a 2 us sample} 3000 -870 0 0 0.3 0.3 {}
T {one size serves all nine plates,} 3000 -820 0 0 0.3 0.3 {}
T {since the smaller groups only} 3000 -790 0 0 0.3 0.3 {}
T {settle faster} 3000 -760 0 0 0.3 0.3 {}
T {to vrefp} 3470 -1300 0 0 0.3 0.3 {}
T {m3 1u: 6 kohm at ss_cold, the} 3470 -1270 0 0 0.3 0.3 {}
T {128-unit group within 0.1 %} 3470 -1240 0 0 0.3 0.3 {}
T {in 45 ns} 3470 -1210 0 0 0.3 0.3 {}
T {to vss} 3700 -1080 0 0 0.3 0.3 {}
T {m4 0.5u: 1.9 kohm} 3700 -1050 0 0 0.3 0.3 {}
T {at ss_cold} 3700 -1020 0 0 0.3 0.3 {}
N -200 -800 120 -800 {lab=vdd}
N 120 -800 420 -800 {lab=vdd}
N 420 -800 580 -800 {lab=vdd}
N 580 -800 740 -800 {lab=vdd}
N 740 -800 920 -800 {lab=vdd}
N 920 -800 1080 -800 {lab=vdd}
N 1080 -800 1320 -800 {lab=vdd}
N 1320 -800 1480 -800 {lab=vdd}
N 1480 -800 1640 -800 {lab=vdd}
N 1640 -800 1800 -800 {lab=vdd}
N 1800 -800 1980 -800 {lab=vdd}
N 1980 -800 2220 -800 {lab=vdd}
N 2220 -800 2290 -800 {lab=vdd}
N 2290 -800 2920 -800 {lab=vdd}
N -200 0 120 0 {lab=vss}
N 120 0 420 0 {lab=vss}
N 420 0 490 0 {lab=vss}
N 490 0 920 0 {lab=vss}
N 920 0 1080 0 {lab=vss}
N 1080 0 1320 0 {lab=vss}
N 1320 0 1390 0 {lab=vss}
N 1390 0 1980 0 {lab=vss}
N 1980 0 2220 0 {lab=vss}
N 2220 0 2400 0 {lab=vss}
N 2400 0 2580 0 {lab=vss}
N 2580 0 2760 0 {lab=vss}
N 2760 0 2920 0 {lab=vss}
N 2920 0 3580 0 {lab=vss}
N 3020 -1120 3020 -1070 {lab=bot}
N 3020 -1120 3220 -1120 {lab=bot}
N 3220 -1120 3380 -1120 {lab=bot}
N 3380 -1120 3580 -1120 {lab=bot}
N 3580 -1120 3860 -1120 {lab=bot}
N 3220 -1120 3220 -1070 {lab=bot}
N 3380 -1190 3380 -1120 {lab=bot}
N 3580 -1120 3580 -1070 {lab=bot}
N -200 -960 3020 -960 {lab=vin}
N 3020 -960 3220 -960 {lab=vin}
N 3220 -1010 3220 -960 {lab=vin}
N 3020 -1010 3020 -960 {lab=vin}
N -200 -1320 3380 -1320 {lab=vrefp}
N 3380 -1320 3380 -1250 {lab=vrefp}
N 3580 -1010 3580 -980 {lab=vss}
N 3580 -980 3580 0 {lab=vss}
N 3580 -1040 3650 -1040 {lab=vss}
N 3650 -1040 3650 -980 {lab=vss}
N 3580 -980 3650 -980 {lab=vss}
N 3020 -1040 3050 -1040 {lab=vss}
N 3190 -1040 3220 -1040 {lab=vdd}
N 3380 -1220 3410 -1220 {lab=vdd}
N 2960 -1040 2980 -1040 {lab=tgn}
N 3260 -1040 3280 -1040 {lab=tgp}
N 3320 -1220 3340 -1220 {lab=pg}
N 3520 -1040 3540 -1040 {lab=ng}
N 120 -800 120 -620 {lab=vdd}
N 120 -620 120 -590 {lab=vdd}
N 120 -560 150 -560 {lab=vdd}
N 150 -620 150 -560 {lab=vdd}
N 120 -620 150 -620 {lab=vdd}
N 120 -530 120 -400 {lab=smpb}
N 120 -400 120 -270 {lab=smpb}
N 120 -210 120 -180 {lab=vss}
N 120 -180 120 0 {lab=vss}
N 120 -240 190 -240 {lab=vss}
N 190 -240 190 -180 {lab=vss}
N 120 -180 190 -180 {lab=vss}
N 60 -560 80 -560 {lab=smp}
N 60 -560 60 -400 {lab=smp}
N 60 -400 60 -240 {lab=smp}
N 60 -240 80 -240 {lab=smp}
N -200 -400 60 -400 {lab=smp}
N 120 -400 200 -400 {lab=smpb}
N 420 -800 420 -700 {lab=vdd}
N 420 -700 420 -670 {lab=vdd}
N 420 -640 450 -640 {lab=vdd}
N 450 -700 450 -640 {lab=vdd}
N 420 -700 450 -700 {lab=vdd}
N 420 -610 420 -540 {lab=tgp}
N 360 -640 380 -640 {lab=smp}
N 580 -800 580 -700 {lab=vdd}
N 580 -700 580 -670 {lab=vdd}
N 580 -640 610 -640 {lab=vdd}
N 610 -700 610 -640 {lab=vdd}
N 580 -700 610 -700 {lab=vdd}
N 580 -610 580 -540 {lab=tgp}
N 520 -640 540 -640 {lab=pg}
N 740 -800 740 -700 {lab=vdd}
N 740 -700 740 -670 {lab=vdd}
N 740 -640 770 -640 {lab=vdd}
N 770 -700 770 -640 {lab=vdd}
N 740 -700 770 -700 {lab=vdd}
N 740 -610 740 -540 {lab=tgp}
N 680 -640 700 -640 {lab=ngb}
N 420 -540 580 -540 {lab=tgp}
N 580 -540 740 -540 {lab=tgp}
N 420 -540 420 -490 {lab=tgp}
N 420 -430 420 -390 {lab=n3a}
N 420 -330 420 -290 {lab=n3b}
N 360 -460 380 -460 {lab=smp}
N 420 -460 490 -460 {lab=vss}
N 360 -360 380 -360 {lab=pg}
N 420 -360 490 -360 {lab=vss}
N 360 -260 380 -260 {lab=ngb}
N 420 -260 490 -260 {lab=vss}
N 420 -230 420 0 {lab=vss}
N 490 -460 490 -360 {lab=vss}
N 490 -360 490 -260 {lab=vss}
N 490 -260 490 0 {lab=vss}
N 920 -800 920 -660 {lab=vdd}
N 920 -660 920 -630 {lab=vdd}
N 920 -600 950 -600 {lab=vdd}
N 950 -660 950 -600 {lab=vdd}
N 920 -660 950 -660 {lab=vdd}
N 920 -570 920 -540 {lab=tgn}
N 920 -540 920 -510 {lab=tgn}
N 920 -450 920 -420 {lab=vss}
N 920 -420 920 0 {lab=vss}
N 920 -480 990 -480 {lab=vss}
N 990 -480 990 -420 {lab=vss}
N 920 -420 990 -420 {lab=vss}
N 860 -600 880 -600 {lab=tgp}
N 860 -600 860 -540 {lab=tgp}
N 860 -540 860 -480 {lab=tgp}
N 860 -480 880 -480 {lab=tgp}
N 740 -540 860 -540 {lab=tgp}
N 1080 -800 1080 -660 {lab=vdd}
N 1080 -660 1080 -630 {lab=vdd}
N 1080 -600 1110 -600 {lab=vdd}
N 1110 -660 1110 -600 {lab=vdd}
N 1080 -660 1110 -660 {lab=vdd}
N 1080 -570 1080 -540 {lab=tgoff}
N 1080 -540 1080 -510 {lab=tgoff}
N 1080 -450 1080 -420 {lab=vss}
N 1080 -420 1080 0 {lab=vss}
N 1080 -480 1150 -480 {lab=vss}
N 1150 -480 1150 -420 {lab=vss}
N 1080 -420 1150 -420 {lab=vss}
N 1020 -600 1040 -600 {lab=tgn}
N 1020 -600 1020 -540 {lab=tgn}
N 1020 -540 1020 -480 {lab=tgn}
N 1020 -480 1040 -480 {lab=tgn}
N 920 -540 1020 -540 {lab=tgn}
N 1080 -540 1140 -540 {lab=tgoff}
N 1320 -800 1320 -700 {lab=vdd}
N 1320 -700 1320 -670 {lab=vdd}
N 1320 -640 1350 -640 {lab=vdd}
N 1350 -700 1350 -640 {lab=vdd}
N 1320 -700 1350 -700 {lab=vdd}
N 1320 -610 1320 -540 {lab=pg}
N 1260 -640 1280 -640 {lab=smpb}
N 1480 -800 1480 -700 {lab=vdd}
N 1480 -700 1480 -670 {lab=vdd}
N 1480 -640 1510 -640 {lab=vdd}
N 1510 -700 1510 -640 {lab=vdd}
N 1480 -700 1510 -700 {lab=vdd}
N 1480 -610 1480 -540 {lab=pg}
N 1420 -640 1440 -640 {lab=d}
N 1640 -800 1640 -700 {lab=vdd}
N 1640 -700 1640 -670 {lab=vdd}
N 1640 -640 1670 -640 {lab=vdd}
N 1670 -700 1670 -640 {lab=vdd}
N 1640 -700 1670 -700 {lab=vdd}
N 1640 -610 1640 -540 {lab=pg}
N 1580 -640 1600 -640 {lab=tgoff}
N 1800 -800 1800 -700 {lab=vdd}
N 1800 -700 1800 -670 {lab=vdd}
N 1800 -640 1830 -640 {lab=vdd}
N 1830 -700 1830 -640 {lab=vdd}
N 1800 -700 1830 -700 {lab=vdd}
N 1800 -610 1800 -540 {lab=pg}
N 1740 -640 1760 -640 {lab=ngb}
N 1320 -540 1480 -540 {lab=pg}
N 1480 -540 1640 -540 {lab=pg}
N 1640 -540 1800 -540 {lab=pg}
N 1320 -540 1320 -490 {lab=pg}
N 1320 -430 1320 -390 {lab=n4a}
N 1320 -330 1320 -290 {lab=n4b}
N 1320 -230 1320 -190 {lab=n4c}
N 1260 -460 1280 -460 {lab=smpb}
N 1320 -460 1390 -460 {lab=vss}
N 1260 -360 1280 -360 {lab=d}
N 1320 -360 1390 -360 {lab=vss}
N 1260 -260 1280 -260 {lab=tgoff}
N 1320 -260 1390 -260 {lab=vss}
N 1260 -160 1280 -160 {lab=ngb}
N 1320 -160 1390 -160 {lab=vss}
N 1320 -130 1320 0 {lab=vss}
N 1390 -460 1390 -360 {lab=vss}
N 1390 -360 1390 -260 {lab=vss}
N 1390 -260 1390 -160 {lab=vss}
N 1390 -160 1390 0 {lab=vss}
N 1980 -800 1980 -660 {lab=vdd}
N 1980 -660 1980 -630 {lab=vdd}
N 1980 -600 2010 -600 {lab=vdd}
N 2010 -660 2010 -600 {lab=vdd}
N 1980 -660 2010 -660 {lab=vdd}
N 1980 -570 1980 -540 {lab=pgb}
N 1980 -540 1980 -510 {lab=pgb}
N 1980 -450 1980 -420 {lab=vss}
N 1980 -420 1980 0 {lab=vss}
N 1980 -480 2050 -480 {lab=vss}
N 2050 -480 2050 -420 {lab=vss}
N 1980 -420 2050 -420 {lab=vss}
N 1920 -600 1940 -600 {lab=pg}
N 1920 -600 1920 -540 {lab=pg}
N 1920 -540 1920 -480 {lab=pg}
N 1920 -480 1940 -480 {lab=pg}
N 1800 -540 1920 -540 {lab=pg}
N 1980 -540 2040 -540 {lab=pgb}
N 2220 -800 2220 -750 {lab=vdd}
N 2220 -690 2220 -650 {lab=p4a}
N 2220 -590 2220 -550 {lab=p4b}
N 2220 -490 2220 -450 {lab=p4c}
N 2160 -720 2180 -720 {lab=smp}
N 2220 -720 2290 -720 {lab=vdd}
N 2160 -620 2180 -620 {lab=d}
N 2220 -620 2290 -620 {lab=vdd}
N 2160 -520 2180 -520 {lab=tgn}
N 2220 -520 2290 -520 {lab=vdd}
N 2160 -420 2180 -420 {lab=pgb}
N 2220 -420 2290 -420 {lab=vdd}
N 2220 -390 2220 -340 {lab=ng}
N 2290 -800 2290 -720 {lab=vdd}
N 2290 -720 2290 -620 {lab=vdd}
N 2290 -620 2290 -520 {lab=vdd}
N 2290 -520 2290 -420 {lab=vdd}
N 2220 -210 2220 -180 {lab=vss}
N 2220 -180 2220 0 {lab=vss}
N 2220 -240 2290 -240 {lab=vss}
N 2290 -240 2290 -180 {lab=vss}
N 2220 -180 2290 -180 {lab=vss}
N 2220 -340 2220 -270 {lab=ng}
N 2160 -240 2180 -240 {lab=smp}
N 2400 -210 2400 -180 {lab=vss}
N 2400 -180 2400 0 {lab=vss}
N 2400 -240 2470 -240 {lab=vss}
N 2470 -240 2470 -180 {lab=vss}
N 2400 -180 2470 -180 {lab=vss}
N 2400 -340 2400 -270 {lab=ng}
N 2340 -240 2360 -240 {lab=d}
N 2580 -210 2580 -180 {lab=vss}
N 2580 -180 2580 0 {lab=vss}
N 2580 -240 2650 -240 {lab=vss}
N 2650 -240 2650 -180 {lab=vss}
N 2580 -180 2650 -180 {lab=vss}
N 2580 -340 2580 -270 {lab=ng}
N 2520 -240 2540 -240 {lab=tgn}
N 2760 -210 2760 -180 {lab=vss}
N 2760 -180 2760 0 {lab=vss}
N 2760 -240 2830 -240 {lab=vss}
N 2830 -240 2830 -180 {lab=vss}
N 2760 -180 2830 -180 {lab=vss}
N 2760 -340 2760 -270 {lab=ng}
N 2700 -240 2720 -240 {lab=pgb}
N 2220 -340 2400 -340 {lab=ng}
N 2400 -340 2580 -340 {lab=ng}
N 2580 -340 2760 -340 {lab=ng}
N 2920 -800 2920 -460 {lab=vdd}
N 2920 -460 2920 -430 {lab=vdd}
N 2920 -400 2950 -400 {lab=vdd}
N 2950 -460 2950 -400 {lab=vdd}
N 2920 -460 2950 -460 {lab=vdd}
N 2920 -370 2920 -340 {lab=ngb}
N 2920 -340 2920 -310 {lab=ngb}
N 2920 -250 2920 -220 {lab=vss}
N 2920 -220 2920 0 {lab=vss}
N 2920 -280 2990 -280 {lab=vss}
N 2990 -280 2990 -220 {lab=vss}
N 2920 -220 2990 -220 {lab=vss}
N 2860 -400 2880 -400 {lab=ng}
N 2860 -400 2860 -340 {lab=ng}
N 2860 -340 2860 -280 {lab=ng}
N 2860 -280 2880 -280 {lab=ng}
N 2760 -340 2860 -340 {lab=ng}
N 2920 -340 2980 -340 {lab=ngb}
C {devices/iopin.sym} 3860 -1120 0 0 {name=p1 lab=bot}
C {devices/iopin.sym} -200 -960 0 1 {name=p2 lab=vin}
C {devices/iopin.sym} -200 -1320 0 1 {name=p3 lab=vrefp}
C {devices/ipin.sym} -200 -400 0 0 {name=p4 lab=smp}
C {devices/ipin.sym} -200 -160 0 0 {name=p5 lab=d}
C {devices/iopin.sym} -200 -800 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 0 0 1 {name=p7 lab=vss}
C {sym/nfet.sym} 3000 -1040 0 0 {name=M1 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {sym/pfet.sym} 3240 -1040 0 1 {name=M2 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {sym/pfet.sym} 3360 -1220 2 1 {name=M3 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {sym/nfet.sym} 3560 -1040 0 0 {name=M4 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {devices/lab_pin.sym} 3050 -1040 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3190 -1040 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3410 -1220 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 -1040 0 0 {name=l4 sig_type=std_logic lab=tgn}
C {devices/lab_pin.sym} 3280 -1040 0 1 {name=l5 sig_type=std_logic lab=tgp}
C {devices/lab_pin.sym} 3320 -1220 0 0 {name=l6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3520 -1040 0 0 {name=l7 sig_type=std_logic lab=ng}
C {sym/pfet.sym} 100 -560 0 0 {name=M5 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/nfet.sym} 100 -240 0 0 {name=M6 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 200 -400 0 1 {name=l8 sig_type=std_logic lab=smpb}
C {sym/pfet.sym} 400 -640 0 0 {name=M15 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 360 -640 0 0 {name=l9 sig_type=std_logic lab=smp}
C {sym/pfet.sym} 560 -640 0 0 {name=M16 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 520 -640 0 0 {name=l10 sig_type=std_logic lab=pg}
C {sym/pfet.sym} 720 -640 0 0 {name=M17 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 680 -640 0 0 {name=l11 sig_type=std_logic lab=ngb}
C {sym/nfet.sym} 400 -460 0 0 {name=M18 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {sym/nfet.sym} 400 -360 0 0 {name=M19 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {sym/nfet.sym} 400 -260 0 0 {name=M20 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_wire.sym} 420 -410 0 0 {name=l12 sig_type=std_logic lab=n3a}
C {devices/lab_wire.sym} 420 -310 0 0 {name=l13 sig_type=std_logic lab=n3b}
C {devices/lab_pin.sym} 360 -460 0 0 {name=l14 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 360 -360 0 0 {name=l15 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 360 -260 0 0 {name=l16 sig_type=std_logic lab=ngb}
C {sym/pfet.sym} 900 -600 0 0 {name=M7 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/nfet.sym} 900 -480 0 0 {name=M8 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_wire.sym} 820 -540 0 0 {name=l17 sig_type=std_logic lab=tgp}
C {sym/pfet.sym} 1060 -600 0 0 {name=M9 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/nfet.sym} 1060 -480 0 0 {name=M10 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_wire.sym} 980 -540 0 0 {name=l18 sig_type=std_logic lab=tgn}
C {devices/lab_pin.sym} 1140 -540 0 1 {name=l19 sig_type=std_logic lab=tgoff}
C {sym/pfet.sym} 1300 -640 0 0 {name=M21 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 1260 -640 0 0 {name=l20 sig_type=std_logic lab=smpb}
C {sym/pfet.sym} 1460 -640 0 0 {name=M22 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 1420 -640 0 0 {name=l21 sig_type=std_logic lab=d}
C {sym/pfet.sym} 1620 -640 0 0 {name=M23 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 1580 -640 0 0 {name=l22 sig_type=std_logic lab=tgoff}
C {sym/pfet.sym} 1780 -640 0 0 {name=M24 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 1740 -640 0 0 {name=l23 sig_type=std_logic lab=ngb}
C {sym/nfet.sym} 1300 -460 0 0 {name=M25 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {sym/nfet.sym} 1300 -360 0 0 {name=M26 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {sym/nfet.sym} 1300 -260 0 0 {name=M27 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {sym/nfet.sym} 1300 -160 0 0 {name=M28 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_wire.sym} 1320 -410 0 0 {name=l24 sig_type=std_logic lab=n4a}
C {devices/lab_wire.sym} 1320 -310 0 0 {name=l25 sig_type=std_logic lab=n4b}
C {devices/lab_wire.sym} 1320 -210 0 0 {name=l26 sig_type=std_logic lab=n4c}
C {devices/lab_pin.sym} 1260 -460 0 0 {name=l27 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 1260 -360 0 0 {name=l28 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1260 -260 0 0 {name=l29 sig_type=std_logic lab=tgoff}
C {devices/lab_pin.sym} 1260 -160 0 0 {name=l30 sig_type=std_logic lab=ngb}
C {sym/pfet.sym} 1960 -600 0 0 {name=M11 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/nfet.sym} 1960 -480 0 0 {name=M12 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_wire.sym} 1880 -540 0 0 {name=l31 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2040 -540 0 1 {name=l32 sig_type=std_logic lab=pgb}
C {sym/pfet.sym} 2200 -720 0 0 {name=M29 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/pfet.sym} 2200 -620 0 0 {name=M30 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/pfet.sym} 2200 -520 0 0 {name=M31 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/pfet.sym} 2200 -420 0 0 {name=M32 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_wire.sym} 2220 -670 0 0 {name=l33 sig_type=std_logic lab=p4a}
C {devices/lab_wire.sym} 2220 -570 0 0 {name=l34 sig_type=std_logic lab=p4b}
C {devices/lab_wire.sym} 2220 -470 0 0 {name=l35 sig_type=std_logic lab=p4c}
C {devices/lab_pin.sym} 2160 -720 0 0 {name=l36 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 2160 -620 0 0 {name=l37 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 2160 -520 0 0 {name=l38 sig_type=std_logic lab=tgn}
C {devices/lab_pin.sym} 2160 -420 0 0 {name=l39 sig_type=std_logic lab=pgb}
C {sym/nfet.sym} 2200 -240 0 0 {name=M33 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 2160 -240 0 0 {name=l40 sig_type=std_logic lab=smp}
C {sym/nfet.sym} 2380 -240 0 0 {name=M34 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 2340 -240 0 0 {name=l41 sig_type=std_logic lab=d}
C {sym/nfet.sym} 2560 -240 0 0 {name=M35 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 2520 -240 0 0 {name=l42 sig_type=std_logic lab=tgn}
C {sym/nfet.sym} 2740 -240 0 0 {name=M36 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_pin.sym} 2700 -240 0 0 {name=l43 sig_type=std_logic lab=pgb}
C {sym/pfet.sym} 2900 -400 0 0 {name=M13 w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/nfet.sym} 2900 -280 0 0 {name=M14 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {devices/lab_wire.sym} 2800 -340 0 0 {name=l44 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2980 -340 0 1 {name=l45 sig_type=std_logic lab=ngb}
