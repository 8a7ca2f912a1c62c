* Schald no-load ground current

* ----------------------------------------------------------------------------
* iq.sp    No-load ground current from a transient
* ----------------------------------------------------------------------------

.param esr=0.05
.include board.inc
.include ../spice/schald.sp

* ============================================================================
* Regulator, supply ramp, no load
* ============================================================================

* The off-chip capacitor starts charged to 1.2 V, so the output needs no
* charging current and the 10 to 20 ms light-load settling stays small.
xdut   vin vout vref en 0 schald
Vsup   vsup  0  pwl(0 0 10u {vdd})
.ic v(cout1)=1.2 v(vout)=1.2

* bias probe, a copy of the core's 50 nA reference diode
xprobe probe xdut.ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6

.include pacer.inc

.options method=gear reltol=1e-4
.save v(vout) v(vin) v(xdut.rdy) i(vsup) i(vprobe)

.control
set num_threads = 1
tran 1u 40m 0 50u uic

* ============================================================================
* Regulator state over the last 10 ms
* ============================================================================

meas tran vout_v avg v(vout)     from=30m to=40m
meas tran rdy_v  avg v(xdut.rdy) from=30m to=40m
meas tran vin_v  avg v(vin)      from=30m to=40m
meas tran ibias  avg i(vprobe)   from=30m to=40m
let ibias_na = -1e9*ibias
echo "vout_v = $&vout_v"
echo "ibias_na = $&ibias_na"

* judged here, because linearize below makes a new plot without these
set good = 1
if (abs(vout_v - 1.2) gt 0.06) or (rdy_v lt vin_v/2) or (ibias_na lt 10)
  set good = 0
end

* ============================================================================
* Ground current where the capacitor current is below 25 nA
* ============================================================================

* VIN's current less the capacitor's, from 5 ms on, on a 10 us grid
linearize v(vout) i(vsup)
let t = time
let charge = 1u*deriv(v(vout))
let quiet = (abs(charge) lt 25n) and (t gt 5m)
let samples = mean(quiet)*length(quiet)
let iq = 1e6*mean((-i(vsup) - charge)*quiet)/(mean(quiet) + 1e-30)
echo "iq_samples = $&samples"

if $good eq 0
  echo "regulator off, iq_ua not measured"
else
  if samples lt 100
    echo "capacitor current never below 25 nA, iq_ua not measured"
  else
    echo "iq_ua = $&iq"
  end
end
.endc

.end
