* Trim bench circuit

* supply and bias
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Ibias vdd ibias 10u
Xbias vdd 0 ibias vbp vbn vnw bias

* input through the front-end resistance, output into the converter
Vin vin 0 0.55
Rin vin inp 1k
* hold phase from kit cells: track off, bottom plate grounded
Vlow low 0 0
Xtrk low 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2
Xtrk_b low 0 0 vdd vdd trk_b sky130_fd_sc_hd__inv_2
Xbot low 0 0 vdd vdd bot sky130_fd_sc_hd__inv_2
Xdut vdd 0 vin inp out out trk trk_b bot vbp vbn vnw trim_b62 trim_b61 trim_b60 trim_b59 trim_b58 trim_b57 trim_b56 trim_b55 trim_b54 trim_b53 trim_b52 trim_b51 trim_b50 trim_b49 trim_b48 trim_b47 trim_b46 trim_b45 trim_b44 trim_b43 trim_b42 trim_b41 trim_b40 trim_b39 trim_b38 trim_b37 trim_b36 trim_b35 trim_b34 trim_b33 trim_b32 trim_b31 trim_b30 trim_b29 trim_b28 trim_b27 trim_b26 trim_b25 trim_b24 trim_b23 trim_b22 trim_b21 trim_b20 trim_b19 trim_b18 trim_b17 trim_b16 trim_b15 trim_b14 trim_b13 trim_b12 trim_b11 trim_b10 trim_b9 trim_b8 trim_b7 trim_b6 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 spuhold_core
Cload out 0 1p

