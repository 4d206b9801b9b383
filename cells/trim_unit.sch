v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim unit and its gate switches} -200 -180 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=DRAIN}
C {devices/iopin.sym} -200 -60 0 0 {name=p2 lab=SOURCE}
C {devices/ipin.sym} -200 -20 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -200 20 0 0 {name=p4 lab=SEL_B}
C {devices/iopin.sym} -200 60 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MU
L=0.15
W=10
nf=1
mult=1
ad=2.9 as=2.9
pd=20.58 ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=DRAIN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=GATE}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=SOURCE}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {W 10 L 0.15: one segment; narrow units run in strong inversion, which flattens the step law (max/mean step 1.3 against 1.4 at 56 um)} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MPS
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
C {devices/lab_pin.sym} 620 -90 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l6 lab=SEL_B}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l7 lab=GATE}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l8 lab=VDD}
T {minimum: shorts the segment while SEL_B is low, no DC current} 660 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MNS
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=GATE}
C {devices/lab_pin.sym} 580 60 0 0 {name=l10 lab=SEL_B}
C {devices/lab_pin.sym} 620 90 0 0 {name=l11 lab=VBN}
C {devices/lab_pin.sym} 620 60 0 0 {name=l12 lab=VSS}
T {minimum: gate on VBN while SEL_B is high, no DC current} 660 50 0 0 0.2 0.2 {}
