*ng_script
* ----------------------------------------------------------------------------
* project.ctl    Supply ripple projected on one sine
* ----------------------------------------------------------------------------

* The deck sets proj_freq, proj_start (the sine's zero crossing), proj_from and
* proj_to (whole periods apart) and names its gate net in $proj_gate. VIN, VOUT
* and the gate are projected on the sine and cosine over that window, by the
* trapezoid rule on the transient's own time points, giving sin_vin, cos_vin,
* sin_vout, cos_vout, sin_vg, cos_vg, amp_vin and amp_vout. The sine is first
* made orthogonal to a straight line over the window, so that a slow drift of
* VOUT is not read as ripple.

.control
let proj_n = length(time)
let later = time[1,proj_n-1]
let earlier = time[0,proj_n-2]
let tm = (later + earlier)/2
let w_vin = (v(vin)[1,proj_n-1] + v(vin)[0,proj_n-2])/2
let w_vout = (v(vout)[1,proj_n-1] + v(vout)[0,proj_n-2])/2
let w_vg = (v($proj_gate)[1,proj_n-1] + v($proj_gate)[0,proj_n-2])/2

let mask = (later - earlier)*(tm ge proj_from)*(tm lt proj_to)
let span = mean(mask)
let trend = tm - mean(mask*tm)/span
let s = sin(2*pi*proj_freq*(tm - proj_start))
let c = cos(2*pi*proj_freq*(tm - proj_start))
let s = s - mean(mask*s*trend)/mean(mask*trend*trend)*trend
let ss = mean(mask*s*s)
let cc = mean(mask*c*c)
foreach node vin vout vg
  let w = w_$node - mean(mask*w_$node)/span
  let sin_$node = mean(mask*w*s)/ss
  let cos_$node = mean(mask*w*c)/cc
end
let amp_vin = sqrt(sin_vin^2 + cos_vin^2)
let amp_vout = sqrt(sin_vout^2 + cos_vout^2)
.endc
