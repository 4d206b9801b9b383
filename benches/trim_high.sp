trim steps at the high codes
* Buffer and bias in unity gain at 0.55 V, one operating point for each code from 40 to 63, where the steps are largest

.option klu
.param code=32

.include $ROOT/benches/trim_circuit.spice
.include $ROOT/benches/trim_code.spice

.control
set num_threads=1
let first = 40
let offset = vector(64)
let code = first

* sweep the upper codes
while code < 64
  alterparam code = $&code
  reset
  op
  let now = 1000 * (v(out) - v(inp))
  let offset[code] = now
  echo "code $&code offset $&now mV"
  let code = code + 1
end

* judge the steps, which rise with the code
let step_max_mv = 0
let reversals = 0
let k = first
while k < 63
  let step = offset[k + 1] - offset[k]
  if abs(step) > step_max_mv
    let step_max_mv = abs(step)
  end
  if step < 0
    let reversals = reversals + 1
  end
  let k = k + 1
end
echo "step_max_mv = $&step_max_mv"
echo "reversals = $&reversals"
.endc
.end
