v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1
L=2
W=5
nf=1
mult=1
ad=1.45 as=1.45
pd=10.58 ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {W 5u L 2u: diode for 10 uA, 0.2 V overdrive} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN2
L=2
W=5
nf=1
mult=1
ad=1.45 as=1.45
pd=10.58 ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 620 0 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 660 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 660 0 0 0 {name=l8 lab=VSS}
T {same as MN1: 10 uA into the PMOS diode} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MP1
L=1
W=50
nf=1
mult=1
ad=14.5 as=14.5
pd=100.58 ps=100.58
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l12 lab=VDD}
T {W 50u L 1u: diode at 10 uA, 5u per uA rule} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 0 0 0 {name=MP2
L=4
W=120
nf=1
mult=1
ad=34.8 as=34.8
pd=240.58 ps=240.58
nrd=0.0024 nrs=0.0024
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1540 30 0 0 {name=l13 lab=VNW}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 1540 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l16 lab=VDD}
T {W 120u L 4u: 3.7 uA into the VNW diode, L 4u for 25 dB at 100 kHz} 1560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 0 0 0 {name=MS1
L=14
W=0.6
nf=1
mult=1
ad=0.174 as=0.174
pd=1.78 ps=1.78
nrd=0.4833 nrs=0.4833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 -30 0 0 {name=l17 lab=VNW}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l18 lab=VNW}
C {devices/lab_pin.sym} 1980 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l20 lab=VSS}
T {W 0.6u L 14u: 1.52 V at 3.7 uA, deep inversion where the corners cancel} 2000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MS2
L=1
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 180 260 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 220 290 0 0 {name=l23 lab=VNW}
C {devices/lab_pin.sym} 220 260 0 0 {name=l24 lab=VSS}
T {start-up: lifts VNW to VDD - Vth, then off} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MC1
L=16
W=60
nf=1
mult=1
ad=17.4 as=17.4
pd=120.58 ps=120.58
nrd=0.0048 nrs=0.0048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 620 260 0 0 {name=l26 lab=VNW}
C {devices/lab_pin.sym} 660 290 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 660 260 0 0 {name=l28 lab=VSS}
T {W 60u L 16u: 8 pF MOS decoupling of VNW} 680 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 1080 260 0 0 {name=Cest_vbp
m=1
value=50f}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 1080 290 0 0 {name=l30 lab=VSS}
T {estimate: VBP routing to consumers} 1120 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 1520 260 0 0 {name=Cest_vnw
m=1
value=30f}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l31 lab=VNW}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l32 lab=VSS}
T {estimate: VNW routing to buffer well} 1560 300 0 0 0.2 0.2 {}
T {Bias mirror and n-well supply} -200 -100 0 0 0.25 0.25 {}
T {MS2 lifts VNW to VDD - Vth at power-up and is off in operation.} -200 -130 0 0 0.25 0.25 {}
