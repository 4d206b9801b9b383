v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror, VBN and the n-well supply} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=VNW}
T {Reference mirror} 0 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
L=2
W=5
nf=1
mult=1
ad=0.725 as=0.725
pd=5.29 ps=5.29
nrd=0.028 nrs=0.028
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W 5 L 2: diode for the 10 uA bench current} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN2
L=2
W=5
nf=1
mult=1
ad=0.725 as=0.725
pd=5.29 ps=5.29
nrd=0.028 nrs=0.028
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=VBP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {matched to MN1: 10 uA into the PMOS diode} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1[3:0]
L=1
W=12.5
nf=1
mult=1
ad=1.8125 as=1.8125
pd=12.79 ps=12.79
nrd=0.0112 nrs=0.0112
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=VBP}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VDD}
T {4 x W 12.5 L 1: VBP at 5 um per uA, the density every VBP device copies. Drawn as fingers of 12.5 um, which the kit's models bin apart from one 50 um device (3.7 mV of VBP)} 60 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 600 0 0 {name=Cest_vbp
m=1
value=50f}
C {devices/lab_pin.sym} 0 570 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 0 630 0 0 {name=l14 lab=VSS}
T {wire estimate: VBP to its consumers} 20 640 0 0 0.2 0.2 {}
T {VBN: diode of 88 trim units} 900 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP3[13:0]
L=1
W=12.5
nf=1
mult=1
ad=1.8125 as=1.8125
pd=12.79 ps=12.79
nrd=0.0112 nrs=0.0112
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l16 lab=VBP}
C {devices/lab_pin.sym} 920 30 0 0 {name=l17 lab=VBN}
C {devices/lab_pin.sym} 920 0 0 0 {name=l18 lab=VDD}
T {14 x W 12.5 L 1: 35 uA into the unit diode, fingers as drawn beside MP1} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=MD[87:0]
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
C {devices/lab_pin.sym} 920 170 0 0 {name=l19 lab=VBN,vbn_chain[87:1]}
C {devices/lab_pin.sym} 880 200 0 0 {name=l20 lab=VBN}
C {devices/lab_pin.sym} 920 230 0 0 {name=l21 lab=vbn_chain[87:1],VSS}
C {devices/lab_pin.sym} 920 200 0 0 {name=l22 lab=VSS}
T {88 units in series, saturated, against stacks in triode at the folding node (0.33 V). VBN near 1.0 V: a higher VBN shrank the unit step and raised the offset at code 32 at ss_cold. 88 units at 35 uA give the VBN of 44 at 70 uA for half the current. Areas and nrd, nrs as drawn: shared diffusion along the chain, and no contact resistance beyond the kit's default of 0.14/W} 960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MCB[1:0]
L=10
W=15
nf=1
mult=1
ad=2.175 as=2.175
pd=15.29 ps=15.29
nrd=0.009333 nrs=0.009333
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 880 400 0 0 {name=l24 lab=VBN}
C {devices/lab_pin.sym} 920 430 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 0 {name=l26 lab=VSS}
T {2 x W 15 L 10: 2.5 pF on VBN beside about 18 pF of the stacks' gates} 960 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 600 0 0 {name=Cest_vbn
m=1
value=100f}
C {devices/lab_pin.sym} 900 570 0 0 {name=l27 lab=VBN}
C {devices/lab_pin.sym} 900 630 0 0 {name=l28 lab=VSS}
T {wire estimate: VBN along both stacks} 920 640 0 0 0.2 0.2 {}
T {VNW: follower on a VSS-referenced vref, decoupled} 1800 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP2[7:0]
L=4
W=15
nf=1
mult=1
ad=2.175 as=2.175
pd=15.29 ps=15.29
nrd=0.009333 nrs=0.009333
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l30 lab=VBP}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l31 lab=VNW}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l32 lab=VDD}
T {8 x W 15 L 4: 3.6 uA into the follower, long for supply rejection and headroom at 1.71 V} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=MF[1:0]
L=1
W=15
nf=1
mult=1
ad=2.175 as=4.35
pd=15.29 ps=30.58
nrd=0.009333 nrs=0.009333
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l33 lab=VNW}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l34 lab=vref}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l36 lab=VNW}
T {2 x W 15 L 1: weak inversion, VNW one pair-like Vsg above vref, tracking the tail at 0.85 V in} 1860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MC1[2:0]
L=16
W=20
nf=1
mult=1
ad=2.9 as=2.9
pd=20.29 ps=20.29
nrd=0.007 nrs=0.007
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l42 lab=VNW}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l44 lab=VSS}
T {3 x W 20 L 16: 8 pF MOS decoupling of VNW} 1860 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 800 0 0 {name=Cest_vnw
m=1
value=30f}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l45 lab=VNW}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l46 lab=VSS}
T {wire estimate: VNW to the pair's well} 1820 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MPR
L=1
W=7.5
nf=1
mult=1
ad=2.175 as=2.175
pd=15.58 ps=15.58
nrd=0.018667 nrs=0.018667
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l200 lab=VDD}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l201 lab=VBP}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l202 lab=vref}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l203 lab=VDD}
T {W 7.5 L 1: 1.5 uA from VBP for vref} 2660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 200 0 0 {name=MNR1
L=1
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.14 nrs=0.14
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l210 lab=vref}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l211 lab=vref}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l212 lab=vref_low}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l213 lab=VSS}
T {W 1 L 1: diode, with MNR2 below it a VSS-referenced gate that moves little over the corners} 2660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 400 0 0 {name=MNR2
L=6
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.14 nrs=0.14
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2620 370 0 0 {name=l220 lab=vref_low}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l221 lab=vref}
C {devices/lab_pin.sym} 2620 430 0 0 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l223 lab=VSS}
T {W 1 L 6: vref about 0.8 V at every corner, so VNW keeps 0.2 V of headroom at 1.71 V} 2660 390 0 0 0.2 0.2 {}
T {vref: VSS-referenced gate for the VNW follower} 2600 -200 0 0 0.25 0.25 {}
T {MF holds VNW with a low source impedance, so the charge that a full-scale input step couples into the} -400 1000 0 0 0.2 0.2 {}
T {pair's well has decayed before the sampling instant. A diode-only VNW recovered over a microsecond} -400 1025 0 0 0.2 0.2 {}
T {and moved the held sample through the pair's body effect.} -400 1050 0 0 0.2 0.2 {}
