v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inversion} 200 -340 0 0 0.4 0.4 {}
T {first stage} 200 -130 0 0 0.4 0.4 {}
T {the tail stops once either latch node falls, so the pair stays in weak inversion and kicks its inputs less} 200 -100 0 0 0.3 0.3 {}
T {the clock switch sits above the limiter, so no precharged node is dumped onto the tail at the clock edge} 200 -80 0 0 0.3 0.3 {}
T {tail capacitor slows the tail and holds it through reset, so the top plate kick stays small for the reference buffer} 880 -110 0 0 0.2 0.2 {}
T {pair 8 um2 a side for 1.2 mV offset sigma and a third of the kick} 200 230 0 0 0.2 0.2 {}
T {cascodes at vss keep the pair drains still while dm and dp rise} 880 230 0 0 0.2 0.2 {}
T {second stage} 200 430 0 0 0.4 0.4 {}
T {the foot sits one vgs up until a decision, so the latch trips later and its own mismatch counts less} 200 460 0 0 0.3 0.3 {}
T {output latch, out high when inp is above inm} 200 1160 0 0 0.4 0.4 {}
C {devices/iopin.sym} 20 -300 0 0 {name=p1 lab=clk}
C {devices/iopin.sym} 20 -260 0 0 {name=p2 lab=inp}
C {devices/iopin.sym} 20 -220 0 0 {name=p3 lab=inm}
C {devices/iopin.sym} 20 -180 0 0 {name=p4 lab=out}
C {devices/iopin.sym} 20 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 20 -100 0 0 {name=p6 lab=vss}
C {sym/pfet.sym} 260 -260 0 0 {name=Mck_p w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 240 -260 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 280 -290 0 1 {name=l2 lab=clkb}
C {devices/lab_pin.sym} 280 -260 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 280 -230 0 1 {name=l4 lab=vdd}
C {sym/nfet.sym} 420 -260 0 0 {name=Mck_n w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 400 -260 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 440 -290 0 1 {name=l6 lab=clkb}
C {devices/lab_pin.sym} 440 -260 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l8 lab=vss}
C {sym/pfet.sym} 260 -20 0 0 {name=Mlimit w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 240 -20 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 280 -50 0 1 {name=l10 lab=limit}
C {devices/lab_pin.sym} 280 -20 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 280 10 0 1 {name=l12 lab=switched}
C {sym/pfet.sym} 420 -20 0 0 {name=Mstop_x w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l13 lab=xb}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l14 lab=stop}
C {devices/lab_pin.sym} 440 -20 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 440 10 0 1 {name=l16 lab=limit}
C {sym/pfet.sym} 580 -20 0 0 {name=Mstop_y w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 560 -20 0 0 {name=l17 lab=yb}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l18 lab=tail}
C {devices/lab_pin.sym} 600 -20 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 600 10 0 1 {name=l20 lab=stop}
C {sym/pfet.sym} 740 -20 0 0 {name=Mtail w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l21 lab=clkb}
C {devices/lab_pin.sym} 760 -50 0 1 {name=l22 lab=switched}
C {devices/lab_pin.sym} 760 -20 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 760 10 0 1 {name=l24 lab=vdd}
C {sym/pfet.sym} 260 160 0 0 {name=Minm w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 240 160 0 0 {name=l25 lab=inm}
C {devices/lab_pin.sym} 280 130 0 1 {name=l26 lab=drain_m}
C {devices/lab_pin.sym} 280 160 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 280 190 0 1 {name=l28 lab=tail}
C {sym/pfet.sym} 420 160 0 0 {name=Minp w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 400 160 0 0 {name=l29 lab=inp}
C {devices/lab_pin.sym} 440 130 0 1 {name=l30 lab=drain_p}
C {devices/lab_pin.sym} 440 160 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 440 190 0 1 {name=l32 lab=tail}
C {sym/nfet.sym} 580 160 0 0 {name=Mreset_m w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 560 160 0 0 {name=l33 lab=clkb}
C {devices/lab_pin.sym} 600 130 0 1 {name=l34 lab=dm}
C {devices/lab_pin.sym} 600 160 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 600 190 0 1 {name=l36 lab=vss}
C {sym/nfet.sym} 740 160 0 0 {name=Mreset_p w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 720 160 0 0 {name=l37 lab=clkb}
C {devices/lab_pin.sym} 760 130 0 1 {name=l38 lab=dp}
C {devices/lab_pin.sym} 760 160 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 760 190 0 1 {name=l40 lab=vss}
C {sym/pfet.sym} 260 540 0 0 {name=Mpre_x w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 240 540 0 0 {name=l41 lab=clk}
C {devices/lab_pin.sym} 280 510 0 1 {name=l42 lab=x}
C {devices/lab_pin.sym} 280 540 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 280 570 0 1 {name=l44 lab=vdd}
C {sym/pfet.sym} 420 540 0 0 {name=Mpre_y w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 400 540 0 0 {name=l45 lab=clk}
C {devices/lab_pin.sym} 440 510 0 1 {name=l46 lab=y}
C {devices/lab_pin.sym} 440 540 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 440 570 0 1 {name=l48 lab=vdd}
C {sym/pfet.sym} 580 540 0 0 {name=Mlatch_px w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 560 540 0 0 {name=l49 lab=y}
C {devices/lab_pin.sym} 600 510 0 1 {name=l50 lab=x}
C {devices/lab_pin.sym} 600 540 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 600 570 0 1 {name=l52 lab=vdd}
C {sym/pfet.sym} 740 540 0 0 {name=Mlatch_py w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 720 540 0 0 {name=l53 lab=x}
C {devices/lab_pin.sym} 760 510 0 1 {name=l54 lab=y}
C {devices/lab_pin.sym} 760 540 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 760 570 0 1 {name=l56 lab=vdd}
C {sym/nfet.sym} 580 700 0 0 {name=Mlatch_nx w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 560 700 0 0 {name=l57 lab=y}
C {devices/lab_pin.sym} 600 670 0 1 {name=l58 lab=x}
C {devices/lab_pin.sym} 600 700 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 600 730 0 1 {name=l60 lab=sx}
C {sym/nfet.sym} 740 700 0 0 {name=Mlatch_ny w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 720 700 0 0 {name=l61 lab=x}
C {devices/lab_pin.sym} 760 670 0 1 {name=l62 lab=y}
C {devices/lab_pin.sym} 760 700 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 760 730 0 1 {name=l64 lab=sy}
C {sym/nfet.sym} 580 860 0 0 {name=Mstage_x w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 560 860 0 0 {name=l65 lab=dm}
C {devices/lab_pin.sym} 600 830 0 1 {name=l66 lab=sx}
C {devices/lab_pin.sym} 600 860 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 600 890 0 1 {name=l68 lab=foot}
C {sym/nfet.sym} 740 860 0 0 {name=Mstage_y w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 720 860 0 0 {name=l69 lab=dp}
C {devices/lab_pin.sym} 760 830 0 1 {name=l70 lab=sy}
C {devices/lab_pin.sym} 760 860 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 760 890 0 1 {name=l72 lab=foot}
C {sym/nfet.sym} 260 1020 0 0 {name=Mfoot w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 240 1020 0 0 {name=l73 lab=foot}
C {devices/lab_pin.sym} 280 990 0 1 {name=l74 lab=foot}
C {devices/lab_pin.sym} 280 1020 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 280 1050 0 1 {name=l76 lab=sink}
C {sym/nfet.sym} 420 1020 0 0 {name=Msink w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 400 1020 0 0 {name=l77 lab=clk}
C {devices/lab_pin.sym} 440 990 0 1 {name=l78 lab=sink}
C {devices/lab_pin.sym} 440 1020 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 440 1050 0 1 {name=l80 lab=vss}
C {sym/nfet.sym} 580 1020 0 0 {name=Mdrop_x w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 560 1020 0 0 {name=l81 lab=xb}
C {devices/lab_pin.sym} 600 990 0 1 {name=l82 lab=foot}
C {devices/lab_pin.sym} 600 1020 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 600 1050 0 1 {name=l84 lab=vss}
C {sym/nfet.sym} 740 1020 0 0 {name=Mdrop_y w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 720 1020 0 0 {name=l85 lab=yb}
C {devices/lab_pin.sym} 760 990 0 1 {name=l86 lab=foot}
C {devices/lab_pin.sym} 760 1020 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 760 1050 0 1 {name=l88 lab=vss}
C {sym/pfet.sym} 260 1240 0 0 {name=Mbuf_px w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 240 1240 0 0 {name=l89 lab=x}
C {devices/lab_pin.sym} 280 1210 0 1 {name=l90 lab=xb}
C {devices/lab_pin.sym} 280 1240 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 280 1270 0 1 {name=l92 lab=vdd}
C {sym/nfet.sym} 260 1380 0 0 {name=Mbuf_nx w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 240 1380 0 0 {name=l93 lab=x}
C {devices/lab_pin.sym} 280 1350 0 1 {name=l94 lab=xb}
C {devices/lab_pin.sym} 280 1380 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 280 1410 0 1 {name=l96 lab=vss}
C {sym/pfet.sym} 420 1240 0 0 {name=Mbuf_py w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 400 1240 0 0 {name=l97 lab=y}
C {devices/lab_pin.sym} 440 1210 0 1 {name=l98 lab=yb}
C {devices/lab_pin.sym} 440 1240 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 440 1270 0 1 {name=l100 lab=vdd}
C {sym/nfet.sym} 420 1380 0 0 {name=Mbuf_ny w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 400 1380 0 0 {name=l101 lab=y}
C {devices/lab_pin.sym} 440 1350 0 1 {name=l102 lab=yb}
C {devices/lab_pin.sym} 440 1380 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 440 1410 0 1 {name=l104 lab=vss}
C {sym/pfet.sym} 580 1240 0 0 {name=Mnorq_p1 w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 560 1240 0 0 {name=l105 lab=yb}
C {devices/lab_pin.sym} 600 1210 0 1 {name=l106 lab=qstack}
C {devices/lab_pin.sym} 600 1240 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 600 1270 0 1 {name=l108 lab=vdd}
C {sym/pfet.sym} 580 1380 0 0 {name=Mnorq_p2 w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 560 1380 0 0 {name=l109 lab=qb}
C {devices/lab_pin.sym} 600 1350 0 1 {name=l110 lab=q}
C {devices/lab_pin.sym} 600 1380 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 600 1410 0 1 {name=l112 lab=qstack}
C {sym/nfet.sym} 580 1520 0 0 {name=Mnorq_n1 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 560 1520 0 0 {name=l113 lab=yb}
C {devices/lab_pin.sym} 600 1490 0 1 {name=l114 lab=q}
C {devices/lab_pin.sym} 600 1520 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 600 1550 0 1 {name=l116 lab=vss}
C {sym/nfet.sym} 580 1660 0 0 {name=Mnorq_n2 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 560 1660 0 0 {name=l117 lab=qb}
C {devices/lab_pin.sym} 600 1630 0 1 {name=l118 lab=q}
C {devices/lab_pin.sym} 600 1660 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 600 1690 0 1 {name=l120 lab=vss}
C {sym/pfet.sym} 740 1240 0 0 {name=Mnorqb_p1 w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 720 1240 0 0 {name=l121 lab=xb}
C {devices/lab_pin.sym} 760 1210 0 1 {name=l122 lab=qbstack}
C {devices/lab_pin.sym} 760 1240 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 760 1270 0 1 {name=l124 lab=vdd}
C {sym/pfet.sym} 740 1380 0 0 {name=Mnorqb_p2 w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 720 1380 0 0 {name=l125 lab=q}
C {devices/lab_pin.sym} 760 1350 0 1 {name=l126 lab=qb}
C {devices/lab_pin.sym} 760 1380 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 760 1410 0 1 {name=l128 lab=qbstack}
C {sym/nfet.sym} 740 1520 0 0 {name=Mnorqb_n1 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 720 1520 0 0 {name=l129 lab=xb}
C {devices/lab_pin.sym} 760 1490 0 1 {name=l130 lab=qb}
C {devices/lab_pin.sym} 760 1520 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 760 1550 0 1 {name=l132 lab=vss}
C {sym/nfet.sym} 740 1660 0 0 {name=Mnorqb_n2 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 720 1660 0 0 {name=l133 lab=q}
C {devices/lab_pin.sym} 760 1630 0 1 {name=l134 lab=qb}
C {devices/lab_pin.sym} 760 1660 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 760 1690 0 1 {name=l136 lab=vss}
C {sym/pfet.sym} 900 1240 0 0 {name=Mout_p w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 880 1240 0 0 {name=l137 lab=qb}
C {devices/lab_pin.sym} 920 1210 0 1 {name=l138 lab=out}
C {devices/lab_pin.sym} 920 1240 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l140 lab=vdd}
C {sym/nfet.sym} 900 1380 0 0 {name=Mout_n w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 880 1380 0 0 {name=l141 lab=qb}
C {devices/lab_pin.sym} 920 1350 0 1 {name=l142 lab=out}
C {devices/lab_pin.sym} 920 1380 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 920 1410 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -20 0 0 {name=Ctail model=cap_cmim w=10e-6 l=10e-6 spiceprefix=X}
C {devices/lab_pin.sym} 900 -50 0 1 {name=l145 lab=tail}
C {devices/lab_pin.sym} 900 10 0 1 {name=l146 lab=vdd}
C {sym/pfet.sym} 900 160 0 0 {name=Mcascode_m w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 880 160 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 920 130 0 1 {name=l148 lab=dm}
C {devices/lab_pin.sym} 920 160 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 920 190 0 1 {name=l150 lab=drain_m}
C {sym/pfet.sym} 1060 160 0 0 {name=Mcascode_p w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1040 160 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1080 130 0 1 {name=l152 lab=dp}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1080 190 0 1 {name=l154 lab=drain_p}
