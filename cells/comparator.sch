v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inverter} -880 -1070 0 0 0.4 0.4 {}
T {first stage} 120 -1070 0 0 0.4 0.4 {}
T {mtail, the clock switch, sits above the limiter,} 120 -965 0 0 0.3 0.3 {}
T {so no precharged node is dumped onto the tail} 120 -935 0 0 0.3 0.3 {}
T {at the clock edge} 120 -905 0 0 0.3 0.3 {}
T {mlimit 0.15u/10u limits the evaluation current} 120 -850 0 0 0.3 0.3 {}
T {the stops cut the tail once either latch node falls,} 120 -770 0 0 0.3 0.3 {}
T {so the pair stays in weak inversion and kicks its inputs less} 120 -740 0 0 0.3 0.3 {}
T {ctail 10u square slows the tail and holds it} 380 -650 0 0 0.3 0.3 {}
T {through reset, so the top plate kick stays small} 380 -620 0 0 0.3 0.3 {}
T {for the reference buffer} 380 -590 0 0 0.3 0.3 {}
T {pair 5u/2u: area sets the offset, grown in width because a longer pair kicks more} 200 -470 0 0 0.3 0.3 {}
T {cascodes at vss keep the pair drains} 220 -415 0 0 0.3 0.3 {}
T {still while dm and dp rise} 220 -385 0 0 0.3 0.3 {}
T {resets hold dm and dp at vss while clk is low} 420 -295 0 0 0.3 0.3 {}
T {second stage} 440 -60 0 0 0.4 0.4 {}
T {precharge of x and y while clk is low} 440 65 0 0 0.3 0.3 {}
T {latch} 440 175 0 0 0.3 0.3 {}
T {stage pair 3u/2u: the kick fell with its width, the decision time rose} 440 305 0 0 0.3 0.3 {}
T {the foot sits one vgs up until a decision,} 440 415 0 0 0.3 0.3 {}
T {so the latch trips later and its own} 440 445 0 0 0.3 0.3 {}
T {mismatch counts less} 440 475 0 0 0.3 0.3 {}
T {the drops pull the foot to vss once} 440 530 0 0 0.3 0.3 {}
T {the latch has decided} 440 560 0 0 0.3 0.3 {}
T {msink switches the second stage with clk} 440 615 0 0 0.3 0.3 {}
T {output latch, out high when inp is above inm} -780 700 0 0 0.4 0.4 {}
T {inverters give xb and yb} -780 1270 0 0 0.3 0.3 {}
T {sr latch of two nor gates holds the decision through reset} -300 1270 0 0 0.3 0.3 {}
T {output inverter} 880 1270 0 0 0.3 0.3 {}
N -700 -900 -660 -900 {lab=vdd}
N -660 -900 -660 -960 {lab=vdd}
N -660 -960 -700 -960 {lab=vdd}
N -700 -930 -700 -960 {lab=vdd}
N -700 -960 -700 -1000 {lab=vdd}
N -700 -780 -660 -780 {lab=vss}
N -660 -780 -660 -720 {lab=vss}
N -660 -720 -700 -720 {lab=vss}
N -700 -750 -700 -720 {lab=vss}
N -700 -720 -700 -680 {lab=vss}
N -700 -680 -740 -680 {lab=vss}
N -700 -870 -700 -840 {lab=clkb}
N -700 -840 -700 -810 {lab=clkb}
N -740 -900 -740 -840 {lab=clk}
N -740 -840 -740 -780 {lab=clk}
N -1100 -840 -740 -840 {lab=clk}
N -700 -840 -600 -840 {lab=clkb}
N -600 -840 -600 -920 {lab=clkb}
N -600 -920 -40 -920 {lab=clkb}
N -1100 -1000 -700 -1000 {lab=vdd}
N -700 -1000 0 -1000 {lab=vdd}
N 0 -920 40 -920 {lab=vdd}
N 40 -920 40 -980 {lab=vdd}
N 40 -980 0 -980 {lab=vdd}
N 0 -950 0 -980 {lab=vdd}
N 0 -980 0 -1000 {lab=vdd}
N 0 -820 40 -820 {lab=vdd}
N 0 -890 0 -850 {lab=switched}
N 0 -720 40 -720 {lab=vdd}
N 0 -790 0 -750 {lab=limit}
N 0 -620 -40 -620 {lab=vdd}
N 0 -690 0 -650 {lab=stop}
N 0 -590 0 -560 {lab=tail}
N -100 -560 0 -560 {lab=tail}
N 0 -560 100 -560 {lab=tail}
N 100 -560 240 -560 {lab=tail}
N 240 -590 240 -560 {lab=tail}
N 240 -650 240 -680 {lab=vdd}
N 240 -680 280 -680 {lab=vdd}
N -100 -500 -60 -500 {lab=vdd}
N -100 -560 -100 -530 {lab=tail}
N -1100 -500 -140 -500 {lab=inm}
N -100 -400 -60 -400 {lab=vdd}
N -100 -470 -100 -430 {lab=drain_m}
N -100 -280 -60 -280 {lab=vss}
N -60 -280 -60 -220 {lab=vss}
N -60 -220 -100 -220 {lab=vss}
N -100 -250 -100 -220 {lab=vss}
N -100 -220 -100 -200 {lab=vss}
N -100 -370 -100 -340 {lab=dm}
N -100 -340 -100 -310 {lab=dm}
N -100 -340 -380 -340 {lab=dm}
N -380 -340 -380 320 {lab=dm}
N 100 -500 60 -500 {lab=vdd}
N 100 -560 100 -530 {lab=tail}
N 1100 -500 140 -500 {lab=inp}
N 100 -400 60 -400 {lab=vdd}
N 100 -470 100 -430 {lab=drain_p}
N 100 -280 60 -280 {lab=vss}
N 60 -280 60 -220 {lab=vss}
N 60 -220 100 -220 {lab=vss}
N 100 -250 100 -220 {lab=vss}
N 100 -220 100 -200 {lab=vss}
N 100 -370 100 -340 {lab=dp}
N 100 -340 100 -310 {lab=dp}
N 100 -340 380 -340 {lab=dp}
N 380 -340 380 320 {lab=dp}
N -180 -200 -100 -200 {lab=vss}
N -100 -200 100 -200 {lab=vss}
N -320 0 -240 0 {lab=vdd}
N -240 0 -100 0 {lab=vdd}
N -100 0 100 0 {lab=vdd}
N 100 0 240 0 {lab=vdd}
N -320 660 -240 660 {lab=vss}
N -240 660 0 660 {lab=vss}
N 0 660 240 660 {lab=vss}
N -240 80 -200 80 {lab=vdd}
N -200 80 -200 20 {lab=vdd}
N -200 20 -240 20 {lab=vdd}
N -240 50 -240 20 {lab=vdd}
N -240 20 -240 0 {lab=vdd}
N -100 80 -140 80 {lab=vdd}
N -140 80 -140 20 {lab=vdd}
N -140 20 -100 20 {lab=vdd}
N -100 50 -100 20 {lab=vdd}
N -100 20 -100 0 {lab=vdd}
N -100 220 -140 220 {lab=vss}
N -100 110 -100 140 {lab=x}
N -100 140 -100 150 {lab=x}
N -100 150 -100 160 {lab=x}
N -100 160 -100 190 {lab=x}
N -240 110 -240 150 {lab=x}
N -240 150 -170 150 {lab=x}
N -170 150 -100 150 {lab=x}
N -60 80 -60 160 {lab=y}
N -60 160 -60 220 {lab=y}
N -60 160 100 160 {lab=y}
N -100 320 -60 320 {lab=vss}
N -100 250 -100 270 {lab=sx}
N -100 270 -100 290 {lab=sx}
N -380 320 -140 320 {lab=dm}
N -100 350 -100 390 {lab=foot}
N -240 460 -200 460 {lab=vss}
N -200 460 -200 520 {lab=vss}
N -200 520 -240 520 {lab=vss}
N -240 490 -240 520 {lab=vss}
N -240 520 -240 660 {lab=vss}
N -240 390 -240 430 {lab=foot}
N 240 80 200 80 {lab=vdd}
N 200 80 200 20 {lab=vdd}
N 200 20 240 20 {lab=vdd}
N 240 50 240 20 {lab=vdd}
N 240 20 240 0 {lab=vdd}
N 100 80 140 80 {lab=vdd}
N 140 80 140 20 {lab=vdd}
N 140 20 100 20 {lab=vdd}
N 100 50 100 20 {lab=vdd}
N 100 20 100 0 {lab=vdd}
N 100 220 140 220 {lab=vss}
N 100 110 100 140 {lab=y}
N 100 140 100 150 {lab=y}
N 100 150 100 160 {lab=y}
N 100 160 100 190 {lab=y}
N 240 110 240 150 {lab=y}
N 240 150 170 150 {lab=y}
N 170 150 100 150 {lab=y}
N 60 80 60 140 {lab=x}
N 60 140 60 220 {lab=x}
N 60 140 -100 140 {lab=x}
N 100 320 60 320 {lab=vss}
N 100 250 100 270 {lab=sy}
N 100 270 100 290 {lab=sy}
N 380 320 140 320 {lab=dp}
N 100 350 100 390 {lab=foot}
N 240 460 200 460 {lab=vss}
N 200 460 200 520 {lab=vss}
N 200 520 240 520 {lab=vss}
N 240 490 240 520 {lab=vss}
N 240 520 240 660 {lab=vss}
N 240 390 240 430 {lab=foot}
N -240 390 -170 390 {lab=foot}
N -170 390 -100 390 {lab=foot}
N -100 390 0 390 {lab=foot}
N 0 390 100 390 {lab=foot}
N 100 390 240 390 {lab=foot}
N 0 390 0 410 {lab=foot}
N 0 410 0 430 {lab=foot}
N -40 460 -40 410 {lab=foot}
N -40 410 0 410 {lab=foot}
N 0 460 40 460 {lab=vss}
N 0 560 40 560 {lab=vss}
N 40 560 40 620 {lab=vss}
N 40 620 0 620 {lab=vss}
N 0 590 0 620 {lab=vss}
N 0 620 0 660 {lab=vss}
N 0 490 0 510 {lab=sink}
N 0 510 0 530 {lab=sink}
N -680 800 -600 800 {lab=vdd}
N -600 800 -300 800 {lab=vdd}
N -300 800 300 800 {lab=vdd}
N 300 800 600 800 {lab=vdd}
N 600 800 1000 800 {lab=vdd}
N -1100 1240 -600 1240 {lab=vss}
N -600 1240 -380 1240 {lab=vss}
N -380 1240 -220 1240 {lab=vss}
N -220 1240 220 1240 {lab=vss}
N 220 1240 380 1240 {lab=vss}
N 380 1240 600 1240 {lab=vss}
N 600 1240 1000 1240 {lab=vss}
N -600 880 -560 880 {lab=vdd}
N -560 880 -560 820 {lab=vdd}
N -560 820 -600 820 {lab=vdd}
N -600 850 -600 820 {lab=vdd}
N -600 820 -600 800 {lab=vdd}
N -600 1000 -560 1000 {lab=vss}
N -560 1000 -560 1060 {lab=vss}
N -560 1060 -600 1060 {lab=vss}
N -600 1030 -600 1060 {lab=vss}
N -600 1060 -600 1240 {lab=vss}
N -600 910 -600 940 {lab=xb}
N -600 940 -600 970 {lab=xb}
N -640 880 -640 940 {lab=x}
N -640 940 -640 1000 {lab=x}
N -680 940 -640 940 {lab=x}
N -300 880 -260 880 {lab=vdd}
N -260 880 -260 820 {lab=vdd}
N -260 820 -300 820 {lab=vdd}
N -300 850 -300 820 {lab=vdd}
N -300 820 -300 800 {lab=vdd}
N -300 980 -340 980 {lab=vdd}
N -300 910 -300 950 {lab=qbstack}
N -380 1140 -340 1140 {lab=vss}
N -340 1140 -340 1200 {lab=vss}
N -340 1200 -380 1200 {lab=vss}
N -380 1170 -380 1200 {lab=vss}
N -380 1200 -380 1240 {lab=vss}
N -220 1140 -260 1140 {lab=vss}
N -260 1140 -260 1200 {lab=vss}
N -260 1200 -220 1200 {lab=vss}
N -220 1170 -220 1200 {lab=vss}
N -220 1200 -220 1240 {lab=vss}
N -600 940 -460 940 {lab=xb}
N -460 880 -460 940 {lab=xb}
N -460 940 -460 1140 {lab=xb}
N -460 880 -340 880 {lab=xb}
N -460 1140 -420 1140 {lab=xb}
N -300 1010 -300 1030 {lab=qb}
N -300 1030 -300 1080 {lab=qb}
N -380 1080 -300 1080 {lab=qb}
N -300 1080 -220 1080 {lab=qb}
N -380 1080 -380 1110 {lab=qb}
N -220 1080 -220 1110 {lab=qb}
N -260 980 -140 980 {lab=q}
N -180 1140 -140 1140 {lab=q}
N -140 980 -140 1050 {lab=q}
N -140 1050 -140 1140 {lab=q}
N -140 1050 300 1050 {lab=q}
N 600 880 560 880 {lab=vdd}
N 560 880 560 820 {lab=vdd}
N 560 820 600 820 {lab=vdd}
N 600 850 600 820 {lab=vdd}
N 600 820 600 800 {lab=vdd}
N 600 1000 560 1000 {lab=vss}
N 560 1000 560 1060 {lab=vss}
N 560 1060 600 1060 {lab=vss}
N 600 1030 600 1060 {lab=vss}
N 600 1060 600 1240 {lab=vss}
N 600 910 600 940 {lab=yb}
N 600 940 600 970 {lab=yb}
N 640 880 640 940 {lab=y}
N 640 940 640 1000 {lab=y}
N 680 940 640 940 {lab=y}
N 300 880 260 880 {lab=vdd}
N 260 880 260 820 {lab=vdd}
N 260 820 300 820 {lab=vdd}
N 300 850 300 820 {lab=vdd}
N 300 820 300 800 {lab=vdd}
N 300 980 340 980 {lab=vdd}
N 300 910 300 950 {lab=qstack}
N 380 1140 340 1140 {lab=vss}
N 340 1140 340 1200 {lab=vss}
N 340 1200 380 1200 {lab=vss}
N 380 1170 380 1200 {lab=vss}
N 380 1200 380 1240 {lab=vss}
N 220 1140 260 1140 {lab=vss}
N 260 1140 260 1200 {lab=vss}
N 260 1200 220 1200 {lab=vss}
N 220 1170 220 1200 {lab=vss}
N 220 1200 220 1240 {lab=vss}
N 600 940 460 940 {lab=yb}
N 460 880 460 940 {lab=yb}
N 460 940 460 1140 {lab=yb}
N 460 880 340 880 {lab=yb}
N 460 1140 420 1140 {lab=yb}
N 300 1010 300 1050 {lab=q}
N 300 1050 300 1080 {lab=q}
N 380 1080 300 1080 {lab=q}
N 300 1080 220 1080 {lab=q}
N 380 1080 380 1110 {lab=q}
N 220 1080 220 1110 {lab=q}
N 260 980 140 980 {lab=qb}
N 180 1140 140 1140 {lab=qb}
N 140 980 140 1030 {lab=qb}
N 140 1030 140 1140 {lab=qb}
N 140 1030 -300 1030 {lab=qb}
N 1000 880 1040 880 {lab=vdd}
N 1040 880 1040 820 {lab=vdd}
N 1040 820 1000 820 {lab=vdd}
N 1000 850 1000 820 {lab=vdd}
N 1000 820 1000 800 {lab=vdd}
N 1000 1000 1040 1000 {lab=vss}
N 1040 1000 1040 1060 {lab=vss}
N 1040 1060 1000 1060 {lab=vss}
N 1000 1030 1000 1060 {lab=vss}
N 1000 1060 1000 1240 {lab=vss}
N 960 880 960 940 {lab=qb}
N 960 940 960 1000 {lab=qb}
N 920 940 960 940 {lab=qb}
N 1000 910 1000 940 {lab=out}
N 1000 940 1000 970 {lab=out}
N 1000 940 1100 940 {lab=out}
C {devices/ipin.sym} -1100 -840 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 1100 -500 0 1 {name=p2 lab=inp}
C {devices/ipin.sym} -1100 -500 0 0 {name=p3 lab=inm}
C {devices/opin.sym} 1100 940 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -1100 -1000 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -1100 1240 0 1 {name=p6 lab=vss}
C {sym/pfet.sym} -720 -900 2 1 {name=Mck_p w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} -720 -780 0 0 {name=Mck_n w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} -20 -920 2 1 {name=Mtail w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} -20 -820 2 1 {name=Mlimit w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/pfet.sym} -20 -720 2 1 {name=Mstop_x w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 20 -620 2 0 {name=Mstop_y w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/cap_cmim.sym} 240 -620 2 1 {name=Ctail model=cap_cmim w=10e-6 l=10e-6 spiceprefix=X}
C {sym/pfet.sym} -120 -500 2 1 {name=Minm w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {sym/pfet.sym} -120 -400 2 1 {name=Mcascode_m w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} -120 -280 0 0 {name=Mreset_m w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 120 -500 2 0 {name=Minp w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {sym/pfet.sym} 120 -400 2 0 {name=Mcascode_p w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} 120 -280 0 1 {name=Mreset_p w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} -260 80 2 1 {name=Mpre_x w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} -80 80 2 0 {name=Mlatch_px w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} -80 220 0 1 {name=Mlatch_nx w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} -120 320 0 0 {name=Mstage_x w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sym/nfet.sym} -260 460 0 0 {name=Mdrop_x w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 260 80 2 0 {name=Mpre_y w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 80 80 2 1 {name=Mlatch_py w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 80 220 0 0 {name=Mlatch_ny w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 120 320 0 1 {name=Mstage_y w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sym/nfet.sym} 260 460 0 1 {name=Mdrop_y w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} -20 460 0 0 {name=Mfoot w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} -20 560 0 0 {name=Msink w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/pfet.sym} -620 880 2 1 {name=Mbuf_px w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} -620 1000 0 0 {name=Mbuf_nx w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/pfet.sym} -320 880 2 1 {name=Mnorqb_p1 w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} -280 980 2 0 {name=Mnorqb_p2 w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} -400 1140 0 0 {name=Mnorqb_n1 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/nfet.sym} -200 1140 0 1 {name=Mnorqb_n2 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/pfet.sym} 620 880 2 0 {name=Mbuf_py w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 620 1000 0 1 {name=Mbuf_ny w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/pfet.sym} 320 880 2 0 {name=Mnorq_p1 w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 280 980 2 1 {name=Mnorq_p2 w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 400 1140 0 1 {name=Mnorq_n1 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/nfet.sym} 200 1140 0 0 {name=Mnorq_n2 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/pfet.sym} 980 880 2 1 {name=Mout_p w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 980 1000 0 0 {name=Mout_n w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -740 -680 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -360 -920 0 0 {name=l2 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -40 -820 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 -820 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 0 -870 0 0 {name=l5 sig_type=std_logic lab=switched}
C {devices/lab_pin.sym} -40 -720 0 0 {name=l6 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 40 -720 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 0 -770 0 0 {name=l8 sig_type=std_logic lab=limit}
C {devices/lab_pin.sym} 40 -620 0 1 {name=l9 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} -40 -620 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 0 -670 0 0 {name=l11 sig_type=std_logic lab=stop}
C {devices/lab_wire.sym} -50 -560 0 0 {name=l12 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 -680 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 -500 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -140 -400 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} -100 -450 0 0 {name=l17 sig_type=std_logic lab=drain_m}
C {devices/lab_pin.sym} -140 -280 0 0 {name=l18 sig_type=std_logic lab=clkb}
C {devices/lab_wire.sym} -100 -355 0 0 {name=l19 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 60 -500 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 -400 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 -400 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 100 -450 0 1 {name=l23 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 140 -280 0 1 {name=l24 sig_type=std_logic lab=clkb}
C {devices/lab_wire.sym} 100 -355 0 1 {name=l25 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -320 0 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 660 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 80 0 0 {name=l29 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -140 220 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -170 150 0 0 {name=l31 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -60 320 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -100 270 0 0 {name=l33 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} -280 460 0 0 {name=l34 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 280 80 0 1 {name=l35 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 140 220 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 170 150 0 1 {name=l37 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 60 320 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 100 270 0 1 {name=l39 sig_type=std_logic lab=sy}
C {devices/lab_pin.sym} 280 460 0 1 {name=l40 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 40 460 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -170 390 0 0 {name=l42 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} -40 560 0 0 {name=l43 sig_type=std_logic lab=clk}
C {devices/lab_wire.sym} 0 510 0 0 {name=l44 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} -680 800 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -680 940 0 0 {name=l46 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -340 980 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} -300 930 0 0 {name=l48 sig_type=std_logic lab=qbstack}
C {devices/lab_wire.sym} -520 940 0 0 {name=l49 sig_type=std_logic lab=xb}
C {devices/lab_wire.sym} -340 1080 0 0 {name=l50 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 680 940 0 1 {name=l51 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 340 980 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 300 930 0 1 {name=l53 sig_type=std_logic lab=qstack}
C {devices/lab_wire.sym} 520 940 0 1 {name=l54 sig_type=std_logic lab=yb}
C {devices/lab_wire.sym} 340 1080 0 1 {name=l55 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 940 0 0 {name=l56 sig_type=std_logic lab=qb}
