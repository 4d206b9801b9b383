v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim stack and its twin} -200 -260 0 0 0.3 0.3 {}
T {Both stacks are drawn interleaved, unit by unit, with the same 260 segments. Code k moves the gates
of trim units 0 to k-1 (unit 0 at VSS) to VON. The twin has its lowest 32 gates on VON, so the two
sinks balance at code 32.} -200 -220 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -60 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -20 0 0 {name=p3 lab=VBN}
C {devices/iopin.sym} -200 20 0 0 {name=p4 lab=TRIM}
C {devices/iopin.sym} -200 60 0 0 {name=p5 lab=TWIN}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=TRIM_B[62:0]}
C {devices/ipin.sym} -200 140 0 0 {name=p7 lab=VON}
T {Trim stack: 197 fixed units above 63 switchable units} 200 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MF[259:63]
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
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=TRIM,trim[259:64]}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=trim[259:63]}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=VSS}
T {197 fixed units flatten the step law toward code 63} 360 -10 0 0 0.2 0.2 {}
C {trim_unit.sym} 400 160 0 0 {name=xunit[62:0]}
C {devices/lab_pin.sym} 480 140 0 1 {name=l5 lab=trim[63:1]}
C {devices/lab_pin.sym} 480 200 0 1 {name=l6 lab=trim[62:1],VSS}
C {devices/lab_pin.sym} 320 140 0 0 {name=l7 lab=VBN}
C {devices/lab_pin.sym} 320 160 0 0 {name=l8 lab=TRIM_B[62:0]}
C {devices/lab_pin.sym} 320 180 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 320 200 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 320 220 0 0 {name=l19 lab=VON}
T {unit k between trim[k+1] and trim[k], trim[0] is VSS} 360 240 0 0 0.2 0.2 {}
T {Twin: 228 units on VBN above 32 units on VON} 900 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MT[259:32]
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
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l11 lab=TWIN,twin[259:33]}
C {devices/lab_pin.sym} 980 0 0 0 {name=l12 lab=VBN}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l13 lab=twin[259:32]}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l14 lab=VSS}
T {same units as the trim stack} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 160 0 0 {name=MV[31:0]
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
C {devices/lab_pin.sym} 1020 130 0 0 {name=l15 lab=twin[32:1]}
C {devices/lab_pin.sym} 980 160 0 0 {name=l16 lab=VON}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l17 lab=twin[31:1],VSS}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l18 lab=VSS}
T {gates on VON: the twin's copy of code 32} 1060 150 0 0 0.2 0.2 {}
