spuhold supply rejection in hold

* supply with the ripple, as in the macro bench
Vsupply supply 0 {vdd} ac 1
Rsupply supply supply_r 1
Lsupply supply_r vdd 1n
Cdecouple vdd 0 200p

* hold-phase controls from kit cells on the same supply: track off, bottom plate on
Vlow low 0 0
Xtrk low 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2
Xtrk_b low 0 0 vdd vdd trk_b sky130_fd_sc_hd__inv_2
Xbot low 0 0 vdd vdd bot sky130_fd_sc_hd__inv_2

* comparator idle, as after calibration
Xswap low 0 0 vdd vdd swap sky130_fd_sc_hd__buf_1
Xcmp_en low 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_1
Xcmpclk low 0 0 vdd vdd cmpclk sky130_fd_sc_hd__buf_1

* trim lines at mid-scale from the logic's inverters: units 0 to 31 at the rail
Xtrim0 vdd 0 0 vdd vdd trim_b0 sky130_fd_sc_hd__inv_1
Xtrim1 vdd 0 0 vdd vdd trim_b1 sky130_fd_sc_hd__inv_1
Xtrim2 vdd 0 0 vdd vdd trim_b2 sky130_fd_sc_hd__inv_1
Xtrim3 vdd 0 0 vdd vdd trim_b3 sky130_fd_sc_hd__inv_1
Xtrim4 vdd 0 0 vdd vdd trim_b4 sky130_fd_sc_hd__inv_1
Xtrim5 vdd 0 0 vdd vdd trim_b5 sky130_fd_sc_hd__inv_1
Xtrim6 vdd 0 0 vdd vdd trim_b6 sky130_fd_sc_hd__inv_1
Xtrim7 vdd 0 0 vdd vdd trim_b7 sky130_fd_sc_hd__inv_1
Xtrim8 vdd 0 0 vdd vdd trim_b8 sky130_fd_sc_hd__inv_1
Xtrim9 vdd 0 0 vdd vdd trim_b9 sky130_fd_sc_hd__inv_1
Xtrim10 vdd 0 0 vdd vdd trim_b10 sky130_fd_sc_hd__inv_1
Xtrim11 vdd 0 0 vdd vdd trim_b11 sky130_fd_sc_hd__inv_1
Xtrim12 vdd 0 0 vdd vdd trim_b12 sky130_fd_sc_hd__inv_1
Xtrim13 vdd 0 0 vdd vdd trim_b13 sky130_fd_sc_hd__inv_1
Xtrim14 vdd 0 0 vdd vdd trim_b14 sky130_fd_sc_hd__inv_1
Xtrim15 vdd 0 0 vdd vdd trim_b15 sky130_fd_sc_hd__inv_1
Xtrim16 vdd 0 0 vdd vdd trim_b16 sky130_fd_sc_hd__inv_1
Xtrim17 vdd 0 0 vdd vdd trim_b17 sky130_fd_sc_hd__inv_1
Xtrim18 vdd 0 0 vdd vdd trim_b18 sky130_fd_sc_hd__inv_1
Xtrim19 vdd 0 0 vdd vdd trim_b19 sky130_fd_sc_hd__inv_1
Xtrim20 vdd 0 0 vdd vdd trim_b20 sky130_fd_sc_hd__inv_1
Xtrim21 vdd 0 0 vdd vdd trim_b21 sky130_fd_sc_hd__inv_1
Xtrim22 vdd 0 0 vdd vdd trim_b22 sky130_fd_sc_hd__inv_1
Xtrim23 vdd 0 0 vdd vdd trim_b23 sky130_fd_sc_hd__inv_1
Xtrim24 vdd 0 0 vdd vdd trim_b24 sky130_fd_sc_hd__inv_1
Xtrim25 vdd 0 0 vdd vdd trim_b25 sky130_fd_sc_hd__inv_1
Xtrim26 vdd 0 0 vdd vdd trim_b26 sky130_fd_sc_hd__inv_1
Xtrim27 vdd 0 0 vdd vdd trim_b27 sky130_fd_sc_hd__inv_1
Xtrim28 vdd 0 0 vdd vdd trim_b28 sky130_fd_sc_hd__inv_1
Xtrim29 vdd 0 0 vdd vdd trim_b29 sky130_fd_sc_hd__inv_1
Xtrim30 vdd 0 0 vdd vdd trim_b30 sky130_fd_sc_hd__inv_1
Xtrim31 vdd 0 0 vdd vdd trim_b31 sky130_fd_sc_hd__inv_1
Xtrim32 low 0 0 vdd vdd trim_b32 sky130_fd_sc_hd__inv_1
Xtrim33 low 0 0 vdd vdd trim_b33 sky130_fd_sc_hd__inv_1
Xtrim34 low 0 0 vdd vdd trim_b34 sky130_fd_sc_hd__inv_1
Xtrim35 low 0 0 vdd vdd trim_b35 sky130_fd_sc_hd__inv_1
Xtrim36 low 0 0 vdd vdd trim_b36 sky130_fd_sc_hd__inv_1
Xtrim37 low 0 0 vdd vdd trim_b37 sky130_fd_sc_hd__inv_1
Xtrim38 low 0 0 vdd vdd trim_b38 sky130_fd_sc_hd__inv_1
Xtrim39 low 0 0 vdd vdd trim_b39 sky130_fd_sc_hd__inv_1
Xtrim40 low 0 0 vdd vdd trim_b40 sky130_fd_sc_hd__inv_1
Xtrim41 low 0 0 vdd vdd trim_b41 sky130_fd_sc_hd__inv_1
Xtrim42 low 0 0 vdd vdd trim_b42 sky130_fd_sc_hd__inv_1
Xtrim43 low 0 0 vdd vdd trim_b43 sky130_fd_sc_hd__inv_1
Xtrim44 low 0 0 vdd vdd trim_b44 sky130_fd_sc_hd__inv_1
Xtrim45 low 0 0 vdd vdd trim_b45 sky130_fd_sc_hd__inv_1
Xtrim46 low 0 0 vdd vdd trim_b46 sky130_fd_sc_hd__inv_1
Xtrim47 low 0 0 vdd vdd trim_b47 sky130_fd_sc_hd__inv_1
Xtrim48 low 0 0 vdd vdd trim_b48 sky130_fd_sc_hd__inv_1
Xtrim49 low 0 0 vdd vdd trim_b49 sky130_fd_sc_hd__inv_1
Xtrim50 low 0 0 vdd vdd trim_b50 sky130_fd_sc_hd__inv_1
Xtrim51 low 0 0 vdd vdd trim_b51 sky130_fd_sc_hd__inv_1
Xtrim52 low 0 0 vdd vdd trim_b52 sky130_fd_sc_hd__inv_1
Xtrim53 low 0 0 vdd vdd trim_b53 sky130_fd_sc_hd__inv_1
Xtrim54 low 0 0 vdd vdd trim_b54 sky130_fd_sc_hd__inv_1
Xtrim55 low 0 0 vdd vdd trim_b55 sky130_fd_sc_hd__inv_1
Xtrim56 low 0 0 vdd vdd trim_b56 sky130_fd_sc_hd__inv_1
Xtrim57 low 0 0 vdd vdd trim_b57 sky130_fd_sc_hd__inv_1
Xtrim58 low 0 0 vdd vdd trim_b58 sky130_fd_sc_hd__inv_1
Xtrim59 low 0 0 vdd vdd trim_b59 sky130_fd_sc_hd__inv_1
Xtrim60 low 0 0 vdd vdd trim_b60 sky130_fd_sc_hd__inv_1
Xtrim61 low 0 0 vdd vdd trim_b61 sky130_fd_sc_hd__inv_1
Xtrim62 low 0 0 vdd vdd trim_b62 sky130_fd_sc_hd__inv_1

