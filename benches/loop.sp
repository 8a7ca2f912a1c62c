* Schald loop gain at FB or VG by Tian's two injections

* ----------------------------------------------------------------------------
* loop.sp    Loop gain at FB or VG over a range of loads
* ----------------------------------------------------------------------------

* load range, a point every 1/loop_per_decade decade and one at loop_to
.param esr=0.05 cut_gate=0
.param loop_from=10u loop_to=20m loop_per_decade=8
.param tpower=3m tdwell=150u

.param loop_span={loop_per_decade*log10(loop_to/loop_from)}
.param logload={log10(loop_from)}
.csparam loop_last={ceil(loop_span - 1e-6)}
.csparam loop_log_from={log10(loop_from)} loop_log_to={log10(loop_to)}
.csparam loop_step={1/loop_per_decade} loop_power={tpower} loop_dwell={tdwell}
.csparam loop_cut_gate={cut_gate}
.include board.inc

* ============================================================================
* Regulator built from its blocks, broken at FB or at VG
* ============================================================================

* The FB break opens the main loop only. The VG break, between the core and
* the pass cell, opens every loop through the pass device, the one through Cc
* and the follower and those through the sense copies among them.
xbias  vin 0 en ibp ibn rdy schald_bias
xcore  vin 0 vref fb vout vg ibp ibn rdy isns isns2 ibc schald_core
.if (cut_gate == 1)
xpass  vin vgp vout isns isns2 ibc 0 schald_pass
xdiv   vout fb 0 schald_divider
Vinj   vgp  vg   dc 0 ac 0
Iinj   0    vg   dc 0 ac 0
.else
xpass  vin vg vout isns isns2 ibc 0 schald_pass
xdiv   vout fbd 0 schald_divider
Vinj   fb   fbd  dc 0 ac 0
Iinj   0    fbd  dc 0 ac 0
.endif

Vsup   vsup 0    dc {vdd} pwl(0 0 10u {vdd})

* resistive load of 10^loadexp A at 1.2 V
.func stair(x) {floor(x) + min(1, 10*(x - floor(x)))}
Bstep  loadexp 0 v={logload} + min({loop_span}, stair(max(0, (time - {tpower})/{tdwell})))/{loop_per_decade}
Bload  vout 0    i=v(vout)*pow(10, v(loadexp))/1.2

* bias probe, a copy of the core's 50 nA reference diode
xprobe probe ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0   dc 0.6

* Meant as breakpoints every 200 ns through the first 500 us, since with 4 us
* steps some mismatch samples stopped with timestep too small near 110 us. With
* its zero width ngspice 45 places them only up to the first corner. The node
* touches nothing else.
Vgrid  grid_n  0  pulse(0 1 0 200n 200n 0 400n 1250)
Rgrid  grid_n  0  1meg

.options method=gear reltol=1e-4

* Newton's method needs up to several hundred iterations here from guesses on
* the labelled nets alone; with the default 100 it falls back to gmin and
* source stepping, which take seconds and mostly fail.
.options itl1=1000

* ============================================================================
* Starting guesses
* ============================================================================

.include guess.inc
.if ((guess == 1) && (cut_gate == 0))
.nodeset v(fbd)={g3}
.endif
.if ((guess == 1) && (cut_gate == 1))
.nodeset v(vgp)={g1}
.endif

.control
set num_threads = 1

* ============================================================================
* Power-up at loop_from, then the load in steps of 1/loop_per_decade decade
* ============================================================================

* Bstep holds loop_from for the power-up and then climbs one loop point every
* tdwell, so the transient settles at each point before the next. Its state
* just before each step is that point's guess. An op is 0 s, so Bstep gives
* logload there.
let tstop = loop_power + loop_last*loop_dwell + 50u
tran 1u $&tstop 0 4u
set tranplot = $curplot
let tran_short = time[length(time) - 1] lt tstop - 1u
set tran_short = "$&tran_short"
let tran_last = time[length(time) - 1]
set tran_end = "$&tran_last"
source $ROOT/benches/guess.ctl

if $#guess_lost gt 0
  echo "loop gain not measured: the netlist lacks the guess nets $guess_lost"
end
if $tran_short eq 1
  echo "loop gain not measured: the power-up transient stopped at $tran_end s"
end
if ($#guess_lost eq 0) and ($tran_short eq 0)
  setplot $tranplot
  set guessvectors = ( )
  foreach node $guessnodes
    set guessvectors = ( $guessvectors v($node) )
  end
  linearize $guessvectors
  set stepplot = $curplot
  setplot const
  let grid = {$stepplot}.time[1] - {$stepplot}.time[0]
  let last_row = length({$stepplot}.time) - 1
  let k = 0
  foreach node $guessnodes
    let s$&k = {$stepplot}.v($node)
    let k = k + 1
  end
  destroy all

  * ==========================================================================
  * Loop gain at each point of the staircase
  * ==========================================================================

  compose backs  values 10 10 60 110 30 160 60 110 20 40 80 130 100 50
  compose nudges values 0 0.001 (-0.001) 0 0.002 0 0.001 (-0.002) 0.0005 (-0.0005) 0.0015 (-0.0015) (-0.001) 0.002

  set wr_singlescale
  set wr_vecnames
  echo "index load_a" > loop_loads.txt
  let index = 0

  while index le loop_last
    setplot const
    let exponent = min(loop_log_from + index*loop_step, loop_log_to)
    set indextext = "$&index"

    * At slow_cold Newton's method fails from these guesses at some exact loads
    * and at some instants of a step. Such a point is solved again from another
    * instant of its step or at a load up to 0.5 % away, 14 attempts at most,
    * and the load actually solved is the one listed.
    set found = 0
    let attempt = 0
    while attempt lt length(nudges)
      if $found eq 0
        setplot const
        let at = min(floor((loop_power + index*loop_dwell - 1u*backs[attempt])/grid + 0.5), last_row)
        let k = 0
        foreach node $guessnodes
          let column = s$&k
          let value = column[at]
          alterparam g$&k = $&value
          let k = k + 1
        end
        alterparam guess = 1
        let shifted = exponent + nudges[attempt]
        alterparam logload = $&shifted
        reset
        let vout_op = 0
        let rdy_op = 0
        let ibias_op = 0
        let vin_op = 0
        let vg_op = 0
        op
        let load = 10^shifted
        let vout_op = v(vout)
        let rdy_op = v(rdy)
        let ibias_op = -1e9*i(vprobe)
        let vin_op = v(vin)
        let vg_op = v(vg)
        let ipass = @n.xpass.xmp.nsg13_hv_pmos[ids]
        set ipass_op = "$&ipass"
        set loadtext = "$&load"
        echo "load $loadtext A: vout $&vout_op V, rdy $&rdy_op V, vg $&vg_op V, bias $&ibias_op nA"
        if (abs(vout_op - 1.2) le 0.06) and (rdy_op gt vin_op/2) and (ibias_op ge 10)
          set found = 1
        else
          destroy all
        end
      end
      let attempt = attempt + 1
    end
    echo "$indextext $loadtext" >> loop_loads.txt

    * a point with the regulator off is listed without a loop file, which fails the reader
    if $found eq 1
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
        if loop_cut_gate eq 1
          wrdata loop_$indextext ac1.v(vg) ac1.i(vinj) v(vg) i(vinj)
        else
          wrdata loop_$indextext ac1.v(fbd) ac1.i(vinj) v(fbd) i(vinj)
        end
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
end
.endc

.end
