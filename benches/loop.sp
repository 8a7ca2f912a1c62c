* Schald loop gain at FB by Tian's two injections

.param esr=0.05 logload=-5.5
.include board.inc

* ============================================================================
* Regulator built from its blocks, broken at FB
* ============================================================================

xbias  vin 0 en ibp ibn rdy schald_bias
xcore  vin 0 vref fb vout vg ibp ibn rdy isns isns2 ibc schald_core
xpass  vin vg vout isns isns2 ibc 0 schald_pass
xdiv   vout fbd 0 schald_divider

Vinj   fb   fbd  dc 0 ac 0
Iinj   0    fbd  dc 0 ac 0

Vsup   vsup 0    dc {vdd} pwl(0 0 10u {vdd})

* resistive load of 10^logload A at 1.2 V, swept through Vlog
Vlog   loadexp 0 dc {logload}
Bload  vout 0    i=v(vout)*pow(10, v(loadexp))/1.2

* bias probe, a copy of the core's 50 nA reference diode
xprobe probe ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0   dc 0.6

.options method=gear reltol=1e-4

* ============================================================================
* Starting guesses
* ============================================================================

.include guess.inc
.if (guess == 1)
.nodeset v(fbd)={g3}
.endif

.control

* ============================================================================
* Power-up at 3 uA, then the load sweep
* ============================================================================

* The circuit finds its own state from zero, and the end of the power-up is the
* first guess. The sweep then follows the load up, each point starting from
* the last, and keeps every point's solution in the const plot. It starts
* half a decade below the first point, so that a poor start has settled.
tran 1u 5m
source $ROOT/benches/guess.ctl

* A power-up that did not reach regulation fails the bench at once, because
* every later op would start from it and fall back to ngspice's slow
* transient op.
op
let vout_start = v(vout)
let rdy_start = v(rdy)
let half_vin = v(vin)/2
let ibias_start = -1e9*i(vprobe)
let started = (abs(vout_start - 1.2) le 0.06) and (rdy_start gt half_vin) and (ibias_start ge 10)
echo "power-up at 3 uA: vout $&vout_start V"
set started = "$&started"
destroy all
if $started eq 0
  echo "regulator off after power-up, loop gain not measured"
  echo "index load_a" > loop_loads.txt
  echo "0 1e-05" >> loop_loads.txt
  quit 0
end

dc vlog -5.5 -1.69897 0.0125
set sweepplot = $curplot
setplot const
let k = 0
foreach node $guessnodes
  let s$&k = {$sweepplot}.v($node)
  let k = k + 1
end
let sweep_last = length(s0) - 1
destroy all

* ============================================================================
* Loop gain at eight points a decade from 10 uA, and at 20 mA
* ============================================================================

set wr_singlescale
set wr_vecnames
echo "index load_a" > loop_loads.txt
let index = 0

foreach point 40 50 60 70 80 90 100 110 120 130 140 150 160 170 180 190 200 210 220 230 240 250 260 270 280 290 300 304
  setplot const
  let at = min($point, sweep_last)
  let exponent = -5.5 + 0.0125*at
  if $point eq 304
    let exponent = -1.69897
  end
  let load = 10^exponent
  set loadtext = "$&load"
  set indextext = "$&index"
  let k = 0
  foreach node $guessnodes
    let column = s$&k
    let value = column[at]
    alterparam g$&k = $&value
    let k = k + 1
  end
  alterparam logload = $&exponent
  reset

  op
  let vout_op = v(vout)
  let rdy_op = v(rdy)
  let ibias_op = -1e9*i(vprobe)
  let vin_op = v(vin)
  let vg_op = v(vg)
  let ipass = @n.xpass.xmp.nsg13_hv_pmos[ids]
  set ipass_op = "$&ipass"
  echo "load $loadtext A: vout $&vout_op V, rdy $&rdy_op V, vg $&vg_op V, bias $&ibias_op nA"
  echo "$indextext $loadtext" >> loop_loads.txt

  * a point with the regulator off is listed without a loop file, which fails the reader
  if (abs(vout_op - 1.2) le 0.06) and (rdy_op gt vin_op/2) and (ibias_op ge 10)
    alter @vinj[acmag]=1
    alter @iinj[acmag]=0
    ac dec 10 10m 10meg
    let ipass = @n.xpass.xmp.nsg13_hv_pmos[ids]
    set ipass_v = "$&ipass"
    alter @vinj[acmag]=0
    alter @iinj[acmag]=1
    ac dec 10 10m 10meg
    let ipass = @n.xpass.xmp.nsg13_hv_pmos[ids]
    set ipass_i = "$&ipass"

    * Each ac solves its own op. One that lands elsewhere than the checked op
    * would give the loop of another state, so the pass current must agree.
    let drift = abs(($ipass_v) - ($ipass_op)) + abs(($ipass_i) - ($ipass_op))
    if drift le 0.01*abs($ipass_op) + 1n
      wrdata loop_$indextext ac1.v(fbd) ac1.i(vinj) v(fbd) i(vinj)
    else
      echo "load $loadtext A: ac operating point differs from the op (pass current $ipass_op, $ipass_v, $ipass_i A), loop gain not measured"
    end
  else
    echo "load $loadtext A: regulator off, loop gain not measured"
  end

  * dropping the plots keeps the two runs named ac1 and ac2
  destroy all
  setplot const
  let index = index + 1
end

* wrdata cannot add a suffix to a name held in a variable
shell ls | grep -x "loop_[0-9]*" | xargs -I F mv F F.txt
.endc

.end
