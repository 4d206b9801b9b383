trim offset drift over temperature and supply
* Buffer and bias in unity gain at 0.55 V, one operating point for each code and end of the ranges

* The control block sets the temperature and the supply itself, so the corner's own temperature
* and supply are overridden and only its process, resistors and capacitors remain.
.option klu

.include $ROOT/benches/trim_circuit.spice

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
