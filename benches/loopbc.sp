* Schald loop gain at FB from 0.1 mA to 20 mA, regions B and C

* ----------------------------------------------------------------------------
* loopbc.sp    Loop gain across the region B to C change
* ----------------------------------------------------------------------------

.param esr=0.05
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
Rload  vout 0    12k

xprobe probe ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6

* starting guesses only, RDY and every other net run as built
.nodeset v(rdy)={vdd} v(en)={vdd} v(vout)=1.2 v(fb)=0.6 v(fbd)=0.6 v(vg)={vdd-0.5}
.nodeset v(ibp)=0.56 v(ibn)={vdd-0.7} v(xbias.pgate)={vdd-0.66} v(xbias.ngate)=0.47
.nodeset v(xcore.ss)={vdd} v(xcore.sb)=0

.options method=gear reltol=1e-4

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
echo "index load_a" > loop_loads.txt
let index = 0

* sixteen points a decade, 0.1 mA to 20 mA
foreach load 0.0001 0.0001155 0.0001334 0.000154 0.0001778 0.0002054 0.0002371 0.0002738 0.0003162 0.0003652 0.0004217 0.000487 0.0005623 0.0006494 0.0007499 0.000866 0.001 0.001155 0.001334 0.00154 0.001778 0.002054 0.002371 0.002738 0.003162 0.003652 0.004217 0.00487 0.005623 0.006494 0.007499 0.00866 0.01 0.01155 0.01334 0.0154 0.01778 2e-02
  let rvalue = 1.2/$load
  alter rload=$&rvalue
  * When Newton's method and both steppings fail, ngspice returns a short transient
  * instead, with current still flowing in Cout. Such a point is solved again with
  * another count of gmin steps, which takes the stepping along another path.
  set dc_found = 0
  foreach steps 10 50 100 30 20 70 200 15
    if $dc_found eq 0
      option gminsteps=$steps
      op
      if abs(@lesl[i]) lt 1e-7
        set dc_found = 1
      else
        echo "load $load A: no DC solution with $steps gmin steps"
      end
    end
  end

  let vout_op = v(vout)
  let vin_op = v(vin)
  let ibias_op = -1e9*i(vprobe)
  let vg_op = v(vg)
  let rdy_op = v(rdy)
  echo "load $load A: vout $&vout_op V, vg $&vg_op V, rdy $&rdy_op V, bias $&ibias_op nA"
  echo "$&index $load" >> loop_loads.txt

  * an operating point with the regulator off gets no loop file, which fails the reader
  if ($dc_found eq 1) and (abs(vout_op - 1.2) lt 0.06) and (ibias_op gt 10) and (rdy_op gt 0.5*vin_op)
    alter @vinj[acmag]=1
    alter @iinj[acmag]=0
    ac dec 10 10u 10meg
    set voltage_run = "$curplot"
    alter @vinj[acmag]=0
    alter @iinj[acmag]=1
    ac dec 10 10u 10meg
    set name = loop_$&index
    wrdata $name {$voltage_run}.v(fbd) {$voltage_run}.i(vinj) v(fbd) i(vinj)
  else
    echo "load $load A: regulator off or no DC solution, loop not measured"
  end

  * plots are dropped after each point
  setplot const
  let index = index + 1
  destroy all
end

* wrdata cannot add a suffix to a name held in a variable
shell ls | grep -x "loop_[0-9]*" | xargs -I F mv F F.txt
.endc

.end
