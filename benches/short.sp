* Schald output short at 1 mA and recovery

.param esr=0.05
.include board.inc
.include ../spice/schald.sp

xdut   vin vout vref en 0 schald

* The whole regulator has no operating point that Newton's method finds at
* slow_cold, so the deck powers up and lets the output settle first.
Vsup   vsup  0  dc {vdd} pwl(0 0 10u {vdd})
Rload  vout  0  1200

* 10 mOhm to ground from 600 us to 700 us. The conductance ramps in 1 us,
* since an ideal switch stops the time step at fast_hot.
Bshort vout   nshort i = 100*v(ctl)*v(vout, nshort)
Vshort nshort 0      dc 0
Vctl   ctl    0      pwl(0 0 600u 0 601u 1 700u 1 701u 0)

xprobe probe xdut.ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6

.options method=gear reltol=1e-4
.save v(vout) v(vin) v(xdut.rdy) i(vshort) i(vprobe)

.control
set num_threads = 1
tran 0.1u 1100u
linearize v(vout) v(vin) v(xdut.rdy) i(vshort) i(vprobe)
let t = time
let v = v(vout)

* settled at 1 mA before the short, bias and RDY up
let before = (t ge 580u) and (t le 600u)
let vout_before_v = mean(v*before)/mean(before)
let ibias_na = -1e9*mean(i(vprobe)*before)/mean(before)
let rdy_margin = mean((v(xdut.rdy) - 0.5*v(vin))*before)/mean(before)
echo "vout_before_v = $&vout_before_v"
echo "ibias_before_na = $&ibias_na"
set good = 1
if (abs(vout_before_v - 1.2) gt 0.012) or (ibias_na lt 10) or (rdy_margin lt 0)
  set good = 0
end

* short current over the last 20 us of the short
let late = (t ge 680u) and (t le 700u)
let ishort = 1e3*i(vshort)
let ishort_mean = mean(ishort*late)/mean(late)
let ishort_low = vecmin(ishort*late + 1e6*(1 - late))
let ishort_high = vecmax(ishort*late - 1e6*(1 - late))
echo "short current from $&ishort_low to $&ishort_high mA over the last 20 us"

* recovery into 1.188 to 1.212 V after the release at 700 us
let after = t gt 700u
let outside = after and ((v lt 1.188) or (v gt 1.212))
let last_out = vecmax(t*outside)
let recover = 1e6*(last_out - 700u)
let vout_end = v[length(v) - 1]
echo "vout_end_v = $&vout_end"

if $good eq 0
  echo "regulator not settled before the short, figures not measured"
else
  echo "ishort_ma = $&ishort_mean"
  if last_out ge t[length(t) - 2]
    echo "output not back within 1 percent by the end, recover_us not measured"
  else
    echo "recover_us = $&recover"
  end
end
.endc

.end
