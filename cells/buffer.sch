v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode hold buffer} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=VBN}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=VNW}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=TRIM_B[62:0]}
T {Input pair} 0 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MTAIL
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
C {devices/lab_pin.sym} 320 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l4 lab=VDD}
T {W 50 L 1: 10 uA tail at the VBP density of 5 um/uA; slew 10 uA into the 1.3 pF Miller capacitor} 360 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MINP
L=1
W=74
nf=1
mult=1
ad=21.46 as=21.46
pd=148.58 ps=148.58
nrd=0.003919 nrs=0.003919
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=fold_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=VNW}
T {W 74 L 1: IC about 1 at 5 uA (I/gm near 59 mV), 1.8 mV pair sigma, 0.4 pF of Cgs against 2 pF} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MINN
L=1
W=74
nf=1
mult=1
ad=21.46 as=21.46
pd=148.58 ps=148.58
nrd=0.003919 nrs=0.003919
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=fold_n}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VNW}
T {matched to MINP} 660 -10 0 0 0.2 0.2 {}
T {Folding sinks on VBN} 0 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MMAINP
L=15
W=1.4
nf=1
mult=1
ad=0.406 as=0.406
pd=3.38 ps=3.38
nrd=0.207143 nrs=0.207143
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l13 lab=fold_p}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 20 430 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l16 lab=VSS}
T {W 1.4 L 15: main sink, about 3.7 uA, so each sink (about 16 uA) exceeds the 10 uA tail and no folding branch cuts off in a slew} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MMAINN
L=15
W=1.4
nf=1
mult=1
ad=0.406 as=0.406
pd=3.38 ps=3.38
nrd=0.207143 nrs=0.207143
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l17 lab=fold_n}
C {devices/lab_pin.sym} 580 400 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 620 430 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 0 {name=l20 lab=VSS}
T {matched to MMAINP} 660 390 0 0 0.2 0.2 {}
C {trim_stack.sym} 300 650 0 0 {name=xstack}
C {devices/lab_pin.sym} 200 650 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 200 670 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 200 690 0 0 {name=l23 lab=VBN}
C {devices/lab_pin.sym} 400 650 0 1 {name=l24 lab=fold_p}
C {devices/lab_pin.sym} 400 670 0 1 {name=l25 lab=fold_n}
C {devices/lab_pin.sym} 200 750 0 0 {name=l26 lab=TRIM_B[62:0]}
C {devices/lab_pin.sym} 200 710 0 0 {name=l27 lab=von}
T {trim stack on the output side, twin on the mirror side: about 12 uA each at code 32, 2.4 times the pair current per side, for -8.2 to +10.6 mV of range at ss_cold} 150 800 0 0 0.2 0.2 {}
T {Cascodes and PMOS mirror} 1300 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=MCASP
L=1
W=20
nf=1
mult=1
ad=5.8 as=5.8
pd=40.58 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l27 lab=first}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l28 lab=VCN}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l29 lab=fold_p}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l30 lab=VSS}
T {W 20 L 1: same W/L as at L 0.5, long so that the drain (first or mirror, which follows VDD) moves the folding node less; drift at code 32 0.91 to 0.62 mV, 0.7 deg of phase margin} 1360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 400 0 0 {name=MCASN
L=1
W=20
nf=1
mult=1
ad=5.8 as=5.8
pd=40.58 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l31 lab=mirror}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l32 lab=VCN}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l33 lab=fold_n}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l34 lab=VSS}
T {matched to MCASP} 1960 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 150 0 0 {name=MPCP
L=0.5
W=8
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l35 lab=top_p}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l36 lab=VCP}
C {devices/lab_pin.sym} 1320 180 0 0 {name=l37 lab=first}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l38 lab=VDD}
T {W 8 L 0.5: cascode, short for a low drain capacitance at the mirror node} 1360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 150 0 0 {name=MPCN
L=0.5
W=8
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1920 120 0 0 {name=l39 lab=top_n}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l40 lab=VCP}
C {devices/lab_pin.sym} 1920 180 0 0 {name=l41 lab=mirror}
C {devices/lab_pin.sym} 1920 150 0 0 {name=l42 lab=VDD}
T {matched to MPCP} 1960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -100 0 0 {name=MMIRP
L=2.5
W=2
nf=1
mult=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l44 lab=mirror}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=l45 lab=top_p}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l46 lab=VDD}
T {W 2 L 2.5: about 0.5 V overdrive keeps its gm low (1.8 mV referred sigma) with its pole near 3 times the crossover} 1360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -100 0 0 {name=MMIRN
L=2.5
W=2
nf=1
mult=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l48 lab=mirror}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l49 lab=top_n}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l50 lab=VDD}
T {matched to MMIRP, gate on the cascode drain} 1960 -110 0 0 0.2 0.2 {}
T {Cascode gates} 2700 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -100 0 0 {name=MGNS
L=1
W=7.5
nf=1
mult=1
ad=2.175 as=2.175
pd=15.58 ps=15.58
nrd=0.038667 nrs=0.038667
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 -130 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l52 lab=VBP}
C {devices/lab_pin.sym} 2720 -70 0 0 {name=l53 lab=VCN}
C {devices/lab_pin.sym} 2720 -100 0 0 {name=l54 lab=VDD}
T {W 7.5 L 1: 1.5 uA from VBP} 2760 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 150 0 0 {name=MGN1
L=1
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2720 120 0 0 {name=l55 lab=VCN}
C {devices/lab_pin.sym} 2680 150 0 0 {name=l56 lab=VCN}
C {devices/lab_pin.sym} 2720 180 0 0 {name=l57 lab=vcn_low}
C {devices/lab_pin.sym} 2720 150 0 0 {name=l58 lab=VSS}
T {W 1 L 1: cascode replica} 2760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 400 0 0 {name=MGN2
L=14
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 0 {name=l59 lab=vcn_low}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l60 lab=VCN}
C {devices/lab_pin.sym} 2720 430 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l62 lab=VSS}
T {W 1 L 14: sets the folding nodes near 0.35 V, above the sinks' saturation} 2760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 400 0 0 {name=MGPS
L=20
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3320 370 0 0 {name=l63 lab=VCP}
C {devices/lab_pin.sym} 3280 400 0 0 {name=l64 lab=VBN}
C {devices/lab_pin.sym} 3320 430 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 3320 400 0 0 {name=l66 lab=VSS}
T {W 1 L 20: about 2 uA from VBN (VBN near 1.1 V)} 3360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 150 0 0 {name=MGP1
L=1
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3320 120 0 0 {name=l67 lab=vcp_high}
C {devices/lab_pin.sym} 3280 150 0 0 {name=l68 lab=VCP}
C {devices/lab_pin.sym} 3320 180 0 0 {name=l69 lab=VCP}
C {devices/lab_pin.sym} 3320 150 0 0 {name=l70 lab=VDD}
T {W 1 L 1: cascode replica} 3360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -100 0 0 {name=MGP2
L=20
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3320 -130 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 3280 -100 0 0 {name=l72 lab=VCP}
C {devices/lab_pin.sym} 3320 -70 0 0 {name=l73 lab=vcp_high}
C {devices/lab_pin.sym} 3320 -100 0 0 {name=l74 lab=VDD}
T {W 1 L 20: sets VCP low enough that the high-overdrive mirror stays 0.1 V out of triode} 3360 -110 0 0 0.2 0.2 {}
T {Second stage} 4000 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -100 0 0 {name=MLOAD
L=1
W=300
nf=1
mult=1
ad=87 as=87
pd=600.58 ps=600.58
nrd=0.000967 nrs=0.000967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4020 -130 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 3980 -100 0 0 {name=l76 lab=VBP}
C {devices/lab_pin.sym} 4020 -70 0 0 {name=l77 lab=OUT}
C {devices/lab_pin.sym} 4020 -100 0 0 {name=l78 lab=VDD}
T {W 300 L 1: 60 uA} 4060 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 400 0 0 {name=MSTAGE
L=1
W=10
nf=1
mult=1
ad=2.9 as=2.9
pd=20.58 ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 4020 370 0 0 {name=l79 lab=OUT}
C {devices/lab_pin.sym} 3980 400 0 0 {name=l80 lab=first}
C {devices/lab_pin.sym} 4020 430 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 4020 400 0 0 {name=l82 lab=VSS}
T {W 10 L 1: Vgs puts the first-stage output midway between the NMOS and PMOS cascodes at every corner (gain at ff_hot)} 4060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4600 0 0 0 {name=RZ
L=2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4600 -30 0 0 {name=l83 lab=first}
C {devices/lab_pin.sym} 4600 30 0 0 {name=l84 lab=zero}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l85 lab=VSS}
T {L 2: about 2.6 kOhm, zero near the second pole} 4620 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 250 0 0 {name=CC model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4600 220 0 0 {name=l86 lab=zero}
C {devices/lab_pin.sym} 4600 280 0 0 {name=l87 lab=OUT}
T {25 x 25: about 1.3 pF, crossover near 8.5 MHz, slew near 6 V/us} 4620 240 0 0 0.2 0.2 {}
T {VON: the on level of the trim gates} 5200 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -100 0 0 {name=MONP
L=1
W=10
nf=1
mult=1
ad=2.9 as=2.9
pd=20.58 ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5220 -130 0 0 {name=lMONP1 lab=VDD}
C {devices/lab_pin.sym} 5180 -100 0 0 {name=lMONP2 lab=VBP}
C {devices/lab_pin.sym} 5220 -70 0 0 {name=lMONP3 lab=von}
C {devices/lab_pin.sym} 5220 -100 0 0 {name=lMONP4 lab=VDD}
T {W 10 L 1: 2 uA from VBP} 5260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 150 0 0 {name=MONU
L=8
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 5220 120 0 0 {name=lMONU1 lab=von}
C {devices/lab_pin.sym} 5180 150 0 0 {name=lMONU2 lab=von}
C {devices/lab_pin.sym} 5220 180 0 0 {name=lMONU3 lab=von_low}
C {devices/lab_pin.sym} 5220 150 0 0 {name=lMONU4 lab=VSS}
T {W 1 L 8: upper diode, near its zero-temperature-coefficient point} 5260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 400 0 0 {name=MONL
L=2
W=2
nf=1
mult=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5220 370 0 0 {name=lMONL1 lab=von_low}
C {devices/lab_pin.sym} 5180 400 0 0 {name=lMONL2 lab=von_low}
C {devices/lab_pin.sym} 5220 430 0 0 {name=lMONL3 lab=VSS}
C {devices/lab_pin.sym} 5220 400 0 0 {name=lMONL4 lab=VSS}
T {W 2 L 2: lower diode in moderate inversion, falls with temperature} 5260 390 0 0 0.2 0.2 {}
T {VON is 1.58 to 1.63 V at tt and falls by about 0.3 mV/K. A shorted unit on VDD carried a share of the stack current that grew with the supply.} 5200 600 0 0 0.2 0.2 {}
T {VON's fall with temperature offsets VBN's rise, so the trim step moves less with temperature. At ss_cold and 1.71 V VON is 66 mV below VDD and MONP leaves saturation.} 5200 625 0 0 0.2 0.2 {}
T {Wire estimates} 0 1000 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 1100 0 0 {name=Cest_fold_p
m=1
value=20f}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l88 lab=fold_p}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l89 lab=VSS}
T {folding node} 20 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1100 0 0 {name=Cest_fold_n
m=1
value=20f}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l90 lab=fold_n}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l91 lab=VSS}
T {folding node} 420 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1100 0 0 {name=Cest_first
m=1
value=15f}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l92 lab=first}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l93 lab=VSS}
T {first-stage output} 820 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1100 0 0 {name=Cest_mirror
m=1
value=15f}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l94 lab=mirror}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l95 lab=VSS}
T {mirror gate} 1220 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1100 0 0 {name=Cest_out
m=1
value=30f}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l96 lab=OUT}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l97 lab=VSS}
T {output to the hold path} 1620 1140 0 0 0.2 0.2 {}
