v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=INA}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=INB}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VBP}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=SWAP}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=CMP_EN}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=CMPCLK}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=DEC}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M_swp L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=swap_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SWAP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {W 1: drives the two NAND inputs of the direct switches} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M_swn L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=swap_b}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=SWAP}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {W 0.5: minimum inverter} 400 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M_enp L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 0 {name=l9 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=CMP_EN}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {W 1: drives the tail switch} 760 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M_enn L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=CMP_EN}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {W 0.5: minimum inverter} 1120 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M_ckp L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l17 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=CMPCLK}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {W 4: drives the latch tail and resets} 1480 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M_ckn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l21 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=CMPCLK}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {W 2: drives the latch tail and resets} 1840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M_san L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=INA}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {W 2: static gate load, settles in ns; open while CMP_EN is low} 40 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 200 0 0 {name=M_sap L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 230 0 0 {name=l29 sig_type=std_logic lab=INA}
C {devices/lab_pin.sym} 340 200 0 0 {name=l30 sig_type=std_logic lab=d_b}
C {devices/lab_pin.sym} 380 170 0 0 {name=l31 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 380 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {W 4: lvt so it conducts at 0.55 V} 400 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M_sbn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l33 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 700 200 0 0 {name=l34 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 740 230 0 0 {name=l35 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 740 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {W 2: as M_san} 760 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 200 0 0 {name=M_sbp L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l37 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l38 sig_type=std_logic lab=d_b}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l39 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {W 4: as M_sap} 1120 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=M_xan L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l41 sig_type=std_logic lab=INA}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l42 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l43 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {W 2: as M_san} 1480 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=M_xap L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l45 sig_type=std_logic lab=INA}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l46 sig_type=std_logic lab=x_b}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l47 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {W 4: as M_sap} 1840 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M_xbn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {W 2: as M_san} 40 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 400 0 0 {name=M_xbp L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 430 0 0 {name=l53 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 340 400 0 0 {name=l54 sig_type=std_logic lab=x_b}
C {devices/lab_pin.sym} 380 370 0 0 {name=l55 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 380 400 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {W 4: as M_sap} 400 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=M_en L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 0 {name=l57 sig_type=std_logic lab=tail_s}
C {devices/lab_pin.sym} 700 400 0 0 {name=l58 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 740 370 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 400 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {W 20: 2 mV drop at 10 uA, tail off when disabled} 760 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 400 0 0 {name=M_tail L=1 W=50 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l61 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l62 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l63 sig_type=std_logic lab=tail_s}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {W 50 L 1: 10 uA by the bias rule} 1120 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 400 0 0 {name=M_pa L=1.18 W=170 nf=1 ad=49.3 as=49.3 pd=340.6 ps=340.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l65 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l66 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l67 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {W 170 L 1.18: 201 um2, 1.09 mV pair sigma; well on VDD, since a well on the source carries the latch kick to the inputs} 1480 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 400 0 0 {name=M_pb L=1.18 W=170 nf=1 ad=49.3 as=49.3 pd=340.6 ps=340.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l69 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l70 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l71 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {W 170 L 1.18: as M_pa} 1840 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 600 0 0 {name=R_la L=270 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l73 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 0 630 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {L 270: 133k, gain 9 at 5 uA, output at 0.6 V} 40 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 360 600 0 0 {name=R_lb L=270 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 570 0 0 {name=l76 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 360 630 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 600 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {L 270: as R_la} 400 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M_lt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 0 {name=l79 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 700 600 0 0 {name=l80 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 740 570 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 600 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {W 8: latch tail switch} 760 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 600 0 0 {name=M_la L=0.5 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l83 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l84 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l85 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {W 24 L 0.5: latch offset over preamp gain 0.45 mV} 1120 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 600 0 0 {name=M_lb L=0.5 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l87 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l88 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l89 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {W 24 L 0.5: as M_la} 1480 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=M_ca L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l91 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l92 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l93 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l94 sig_type=std_logic lab=VDD}
T {W 4: regeneration} 1840 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M_cb L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l95 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} -20 800 0 0 {name=l96 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 20 770 0 0 {name=l97 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 20 800 0 0 {name=l98 sig_type=std_logic lab=VDD}
T {W 4: as M_ca} 40 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 800 0 0 {name=M_na L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 770 0 0 {name=l99 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 340 800 0 0 {name=l100 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 380 830 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 800 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {W 2: regeneration} 400 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 800 0 0 {name=M_nb L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 0 {name=l103 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 700 800 0 0 {name=l104 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 740 830 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 800 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {W 2: as M_na} 760 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 800 0 0 {name=M_ra L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l107 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l108 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 800 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {W 1: reset low} 1120 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 800 0 0 {name=M_rb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 770 0 0 {name=l111 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l112 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1460 830 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {W 1: reset low} 1480 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M_rda L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l115 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l116 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {W 1: reset low} 1840 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M_rdb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l119 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l120 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {W 1: reset low} 40 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1000 0 0 {name=M_ia1p L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1030 0 0 {name=l123 sig_type=std_logic lab=oa_b}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l124 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 380 970 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l126 sig_type=std_logic lab=VDD}
T {W 1: same load on both outputs in every state} 400 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=M_ia1n L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 0 {name=l127 sig_type=std_logic lab=oa_b}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l128 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 740 1030 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {W 0.5: as M_ia1p} 760 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1000 0 0 {name=M_ib1p L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l131 sig_type=std_logic lab=ob_b}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l132 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {W 1: as M_ia1p} 1120 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1000 0 0 {name=M_ib1n L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 970 0 0 {name=l135 sig_type=std_logic lab=ob_b}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l136 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1460 1030 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {W 0.5: as M_ia1p} 1480 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=M_ia2p L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l139 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l140 sig_type=std_logic lab=oa_b}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l142 sig_type=std_logic lab=VDD}
T {W 1: drives the NOR input} 1840 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M_ia2n L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l143 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l144 sig_type=std_logic lab=oa_b}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {W 0.5: drives the NOR input} 40 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1200 0 0 {name=M_ib2p L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1230 0 0 {name=l147 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l148 sig_type=std_logic lab=ob_b}
C {devices/lab_pin.sym} 380 1170 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l150 sig_type=std_logic lab=VDD}
T {W 1: drives the NOR input} 400 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=M_ib2n L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l151 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l152 sig_type=std_logic lab=ob_b}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {W 0.5: drives the NOR input} 760 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1200 0 0 {name=M_q1p1 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l155 sig_type=std_logic lab=q1m}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l156 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l158 sig_type=std_logic lab=VDD}
T {W 1.5: series pair of NOR} 1120 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1200 0 0 {name=M_q1p2 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l159 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l160 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l161 sig_type=std_logic lab=q1m}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l162 sig_type=std_logic lab=VDD}
T {W 1.5: series pair of NOR} 1480 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M_q1n1 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l163 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l164 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {W 0.5: minimum} 1840 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M_q1n2 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l167 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l168 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {W 0.5: minimum} 40 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1400 0 0 {name=M_q2p1 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1430 0 0 {name=l171 sig_type=std_logic lab=q2m}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l172 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 380 1370 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l174 sig_type=std_logic lab=VDD}
T {W 1.5: series pair of NOR} 400 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=M_q2p2 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1430 0 0 {name=l175 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l176 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 740 1370 0 0 {name=l177 sig_type=std_logic lab=q2m}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l178 sig_type=std_logic lab=VDD}
T {W 1.5: series pair of NOR} 760 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1400 0 0 {name=M_q2n1 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1370 0 0 {name=l179 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l180 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1100 1430 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 1400 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {W 0.5: minimum} 1120 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1400 0 0 {name=M_q2n2 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1370 0 0 {name=l183 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l184 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1460 1430 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l186 sig_type=std_logic lab=VSS}
T {W 0.5: minimum} 1480 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=M_op L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l187 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l188 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=l190 sig_type=std_logic lab=VDD}
T {W 1: drives the logic input} 1840 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M_on L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l191 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l192 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l194 sig_type=std_logic lab=VSS}
T {W 0.5: drives the logic input} 40 1645 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1800 0 0 {name=Cest_pa m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l195 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {estimate: preamp output route} 30 1845 0 0 0.15 0.15 {}
C {devices/capa.sym} 360 1800 0 0 {name=Cest_pb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 360 1770 0 0 {name=l197 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 360 1830 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {estimate: preamp output route} 390 1845 0 0 0.15 0.15 {}
C {devices/capa.sym} 720 1800 0 0 {name=Cest_oa m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1770 0 0 {name=l199 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 720 1830 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {estimate: latch output route} 750 1845 0 0 0.15 0.15 {}
C {devices/capa.sym} 1080 1800 0 0 {name=Cest_ob m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1080 1770 0 0 {name=l201 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1080 1830 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {estimate: latch output route} 1110 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M_ndp1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l1001 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l1002 sig_type=std_logic lab=CMP_EN}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l1003 sig_type=std_logic lab=d_b}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l1004 sig_type=std_logic lab=VDD}
T {W 1: NAND of CMP_EN and swap_b, drives two pfet switch gates} 40 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2000 0 0 {name=M_ndp2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1970 0 0 {name=l1005 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 2000 0 0 {name=l1006 sig_type=std_logic lab=swap_b}
C {devices/lab_pin.sym} 380 2030 0 0 {name=l1007 sig_type=std_logic lab=d_b}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l1008 sig_type=std_logic lab=VDD}
T {W 1: as M_ndp1} 400 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2000 0 0 {name=M_ndn1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1970 0 0 {name=l1009 sig_type=std_logic lab=d_b}
C {devices/lab_pin.sym} 700 2000 0 0 {name=l1010 sig_type=std_logic lab=CMP_EN}
C {devices/lab_pin.sym} 740 2030 0 0 {name=l1011 sig_type=std_logic lab=d_m}
C {devices/lab_pin.sym} 740 2000 0 0 {name=l1012 sig_type=std_logic lab=VSS}
T {W 1: series three of the NAND, each switch pair drives only two gates} 760 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2000 0 0 {name=M_ndn2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1970 0 0 {name=l1013 sig_type=std_logic lab=d_m}
C {devices/lab_pin.sym} 1060 2000 0 0 {name=l1014 sig_type=std_logic lab=swap_b}
C {devices/lab_pin.sym} 1100 2030 0 0 {name=l1015 sig_type=std_logic lab=d_m2}
C {devices/lab_pin.sym} 1100 2000 0 0 {name=l1016 sig_type=std_logic lab=VSS}
T {W 1: as M_ndn1} 1120 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2000 0 0 {name=M_dp L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1970 0 0 {name=l1017 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l1018 sig_type=std_logic lab=d_b}
C {devices/lab_pin.sym} 1460 2030 0 0 {name=l1019 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1460 2000 0 0 {name=l1020 sig_type=std_logic lab=VDD}
T {W 1: drives two nfet switch gates} 1480 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=M_dn L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=l1021 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l1022 sig_type=std_logic lab=d_b}
C {devices/lab_pin.sym} 1820 2030 0 0 {name=l1023 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 2000 0 0 {name=l1024 sig_type=std_logic lab=VSS}
T {W 0.5: minimum inverter} 1840 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M_nxp1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l1025 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l1026 sig_type=std_logic lab=CMP_EN}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l1027 sig_type=std_logic lab=x_b}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l1028 sig_type=std_logic lab=VDD}
T {W 1: as M_ndp1, for the crossed switches} 40 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2200 0 0 {name=M_nxp2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2170 0 0 {name=l1029 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 2200 0 0 {name=l1030 sig_type=std_logic lab=SWAP}
C {devices/lab_pin.sym} 380 2230 0 0 {name=l1031 sig_type=std_logic lab=x_b}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l1032 sig_type=std_logic lab=VDD}
T {W 1: as M_ndp1} 400 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2200 0 0 {name=M_nxn1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2170 0 0 {name=l1033 sig_type=std_logic lab=x_b}
C {devices/lab_pin.sym} 700 2200 0 0 {name=l1034 sig_type=std_logic lab=CMP_EN}
C {devices/lab_pin.sym} 740 2230 0 0 {name=l1035 sig_type=std_logic lab=x_m}
C {devices/lab_pin.sym} 740 2200 0 0 {name=l1036 sig_type=std_logic lab=VSS}
T {W 1: as M_ndn1} 760 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2200 0 0 {name=M_nxn2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2170 0 0 {name=l1037 sig_type=std_logic lab=x_m}
C {devices/lab_pin.sym} 1060 2200 0 0 {name=l1038 sig_type=std_logic lab=SWAP}
C {devices/lab_pin.sym} 1100 2230 0 0 {name=l1039 sig_type=std_logic lab=x_m2}
C {devices/lab_pin.sym} 1100 2200 0 0 {name=l1040 sig_type=std_logic lab=VSS}
T {W 1: as M_ndn1} 1120 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2200 0 0 {name=M_xp L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2170 0 0 {name=l1041 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 2200 0 0 {name=l1042 sig_type=std_logic lab=x_b}
C {devices/lab_pin.sym} 1460 2230 0 0 {name=l1043 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1460 2200 0 0 {name=l1044 sig_type=std_logic lab=VDD}
T {W 1: as M_dp} 1480 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2200 0 0 {name=M_xn L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2170 0 0 {name=l1045 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l1046 sig_type=std_logic lab=x_b}
C {devices/lab_pin.sym} 1820 2230 0 0 {name=l1047 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 2200 0 0 {name=l1048 sig_type=std_logic lab=VSS}
T {W 0.5: minimum inverter} 1840 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M_ip1 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l1049 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l1050 sig_type=std_logic lab=CMP_EN}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l1051 sig_type=std_logic lab=i_m1}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l1052 sig_type=std_logic lab=VDD}
T {W 1.5: series three of NOR, drives two minimum gates} 40 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2400 0 0 {name=M_ip2 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2370 0 0 {name=l1053 sig_type=std_logic lab=i_m1}
C {devices/lab_pin.sym} 340 2400 0 0 {name=l1054 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 380 2430 0 0 {name=l1055 sig_type=std_logic lab=i_m2}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l1056 sig_type=std_logic lab=VDD}
T {W 1.5: as M_ip1} 400 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2400 0 0 {name=M_ip3 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2370 0 0 {name=l1057 sig_type=std_logic lab=i_m2}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l1058 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 740 2430 0 0 {name=l1059 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 740 2400 0 0 {name=l1060 sig_type=std_logic lab=VDD}
T {W 1.5: as M_ip1} 760 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2400 0 0 {name=M_in1 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2370 0 0 {name=l1061 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1060 2400 0 0 {name=l1062 sig_type=std_logic lab=CMP_EN}
C {devices/lab_pin.sym} 1100 2430 0 0 {name=l1063 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 2400 0 0 {name=l1064 sig_type=std_logic lab=VSS}
T {W 0.5: minimum} 1120 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2400 0 0 {name=M_in2 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2370 0 0 {name=l1065 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l1066 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1460 2430 0 0 {name=l1067 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 2400 0 0 {name=l1068 sig_type=std_logic lab=VSS}
T {W 0.5: minimum} 1480 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2400 0 0 {name=M_in3 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l1069 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l1070 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=l1071 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=l1072 sig_type=std_logic lab=VSS}
T {W 0.5: minimum} 1840 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=M_hga L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l1073 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l1074 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l1075 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l1076 sig_type=std_logic lab=VSS}
T {W 0.42: minimum, holds the idle gate at VSS, the rail nearest the input range, so that the next enable draws the least charge} 40 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2600 0 0 {name=M_hgb L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2570 0 0 {name=l1077 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 340 2600 0 0 {name=l1078 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 380 2630 0 0 {name=l1079 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l1080 sig_type=std_logic lab=VSS}
T {W 0.42: as M_hga} 400 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=M_ndn3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l2001 sig_type=std_logic lab=d_m2}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l2002 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l2003 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l2004 sig_type=std_logic lab=VSS}
T {W 1: as M_ndn1. Opens the switches from the evaluation to the latch reset, so that the sampling instant sees no comparator load in calibration either} 40 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2800 0 0 {name=M_ndp3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2770 0 0 {name=l2005 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 2800 0 0 {name=l2006 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 380 2830 0 0 {name=l2007 sig_type=std_logic lab=d_b}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l2008 sig_type=std_logic lab=VDD}
T {W 1: as M_ndp1} 400 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2800 0 0 {name=M_nxn3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2770 0 0 {name=l2009 sig_type=std_logic lab=x_m2}
C {devices/lab_pin.sym} 700 2800 0 0 {name=l2010 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 740 2830 0 0 {name=l2011 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 2800 0 0 {name=l2012 sig_type=std_logic lab=VSS}
T {W 1: as M_ndn3} 760 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2800 0 0 {name=M_nxp3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2770 0 0 {name=l2013 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 2800 0 0 {name=l2014 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1100 2830 0 0 {name=l2015 sig_type=std_logic lab=x_b}
C {devices/lab_pin.sym} 1100 2800 0 0 {name=l2016 sig_type=std_logic lab=VDD}
T {W 1: as M_ndp1} 1120 2845 0 0 0.15 0.15 {}