* input through the front end's 1 kOhm
Vinput vin_src 0 0.55
Rinput vin_src vin 1k

* H has no DC path in hold: 1 GOhm sets its level (1 nS against about 1.5 uS of its own capacitance at 100 kHz)
Rlevel h h_level 1G
Vlevel h_level 0 0.55

Ibias vdd ibias 10u
Xbias vdd 0 ibias vbp vbn vnw bias
Xcore vdd 0 vin h vout vout trk trk_b bot vbp vbn vnw
+ trim_b62 trim_b61 trim_b60 trim_b59 trim_b58 trim_b57 trim_b56 trim_b55 trim_b54 trim_b53 trim_b52 trim_b51 trim_b50 trim_b49 trim_b48 trim_b47 trim_b46 trim_b45 trim_b44 trim_b43 trim_b42 trim_b41 trim_b40 trim_b39 trim_b38 trim_b37 trim_b36 trim_b35 trim_b34 trim_b33 trim_b32 trim_b31 trim_b30 trim_b29 trim_b28 trim_b27 trim_b26 trim_b25 trim_b24 trim_b23 trim_b22 trim_b21 trim_b20 trim_b19 trim_b18 trim_b17 trim_b16 trim_b15 trim_b14 trim_b13 trim_b12 trim_b11 trim_b10 trim_b9 trim_b8 trim_b7 trim_b6 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ spuhold_core
Xcompare vdd 0 vout vin vbp swap cmp_en cmpclk dec comparator
Cdac vout 0 1p

.control
set num_threads=1
ac dec 20 1k 10Meg
wrdata psrr.txt vdb(vout) vdb(h)
meas ac gain_vout find vdb(vout) at = 100k
meas ac gain_h find vdb(h) at = 100k
meas ac gain_vnw find vdb(vnw) at = 100k
let rejection_db = -gain_vout
let h_rejection_db = -gain_h
let vnw_rejection_db = -gain_vnw
echo "rejection_db = $&rejection_db"
echo "h_rejection_db = $&h_rejection_db"
echo "vnw_rejection_db = $&vnw_rejection_db"
* the path through H alone: its rejection is h_rejection_db, and its share of the ripple at VOUT
let h_share_pct = 100 * exp(2.302585 * (gain_h - gain_vout) / 20)
echo "h_share_pct = $&h_share_pct"
.endc

.end
