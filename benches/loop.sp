* Schald loop gain at FB by Tian's two injections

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
Rload  vout 0    120k

* RDY tied to VIN: the start-up hold makes the operating point unsolvable for
* Newton's method otherwise. The bias probe still fails the bench when the bias is off.
Vready rdy vin dc 0

xprobe probe ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
echo "index load_a" > loop_loads.txt
let index = 0

* eight points a decade from 10 uA, and 20 mA
foreach load 1e-05 1.334e-05 1.778e-05 2.371e-05 3.162e-05 4.217e-05 5.623e-05 7.499e-05 1e-04 1.334e-04 1.778e-04 2.371e-04 3.162e-04 4.217e-04 5.623e-04 7.499e-04 1e-03 1.334e-03 1.778e-03 2.371e-03 3.162e-03 4.217e-03 5.623e-03 7.499e-03 1e-02 1.334e-02 1.778e-02 2e-02
  let rvalue = 1.2/$load
  alter rload=$&rvalue
  op
  let vout_op = v(vout)
  let ibias_op = -1e9*i(vprobe)
  let vg_op = v(vg)
  echo "load $load A: vout $&vout_op V, vg $&vg_op V, bias $&ibias_op nA"
  echo "$&index $load" >> loop_loads.txt

  * a point whose operating point is off is listed without a loop file, which fails the reader
  if (abs(vout_op - 1.2) lt 0.012) and (ibias_op gt 10)
    alter @vinj[acmag]=1
    alter @iinj[acmag]=0
    ac dec 10 10m 10meg
    alter @vinj[acmag]=0
    alter @iinj[acmag]=1
    ac dec 10 10m 10meg
    set name = loop_$&index
    wrdata $name ac1.v(fbd) ac1.i(vinj) v(fbd) i(vinj)
  end

  * plots are dropped after each point, so the two runs are always ac1 and ac2
  setplot const
  let index = index + 1
  destroy all
end

* wrdata cannot add a suffix to a name held in a variable
shell ls | grep -x "loop_[0-9]*" | xargs -I F mv F F.txt
.endc

.end
