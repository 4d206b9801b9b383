trim offset against code
* Buffer and bias in unity gain at 0.55 V, one operating point for each trim code

.option klu
.param code=32

.include $ROOT/benches/trim_circuit.spice
.include $ROOT/benches/trim_code.spice

.control
set num_threads=1
let offset = vector(64)
let code = 0

* sweep the code
while code < 64
  alterparam code = $&code
  reset
  op
  let now = 1000 * (v(out) - v(inp))
  let offset[code] = now
  echo "code $&code offset $&now mV"
  let code = code + 1
end

* judge the steps against the overall direction
let direction = 1
if offset[63] < offset[0]
  let direction = -1
end
let step_max_mv = 0
let reversals = 0
let k = 0
while k < 63
  let step = offset[k + 1] - offset[k]
  if abs(step) > step_max_mv
    let step_max_mv = abs(step)
  end
  if step * direction < 0
    let reversals = reversals + 1
  end
  let k = k + 1
end
let range_low_mv = vecmin(offset)
let range_high_mv = vecmax(offset)
let offset_mid_mv = offset[32]
echo "step_max_mv = $&step_max_mv"
echo "reversals = $&reversals"
echo "range_low_mv = $&range_low_mv"
echo "range_high_mv = $&range_high_mv"
echo "offset_mid_mv = $&offset_mid_mv"
.endc
.end
