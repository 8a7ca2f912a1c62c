* Schald supply rejection at 10 mA from a transient

* ----------------------------------------------------------------------------
* psrr.sp    Supply rejection at 1 kHz and 1 MHz, 10 mA
* ----------------------------------------------------------------------------

.param esr=0.05
.param t1m=1.5m t1k=1.6m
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

* The sine on this node of its own holds the step near 200 ns through the first
* 500 us, where longer steps stop with timestep too small (at 104 us at ff, 70 C,
* wcs passives and 1.6 V with a 100 us grid of breakpoints).
Bpace  pace_s    0       v = sin(6.2831853*180k*time)*v(pace_env)
Venv   pace_env  0       pwl(0 1 500u 1 510u 0)
Rpace  pace_s    pace_n  1
Cpace  pace_n    0       1n

.options method=gear reltol=1e-4
.save v(vout) v(vin) v(xdut.vg) v(xdut.rdy) i(vprobe)

.control
set num_threads = 1
* 1.5m and 1.6m below are t1m and t1k; change them together
tran 1u 4.6m 0 1u

* ============================================================================
* Regulator state before the ripple
* ============================================================================

meas tran vout_op_v avg v(vout)     from=1.40m to=1.50m
meas tran rdy_op_v  avg v(xdut.rdy) from=1.40m to=1.50m
meas tran vin_op_v  avg v(vin)      from=1.40m to=1.50m
meas tran ibias_op  avg i(vprobe)   from=1.40m to=1.50m
meas tran vout_a    avg v(vout)     from=1.30m to=1.35m
meas tran vout_b    avg v(vout)     from=1.45m to=1.50m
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

* VIN, VOUT and VG are projected on the sine and cosine of each ripple over
* whole periods of the raw time points, by the trapezoid rule. The sine is
* first made orthogonal to a straight line over the window, so that a slow
* drift of VOUT is not read as ripple.
let n = length(time)
let later = time[1,n-1]
let earlier = time[0,n-2]
let dt = later - earlier
let tm = (later + earlier)/2
let w_vin = (v(vin)[1,n-1] + v(vin)[0,n-2])/2
let w_vout = (v(vout)[1,n-1] + v(vout)[0,n-2])/2
let w_vg = (v(xdut.vg)[1,n-1] + v(xdut.vg)[0,n-2])/2

* 1 MHz, five periods after three; 1 kHz, two periods after one
compose freqs  values 1meg 1k
compose starts values 1.5m 1.6m
compose from   values 1.503m 2.6m
compose to     values 1.508m 4.6m
let k = 0
while k lt 2
  let f = freqs[k]
  let mask = dt*(tm ge from[k])*(tm lt to[k])
  let span = mean(mask)
  let trend = tm - mean(mask*tm)/span
  let s = sin(2*pi*f*(tm - starts[k]))
  let c = cos(2*pi*f*(tm - starts[k]))
  let s = s - mean(mask*s*trend)/mean(mask*trend*trend)*trend
  let ss = mean(mask*s*s)
  let cc = mean(mask*c*c)
  foreach node vin vout vg
    let w = w_$node - mean(mask*w_$node)/span
    let sin_$node = mean(mask*w*s)/ss
    let cos_$node = mean(mask*w*c)/cc
  end
  let amp_vin = sqrt(sin_vin^2 + cos_vin^2)
  let amp_vout = sqrt(sin_vout^2 + cos_vout^2)
  if k eq 0
    let psrr_1m = 20*log10(amp_vin/amp_vout)
  else
    let psrr_1k = 20*log10(amp_vin/amp_vout)
    let follow_1k = sin_vg/sin_vin
    let quadrature_1k = cos_vg/sin_vin
  end
  let k = k + 1
end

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
