* Schald supply rejection at 10 mA

.param esr=0.05
.include board.inc
.include ../spice/schald.sp

xdut   vin vout vref en 0 schald
Vsup   vsup  0  dc {vdd} ac 1
Rload  vout  0  120                 ; 10 mA at 1.2 V

xprobe probe xdut.ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6

.options method=gear reltol=1e-4

* starting guess only, the circuit decides the state
.nodeset v(vout)=1.2

.control
op
let vout_op_v = v(vout)
let rdy_op_v = v(xdut.rdy)
let vin_op_v = v(vin)
let ibias_op_na = -1e9*i(vprobe)
echo "vout_op_v = $&vout_op_v"
echo "rdy_op_v = $&rdy_op_v"
echo "ibias_op_na = $&ibias_op_na"
let ipass = @n.xdut.xpass.xmp.nsg13_hv_pmos[ids]
set ipass_op = "$&ipass"

* An operating point with the regulator off reads as a large rejection. ngspice
* replaces a failed op with a transient snapshot, so the state is judged by its values.
set good = 1
if (abs(vout_op_v - 1.2) gt 0.06) or (rdy_op_v lt vin_op_v/2) or (ibias_op_na lt 10)
  set good = 0
end

ac dec 20 10 10meg

* The ac solves its own op. One that lands elsewhere than the op checked above
* would give the rejection of another state, so the pass current must agree.
let ipass = @n.xdut.xpass.xmp.nsg13_hv_pmos[ids]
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
