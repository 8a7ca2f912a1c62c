*ng_script
* ----------------------------------------------------------------------------
* crossing.ctl    Load at which gm8 over g2 passes one
* ----------------------------------------------------------------------------

* The deck sets the vectors loads and ratios, one entry a step in rising load,
* and off, 1 when the regulator was off in any step. The crossing is a straight
* line in log ratio against log load between the last step below one and the
* first at or above it. A ratio at or below zero is held at 1e-30 for the log.

.control
let steps = length(loads)
let found = 0
let index = 1
while index lt steps
  if (found eq 0) and (ratios[index - 1] lt 1) and (ratios[index] ge 1)
    let x_low = ln(loads[index - 1])
    let x_high = ln(loads[index])
    let y_low = ln(max(ratios[index - 1], 1e-30))
    let y_high = ln(ratios[index])
    let handoff = 1e6*exp(x_low - y_low*(x_high - x_low)/(y_high - y_low))
    let found = 1
  end
  let index = index + 1
end

let first_ua = 1e6*loads[0]
let last_ua = 1e6*loads[steps - 1]
if off eq 0
  if ratios[0] ge 1
    echo "hand-off below $&first_ua uA, gm8/g2 above 1 at the first step, handoff_ua not measured"
  else
    if found
      echo "handoff_ua = $&handoff"
    else
      echo "no hand-off up to $&last_ua uA, gm8/g2 below 1 at every step, handoff_ua not measured"
    end
  end
else
  echo "regulator off in a step, or its state not read, handoff_ua not measured"
end
.endc
