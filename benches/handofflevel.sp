* Schald hand-off load from a rising load staircase

* ----------------------------------------------------------------------------
* handofflevel.sp    Load at which M8 takes over the gate
* ----------------------------------------------------------------------------

.param esr=0.01

* ============================================================================
* Load staircase
* ============================================================================

* Slowest time constant at each load and the largest step there, both as in
* quiet.sp. The first step is held five time constants, since it starts from
* the power-up, and every later step three.
.func tau(i)  {max(9m*sqrt(0.45u/(0.45u + i)), 400u)}
.func tmax(i) {min(tau(i)/1000, max(200n, 200n*sqrt(1m/i)))}
.param first=5 settle=3 tload=1m

.param i1  = 1u    t1  = {tload}
.param i2  = 2u    t2  = {t1  + first*tau(i1)}
.param i3  = 3u    t3  = {t2  + settle*tau(i2)}
.param i4  = 5u    t4  = {t3  + settle*tau(i3)}
.param i5  = 7u    t5  = {t4  + settle*tau(i4)}
.param i6  = 10u   t6  = {t5  + settle*tau(i5)}
.param i7  = 15u   t7  = {t6  + settle*tau(i6)}
.param i8  = 20u   t8  = {t7  + settle*tau(i7)}
.param i9  = 30u   t9  = {t8  + settle*tau(i8)}
.param i10 = 50u   t10 = {t9  + settle*tau(i9)}
.param i11 = 70u   t11 = {t10 + settle*tau(i10)}
.param i12 = 100u  t12 = {t11 + settle*tau(i11)}
.param             t13 = {t12 + settle*tau(i12)}

.include board.inc
.include ../spice/schald.sp

* ============================================================================
* Regulator, supply ramp and load
* ============================================================================

xdut   vin vout vref en 0 schald
Vsup   vsup  0  pwl(0 0 10u {vdd})
Iload  vout  0  pwl(0 0 {t1} 0 {t1+10u} {i1} {t2} {i1} {t2+10u} {i2} {t3} {i2} {t3+10u} {i3}
+                   {t4} {i3} {t4+10u} {i4} {t5} {i4} {t5+10u} {i5} {t6} {i5} {t6+10u} {i6}
+                   {t7} {i6} {t7+10u} {i7} {t8} {i7} {t8+10u} {i8} {t9} {i8} {t9+10u} {i9}
+                   {t10} {i9} {t10+10u} {i10} {t11} {i10} {t11+10u} {i11}
+                   {t12} {i11} {t12+10u} {i12})

* bias probe, a copy of the core's 50 nA reference diode
xprobe probe xdut.ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6

* RO2 probe, one of its ten segments at its nominal value, as in handoff.sp
xrcopy rcopy 0 0 rhigh w=0.5u l=145u mm_ok=0
Vrcopy rcopy 0 dc 0.1

* ============================================================================
* Step control
* ============================================================================

* power-up pulse, as in quiet.sp
Vgrid  grid_n  0  pulse(0 1 0 200n 200n 0 400n 1250)
Rgrid  grid_n  0  1meg

* A transient keeps one largest step, and from the first load on a sine
* paces each step instead. A 180 kHz sine holds the step near 200 ns
* (pacer.inc), and each step's sine runs at 180 kHz times 200 ns over that
* step's tmax, its phase carried on from the step before. Breakpoints would
* cost about four times as many points.
.func pace(i) {6.2831853*180k*200n/tmax(i)}
.param ph2  = {pace(i1)*(t2-t1)}
.param ph3  = {ph2  + pace(i2)*(t3-t2)}
.param ph4  = {ph3  + pace(i3)*(t4-t3)}
.param ph5  = {ph4  + pace(i4)*(t5-t4)}
.param ph6  = {ph5  + pace(i5)*(t6-t5)}
.param ph7  = {ph6  + pace(i6)*(t7-t6)}
.param ph8  = {ph7  + pace(i7)*(t8-t7)}
.param ph9  = {ph8  + pace(i8)*(t9-t8)}
.param ph10 = {ph9  + pace(i9)*(t10-t9)}
.param ph11 = {ph10 + pace(i10)*(t11-t10)}
.param ph12 = {ph11 + pace(i11)*(t12-t11)}
.param ph13 = {ph12 + pace(i12)*(t13-t12)}
Vphase  phase   0       pwl(0 0 {t1} 0 {t2} {ph2} {t3} {ph3} {t4} {ph4} {t5} {ph5} {t6} {ph6}
+                           {t7} {ph7} {t8} {ph8} {t9} {ph9} {t10} {ph10} {t11} {ph11}
+                           {t12} {ph12} {t13} {ph13})
Bpace   pace_s  0       v = sin(v(phase))
Rpace   pace_s  pace_n  1
Cpace   pace_n  0       1n

* ============================================================================
* Readback
* ============================================================================

