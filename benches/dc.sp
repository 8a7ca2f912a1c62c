* Schald output over line and load

.param esr=0.05
.include board.inc
.include ../spice/schald.sp

xdut   vin vout vref en 0 schald
Vsup   vsup  0  dc {vdd}
Rload  vout  0  1e12                ; resistive, so no step of the operating point can pull VOUT below ground

* bias probe, a copy of the core's 50 nA reference diode
xprobe probe xdut.ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6

.options method=gear reltol=1e-4

* Starting guess only. RDY, the bias and the gate are left to Newton's method,
* because guesses on them make gmin stepping fail at slow_cold.
.nodeset v(vout)=1.2 v(xdut.xcore.ss)={vdd} v(xdut.xcore.sb)=0

.control
set num_threads = 1

* ============================================================================
* No-load operating point
* ============================================================================

* A regulator that is off (bias below 10 nA, RDY below VIN/2, VOUT more than
* 5 % from 1.2 V) withholds the figures. ngspice replaces a failed op with a
* transient snapshot, so the state is judged by its values.
op
let vout_op_v = v(vout)
let rdy_op_v = v(xdut.rdy)
let vin_op_v = v(vin)
let ibias_op_na = -1e9*i(vprobe)
echo "vout_op_v = $&vout_op_v"
echo "rdy_op_v = $&rdy_op_v"
echo "ibias_op_na = $&ibias_op_na"
set good = 1
if (abs(vout_op_v - 1.2) gt 0.06) or (rdy_op_v lt vin_op_v/2) or (ibias_op_na lt 10)
  set good = 0
  echo "no-load operating point off"
end

* ============================================================================
* Line sweeps at 0, 10 uA, 50 uA, 1 mA, 10 mA and 20 mA
* ============================================================================

* Every point of every sweep is judged as the operating point is. With the
* no-load point off the sweeps are skipped, because each failed point costs
* minutes of gmin and source stepping and the figures are withheld anyway.
set vlow = 10
set vhigh = 0
if $good eq 1
foreach load 1e12 120k 24k 1200 120 60
  alter rload=$load
  dc vsup 1.4 2.0 0.05
  let low = vecmin(v(vout))
  let high = vecmax(v(vout))
  let ibias_min = -1e9*vecmax(i(vprobe))
  let half_vin = v(vin)/2
  let rdy = v(xdut.rdy)
  let ibias = -1e9*i(vprobe)
  let off = (abs(v(vout) - 1.2) gt 0.06) or (rdy lt half_vin) or (ibias lt 10)
  let off_points = mean(off)*length(off)
  echo "load $load Ohm: vout from $&low to $&high V, bias at least $&ibias_min nA, $&off_points points off"
  if off_points gt 0
    set good = 0
  end
  if low lt $vlow
    set vlow = "$&low"
  end
  if high gt $vhigh
    set vhigh = "$&high"
  end
end
end

if $good eq 1
  echo "vout_min_v = $vlow"
  echo "vout_max_v = $vhigh"
else
  echo "regulator off at some point, output range not measured"
end
.endc

.end
