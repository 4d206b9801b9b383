v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VIN}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=H}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=TRK}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=TRK_B}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MS
L=0.15
W=2.5
nf=1
mult=1
ad=0.725 as=0.725
pd=5.58 ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=H}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {W 2.5u: Ron 420 Ohm, pedestal 1.5 mV with 0.07 mV of span} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CB model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l5 lab=CBP}
C {devices/lab_pin.sym} 640 30 0 0 {name=l6 lab=CBN}
T {15.5u square: 0.5 pF, Vgs 1.70 V in track, bottom plate on CBN} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MN1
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
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l7 lab=CBN}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l8 lab=TRK_B}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l10 lab=VSS}
T {W 1u: grounds CBN in hold, after MN2 is off} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 0 0 0 {name=MP1
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1540 30 0 0 {name=l11 lab=CBP}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l12 lab=G}
C {devices/lab_pin.sym} 1540 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l14 lab=CBP}
T {W 1u: recharges CB to VDD in hold and clamps CBP as G falls} 1560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 0 0 0 {name=MN2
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
C {devices/lab_pin.sym} 1980 -30 0 0 {name=l15 lab=VIN}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l16 lab=G}
C {devices/lab_pin.sym} 1980 30 0 0 {name=l17 lab=CBN}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=VSS}
T {W 1u: puts CBN on VIN in track} 2000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MP2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 0 {name=l19 lab=G}
C {devices/lab_pin.sym} 180 260 0 0 {name=l20 lab=NP}
C {devices/lab_pin.sym} 220 230 0 0 {name=l21 lab=CBP}
C {devices/lab_pin.sym} 220 260 0 0 {name=l22 lab=CBP}
T {minimum: weaker than MN4 and MN5, so G falls before CBN moves VIN} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 260 0 0 {name=MP3
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 290 0 0 {name=l23 lab=NP}
C {devices/lab_pin.sym} 620 260 0 0 {name=l24 lab=G}
C {devices/lab_pin.sym} 660 230 0 0 {name=l25 lab=CBP}
C {devices/lab_pin.sym} 660 260 0 0 {name=l26 lab=CBP}
T {minimum: turns MP2 off once G is low, Vsg 0 in track} 680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 260 0 0 {name=MN3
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
C {devices/lab_pin.sym} 1100 230 0 0 {name=l27 lab=NP}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l28 lab=TRK}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l29 lab=CBN}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l30 lab=VSS}
T {W 1u: overrides MP3 at the start of track} 1120 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 260 0 0 {name=MN4
L=0.15
W=2
nf=1
mult=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1540 230 0 0 {name=l31 lab=G}
C {devices/lab_pin.sym} 1500 260 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1540 290 0 0 {name=l33 lab=X}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l34 lab=VSS}
T {W 2u: protection, keeps MN5 below VDD while G is boosted} 1560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 260 0 0 {name=MN5
L=0.15
W=2
nf=1
mult=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 230 0 0 {name=l35 lab=X}
C {devices/lab_pin.sym} 1940 260 0 0 {name=l36 lab=TRK_B}
C {devices/lab_pin.sym} 1980 290 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l38 lab=VSS}
T {W 2u: pulls G down in 0.1 ns at the end of track} 2000 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 520 0 0 {name=Cest_g
m=1
value=5f}
C {devices/lab_pin.sym} 200 490 0 0 {name=l39 lab=G}
C {devices/lab_pin.sym} 200 550 0 0 {name=l40 lab=VSS}
T {estimate: switch gate routing} 240 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 520 0 0 {name=Cest_cbp
m=1
value=15f}
C {devices/lab_pin.sym} 640 490 0 0 {name=l41 lab=CBP}
C {devices/lab_pin.sym} 640 550 0 0 {name=l42 lab=VSS}
T {estimate: CBP routing and n-well} 680 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 1080 520 0 0 {name=Cest_cbn
m=1
value=15f}
C {devices/lab_pin.sym} 1080 490 0 0 {name=l43 lab=CBN}
C {devices/lab_pin.sym} 1080 550 0 0 {name=l44 lab=VSS}
T {estimate: CBN routing and bottom plate} 1120 560 0 0 0.2 0.2 {}
T {Bootstrapped sampling switch} -200 -100 0 0 0.25 0.25 {}
T {MP2 is kept weaker than MN4 and MN5, so that the switch gate falls} -200 -130 0 0 0.25 0.25 {}
T {before the boost capacitor moves; otherwise CBN drags VIN while MS is still on.} -200 -160 0 0 0.25 0.25 {}