* logic's output inverters, driven from code0 to code62
Xinv0 code0 0 0 vdd vdd trim_b0 sky130_fd_sc_hd__inv_1
Xinv1 code1 0 0 vdd vdd trim_b1 sky130_fd_sc_hd__inv_1
Xinv2 code2 0 0 vdd vdd trim_b2 sky130_fd_sc_hd__inv_1
Xinv3 code3 0 0 vdd vdd trim_b3 sky130_fd_sc_hd__inv_1
Xinv4 code4 0 0 vdd vdd trim_b4 sky130_fd_sc_hd__inv_1
Xinv5 code5 0 0 vdd vdd trim_b5 sky130_fd_sc_hd__inv_1
Xinv6 code6 0 0 vdd vdd trim_b6 sky130_fd_sc_hd__inv_1
Xinv7 code7 0 0 vdd vdd trim_b7 sky130_fd_sc_hd__inv_1
Xinv8 code8 0 0 vdd vdd trim_b8 sky130_fd_sc_hd__inv_1
Xinv9 code9 0 0 vdd vdd trim_b9 sky130_fd_sc_hd__inv_1
Xinv10 code10 0 0 vdd vdd trim_b10 sky130_fd_sc_hd__inv_1
Xinv11 code11 0 0 vdd vdd trim_b11 sky130_fd_sc_hd__inv_1
Xinv12 code12 0 0 vdd vdd trim_b12 sky130_fd_sc_hd__inv_1
Xinv13 code13 0 0 vdd vdd trim_b13 sky130_fd_sc_hd__inv_1
Xinv14 code14 0 0 vdd vdd trim_b14 sky130_fd_sc_hd__inv_1
Xinv15 code15 0 0 vdd vdd trim_b15 sky130_fd_sc_hd__inv_1
Xinv16 code16 0 0 vdd vdd trim_b16 sky130_fd_sc_hd__inv_1
Xinv17 code17 0 0 vdd vdd trim_b17 sky130_fd_sc_hd__inv_1
Xinv18 code18 0 0 vdd vdd trim_b18 sky130_fd_sc_hd__inv_1
Xinv19 code19 0 0 vdd vdd trim_b19 sky130_fd_sc_hd__inv_1
Xinv20 code20 0 0 vdd vdd trim_b20 sky130_fd_sc_hd__inv_1
Xinv21 code21 0 0 vdd vdd trim_b21 sky130_fd_sc_hd__inv_1
Xinv22 code22 0 0 vdd vdd trim_b22 sky130_fd_sc_hd__inv_1
Xinv23 code23 0 0 vdd vdd trim_b23 sky130_fd_sc_hd__inv_1
Xinv24 code24 0 0 vdd vdd trim_b24 sky130_fd_sc_hd__inv_1
Xinv25 code25 0 0 vdd vdd trim_b25 sky130_fd_sc_hd__inv_1
Xinv26 code26 0 0 vdd vdd trim_b26 sky130_fd_sc_hd__inv_1
Xinv27 code27 0 0 vdd vdd trim_b27 sky130_fd_sc_hd__inv_1
Xinv28 code28 0 0 vdd vdd trim_b28 sky130_fd_sc_hd__inv_1
Xinv29 code29 0 0 vdd vdd trim_b29 sky130_fd_sc_hd__inv_1
Xinv30 code30 0 0 vdd vdd trim_b30 sky130_fd_sc_hd__inv_1
Xinv31 code31 0 0 vdd vdd trim_b31 sky130_fd_sc_hd__inv_1
Xinv32 code32 0 0 vdd vdd trim_b32 sky130_fd_sc_hd__inv_1
Xinv33 code33 0 0 vdd vdd trim_b33 sky130_fd_sc_hd__inv_1
Xinv34 code34 0 0 vdd vdd trim_b34 sky130_fd_sc_hd__inv_1
Xinv35 code35 0 0 vdd vdd trim_b35 sky130_fd_sc_hd__inv_1
Xinv36 code36 0 0 vdd vdd trim_b36 sky130_fd_sc_hd__inv_1
Xinv37 code37 0 0 vdd vdd trim_b37 sky130_fd_sc_hd__inv_1
Xinv38 code38 0 0 vdd vdd trim_b38 sky130_fd_sc_hd__inv_1
Xinv39 code39 0 0 vdd vdd trim_b39 sky130_fd_sc_hd__inv_1
Xinv40 code40 0 0 vdd vdd trim_b40 sky130_fd_sc_hd__inv_1
Xinv41 code41 0 0 vdd vdd trim_b41 sky130_fd_sc_hd__inv_1
Xinv42 code42 0 0 vdd vdd trim_b42 sky130_fd_sc_hd__inv_1
Xinv43 code43 0 0 vdd vdd trim_b43 sky130_fd_sc_hd__inv_1
Xinv44 code44 0 0 vdd vdd trim_b44 sky130_fd_sc_hd__inv_1
Xinv45 code45 0 0 vdd vdd trim_b45 sky130_fd_sc_hd__inv_1
Xinv46 code46 0 0 vdd vdd trim_b46 sky130_fd_sc_hd__inv_1
Xinv47 code47 0 0 vdd vdd trim_b47 sky130_fd_sc_hd__inv_1
Xinv48 code48 0 0 vdd vdd trim_b48 sky130_fd_sc_hd__inv_1
Xinv49 code49 0 0 vdd vdd trim_b49 sky130_fd_sc_hd__inv_1
Xinv50 code50 0 0 vdd vdd trim_b50 sky130_fd_sc_hd__inv_1
Xinv51 code51 0 0 vdd vdd trim_b51 sky130_fd_sc_hd__inv_1
Xinv52 code52 0 0 vdd vdd trim_b52 sky130_fd_sc_hd__inv_1
Xinv53 code53 0 0 vdd vdd trim_b53 sky130_fd_sc_hd__inv_1
Xinv54 code54 0 0 vdd vdd trim_b54 sky130_fd_sc_hd__inv_1
Xinv55 code55 0 0 vdd vdd trim_b55 sky130_fd_sc_hd__inv_1
Xinv56 code56 0 0 vdd vdd trim_b56 sky130_fd_sc_hd__inv_1
Xinv57 code57 0 0 vdd vdd trim_b57 sky130_fd_sc_hd__inv_1
Xinv58 code58 0 0 vdd vdd trim_b58 sky130_fd_sc_hd__inv_1
Xinv59 code59 0 0 vdd vdd trim_b59 sky130_fd_sc_hd__inv_1
Xinv60 code60 0 0 vdd vdd trim_b60 sky130_fd_sc_hd__inv_1
Xinv61 code61 0 0 vdd vdd trim_b61 sky130_fd_sc_hd__inv_1
Xinv62 code62 0 0 vdd vdd trim_b62 sky130_fd_sc_hd__inv_1
