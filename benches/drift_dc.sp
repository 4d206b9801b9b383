trim offset drift over temperature and supply
* Buffer and bias in unity gain at 0.55 V, one operating point for each code and end of the ranges

* The control block sets the temperature and the supply itself, so the corner's own temperature
* and supply are overridden and only its process, resistors and capacitors remain.
.option klu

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

* thermometer code at the supply's level, through the logic's output inverters
Ecode0 code0 0 vsupply 0 0
Ecode1 code1 0 vsupply 0 0
Ecode2 code2 0 vsupply 0 0
Ecode3 code3 0 vsupply 0 0
Ecode4 code4 0 vsupply 0 0
Ecode5 code5 0 vsupply 0 0
Ecode6 code6 0 vsupply 0 0
Ecode7 code7 0 vsupply 0 0
Ecode8 code8 0 vsupply 0 0
Ecode9 code9 0 vsupply 0 0
Ecode10 code10 0 vsupply 0 0
Ecode11 code11 0 vsupply 0 0
Ecode12 code12 0 vsupply 0 0
Ecode13 code13 0 vsupply 0 0
Ecode14 code14 0 vsupply 0 0
Ecode15 code15 0 vsupply 0 0
Ecode16 code16 0 vsupply 0 0
Ecode17 code17 0 vsupply 0 0
Ecode18 code18 0 vsupply 0 0
Ecode19 code19 0 vsupply 0 0
Ecode20 code20 0 vsupply 0 0
Ecode21 code21 0 vsupply 0 0
Ecode22 code22 0 vsupply 0 0
Ecode23 code23 0 vsupply 0 0
Ecode24 code24 0 vsupply 0 0
Ecode25 code25 0 vsupply 0 0
Ecode26 code26 0 vsupply 0 0
Ecode27 code27 0 vsupply 0 0
Ecode28 code28 0 vsupply 0 0
Ecode29 code29 0 vsupply 0 0
Ecode30 code30 0 vsupply 0 0
Ecode31 code31 0 vsupply 0 0
Ecode32 code32 0 vsupply 0 0
Ecode33 code33 0 vsupply 0 0
Ecode34 code34 0 vsupply 0 0
Ecode35 code35 0 vsupply 0 0
Ecode36 code36 0 vsupply 0 0
Ecode37 code37 0 vsupply 0 0
Ecode38 code38 0 vsupply 0 0
Ecode39 code39 0 vsupply 0 0
Ecode40 code40 0 vsupply 0 0
Ecode41 code41 0 vsupply 0 0
Ecode42 code42 0 vsupply 0 0
Ecode43 code43 0 vsupply 0 0
Ecode44 code44 0 vsupply 0 0
Ecode45 code45 0 vsupply 0 0
Ecode46 code46 0 vsupply 0 0
Ecode47 code47 0 vsupply 0 0
Ecode48 code48 0 vsupply 0 0
Ecode49 code49 0 vsupply 0 0
Ecode50 code50 0 vsupply 0 0
Ecode51 code51 0 vsupply 0 0
Ecode52 code52 0 vsupply 0 0
Ecode53 code53 0 vsupply 0 0
Ecode54 code54 0 vsupply 0 0
Ecode55 code55 0 vsupply 0 0
Ecode56 code56 0 vsupply 0 0
Ecode57 code57 0 vsupply 0 0
Ecode58 code58 0 vsupply 0 0
Ecode59 code59 0 vsupply 0 0
Ecode60 code60 0 vsupply 0 0
Ecode61 code61 0 vsupply 0 0
Ecode62 code62 0 vsupply 0 0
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

.control
set num_threads=1
let drift_dc_mv = 0

* sweep every fourth code
foreach code 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60
  let k = 0
  while k < 63
    if k < $code
      alter ecode$&k gain = 1
    else
      alter ecode$&k gain = 0
    end
    let k = k + 1
  end

  * offset at the four ends of the ranges
  let ends = vector(4)
  let slot = 0
  foreach celsius -20 85
    * a foreach value is a string, which option rejects
    let degrees = $celsius
    option temp=$&degrees
    foreach supply 1.71 1.89
      alter vsupply dc = $supply
      op
      let now = 1000 * (v(out) - v(inp))
      echo "code $code temp $celsius supply $supply offset $&now mV"
      let ends[slot] = now
      let slot = slot + 1
    end
  end

  * worst change at this code
  let change = vecmax(ends) - vecmin(ends)
  echo "code $code change $&change mV"
  if change > drift_dc_mv
    let drift_dc_mv = change
  end
end

echo "drift_dc_mv = $&drift_dc_mv"
.endc
.end
