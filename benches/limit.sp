* Schald output current limit, output forced from 0 to 1.16 V

.param esr=0.05
.include board.inc
.include ../spice/schald.sp

xdut   vin vout vref en 0 schald

* The whole regulator has no operating point that Newton's method finds with
* its output forced at slow_cold, so the deck powers up into the forced output.
Vsup   vsup  0  dc {vdd} pwl(0 0 10u {vdd})

* 0 V through power-up, then 29 steps of 40 mV held 20 us each. The top step
* stays below the lowest regulated output, so the loop is always pulling the
* gate down and the limit sets the current.
Vforce vout  0  pwl
+ 0 0           300u 0        305u 0.04     325u 0.04
+ 330u 0.08     350u 0.08     355u 0.12     375u 0.12
+ 380u 0.16     400u 0.16     405u 0.20     425u 0.20
+ 430u 0.24     450u 0.24     455u 0.28     475u 0.28
+ 480u 0.32     500u 0.32     505u 0.36     525u 0.36
+ 530u 0.40     550u 0.40     555u 0.44     575u 0.44
+ 580u 0.48     600u 0.48     605u 0.52     625u 0.52
+ 630u 0.56     650u 0.56     655u 0.60     675u 0.60
+ 680u 0.64     700u 0.64     705u 0.68     725u 0.68
+ 730u 0.72     750u 0.72     755u 0.76     775u 0.76
+ 780u 0.80     800u 0.80     805u 0.84     825u 0.84
+ 830u 0.88     850u 0.88     855u 0.92     875u 0.92
+ 880u 0.96     900u 0.96     905u 1.00     925u 1.00
+ 930u 1.04     950u 1.04     955u 1.08     975u 1.08
+ 980u 1.12     1000u 1.12    1005u 1.16    1025u 1.16

xprobe probe xdut.ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6

.options method=gear reltol=1e-4
.save v(vout) v(vin) v(xdut.rdy) v(xdut.vg) i(vforce) i(vprobe)

.control
set num_threads = 1
tran 0.2u 1025u
linearize v(vout) v(vin) v(xdut.rdy) v(xdut.vg) i(vforce) i(vprobe)
let t = time

* last 5 us of each hold, the settled current with the capacitor quiet
let phase = (t - 295u) - 25u*floor((t - 295u)/25u)
let hold = (t ge 294.9u) and (phase le 5.05u)
let ilim = 1e3*i(vforce)
let imin = vecmin(ilim*hold + 1e6*(1 - hold))
let imax = vecmax(ilim*hold - 1e6*(1 - hold))

* regulator on at every hold
let ibias_na = -1e9*i(vprobe)
let ibias_min_na = vecmin(ibias_na*hold + 1e6*(1 - hold))
let rdy_margin = vecmin((v(xdut.rdy) - 0.5*v(vin))*hold + 1e6*(1 - hold))
echo "ibias_min_na = $&ibias_min_na"
echo "rdy_margin_v = $&rdy_margin"
if (ibias_min_na lt 10) or (rdy_margin lt 0)
  echo "bias or RDY off, current limit not measured"
else
  echo "ilim_min_ma = $&imin"
  echo "ilim_max_ma = $&imax"
end

* settled current at each step
let k = 0
while k lt 30
  let tk = 300u + 25u*k
  let ik = 1e3*i(vforce)[floor(tk/0.2u)]
  let vk = v(vout)[floor(tk/0.2u)]
  let gk = v(xdut.vg)[floor(tk/0.2u)]
  echo "step $&k: vout $&vk V, $&ik mA, gate $&gk V"
  let k = k + 1
end
.endc

.end
