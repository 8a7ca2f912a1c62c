* Schald function: power-up, then 0, 1 and 20 mA

* ----------------------------------------------------------------------------
* function.sp    Output error after power-up at three loads
* ----------------------------------------------------------------------------

.param esr=0.05
.include board.inc
.include ../spice/schald.sp

* ============================================================================
* Regulator, supply ramp and load
* ============================================================================

xdut   vin vout vref en 0 schald
Vsup   vsup  0  pwl(0 0 10u {vdd})
Iload  vout  0  pwl(0 0 4m 0 4.001m 1m 4.5m 1m 4.501m 20m 5m 20m)

* bias probe, a copy of the core's 50 nA reference diode
xprobe probe xdut.ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6

.include pacer.inc

.options method=gear reltol=1e-4
.save v(vout) v(vin) i(vprobe)

.control
set num_threads = 1
tran 1u 5m 0 50u

* settled output at each load, 4 ms allowed at no load for the slow light-load loop
meas tran vout_0ma_v  avg v(vout) from=3.90m to=4.00m
meas tran vout_1ma_v  avg v(vout) from=4.40m to=4.50m
meas tran vout_20ma_v avg v(vout) from=4.90m to=5.00m
meas tran ibias_end   avg i(vprobe) from=4.90m to=5.00m

let error = 1000*max(max(abs(vout_0ma_v-1.2), abs(vout_1ma_v-1.2)), abs(vout_20ma_v-1.2))
let ibias_na = -1e9*ibias_end
echo "ibias_na = $&ibias_na"

* a dead bias cell would still give a number, so withhold it
if ibias_na < 10
  echo "bias current below 10 nA, vout_error_mv not measured"
else
  echo "vout_error_mv = $&error"
end
.endc

.end
