* Schald supply rejection at 1 kHz and 10 mA, open and closed loop

* ----------------------------------------------------------------------------
* psrrterms.sp    Gate following and open-loop rejection at 1 kHz
* ----------------------------------------------------------------------------

.param esr=0.05
.include board.inc

* ============================================================================
* Regulator built from its blocks, FB held after the power-up
* ============================================================================

* The divider's tap reaches FB through a buffer and a switch. While the switch
* is closed the regulator powers up and settles at 10 mA, with the loop as
* built but for the buffer; at 1.5 ms it opens and Chold keeps FB at its
* settled value, so the 1 kHz ripple that follows meets the open loop. The
* buffer keeps Chold off the divider's 750 kOhm while the loop is closed.
xbias  vin 0 en ibp ibn rdy schald_bias
xcore  vin 0 vref fb vout vg ibp ibn rdy isns isns2 ibc schald_core
xpass  vin vg vout isns isns2 ibc 0 schald_pass
xdiv   vout fbd 0 schald_divider
Efb    fbb  0    fbd  0  1
Sfb    fbb  fb   hold_n 0 closed
Chold  fb   0    1n
Vhold  hold_n 0  pwl(0 1 1.5m 1 1.501m 0)
.model closed sw vt=0.5 vh=0.1 ron=1 roff=1e15

Vramp  vsup0 0      pwl(0 0 10u {vdd})
V1k    vsup  vsup0  sin(0 10m 1k 1.6m)
Rload  vout  0      120                 ; 10 mA at 1.2 V

* bias probe, a copy of the core's 50 nA reference diode
xprobe probe ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6

.include pacer.inc

.options method=gear reltol=1e-4
.save v(vout) v(vin) v(vg) v(fb) v(rdy) i(vprobe)
.save @n.xpass.xmp.nsg13_hv_pmos[gm] @n.xpass.xmp.nsg13_hv_pmos[gds]

.control
set num_threads = 1
tran 1u 4.6m 0 1u

* ============================================================================
* Operating point before the ripple
* ============================================================================

meas tran vout_op_v avg v(vout)   from=1.40m to=1.50m
meas tran rdy_op_v  avg v(rdy)    from=1.40m to=1.50m
meas tran vin_op_v  avg v(vin)    from=1.40m to=1.50m
meas tran ibias_op  avg i(vprobe) from=1.40m to=1.50m
meas tran vg_op_v   avg v(vg)     from=1.40m to=1.50m
meas tran gmp_s     avg @n.xpass.xmp.nsg13_hv_pmos[gm]  from=1.40m to=1.50m
meas tran gds_s     avg @n.xpass.xmp.nsg13_hv_pmos[gds] from=1.40m to=1.50m
let ibias_op_na = -1e9*ibias_op
echo "vout_op_v = $&vout_op_v"
echo "vg_op_v = $&vg_op_v"
echo "ibias_op_na = $&ibias_op_na"
let gds_ms = 1000*gds_s
let gds_over_gmp = gds_s/gmp_s
echo "gmp_ms = $&gmp_s"
echo "gds_ms = $&gds_ms"
echo "gds_over_gmp = $&gds_over_gmp"

* ============================================================================
* Projection on two whole periods after one
* ============================================================================

set proj_gate = vg
let proj_freq = 1k
let proj_start = 1.6m
let proj_from = 2.6m
let proj_to = 4.6m
source $ROOT/benches/project.ctl

* a is the share of VIN that VG follows with the loop open; the open-loop
* rejection is the VIN to VOUT ratio with FB held
let a_open = sin_vg/sin_vin
let a_quadrature = cos_vg/sin_vin
let rejection_open = 20*log10(amp_vin/amp_vout)
meas tran fb_a avg v(fb) from=2.6m to=2.7m
meas tran fb_b avg v(fb) from=4.5m to=4.6m
let fb_drift_uv = 1e6*(fb_b - fb_a)
echo "fb_drift_uv = $&fb_drift_uv"
if (abs(vout_op_v - 1.2) gt 0.06) or (rdy_op_v lt vin_op_v/2) or (ibias_op_na lt 10)
  echo "regulator off before the ripple, open-loop terms not measured"
else
  echo "a_open = $&a_open"
  echo "a_quadrature = $&a_quadrature"
  echo "rejection_open_db = $&rejection_open"
end
.endc

.end
