* Schald load step, iload_low to 20 mA and back, 1 us edges

* ----------------------------------------------------------------------------
* step.sp    Load step after power-up, iload_low to 20 mA
* ----------------------------------------------------------------------------

.param esr=0.05 iload_low=1m
.include board.inc
.include ../spice/schald.sp

* ============================================================================
* Regulator powered up from 0 V, load steps at 1.0 ms and 1.1 ms
* ============================================================================

xdut   vin vout vref en 0 schald
Vsup   vsup  0  pwl(0 0 10u {vdd})
Iload  vout  0  pwl(0 0 200u 0 210u {iload_low} 1000u {iload_low} 1001u 20m 1100u 20m 1101u {iload_low} 1350u {iload_low})

xprobe probe xdut.ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6

.options method=gear reltol=1e-4
.save v(vout) v(vin) v(xdut.rdy) i(vprobe)

.control
set num_threads = 1
tran 0.05u 1350u

* The step starts from power-up, not from an operating point, because at slow_cold
* ngspice finds only the off state of the bias cell without help.
meas tran vout_op_v   avg v(vout)       from=980u to=1000u
meas tran ibias_op    avg i(vprobe)     from=980u to=1000u
meas tran rdy_op_v    avg v(xdut.rdy)   from=980u to=1000u
meas tran vin_op_v    avg v(vin)        from=980u to=1000u
let ibias_op_na = -1e9*ibias_op
echo "ibias_op_na = $&ibias_op_na"
let on = (abs(vout_op_v - 1.2) lt 0.06) and (ibias_op_na gt 10) and (rdy_op_v gt 0.5*vin_op_v)
set good = 0
if on
  set good = 1
end

linearize v(vout)
let t = time
let v = v(vout)

* settled levels: before the rise, at 20 mA, after the fall
let before = (t ge 990u) and (t lt 1000u)
let high   = (t ge 1090u) and (t lt 1100u)
let low    = (t ge 1340u)
let v_before = mean(v*before)/mean(before)
let v_high   = mean(v*high)/mean(high)
let v_low    = mean(v*low)/mean(low)

* undershoot from the level before the rise, overshoot over the settled level after the fall
let rise = (t ge 1000u) and (t lt 1100u)
let fall = (t ge 1100u)
let undershoot = 1000*(v_before - vecmin(v + 10*(1 - rise)))
let overshoot  = 1000*(vecmax(v*fall) - v_low)

* settling: last exit from the 1 percent band around the settled level
let out_rise = rise*(abs(v - v_high) gt 0.01*v_high)
let out_fall = fall*(abs(v - v_low) gt 0.01*v_low)
let settle_rise = 1e6*(vecmax(t*out_rise + 1000u*(1 - out_rise)) - 1000u)
let settle_fall = 1e6*(vecmax(t*out_fall + 1100u*(1 - out_fall)) - 1100u)

if $good eq 1
  echo "undershoot_mv = $&undershoot"
  echo "overshoot_mv = $&overshoot"
  echo "settle_rise_us = $&settle_rise"
  echo "settle_fall_us = $&settle_fall"
else
  echo "regulator off before the step, step figures not measured"
end
.endc

.end