* The control block reads each step's last time constant back from these
* resistors.
Rfrom1   from1   0  {t2-tau(i1)}
Rfrom2   from2   0  {t3-tau(i2)}
Rfrom3   from3   0  {t4-tau(i3)}
Rfrom4   from4   0  {t5-tau(i4)}
Rfrom5   from5   0  {t6-tau(i5)}
Rfrom6   from6   0  {t7-tau(i6)}
Rfrom7   from7   0  {t8-tau(i7)}
Rfrom8   from8   0  {t9-tau(i8)}
Rfrom9   from9   0  {t10-tau(i9)}
Rfrom10  from10  0  {t11-tau(i10)}
Rfrom11  from11  0  {t12-tau(i11)}
Rfrom12  from12  0  {t13-tau(i12)}
Rto1     to1     0  {t2}
Rto2     to2     0  {t3}
Rto3     to3     0  {t4}
Rto4     to4     0  {t5}
Rto5     to5     0  {t6}
Rto6     to6     0  {t7}
Rto7     to7     0  {t8}
Rto8     to8     0  {t9}
Rto9     to9     0  {t10}
Rto10    to10    0  {t11}
Rto11    to11    0  {t12}
Rto12    to12    0  {t13}
Rstep    tstep_n 0  {tmax(i1)}

.options method=gear reltol=1e-4
.save v(vout) v(vin) v(xdut.rdy) i(vprobe) v(rcopy) i(vrcopy) @iload[current]
.save @n.xdut.xcore.xbuf.xm8.nsg13_hv_pmos[gm]
.save @n.xdut.xcore.xbuf.xmpuc.nsg13_hv_pmos[gm] @n.xdut.xcore.xbuf.xmpuc.nsg13_hv_pmos[gmb]
.save @n.xdut.xcore.xbuf.xmpuc.nsg13_hv_pmos[gds] @n.xdut.xcore.xbuf.xmpu.nsg13_hv_pmos[gds]
.save @n.xdut.xcore.xbuf.xmskc.nsg13_hv_nmos[gm] @n.xdut.xcore.xbuf.xmskc.nsg13_hv_nmos[gmb]
.save @n.xdut.xcore.xbuf.xmskc.nsg13_hv_nmos[gds] @n.xdut.xcore.xbuf.xmsk.nsg13_hv_nmos[gds]

.control
set num_threads = 1
let t_stop = @rto12[resistance]
let t_step = @rstep[resistance]
tran $&t_step $&t_stop 0 $&t_step

* ============================================================================
* Means over each step's last time constant
* ============================================================================

meas tran v_copy avg v(rcopy)  from=0 to=$&t_stop
meas tran i_copy avg i(vrcopy) from=0 to=$&t_stop
let g_ro2 = abs(i_copy)/(10*v_copy)

let loads = vector(12)
let ratios = vector(12)
let off = 0
let index = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let t_from = @rfrom$k[resistance]
  let t_to = @rto$k[resistance]
  meas tran load     avg @iload[current] from=$&t_from to=$&t_to
  meas tran vout_v   avg v(vout)         from=$&t_from to=$&t_to
  meas tran vin_v    avg v(vin)          from=$&t_from to=$&t_to
  meas tran rdy_v    avg v(xdut.rdy)     from=$&t_from to=$&t_to
  meas tran ibias    avg i(vprobe)       from=$&t_from to=$&t_to
  meas tran gm_m8    avg @n.xdut.xcore.xbuf.xm8.nsg13_hv_pmos[gm]    from=$&t_from to=$&t_to
  meas tran gm_pc    avg @n.xdut.xcore.xbuf.xmpuc.nsg13_hv_pmos[gm]  from=$&t_from to=$&t_to
  meas tran gmb_pc   avg @n.xdut.xcore.xbuf.xmpuc.nsg13_hv_pmos[gmb] from=$&t_from to=$&t_to
  meas tran gds_pc   avg @n.xdut.xcore.xbuf.xmpuc.nsg13_hv_pmos[gds] from=$&t_from to=$&t_to
  meas tran gds_pu   avg @n.xdut.xcore.xbuf.xmpu.nsg13_hv_pmos[gds]  from=$&t_from to=$&t_to
  meas tran gm_sc    avg @n.xdut.xcore.xbuf.xmskc.nsg13_hv_nmos[gm]  from=$&t_from to=$&t_to
  meas tran gmb_sc   avg @n.xdut.xcore.xbuf.xmskc.nsg13_hv_nmos[gmb] from=$&t_from to=$&t_to
  meas tran gds_sc   avg @n.xdut.xcore.xbuf.xmskc.nsg13_hv_nmos[gds] from=$&t_from to=$&t_to
  meas tran gds_sk   avg @n.xdut.xcore.xbuf.xmsk.nsg13_hv_nmos[gds]  from=$&t_from to=$&t_to
  let g_push = abs(gds_pc*gds_pu)/(abs(gm_pc) + abs(gmb_pc) + abs(gds_pc) + abs(gds_pu))
  let g_sink = abs(gds_sc*gds_sk)/(abs(gm_sc) + abs(gmb_sc) + abs(gds_sc) + abs(gds_sk))
  let loads[index] = load
  let ratios[index] = abs(gm_m8)/(g_ro2 + g_push + g_sink)
  let step_ua = 1e6*load
  let step_ratio = ratios[index]
  echo "step $&step_ua uA: gm8/g2 $&step_ratio, vout $&vout_v V"

  * regulator off: bias below 10 nA, RDY low or VOUT more than 5 % off
  if (abs(vout_v - 1.2) gt 0.06) or (rdy_v lt vin_v/2) or (-1e9*ibias lt 10)
    let off = 1
  end
  let index = index + 1
end

source $ROOT/benches/crossing.ctl
.endc

.end
