* Schald core input offset, loop closed through the kit's pass device

* ----------------------------------------------------------------------------
* core.sp    OTA input offset of the core from no load to 20 mA
* ----------------------------------------------------------------------------

.param esr=0.05
.include board.inc

* ============================================================================
* Core and its next stages
* ============================================================================

xdut   vin   0     vref  fb    vout  vg    ibp   ibn   rdy   isns  isns2 ibc   schald_core

* pass device, as in schald_pass, read in series for the sense copies
xmp    pass  vg    vin   vin   sg13_hv_pmos  w=8000u l=0.45u ng=2000
Vpass  pass  vout  dc    0
xcvg   vg    0     cparasitic    c=2p

* divider
Rtop   vout  fb    1.5meg
Rbot   fb    0     1.5meg
xcfb   fb    0     cparasitic    c=0.2p

* The sense copies are 1/2000 of the pass current. The clamp at zero stands
* for a copy that cannot reverse while VIN is still below the charged VOUT.
Bsns   vin   isns  i = max(i(vpass), 0)/2000
Rsns   vin   isns  100g
Bsns2  vin   isns2 i = max(i(vpass), 0)/2000
Rsns2  vin   isns2 100g

* The bias units follow the bias cell's UT ln(4) / R over corners, with R its
* three rhigh segments as one; 10 GOhm stands for its mirrors' output resistance.
Vrb    rb    0     dc    36m
xrb    rb    0     0     rhigh         w=0.5u  l=230.1u
Bbp    vin   ibp   i = 1.3863*8.6173e-5*(temper + 273.15)*(-i(vrb))/36m
Rbp    vin   ibp   10g
Bbn    ibn   0     i = 1.3863*8.6173e-5*(temper + 273.15)*(-i(vrb))/36m
Rbn    ibn   0     10g

* common-gate diode of the pass cell on IBC
xmd    ibc   ibc   vout  vin   sg13_hv_pmos  w=2u    l=1u

* RDY high from the start, as the bias cell's buffer drives it once running
Rrdy   vin   rdy   10k

* ============================================================================
* Supply ramp and load
* ============================================================================

* The capacitor starts at 1.2 V, so the soft start's ramp charges nothing.
Vsup   vsup   0    pwl(0 0 10u {vdd})
.ic v(cout1)=1.2 v(vout)=1.2

* load, 1 A per volt of load_n
Vload  load_n 0    pwl(0 0 1 0)
Gload  vout   0    load_n 0 1

.include pacer.inc

.options method=gear reltol=1e-4
.save v(vout) v(fb) v(vref) @bbp[i]

.control
set num_threads = 1

* ============================================================================
* Power-up at no load, then five loads
* ============================================================================

compose loads values 0 10u 100u 1m 10m 20m
let ramp = 1m
let window = 1m
let windows_max = 200

stop when time > 1m
tran 1u 10 0 50u uic

let k = 0
let load_was = 0
let off_points = 0
let unsettled_points = 0
let worst_mv = 0
while k < 6
  let load = loads[k]
  let n = length(time)
  let t_start = time[n-1]
  let t_ramp = t_start + ramp
  alter @vload[pwl] = [ 0 $&load_was $&t_start $&load_was $&t_ramp $&load 10 $&load ]
  let t_stop = t_ramp

  * settled once C dVOUT/dt stays below 25 nA in two windows in a row; a
  * point whose VOUT still swings over 5 mV in its second window is
  * cycling, and waiting longer only costs time
  let held = 0
  let windows = 0
  let stalled = 0
  let cycling = 0
  while (held lt 2) and (windows lt windows_max) and (stalled eq 0) and (cycling eq 0)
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
    meas tran vout_high max v(vout) from=$&t_begin to=$&t_end
    meas tran vout_low  min v(vout) from=$&t_begin to=$&t_end
    if (windows ge 1) and (vout_high - vout_low gt 5m)
      let cycling = 1
    end
    if drift_na lt 25
      let held = held + 1
    else
      let held = 0
    end
    let windows = windows + 1
  end

  * offset over the last window, withheld if VOUT is more than 5 % off
  meas tran vout_v avg v(vout) from=$&t_begin to=$&t_end
  meas tran fb_v   avg v(fb)   from=$&t_begin to=$&t_end
  meas tran vref_v avg v(vref) from=$&t_begin to=$&t_end
  meas tran ibias  avg @bbp[i] from=$&t_begin to=$&t_end
  let ibias_na = 1e9*ibias
  let offset = 1000*(fb_v - vref_v)
  let load_ma = 1000*load
  let wait_ms = 1000*(t_end - t_ramp)
  set state = "on"
  if abs(vout_v - 1.2) gt 0.06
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
  if cycling eq 1
    set settled = "cycling"
  end
  echo "point $&load_ma mA: FB less VREF $&offset mV, VOUT $&vout_v V, C dVOUT/dt $&drift_na nA, $&wait_ms ms after the ramp, $settled, bias $&ibias_na nA, $state"
  if abs(offset) gt abs(worst_mv)
    let worst_mv = offset
  end
  if (stalled eq 1) or (cycling eq 1)
    break
  end
  let load_was = load
  let k = k + 1
end

if (off_points gt 0) or (unsettled_points gt 0) or (k lt 6)
  echo "$&off_points points off, $&unsettled_points unsettled, $&k of 6 run: offset not measured"
else
  echo "offset_mv = $&worst_mv"
end

.endc

.end
