* Schald start-up into load, EN rising at steady VIN into 60 Ohm

* ----------------------------------------------------------------------------
* startload.sp    EN rising at steady VIN, 60 Ohm load
* ----------------------------------------------------------------------------

.param esr=0.05 ten=20u
.include ../spice/schald.sp

* ============================================================================
* Board, as board.inc but with EN from its own source
* ============================================================================

Cout   vout   cout1  1u
Resr   cout1  cout2  {esr}
Lesl   cout2  0      1n

Rfeed  vsup   vfeed  0.1
Lfeed  vfeed  vin    1n

Vref   vref0  0      dc 0.6
Rref   vref0  vref   10k
Ven    en0    0      pwl(0 0 {ten} 0 {ten+1u} {vdd})
Ren    en0    en     10k

* ============================================================================
* Regulator, steady supply, 20 mA load
* ============================================================================

xdut   vin vout vref en 0 schald
Vsup   vsup  0  dc {vdd}
Rload  vout  0  60

.options method=gear reltol=1e-4
.save v(vout) v(en0) v(xdut.rdy)

.control
set num_threads = 1
tran 0.2u 520u
linearize v(vout) v(en0) v(xdut.rdy)
let t = time
let v = v(vout)
let ten = 20u

* last exit from 1.188 to 1.212 V after EN rises, the whole window if VOUT never settles
let outside = (t ge ten)*(abs(v - 1.2) gt 0.012)
let settle = 1e6*(vecmax(t*outside + ten*(1 - outside)) - ten)
let peak = vecmax(v)
let vout_end = v[length(v) - 1]
let ready = (t ge ten)*(v(xdut.rdy) gt 0.5*vecmax(v(en0)))
let t_ready = 1e6*(vecmin(t*ready + 1*(1 - ready)) - ten)
echo "vout_end_v = $&vout_end"
echo "vout_peak_v = $&peak"
echo "rdy_us = $&t_ready"
echo "settle_us = $&settle"
.endc

.end
