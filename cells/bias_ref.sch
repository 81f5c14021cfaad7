v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {same unit as the buffer's tail and output sources} 260 -600 0 0 0.3 0.3 {}
T {k = 8, weak inversion: i = ut ln(8) / r} 680 -250 0 0 0.3 0.3 {}
T {720 kohm for 100 na at tt} 600 300 0 0 0.3 0.3 {}
T {st is charged high while pd is asserted, so the start} 1040 -670 0 0 0.3 0.3 {}
T {device pulls ibias down on release until vn rises and} 1040 -640 0 0 0.3 0.3 {}
T {msense empties st; no static current after that} 1040 -610 0 0 0.3 0.3 {}
N -100 -450 -100 -520 {lab=vdd}
N -100 -420 -60 -420 {lab=vdd}
N -60 -420 -60 -520 {lab=vdd}
N -100 -390 -100 -360 {lab=pdb}
N -100 -360 -100 -330 {lab=pdb}
N -100 -360 -20 -360 {lab=pdb}
N -100 -270 -100 -240 {lab=vss}
N -100 -300 -60 -300 {lab=vss}
N -60 -300 -60 -240 {lab=vss}
N -60 -240 -100 -240 {lab=vss}
N -260 -360 -160 -360 {lab=pd}
N -140 -420 -160 -420 {lab=pd}
N -160 -420 -160 -360 {lab=pd}
N -160 -360 -160 -300 {lab=pd}
N -160 -300 -140 -300 {lab=pd}
N -160 -300 -160 -200 {lab=pd}
N -160 -200 40 -200 {lab=pd}
N 80 -230 80 -320 {lab=vn}
N 80 -320 300 -320 {lab=vn}
N 80 -170 80 360 {lab=vss}
N 80 -200 120 -200 {lab=vss}
N 120 -200 120 360 {lab=vss}
N 300 -450 300 -520 {lab=vdd}
N 300 -420 260 -420 {lab=vdd}
N 260 -420 260 -520 {lab=vdd}
N 560 -450 560 -520 {lab=vdd}
N 560 -420 600 -420 {lab=vdd}
N 600 -420 600 -520 {lab=vdd}
N 340 -420 440 -420 {lab=ibias}
N 440 -420 520 -420 {lab=ibias}
N 440 -420 440 -360 {lab=ibias}
N 440 -360 560 -360 {lab=ibias}
N 300 -390 300 -320 {lab=vn}
N 300 -320 300 -280 {lab=vn}
N 300 -280 300 -230 {lab=vn}
N 300 -280 420 -280 {lab=vn}
N 420 -280 420 -200 {lab=vn}
N 340 -200 420 -200 {lab=vn}
N 420 -200 520 -200 {lab=vn}
N 560 -390 560 -360 {lab=ibias}
N 560 -360 560 -330 {lab=ibias}
N 560 -330 560 -230 {lab=ibias}
N 300 -170 300 360 {lab=vss}
N 300 -200 260 -200 {lab=vss}
N 260 -200 260 360 {lab=vss}
N 560 -200 620 -200 {lab=vss}
N 560 -170 560 -90 {lab=vr}
N 560 -30 560 10 {lab=r1}
N 560 70 560 110 {lab=r2}
N 560 170 560 210 {lab=r3}
N 560 270 560 360 {lab=vss}
N 720 -450 720 -520 {lab=vdd}
N 720 -420 760 -420 {lab=vdd}
N 760 -420 760 -520 {lab=vdd}
N 720 -390 720 -330 {lab=ibias}
N 560 -330 720 -330 {lab=ibias}
N 720 -330 1340 -330 {lab=ibias}
N 1340 -330 1480 -330 {lab=ibias}
N 1120 -450 1120 -520 {lab=vdd}
N 1120 -420 1160 -420 {lab=vdd}
N 1160 -420 1160 -520 {lab=vdd}
N 420 -280 1040 -280 {lab=vn}
N 1040 -280 1040 -160 {lab=vn}
N 1040 -160 1080 -160 {lab=vn}
N 1120 -390 1120 -260 {lab=st}
N 1120 -260 1120 -190 {lab=st}
N 1120 -260 1300 -260 {lab=st}
N 1340 -330 1340 -290 {lab=ibias}
N 1340 -230 1340 -170 {lab=sen}
N 1120 -130 1120 -80 {lab=vss}
N 1120 -80 1160 -80 {lab=vss}
N 1160 -80 1340 -80 {lab=vss}
N 1340 -80 1380 -80 {lab=vss}
N 1380 -80 1380 360 {lab=vss}
N 1120 -160 1160 -160 {lab=vss}
N 1160 -160 1160 -80 {lab=vss}
N 1340 -110 1340 -80 {lab=vss}
N 1340 -260 1380 -260 {lab=vss}
N 1380 -260 1380 -140 {lab=vss}
N 1380 -140 1380 -80 {lab=vss}
N 1340 -140 1380 -140 {lab=vss}
N -260 -520 -100 -520 {lab=vdd}
N -100 -520 -60 -520 {lab=vdd}
N -60 -520 260 -520 {lab=vdd}
N 260 -520 300 -520 {lab=vdd}
N 300 -520 560 -520 {lab=vdd}
N 560 -520 600 -520 {lab=vdd}
N 600 -520 720 -520 {lab=vdd}
N 720 -520 760 -520 {lab=vdd}
N 760 -520 1120 -520 {lab=vdd}
N 1120 -520 1160 -520 {lab=vdd}
N -260 360 80 360 {lab=vss}
N 80 360 120 360 {lab=vss}
N 120 360 260 360 {lab=vss}
N 260 360 300 360 {lab=vss}
N 300 360 560 360 {lab=vss}
N 560 360 1380 360 {lab=vss}
C {devices/opin.sym} 1480 -330 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} -260 -360 0 0 {name=p2 lab=pd}
C {devices/iopin.sym} -260 -520 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -260 360 0 1 {name=p4 lab=vss}
C {sym/pfet.sym} -120 -420 2 1 {name=MINVP w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/nfet.sym} -120 -300 0 0 {name=MINVN w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} -20 -360 0 1 {name=l1 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 60 -200 0 0 {name=MPDN w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_wire.sym} 200 -320 0 0 {name=l3 sig_type=std_logic lab=vn}
C {sym/pfet.sym} 320 -420 2 0 {name=MP1 w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {sym/pfet.sym} 540 -420 2 1 {name=MP2 w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {sym/nfet.sym} 320 -200 0 1 {name=MN1 w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u spiceprefix=X}
C {sym/nfet.sym} 540 -200 0 0 {name=MN2[7:0] w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u spiceprefix=X}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 560 -130 0 0 {name=l5 sig_type=std_logic lab=vr}
C {sg13g2_pr/rhigh.sym} 560 -60 0 0 {name=R1 w=0.5e-6 l=55.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 560 40 0 0 {name=R2 w=0.5e-6 l=55.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 560 140 0 0 {name=R3 w=0.5e-6 l=55.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 560 240 0 0 {name=R4 w=0.5e-6 l=55.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 560 -10 0 0 {name=l6 sig_type=std_logic lab=r1}
C {devices/lab_wire.sym} 560 90 0 0 {name=l7 sig_type=std_logic lab=r2}
C {devices/lab_wire.sym} 560 190 0 0 {name=l8 sig_type=std_logic lab=r3}
C {sym/pfet.sym} 700 -420 2 1 {name=MPDP w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l9 sig_type=std_logic lab=pdb}
C {sym/pfet.sym} 1100 -420 2 1 {name=MPRE w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/nfet.sym} 1100 -160 0 0 {name=MSENSE w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/nfet.sym} 1320 -260 0 0 {name=MSTART w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {sym/nfet.sym} 1320 -140 0 0 {name=MEN w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {devices/lab_pin.sym} 1080 -420 0 0 {name=l10 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1300 -140 0 0 {name=l11 sig_type=std_logic lab=pdb}
C {devices/lab_wire.sym} 1220 -260 0 0 {name=l12 sig_type=std_logic lab=st}
C {devices/lab_wire.sym} 1340 -200 0 0 {name=l13 sig_type=std_logic lab=sen}
