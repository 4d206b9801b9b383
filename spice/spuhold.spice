* spuhold macro

.subckt spuhold VDD VSS VIN VOUT CLK RST_N IBIAS READY ERR CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0]

* clocks
Xclock VDD VSS CLK CMP_EN TRK TRK_B BOT CMPCLK LCLK clockgen

* sample and hold
Xsampler VDD VSS VIN H TRK TRK_B sampler
Xhold H B BOT VSS holdcap

* hold buffer in unity gain, trimmed by the calibration code
Xbuffer VDD VSS H VOUT VOUT VBP VBN VNW
+ TRIM_B[62] TRIM_B[61] TRIM_B[60] TRIM_B[59] TRIM_B[58] TRIM_B[57] TRIM_B[56] TRIM_B[55] TRIM_B[54] TRIM_B[53] TRIM_B[52] TRIM_B[51] TRIM_B[50] TRIM_B[49] TRIM_B[48] TRIM_B[47] TRIM_B[46] TRIM_B[45] TRIM_B[44] TRIM_B[43] TRIM_B[42] TRIM_B[41] TRIM_B[40] TRIM_B[39] TRIM_B[38] TRIM_B[37] TRIM_B[36] TRIM_B[35] TRIM_B[34] TRIM_B[33] TRIM_B[32] TRIM_B[31] TRIM_B[30] TRIM_B[29] TRIM_B[28] TRIM_B[27] TRIM_B[26] TRIM_B[25] TRIM_B[24] TRIM_B[23] TRIM_B[22] TRIM_B[21] TRIM_B[20] TRIM_B[19] TRIM_B[18] TRIM_B[17] TRIM_B[16] TRIM_B[15] TRIM_B[14] TRIM_B[13] TRIM_B[12] TRIM_B[11] TRIM_B[10] TRIM_B[9] TRIM_B[8] TRIM_B[7] TRIM_B[6] TRIM_B[5] TRIM_B[4] TRIM_B[3] TRIM_B[2] TRIM_B[1] TRIM_B[0] 
+ buffer

* calibration comparator: held output against the input
Xcompare VDD VSS VOUT VIN VBP SWAP CMP_EN CMPCLK DEC comparator

* bias from the bench current
Xbias VDD VSS IBIAS VBP VBN VNW bias

* calibration logic and its output inverters
Xlogic VDD VSS LCLK RST_N DEC
+ TRIM_B[62] TRIM_B[61] TRIM_B[60] TRIM_B[59] TRIM_B[58] TRIM_B[57] TRIM_B[56] TRIM_B[55] TRIM_B[54] TRIM_B[53] TRIM_B[52] TRIM_B[51] TRIM_B[50] TRIM_B[49] TRIM_B[48] TRIM_B[47] TRIM_B[46] TRIM_B[45] TRIM_B[44] TRIM_B[43] TRIM_B[42] TRIM_B[41] TRIM_B[40] TRIM_B[39] TRIM_B[38] TRIM_B[37] TRIM_B[36] TRIM_B[35] TRIM_B[34] TRIM_B[33] TRIM_B[32] TRIM_B[31] TRIM_B[30] TRIM_B[29] TRIM_B[28] TRIM_B[27] TRIM_B[26] TRIM_B[25] TRIM_B[24] TRIM_B[23] TRIM_B[22] TRIM_B[21] TRIM_B[20] TRIM_B[19] TRIM_B[18] TRIM_B[17] TRIM_B[16] TRIM_B[15] TRIM_B[14] TRIM_B[13] TRIM_B[12] TRIM_B[11] TRIM_B[10] TRIM_B[9] TRIM_B[8] TRIM_B[7] TRIM_B[6] TRIM_B[5] TRIM_B[4] TRIM_B[3] TRIM_B[2] TRIM_B[1] TRIM_B[0] 
+ CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] SWAP CMP_EN READY ERR
+ cal_logic

.ends spuhold
