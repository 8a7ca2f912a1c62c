* Schald supply rejection at 10 mA from a transient

* ----------------------------------------------------------------------------
* psrr.sp    Supply rejection at 1 kHz and 1 MHz, 10 mA
* ----------------------------------------------------------------------------

.param esr=0.05
.param t1m=1.5m t1k=1.6m
.csparam t1m={t1m} t1k={t1k}
.include board.inc
.include ../spice/schald.sp

* ============================================================================
* Regulator, supply with its ripple, 10 mA
* ============================================================================

* 10 mV at 1 MHz for 8 us after the power-up, then 10 mV at 1 kHz for three
* periods. The first 3 us and the first period let the response settle, and
* the figures come from the whole periods after them. The second 1 MHz source
* cancels the first after eight periods.
xdut   vin vout vref en 0 schald
Vramp  vsup0  0      pwl(0 0 10u {vdd})
V1meg  vsup1  vsup0  sin(0 10m 1meg {t1m})
V1megx vsup2  vsup1  sin(0 -10m 1meg {t1m + 8u})
V1k    vsup   vsup2  sin(0 10m 1k {t1k})
Rload  vout  0  120                 ; 10 mA at 1.2 V

* bias probe, a copy of the core's 50 nA reference diode
xprobe probe xdut.ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6

.include pacer.inc

.options method=gear reltol=1e-4
.save v(vout) v(vin) v(xdut.vg) v(xdut.rdy) i(vprobe)

.control
set num_threads = 1
let tstop = t1k + 3m
tran 1u $&tstop 0 1u

* ============================================================================
* Regulator state before the ripple
* ============================================================================

let op_from = t1m - 100u
let drift_from = t1m - 200u
let drift_to = t1m - 150u
let drift_back = t1m - 50u
meas tran vout_op_v avg v(vout)     from=$&op_from to=$&t1m
meas tran rdy_op_v  avg v(xdut.rdy) from=$&op_from to=$&t1m
meas tran vin_op_v  avg v(vin)      from=$&op_from to=$&t1m
meas tran ibias_op  avg i(vprobe)   from=$&op_from to=$&t1m
meas tran vout_a    avg v(vout)     from=$&drift_from to=$&drift_to
meas tran vout_b    avg v(vout)     from=$&drift_back to=$&t1m
let ibias_op_na = -1e9*ibias_op
let drift_na = 1e9*1u*abs(vout_b - vout_a)/150u
echo "vout_op_v = $&vout_op_v"
echo "rdy_op_v = $&rdy_op_v"
echo "ibias_op_na = $&ibias_op_na"
echo "drift_na = $&drift_na"
set good = 1
if (abs(vout_op_v - 1.2) gt 0.06) or (rdy_op_v lt vin_op_v/2) or (ibias_op_na lt 10)
  set good = 0
end

* ============================================================================
* Projection on whole periods
* ============================================================================

* 1 MHz, five periods after three
set proj_gate = xdut.vg
let proj_freq = 1meg
let proj_start = t1m
let proj_from = t1m + 3u
let proj_to = t1m + 8u
source $ROOT/benches/project.ctl
let psrr_1m = 20*log10(amp_vin/amp_vout)

* 1 kHz, two periods after one
let proj_freq = 1k
let proj_start = t1k
let proj_from = t1k + 1m
let proj_to = t1k + 3m
source $ROOT/benches/project.ctl
let psrr_1k = 20*log10(amp_vin/amp_vout)
let follow_1k = sin_vg/sin_vin
let quadrature_1k = cos_vg/sin_vin

* share of the supply ripple that the gate follows at 1 kHz, a design aid
echo "vg_follow_1k = $&follow_1k"
echo "vg_quadrature_1k = $&quadrature_1k"

if $good eq 1
  echo "psrr_1k_db = $&psrr_1k"
  echo "psrr_1m_db = $&psrr_1m"
else
  echo "regulator off before the ripple, rejection not measured"
end
.endc

.end
