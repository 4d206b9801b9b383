v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=H}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=BOT}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=H}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=B}
T {15.6u square: one of four 0.51 pF units, 2.04 pF} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=C2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l3 lab=H}
C {devices/lab_pin.sym} 640 30 0 0 {name=l4 lab=B}
T {15.6u square: one of four 0.51 pF units, 2.04 pF} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=C3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l5 lab=H}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l6 lab=B}
T {15.6u square: one of four 0.51 pF units, 2.04 pF} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 0 0 0 {name=C4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l7 lab=H}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l8 lab=B}
T {15.6u square: one of four 0.51 pF units, 2.04 pF} 1560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 0 0 0 {name=MB
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 -30 0 0 {name=l9 lab=B}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l10 lab=BOT}
C {devices/lab_pin.sym} 1980 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l12 lab=VSS}
T {W 1u: 0.4 kOhm settles B in track, 2 fC of charge} 2000 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 260 0 0 {name=Cest_h
m=1
value=10f}
C {devices/lab_pin.sym} 200 230 0 0 {name=l13 lab=H}
C {devices/lab_pin.sym} 200 290 0 0 {name=l14 lab=VSS}
T {estimate: H routing to buffer} 240 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 260 0 0 {name=Cest_b
m=1
value=40f}
C {devices/lab_pin.sym} 640 230 0 0 {name=l15 lab=B}
C {devices/lab_pin.sym} 640 290 0 0 {name=l16 lab=VSS}
T {estimate: bottom plate to substrate} 680 300 0 0 0.2 0.2 {}
T {Hold capacitor with bottom-plate switch} -200 -100 0 0 0.25 0.25 {}
