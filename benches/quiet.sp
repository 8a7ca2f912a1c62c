* Schald constant-load stillness after power-up

* ----------------------------------------------------------------------------
* quiet.sp    Gate ripple at constant load after power-up
* ----------------------------------------------------------------------------

.param esr=0.01 iq_load=1m

* Slowest time constant at this load. The light-load loop, CL/(beta A2 gmp),
* takes about 9 ms with the divider's 0.45 uA alone, and 20 ms at fast_hot,
* where the second output rests steered. gmp grows with the load but A2 falls
* towards the hand-off, so the time constant is taken to fall with the square
* root of the current only; the 400 us floor covers the main loop in region B
* and the gate drive's inner loops. The load comes on after the soft start
* has ended.
.param tau_slow={iq_load > 0 ? max(9m*sqrt(0.45u/(0.45u + iq_load)), 400u) : 20m}
.param tload=1m
.param twait={tload + 5*tau_slow}
.param twindow={3*tau_slow}
.param tstop={twait + twindow}

* Largest step: 200 ns from 1 mA up, a tenth of the fastest inner cycle seen
* (470 kHz there), longer with the square root of the load below it (130 kHz
* at 100 uA), and at most a 3000th of the window. With longer steps gear
* damps a small growing cycle and the gate reads still.
.param tmax={min(twindow/3000, max(200n, 200n*sqrt(1m/(iq_load + 1p))))}

.include board.inc
.include ../spice/schald.sp

* ============================================================================
* Regulator, supply ramp and constant load
* ============================================================================

xdut   vin vout vref en 0 schald
Vsup   vsup  0  pwl(0 0 10u {vdd})
Iload  vout  0  pwl(0 0 {tload-10u} 0 {tload} {iq_load})

* bias probe, a copy of the core's 50 nA reference diode
xprobe probe xdut.ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6

* Meant as breakpoints every 200 ns through the first 500 us, since with the
* longer steps that light loads allow the power-up stopped with timestep too
* small at 4.6 us or at 104 us. With its zero width ngspice 45 places them only
* up to the first corner, so the step bound below does the work. The node
* touches nothing else.
Vgrid  grid_n  0  pulse(0 1 0 200n 200n 0 400n 1250)
Rgrid  grid_n  0  1meg

* The control block reads the times back from these resistors.
Rwait   twait_n   0  {twait}
Rwindow twindow_n 0  {twindow}
Rstep   tstep_n   0  {tmax}

.options method=gear reltol=1e-4
.save v(vout) v(xdut.vg) v(vin) v(xdut.rdy) i(vprobe)

.control
set num_threads = 1
let t_wait = @rwait[resistance]
let t_window = @rwindow[resistance]
let t_stop = t_wait + t_window
let t_step = @rstep[resistance]
tran $&t_step $&t_stop 0 $&t_step

* regulator state over the window
meas tran vout_v   avg v(vout)     from=$&t_wait to=$&t_stop
meas tran ibias    avg i(vprobe)   from=$&t_wait to=$&t_stop
meas tran rdy_v    avg v(xdut.rdy) from=$&t_wait to=$&t_stop
meas tran vin_v    avg v(vin)      from=$&t_wait to=$&t_stop
meas tran vout_max max v(vout)     from=$&t_wait to=$&t_stop
meas tran vout_min min v(vout)     from=$&t_wait to=$&t_stop
let ibias_na = -1e9*ibias
let vout_ripple = 1000*(vout_max - vout_min)
let window_ms = 1000*t_window
echo "vout_v = $&vout_v"
echo "ibias_na = $&ibias_na"
echo "window_ms = $&window_ms"

* drift from the means of the first and last fifth of the window, so that a
* cycle averages out; C dVOUT/dt for the output
let t_first = t_wait + t_window/5
let t_last = t_stop - t_window/5
meas tran vout_first avg v(vout)    from=$&t_wait to=$&t_first
meas tran vout_last  avg v(vout)    from=$&t_last to=$&t_stop
meas tran vg_first   avg v(xdut.vg) from=$&t_wait to=$&t_first
meas tran vg_last    avg v(xdut.vg) from=$&t_last to=$&t_stop
let drift_na = 1e9*1u*abs(vout_last - vout_first)/(0.8*t_window)
echo "drift_na = $&drift_na"

* gate ripple about its own trend line, so that a slow drift is not read as a cycle
let vg_slope = (vg_last - vg_first)/(0.8*t_window)
let vg_about = v(xdut.vg) - vg_first - vg_slope*(time - t_wait - t_window/10)
meas tran vg_max max vg_about from=$&t_wait to=$&t_stop
meas tran vg_min min vg_about from=$&t_wait to=$&t_stop
let vg_ripple = 1000*(vg_max - vg_min)
let vg_drift_mv = 1000*abs(vg_last - vg_first)/0.8
echo "vg_drift_mv = $&vg_drift_mv"

* regulator off: bias below 10 nA, RDY low or VOUT more than 5 % off. A still
* gate whose output is moving is withheld, since the window is not settled; a
* rippling gate fails whatever the drift.
if (abs(vout_v - 1.2) gt 0.06) or (rdy_v lt vin_v/2) or (ibias_na lt 10)
  echo "regulator off in the window, vg_ripple_mv not measured"
else
  echo "vout_ripple_mv = $&vout_ripple"
  if (drift_na gt 25) and (vg_ripple lt 5)
    echo "output still moving, C dVOUT/dt above 25 nA, vg_ripple_mv not measured"
  else
    echo "vg_ripple_mv = $&vg_ripple"
  end
end
.endc

.end
