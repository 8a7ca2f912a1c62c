* Schald load step, iload_low to 20 mA and back, 1 us edges

.param esr=0.05 iload_low=1m
.include board.inc
.include ../spice/schald.sp

* ============================================================================
* Regulator, supply and load steps at 50 us and 150 us
* ============================================================================

xdut   vin vout vref en 0 schald
Vsup   vsup  0  dc {vdd}
Iload  vout  0  pwl(0 {iload_low} 50u {iload_low} 51u 20m 150u 20m 151u {iload_low} 400u {iload_low})

xprobe probe xdut.ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6

.options method=gear reltol=1e-4
.save v(vout) v(vin) v(xdut.rdy) i(vprobe)

* starting guess only, the circuit decides the state
.nodeset v(vout)=1.2

.control
tran 0.05u 400u

* operating point at the start
let vout_op_v = v(vout)[0]
let rdy_op_v = v(xdut.rdy)[0]
let vin_op_v = v(vin)[0]
let ibias_op_na = -1e9*i(vprobe)[0]
echo "vout_op_v = $&vout_op_v"
echo "rdy_op_v = $&rdy_op_v"
echo "ibias_op_na = $&ibias_op_na"

* regulator off at the start: bias below 10 nA, RDY low or VOUT more than 5 % off
set good = 1
if (abs(vout_op_v - 1.2) gt 0.06) or (rdy_op_v lt vin_op_v/2) or (ibias_op_na lt 10)
  set good = 0
end

linearize v(vout)
let t = time
let v = v(vout)

* settled levels: before the rise, at 20 mA, after the fall
let before = (t ge 40u) and (t lt 50u)
let high   = (t ge 140u) and (t lt 150u)
let low    = (t ge 390u)
let v_before = mean(v*before)/mean(before)
let v_high   = mean(v*high)/mean(high)
let v_low    = mean(v*low)/mean(low)

* undershoot from the level before the rise, overshoot over the settled level after the fall
let rise = (t ge 50u) and (t lt 150u)
let fall = (t ge 150u)
let undershoot = 1000*(v_before - vecmin(v + 10*(1 - rise)))
let overshoot  = 1000*(vecmax(v*fall) - v_low)

* settling: last exit from the 1 percent band around the settled level
let out_rise = rise*(abs(v - v_high) gt 0.01*v_high)
let out_fall = fall*(abs(v - v_low) gt 0.01*v_low)
let settle_rise = 1e6*(vecmax(t*out_rise + 50u*(1 - out_rise)) - 50u)
let settle_fall = 1e6*(vecmax(t*out_fall + 150u*(1 - out_fall)) - 150u)

if $good eq 1
  echo "undershoot_mv = $&undershoot"
  echo "overshoot_mv = $&overshoot"
  echo "settle_rise_us = $&settle_rise"
  echo "settle_fall_us = $&settle_fall"
else
  echo "regulator off at the operating point, step figures not measured"
end
.endc

.end
