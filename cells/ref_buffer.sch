v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd inverter} -800 -780 0 0 0.3 0.3 {}
T {bias gate} -480 -780 0 0 0.3 0.3 {}
T {tail, two units of 0.1 ua:} 300 -820 0 0 0.3 0.3 {}
T {0.2 ua sets the loop's crossover} 300 -790 0 0 0.3 0.3 {}
T {to 0.3 to 0.7 mhz with cc} 300 -760 0 0 0.3 0.3 {}
T {pair 10u/4u, in its own well:} 470 -460 0 0 0.3 0.3 {}
T {about 0.35 v of vsg leaves the} 470 -430 0 0 0.3 0.3 {}
T {tail 0.2 v at ss_cold} 470 -400 0 0 0.3 0.3 {}
T {m3, m4 1u/18u: long, because the} 560 -260 0 0 0.3 0.3 {}
T {nmos output conductance sets the} 560 -230 0 0 0.3 0.3 {}
T {first stage's gain} 560 -200 0 0 0.3 0.3 {}
T {moffd matches the off-leakage of} -420 -260 0 0 0.3 0.3 {}
T {moff on d1, some na at ff_hot} -420 -230 0 0 0.3 0.3 {}
T {cac 20u square, about 0.6 pf:} 640 -600 0 0 0.3 0.3 {}
T {couples gn to gp, so both output} 640 -570 0 0 0.3 0.3 {}
T {devices are driven during a} 640 -540 0 0 0.3 0.3 {}
T {conversion (class ab)} 640 -510 0 0 0.3 0.3 {}
T {rz 45u and cc 20u square (0.6 pf):} 1060 -640 0 0 0.3 0.3 {}
T {miller compensation, the zero also} 1060 -610 0 0 0.3 0.3 {}
T {covers the pole of the divider tap} 1060 -580 0 0 0.3 0.3 {}
T {on the input gate} 1060 -550 0 0 0.3 0.3 {}
T {mswn, mswp set cac again while cm is} 940 -940 0 0 0.3 0.3 {}
T {high (power-down, wake count and} 940 -910 0 0 0.3 0.3 {}
T {tracking), so gp starts each} 940 -880 0 0 0.3 0.3 {}
T {conversion at vb} 940 -850 0 0 0.3 0.3 {}
T {mhold 0.3u/100u: a weak dc path} 1380 -940 0 0 0.3 0.3 {}
T {for the held gate} 1380 -910 0 0 0.3 0.3 {}
T {mp nine units of the bias unit:} 1900 -760 0 0 0.3 0.3 {}
T {the sink keeps 0.39 ua at ss_cold,} 1900 -730 0 0 0.3 0.3 {}
T {where a unit gives 64 na, above} 1900 -700 0 0 0.3 0.3 {}
T {the divider's 0.19 ua} 1900 -670 0 0 0.3 0.3 {}
T {m6c cascode on vref_in raises} 1900 -380 0 0 0.3 0.3 {}
T {the output resistance} 1900 -350 0 0 0.3 0.3 {}
T {mn four 1u/8u units: the density of} 1200 -260 0 0 0.3 0.3 {}
T {m3 at the sink's standing current,} 1200 -230 0 0 0.3 0.3 {}
T {so no systematic offset} 1200 -200 0 0 0.3 0.3 {}
T {cm inverter} 2500 -860 0 0 0.3 0.3 {}
N -860 -960 -680 -960 {lab=vdd}
N -680 -960 -120 -960 {lab=vdd}
N -120 -960 220 -960 {lab=vdd}
N 220 -960 1820 -960 {lab=vdd}
N 1820 -960 2640 -960 {lab=vdd}
N -860 0 -680 0 {lab=vss}
N -680 0 0 0 {lab=vss}
N 0 0 120 0 {lab=vss}
N 120 0 320 0 {lab=vss}
N 320 0 440 0 {lab=vss}
N 440 0 1820 0 {lab=vss}
N 1820 0 2220 0 {lab=vss}
N 2220 0 2640 0 {lab=vss}
N -680 -590 -680 -620 {lab=vdd}
N -680 -620 -680 -960 {lab=vdd}
N -680 -560 -640 -560 {lab=vdd}
N -640 -560 -640 -620 {lab=vdd}
N -640 -620 -680 -620 {lab=vdd}
N -680 -410 -680 -380 {lab=vss}
N -680 -380 -680 0 {lab=vss}
N -680 -440 -640 -440 {lab=vss}
N -640 -440 -640 -380 {lab=vss}
N -640 -380 -680 -380 {lab=vss}
N -820 -500 -740 -500 {lab=pd}
N -720 -560 -740 -560 {lab=pd}
N -740 -560 -740 -500 {lab=pd}
N -740 -500 -740 -440 {lab=pd}
N -740 -440 -720 -440 {lab=pd}
N -680 -530 -680 -500 {lab=pdb}
N -680 -500 -680 -470 {lab=pdb}
N -680 -500 -620 -500 {lab=pdb}
N -620 -500 -560 -500 {lab=pdb}
N -560 -500 -560 -560 {lab=pdb}
N -560 -560 -480 -560 {lab=pdb}
N -520 -640 -440 -640 {lab=ibias}
N -440 -640 -260 -640 {lab=ibias}
N -440 -640 -440 -590 {lab=ibias}
N -260 -640 -260 -590 {lab=ibias}
N -440 -560 -410 -560 {lab=vss}
N -260 -560 -290 -560 {lab=vdd}
N -120 -630 -120 -660 {lab=vdd}
N -120 -660 -120 -960 {lab=vdd}
N -120 -600 -80 -600 {lab=vdd}
N -80 -600 -80 -660 {lab=vdd}
N -80 -660 -120 -660 {lab=vdd}
N -440 -530 -440 -500 {lab=vb}
N -260 -530 -260 -500 {lab=vb}
N -120 -570 -120 -500 {lab=vb}
N -440 -500 -260 -500 {lab=vb}
N -260 -500 -120 -500 {lab=vb}
N -120 -500 -40 -500 {lab=vb}
N -40 -500 -40 -560 {lab=vb}
N -40 -560 60 -560 {lab=vb}
N 60 -560 180 -560 {lab=vb}
N 220 -590 220 -620 {lab=vdd}
N 220 -620 220 -960 {lab=vdd}
N 220 -560 260 -560 {lab=vdd}
N 260 -560 260 -620 {lab=vdd}
N 260 -620 220 -620 {lab=vdd}
N 220 -530 220 -500 {lab=tail}
N 120 -450 120 -500 {lab=tail}
N 120 -500 160 -500 {lab=tail}
N 160 -500 190 -500 {lab=tail}
N 190 -500 220 -500 {lab=tail}
N 220 -500 280 -500 {lab=tail}
N 280 -500 320 -500 {lab=tail}
N 320 -500 320 -450 {lab=tail}
N 120 -420 160 -420 {lab=tail}
N 160 -420 160 -500 {lab=tail}
N 320 -420 280 -420 {lab=tail}
N 280 -420 280 -500 {lab=tail}
N 20 -420 80 -420 {lab=fb}
N 360 -420 380 -420 {lab=vref_in}
N 120 -390 120 -300 {lab=d1}
N 120 -300 120 -260 {lab=d1}
N 120 -260 120 -230 {lab=d1}
N 120 -260 220 -260 {lab=d1}
N 220 -260 220 -200 {lab=d1}
N 160 -200 220 -200 {lab=d1}
N 220 -200 280 -200 {lab=d1}
N 120 -170 120 -140 {lab=vss}
N 120 -140 120 0 {lab=vss}
N 120 -200 80 -200 {lab=vss}
N 80 -200 80 -140 {lab=vss}
N 80 -140 120 -140 {lab=vss}
N 320 -170 320 -140 {lab=vss}
N 320 -140 320 0 {lab=vss}
N 320 -200 360 -200 {lab=vss}
N 360 -200 360 -140 {lab=vss}
N 360 -140 320 -140 {lab=vss}
N 320 -390 320 -300 {lab=gn}
N 320 -300 320 -230 {lab=gn}
N 120 -300 60 -300 {lab=d1}
N 60 -300 0 -300 {lab=d1}
N 0 -300 0 -230 {lab=d1}
N 0 -170 0 -140 {lab=vss}
N 0 -140 0 0 {lab=vss}
N 0 -200 40 -200 {lab=vss}
N 40 -200 40 -140 {lab=vss}
N 40 -140 0 -140 {lab=vss}
N 440 -300 440 -230 {lab=gn}
N 440 -170 440 -140 {lab=vss}
N 440 -140 440 0 {lab=vss}
N 440 -200 400 -200 {lab=vss}
N 400 -200 400 -140 {lab=vss}
N 400 -140 440 -140 {lab=vss}
N 320 -300 380 -300 {lab=gn}
N 380 -300 440 -300 {lab=gn}
N 440 -300 900 -300 {lab=gn}
N 900 -300 1040 -300 {lab=gn}
N 1040 -300 1500 -300 {lab=gn}
N 1500 -300 1500 -200 {lab=gn}
N 1500 -200 1780 -200 {lab=gn}
N 900 -300 900 -370 {lab=gn}
N 900 -430 900 -660 {lab=gp}
N 900 -660 980 -660 {lab=gp}
N 980 -660 1180 -660 {lab=gp}
N 1180 -660 1380 -660 {lab=gp}
N 1380 -660 1490 -660 {lab=gp}
N 1490 -660 1780 -660 {lab=gp}
N 1040 -300 1040 -330 {lab=gn}
N 1040 -390 1040 -410 {lab=cz}
N 1040 -410 1040 -440 {lab=cz}
N 980 -710 980 -660 {lab=gp}
N 980 -770 980 -800 {lab=vb}
N 980 -740 1010 -740 {lab=vss}
N 1180 -710 1180 -660 {lab=gp}
N 1180 -770 1180 -800 {lab=vb}
N 1180 -740 1210 -740 {lab=vdd}
N 1380 -710 1380 -660 {lab=gp}
N 1380 -770 1380 -800 {lab=vb}
N 1380 -740 1410 -740 {lab=vdd}
N 940 -800 980 -800 {lab=vb}
N 980 -800 1180 -800 {lab=vb}
N 1180 -800 1380 -800 {lab=vb}
N 1820 -690 1820 -740 {lab=vdd}
N 1820 -740 1820 -960 {lab=vdd}
N 1820 -660 1860 -660 {lab=vdd}
N 1860 -660 1860 -740 {lab=vdd}
N 1860 -740 1820 -740 {lab=vdd}
N 1820 -630 1820 -500 {lab=vrefp}
N 1820 -500 1820 -370 {lab=vrefp}
N 1040 -500 1820 -500 {lab=vrefp}
N 1820 -500 2220 -500 {lab=vrefp}
N 2220 -500 2360 -500 {lab=vrefp}
N 1820 -310 1820 -270 {lab=casc}
N 1820 -270 1820 -230 {lab=casc}
N 1820 -170 1820 -140 {lab=vss}
N 1820 -140 1820 0 {lab=vss}
N 1820 -340 1860 -340 {lab=vss}
N 1860 -340 1860 -200 {lab=vss}
N 1860 -200 1860 -140 {lab=vss}
N 1860 -140 1820 -140 {lab=vss}
N 1820 -200 1860 -200 {lab=vss}
N 2220 -500 2220 -470 {lab=vrefp}
N 2220 -410 2220 -380 {lab=vss}
N 2220 -380 2220 0 {lab=vss}
N 2220 -440 2260 -440 {lab=vss}
N 2260 -440 2260 -380 {lab=vss}
N 2260 -380 2220 -380 {lab=vss}
N 2640 -770 2640 -800 {lab=vdd}
N 2640 -800 2640 -960 {lab=vdd}
N 2640 -740 2680 -740 {lab=vdd}
N 2680 -740 2680 -800 {lab=vdd}
N 2680 -800 2640 -800 {lab=vdd}
N 2640 -590 2640 -560 {lab=vss}
N 2640 -560 2640 0 {lab=vss}
N 2640 -620 2680 -620 {lab=vss}
N 2680 -620 2680 -560 {lab=vss}
N 2680 -560 2640 -560 {lab=vss}
N 2600 -740 2580 -740 {lab=cm}
N 2580 -740 2580 -680 {lab=cm}
N 2580 -680 2580 -620 {lab=cm}
N 2580 -620 2600 -620 {lab=cm}
N 2520 -680 2580 -680 {lab=cm}
N 2640 -710 2640 -680 {lab=cmb}
N 2640 -680 2640 -650 {lab=cmb}
N 2640 -680 2720 -680 {lab=cmb}
C {devices/ipin.sym} -820 -300 0 0 {name=p1 lab=vref_in}
C {devices/ipin.sym} 20 -420 0 0 {name=p2 lab=fb}
C {devices/opin.sym} 2360 -500 0 0 {name=p3 lab=vrefp}
C {devices/ipin.sym} -520 -640 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} -820 -500 0 0 {name=p5 lab=pd}
C {devices/ipin.sym} 2520 -680 0 0 {name=p6 lab=cm}
C {devices/iopin.sym} -860 -960 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -860 0 0 1 {name=p8 lab=vss}
C {sym/pfet.sym} -700 -560 2 1 {name=MINVP w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/nfet.sym} -700 -440 0 0 {name=MINVN w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_wire.sym} -620 -500 0 0 {name=l1 sig_type=std_logic lab=pdb}
C {sym/nfet.sym} -460 -560 2 1 {name=MTGN w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/pfet.sym} -240 -560 2 0 {name=MTGP w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/pfet.sym} -140 -600 2 1 {name=MVBUP w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} -410 -560 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -290 -560 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -560 0 1 {name=l4 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -160 -600 0 0 {name=l5 sig_type=std_logic lab=pdb}
C {devices/lab_wire.sym} 60 -560 0 0 {name=l6 sig_type=std_logic lab=vb}
C {sym/pfet.sym} 200 -560 2 1 {name=MT[1:0] w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {sym/pfet.sym} 100 -420 2 1 {name=M2 w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u spiceprefix=X}
C {sym/pfet.sym} 340 -420 2 0 {name=M1 w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u spiceprefix=X}
C {devices/lab_wire.sym} 190 -500 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 -420 0 1 {name=l8 sig_type=std_logic lab=vref_in}
C {sym/nfet.sym} 140 -200 0 1 {name=M3 w=1u l=18u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {sym/nfet.sym} 300 -200 0 0 {name=M4 w=1u l=18u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {sym/nfet.sym} -20 -200 0 0 {name=MOFFD w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/nfet.sym} 460 -200 0 1 {name=MOFF w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_wire.sym} 60 -300 0 0 {name=l9 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l10 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l11 sig_type=std_logic lab=pd}
C {devices/lab_wire.sym} 380 -300 0 0 {name=l12 sig_type=std_logic lab=gn}
C {sg13g2_pr/cap_cmim.sym} 900 -400 2 1 {name=CAC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} 1490 -660 0 0 {name=l13 sig_type=std_logic lab=gp}
C {sg13g2_pr/rhigh.sym} 1040 -360 2 1 {name=RZ w=0.5e-6 l=45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1040 -470 2 1 {name=CC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} 1040 -410 0 0 {name=l14 sig_type=std_logic lab=cz}
C {sym/nfet.sym} 960 -740 2 1 {name=MSWN w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/pfet.sym} 1160 -740 2 1 {name=MSWP w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/pfet.sym} 1360 -740 2 1 {name=MHOLD w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 940 -740 0 0 {name=l15 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 1010 -740 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -740 0 0 {name=l17 sig_type=std_logic lab=cmb}
C {devices/lab_pin.sym} 1210 -740 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 -740 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1410 -740 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -800 0 0 {name=l21 sig_type=std_logic lab=vb}
C {sym/pfet.sym} 1800 -660 2 1 {name=MP[8:0] w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {sym/nfet.sym} 1800 -340 0 0 {name=M6C w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u spiceprefix=X}
C {sym/nfet.sym} 1800 -200 0 0 {name=MN[3:0] w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {devices/lab_pin.sym} 1780 -340 0 0 {name=l22 sig_type=std_logic lab=vref_in}
C {devices/lab_wire.sym} 1820 -270 0 0 {name=l23 sig_type=std_logic lab=casc}
C {sym/nfet.sym} 2200 -440 0 0 {name=MDRAIN w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {devices/lab_pin.sym} 2180 -440 0 0 {name=l24 sig_type=std_logic lab=pd}
C {sym/pfet.sym} 2620 -740 2 1 {name=MINVCP w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/nfet.sym} 2620 -620 0 0 {name=MINVCN w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 2720 -680 0 1 {name=l25 sig_type=std_logic lab=cmb}
