* Schald start-up, VIN 0 to 1.8 V in 10 us, no load

.param esr=0.05
.include board.inc
.include ../spice/schald.sp

xdut   vin vout vref en 0 schald
Vsup   vsup  0  pwl(0 0 10u {vdd})

.options method=gear reltol=1e-4
.save v(vout)

.control
set num_threads = 1
tran 0.2u 600u
linearize v(vout)
let t = time
let v = v(vout)

* settled level over the last 50 us
let tail = t ge 550u
let v_final = mean(v*tail)/mean(tail)
let outside = abs(v - v_final) gt 0.01*v_final
let settle = 1e6*vecmax(t*outside)
let peak = vecmax(v)
echo "vout_final_v = $&v_final"
echo "settle_us = $&settle"
echo "vout_peak_v = $&peak"
.endc

.end
