* Schald loop gain at FB by Tian's two injections

.param esr=0.05 logload=-5.5 guess=0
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

Vsup   vsup 0    dc {vdd}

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

* Newton's method from ngspice's own start fails at most loads here, and its
* transient fallback returns false points (VOUT 1.4 V, bias off). Every op is
* therefore started from a neighbouring solution, given as .nodeset through
* parameters that alterparam and reset update. Before the first solution
* exists only VOUT is set. The list names the buffer's inner nets, because
* without them Newton's method still falls back to gmin stepping.
.param g0=0 g1=0 g2=0 g3=0 g4=0 g5=0 g6=0 g7=0 g8=0 g9=0 g10=0 g11=0 g12=0
+ g13=0 g14=0 g15=0 g16=0 g17=0 g18=0 g19=0 g20=0 g21=0 g22=0 g23=0 g24=0
+ g25=0 g26=0 g27=0 g28=0 g29=0 g30=0
.if (guess == 1)
.nodeset v(vout)={g0} v(vg)={g1} v(rdy)={g2} v(fb)={g3} v(fbd)={g3} v(ibp)={g4} v(ibn)={g5}
.nodeset v(isns)={g6} v(isns2)={g7} v(ibc)={g8}
.nodeset v(xcore.n1)={g9} v(xcore.n2)={g10} v(xcore.pl)={g11} v(xcore.nf)={g12}
.nodeset v(xcore.ncas)={g13} v(xcore.pcas)={g14} v(xcore.xota.tail)={g15} v(xcore.xota.pa)={g16}
.nodeset v(xbias.pgate)={g17} v(xbias.ngate)={g18} v(xbias.detect)={g19} v(xbias.idle)={g20}
.nodeset v(xbias.notready)={g21} v(xpass.sense)={g22}
.nodeset v(xcore.xbuf.d8)={g23} v(xcore.xbuf.p9)={g24} v(xcore.xbuf.sk)={g25} v(xcore.xbuf.pu)={g26}
.nodeset v(xcore.xbuf.rel)={g27} v(xcore.xlim.ga)={g28} v(xcore.xlim.gb)={g29} v(xcore.xlim.sa)={g30}
.else
.nodeset v(vout)=1.2
.endif

.control
set guessnodes = ( vout vg rdy fb ibp ibn isns isns2 ibc xcore.n1 xcore.n2 xcore.pl xcore.nf xcore.ncas xcore.pcas xcore.xota.tail xcore.xota.pa xbias.pgate xbias.ngate xbias.detect xbias.idle xbias.notready xpass.sense xcore.xbuf.d8 xcore.xbuf.p9 xcore.xbuf.sk xcore.xbuf.pu xcore.xbuf.rel xcore.xlim.ga xcore.xlim.gb xcore.xlim.sa )

* ============================================================================
* Power-up at 3 uA, then the load sweep
* ============================================================================

* The circuit finds its own state from zero, and the end of the power-up is the
* first guess. The sweep then follows the load up, each point starting from
* the last, and keeps every point's solution in the const plot. It starts
* half a decade below the first point, so that a poor start has settled.
tran 1u 2m uic
let last = length(time) - 1
let k = 0
foreach node $guessnodes
  let value = v($node)[last]
  alterparam g$&k = $&value
  let k = k + 1
end
alterparam guess = 1
reset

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
