v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {16 x 130.4 ff and the 30 ff run to the} 220 -130 0 0 0.3 0.3 {}
T {comparator match the extracted top node:} 220 -100 0 0 0.3 0.3 {}
T {256 units, 136 ff of array wiring and} 220 -70 0 0 0.3 0.3 {}
T {the top's own 30 ff run} 220 -40 0 0 0.3 0.3 {}
T {the comparator input and the cm_switch} 220 10 0 0 0.3 0.3 {}
T {junction load both nodes alike, so they} 220 40 0 0 0.3 0.3 {}
T {drop out} 220 70 0 0 0.3 0.3 {}
T {sized at tt, since the wiring does not} 220 120 0 0 0.3 0.3 {}
T {follow the mim corner: within 1 % at} 220 150 0 0 0.3 0.3 {}
T {every cap corner} 220 180 0 0 0.3 0.3 {}
N -200 -120 0 -120 {lab=hold}
N 0 -120 0 -30 {lab=hold}
N -200 120 0 120 {lab=vss}
N 0 30 0 120 {lab=vss}
C {devices/iopin.sym} -200 -120 0 1 {name=p1 lab=hold}
C {devices/iopin.sym} -200 120 0 1 {name=p2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C[16:1] model=cap_cmim w=9.27e-6 l=9.27e-6 spiceprefix=X}
