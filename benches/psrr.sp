* Schald supply rejection at 10 mA

.param esr=0.05
.include board.inc
.include guess.inc

* regulator built from its blocks, so that guess.inc names its nets
xbias  vin 0 en ibp ibn rdy schald_bias
xcore  vin 0 vref fb vout vg ibp ibn rdy isns isns2 ibc schald_core
xpass  vin vg vout isns isns2 ibc 0 schald_pass
xdiv   vout fb 0 schald_divider
Vsup   vsup  0  dc {vdd} ac 1 pwl(0 0 10u {vdd})
Rload  vout  0  120                 ; 10 mA at 1.2 V

xprobe probe ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6

.options method=gear reltol=1e-4

.control
set num_threads = 1
* The circuit powers up from a 10 us VIN ramp; its end is Newton's guess.
tran 1u 5m
source $ROOT/benches/guess.ctl
op
let vout_op_v = v(vout)
let rdy_op_v = v(rdy)
let vin_op_v = v(vin)
let ibias_op_na = -1e9*i(vprobe)
echo "vout_op_v = $&vout_op_v"
echo "rdy_op_v = $&rdy_op_v"
echo "ibias_op_na = $&ibias_op_na"
let ipass = @n.xpass.xmp.nsg13_hv_pmos[ids]
set ipass_op = "$&ipass"

* An operating point with the regulator off reads as a large rejection. The state
* is judged by its values.
set good = 1
if (abs(vout_op_v - 1.2) gt 0.06) or (rdy_op_v lt vin_op_v/2) or (ibias_op_na lt 10)
  set good = 0
end

ac dec 20 10 10meg

* The ac solves its own op. One that lands elsewhere than the op checked above
* would give the rejection of another state, so the pass current must agree.
let ipass = @n.xpass.xmp.nsg13_hv_pmos[ids]
let drift = abs(ipass - ($ipass_op))
if drift gt 0.01*abs($ipass_op) + 1n
  set good = 0
  echo "ac operating point differs from the op (pass current $ipass_op and $&ipass A)"
end
let rejection = -db(v(vout))
meas ac psrr_1k  find rejection at=1k
meas ac psrr_1m  find rejection at=1meg

if $good eq 1
  echo "psrr_1k_db = $&psrr_1k"
  echo "psrr_1m_db = $&psrr_1m"
else
  echo "regulator off at the operating point, rejection not measured"
end
.endc

.end
