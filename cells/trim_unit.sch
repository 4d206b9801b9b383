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
C {devices/ipin.sym} -200 140 0 0 {name=p7 lab=VON}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MU
L=0.15
W=27
nf=1
mult=1
ad=4.455 as=4.455
pd=27.33 ps=27.33
nrd=0.00518519 nrs=0.00518519
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=DRAIN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=GATE}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=SOURCE}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {W 27 L 0.15: one segment, the same unit as the VBN diode's. The width scales the step and the range together (0.39 mV at ff_hot, -8.2 mV at ss_cold with the gates on VON), the number of units and the level of VON set their ratio} 260 -10 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 620 -90 0 0 {name=l5 lab=VON}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l6 lab=SEL_B}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l7 lab=GATE}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l8 lab=VDD}
T {minimum: shorts the segment while SEL_B is low, no DC current. Pulls the gate to VON, not VDD, so the shorted unit keeps a share of the stack current that does not follow the supply} 660 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 60 0 0 {name=MPV
L=2
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l20 lab=VBN}
C {devices/lab_pin.sym} 580 60 0 0 {name=l21 lab=SEL}
C {devices/lab_pin.sym} 620 90 0 0 {name=l22 lab=GATE}
C {devices/lab_pin.sym} 620 60 0 0 {name=l23 lab=VDD}
T {lvt, L 2: gate on VBN while SEL_B is high; L 2 cuts its off-state leakage from VDD into VBN to 0.5 nA at ff_hot (0.18 uA at L 0.35). A PMOS passes VBN (about 1.1 V) with 1.1 V of Vsg; the NMOS of the first draft had 0.6 V of Vgs against about 1 V of threshold at ss_cold and left the gate near VDD} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=MIP
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l31 lab=SEL_B}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l32 lab=SEL}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l33 lab=VDD}
T {minimum: local inverter, SEL = not SEL_B, for the PMOS to VBN} 1060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MIN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l40 lab=SEL}
C {devices/lab_pin.sym} 980 60 0 0 {name=l41 lab=SEL_B}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l43 lab=VSS}
T {minimum: local inverter, no DC current} 1060 50 0 0 0.2 0.2 {}
