* Schald no-load ground current

.param esr=0.05 ramp=1
.include board.inc
.include guess.inc

* regulator built from its blocks, so that guess.inc names its nets
xbias  vin 0 en ibp ibn rdy schald_bias
xcore  vin 0 vref fb vout vg ibp ibn rdy isns isns2 ibc schald_core
xpass  vin vg vout isns isns2 ibc 0 schald_pass
xdiv   vout fb 0 schald_divider
Vsup   vsup  0  dc {vdd} pwl(0 {vdd*(1-ramp)} 10u {vdd})  ; ramp=0 holds VIN for the measured transient

* The transient starts from the settled no-load operating point, so the off-chip
* capacitor sits at its regulated voltage and the 10 to 20 ms light-load settling
* never enters the average.
xprobe probe ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6

.options method=gear reltol=1e-4

.control
set num_threads = 1
* The circuit powers up from a 10 us VIN ramp; its end is Newton's guess.
tran 1u 5m
alterparam ramp = 0
source $ROOT/benches/guess.ctl
tran 1u 3m
let vout_op_v = v(vout)[0]
let rdy_op_v = v(rdy)[0]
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

linearize v(vout) i(vsup)
let t = time
let v = v(vout)

* supply current less the capacitor's, averaged only where the capacitor current is below 25 nA
let isup = -i(vsup)
let charge = 1u*deriv(v)
let quiet = (abs(charge) lt 25n) and (t gt 0.5m)
let samples = mean(quiet)*length(quiet)
let iq = 1e6*mean((isup - charge)*quiet)/(mean(quiet) + 1e-30)
echo "iq_samples = $&samples"

if $good eq 0
  echo "regulator off at the operating point, iq_ua not measured"
else
  if samples lt 100
    echo "capacitor current never below 25 nA, iq_ua not measured"
  else
    echo "iq_ua = $&iq"
  end
end
.endc

.end
