* Schald output over line and load

* ----------------------------------------------------------------------------
* dc.sp    Settled output at three lines and four loads
* ----------------------------------------------------------------------------

.param esr=0.05
.include board.inc
.include ../spice/schald.sp

* ============================================================================
* Regulator, supply and load
* ============================================================================

xdut   vin vout vref en 0 schald

* The bench sets VIN itself at every corner, so the corner's vdd is unused.
Vramp  ramp_n  0  pwl(0 0 10u 1)
Vline  line_n  0  pwl(0 1.4 1 1.4)
Bsup   vsup    0  v = v(ramp_n)*v(line_n)

* load, 1 A per volt of load_n
Vload  load_n  0  pwl(0 0 1 0)
Gload  vout    0  load_n 0 1

* bias probe, a copy of the core's 50 nA reference diode
xprobe probe xdut.ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6

.include pacer.inc

.options method=gear reltol=1e-4

* A truncation-error factor of 1 instead of 7, because about one mismatch
* sample in fifty stopped with timestep too small in the power-up at the
* default. It costs about 1.8 times the run time.
.options trtol=1
.save v(vout) v(vin) v(xdut.rdy) i(vprobe)

.control
set num_threads = 1

* ============================================================================
* Power-up, then twelve points
* ============================================================================

* Line and load follow 1 ms ramps, written into their PWL sources at each
* pause. A sudden step, and a jump from no load to 20 mA even through an RC,
* stopped with timestep too small at 1.4 V, hence the ramps and the order.
compose lines values 1.4 1.4 1.4 1.4 1.6 1.6 1.6 1.6 2.0 2.0 2.0 2.0
compose loads values 0   10u 1m  20m 20m 1m  10u 0   0   10u 1m  20m
let ramp = 1m
let window = 1m
let windows_max = 200

* With 200 us steps, one sample stopped with timestep too small after the ramp
* from 1 mA to 10 uA, as M8 took the gate again.
stop when time > 1m
tran 1u 10 0 100u

let k = 0
let line_was = 1.4
let load_was = 0
let off_points = 0
let unsettled_points = 0
let vlow = 10
let vhigh = 0
while k < 12
  let line = lines[k]
  let load = loads[k]
  let n = length(time)
  let t_start = time[n-1]
  let t_ramp = t_start + ramp
  alter @vline[pwl] = [ 0 $&line_was $&t_start $&line_was $&t_ramp $&line 10 $&line ]
  alter @vload[pwl] = [ 0 $&load_was $&t_start $&load_was $&t_ramp $&load 10 $&load ]
  let t_stop = t_ramp

  * settled once C dVOUT/dt stays below 25 nA in two windows in a row
  let held = 0
  let windows = 0
  let stalled = 0
  while (held lt 2) and (windows lt windows_max) and (stalled eq 0)
    let t_stop = t_stop + window
    delete all
    stop when time > $&t_stop
    resume
    let n = length(time)
    let t_end = time[n-1]
    if t_end lt t_stop
      let stalled = 1
    end
    let t_begin = t_end - window
    let t_half = t_end - window/2
    meas tran vout_first avg v(vout) from=$&t_begin to=$&t_half
    meas tran vout_last  avg v(vout) from=$&t_half  to=$&t_end
    let drift_na = 1e9*1u*abs(vout_last - vout_first)/(window/2)
    if drift_na lt 25
      let held = held + 1
    else
      let held = 0
    end
    let windows = windows + 1
  end

  * regulator off: bias below 10 nA, RDY low or VOUT more than 5 % off
  meas tran vout_v avg v(vout)     from=$&t_begin to=$&t_end
  meas tran rdy_v  avg v(xdut.rdy) from=$&t_begin to=$&t_end
  meas tran vin_v  avg v(vin)      from=$&t_begin to=$&t_end
  meas tran ibias  avg i(vprobe)   from=$&t_begin to=$&t_end
  let ibias_na = -1e9*ibias
  let wait_ms = 1000*(t_end - t_ramp)
  let load_ma = 1000*load
  set state = "on"
  if (abs(vout_v - 1.2) gt 0.06) or (rdy_v lt vin_v/2) or (ibias_na lt 10)
    set state = "off"
    let off_points = off_points + 1
  end
  set settled = "settled"
  if held lt 2
    set settled = "unsettled"
    let unsettled_points = unsettled_points + 1
  end
  if stalled eq 1
    set settled = "stopped"
  end
  echo "point $&line V $&load_ma mA: VOUT $&vout_v V, C dVOUT/dt $&drift_na nA, $&wait_ms ms after the ramp, $settled, bias $&ibias_na nA, $state"
  if vout_v lt vlow
    let vlow = vout_v
  end
  if vout_v gt vhigh
    let vhigh = vout_v
  end
  if stalled eq 1
    break
  end
  let line_was = line
  let load_was = load
  let k = k + 1
end

if (off_points gt 0) or (unsettled_points gt 0) or (k lt 12)
  echo "$&off_points points off, $&unsettled_points unsettled, $&k of 12 run: output range not measured"
else
  echo "vout_min_v = $&vlow"
  echo "vout_max_v = $&vhigh"
end
.endc

.end
