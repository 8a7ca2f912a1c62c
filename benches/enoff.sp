* Schald EN low and high again under a 60 Ohm load

* ----------------------------------------------------------------------------
* enoff.sp    EN low under load, supply current and re-enable
* ----------------------------------------------------------------------------

.param esr=0.05 ten=20u toff=520u tback=1000u
.csparam en_off={toff} en_back={tback}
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
Ven    en0    0      pwl(0 0 {ten} 0 {ten+1u} {vdd} {toff} {vdd} {toff+1u} 0 {tback} 0 {tback+1u} {vdd})
Ren    en0    en     10k

* ============================================================================
* Regulator, steady supply, 60 Ohm load
* ============================================================================

xdut   vin vout vref en 0 schald
Vsup   vsup  0  dc {vdd}
Rload  vout  0  60

.options method=gear reltol=1e-4
.save v(vout) v(en0) v(xdut.rdy) v(xdut.vg) i(vsup)

.control
set num_threads = 1
tran 0.2u 1400u
linearize v(vout) v(en0) v(xdut.rdy) v(xdut.vg) i(vsup)
let t = time
let v = v(vout)
let toff = en_off
let tback = en_back

* regulating before EN falls
let before = (t ge toff - 20u)*(t lt toff)
let vout_on = mean(v*before)/mean(before)

* supply current over 10 us, 300 us after EN falls
let window = (t ge toff + 295u)*(t lt toff + 305u)
let isupply = -1e6*mean(i(vsup)*window)/mean(window)
let vout_off = mean(v*window)/mean(window)
let vg_off = mean(v(xdut.vg)*window)/mean(window)

* highest output after EN rises again
let after = (t ge tback)
let peak = vecmax(v*after)

echo "vout_on_v = $&vout_on"
echo "vout_off_v = $&vout_off"
echo "vg_off_v = $&vg_off"
if abs(vout_on - 1.2) le 0.06
  echo "isupply_off_ua = $&isupply"
  echo "vout_reenable_peak_v = $&peak"
else
  echo "regulator not regulating before EN falls, supply current withheld"
end
.endc

.end
