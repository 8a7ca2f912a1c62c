* Schald gate drivers at constant load after power-up

* ----------------------------------------------------------------------------
* handoff.sp    Currents and conductances of the gate's drivers
* ----------------------------------------------------------------------------

.param esr=0.01 iq_load=1m

* slowest time constant at this load, as in quiet.sp
.param tau_slow={iq_load > 0 ? max(9m*sqrt(0.45u/(0.45u + iq_load)), 400u) : 20m}
.param tload=1m
.param twait={tload + 5*tau_slow}
.param tstop={twait + tau_slow}
.param tmax={min(tau_slow/1000, max(200n, 200n*sqrt(1m/(iq_load + 1p))))}

.include board.inc
.include ../spice/schald.sp

* ============================================================================
* Regulator, supply ramp and constant load
* ============================================================================

xdut   vin vout vref en 0 schald
Vsup   vsup  0  pwl(0 0 10u {vdd})
Iload  vout  0  pwl(0 0 {tload-10u} 0 {tload} {iq_load})

* bias probe, a copy of the core's 50 nA reference diode
xprobe probe xdut.ibp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe probe 0 dc 0.6

* RO2 probe, one of its ten segments on its own source. mm_ok=0 holds the copy
* at its nominal value, and RO2 taken from it omits the segments' mismatch. A
* fixed bias serves because the segment's resistance moves by a few ppm with
* its terminals anywhere from 0.3 to 1.3 V above the body.
xrcopy rcopy 0 0 rhigh w=0.5u l=145u mm_ok=0
Vrcopy rcopy 0 dc 0.1

* power-up pulse, as in quiet.sp
Vgrid  grid_n  0  pulse(0 1 0 200n 200n 0 400n 1250)
Rgrid  grid_n  0  1meg

Rwait  twait_n 0  {twait}
Rstop  tstop_n 0  {tstop}
Rstep  tstep_n 0  {tmax}

.options method=gear reltol=1e-4
.save v(vout) v(vin) v(xdut.vg) v(xdut.xcore.n1) v(xdut.xcore.vr) v(xdut.rdy) i(vprobe)
.save @n.xdut.xcore.xbuf.xm8.nsg13_hv_pmos[ids] @n.xdut.xcore.xbuf.xmpuc.nsg13_hv_pmos[ids]
.save @n.xdut.xcore.xbuf.xmskc.nsg13_hv_nmos[ids] @n.xdut.xcore.xbuf.xm9.nsg13_hv_pmos[ids]
.save @n.xdut.xcore.xbuf.xmg.nsg13_hv_nmos[ids] @n.xdut.xcore.xbuf.xmhp.nsg13_hv_pmos[ids]
.save @n.xdut.xcore.xbuf.xm8.nsg13_hv_pmos[gm] @n.xdut.xcore.xbuf.xmg.nsg13_hv_nmos[gm]
.save @n.xdut.xcore.xbuf.xmpuc.nsg13_hv_pmos[gm] @n.xdut.xcore.xbuf.xmpuc.nsg13_hv_pmos[gmb]
.save @n.xdut.xcore.xbuf.xmpuc.nsg13_hv_pmos[gds] @n.xdut.xcore.xbuf.xmpu.nsg13_hv_pmos[gds]
.save @n.xdut.xcore.xbuf.xmskc.nsg13_hv_nmos[gm] @n.xdut.xcore.xbuf.xmskc.nsg13_hv_nmos[gmb]
.save @n.xdut.xcore.xbuf.xmskc.nsg13_hv_nmos[gds] @n.xdut.xcore.xbuf.xmsk.nsg13_hv_nmos[gds]
.save v(rcopy) i(vrcopy)

.control
set num_threads = 1
let t_wait = @rwait[resistance]
let t_stop = @rstop[resistance]
let t_step = @rstep[resistance]
tran $&t_step $&t_stop 0 $&t_step

* ============================================================================
* Means over the last time constant
* ============================================================================

meas tran vout_v avg v(vout)                from=$&t_wait to=$&t_stop
meas tran vin_v  avg v(vin)                 from=$&t_wait to=$&t_stop
meas tran vg_v   avg v(xdut.vg)             from=$&t_wait to=$&t_stop
meas tran n1_v   avg v(xdut.xcore.n1)       from=$&t_wait to=$&t_stop
meas tran vr_v   avg v(xdut.xcore.vr)  from=$&t_wait to=$&t_stop
meas tran rdy_v  avg v(xdut.rdy)            from=$&t_wait to=$&t_stop
meas tran ibias  avg i(vprobe)              from=$&t_wait to=$&t_stop
meas tran i_m8   avg @n.xdut.xcore.xbuf.xm8.nsg13_hv_pmos[ids]   from=$&t_wait to=$&t_stop
meas tran i_push avg @n.xdut.xcore.xbuf.xmpuc.nsg13_hv_pmos[ids] from=$&t_wait to=$&t_stop
meas tran i_sink avg @n.xdut.xcore.xbuf.xmskc.nsg13_hv_nmos[ids] from=$&t_wait to=$&t_stop
meas tran i_m9   avg @n.xdut.xcore.xbuf.xm9.nsg13_hv_pmos[ids]   from=$&t_wait to=$&t_stop
meas tran i_mg   avg @n.xdut.xcore.xbuf.xmg.nsg13_hv_nmos[ids]   from=$&t_wait to=$&t_stop
meas tran i_hp   avg @n.xdut.xcore.xbuf.xmhp.nsg13_hv_pmos[ids]  from=$&t_wait to=$&t_stop

* currents in nA, the second output's as its net sink
let ibias_na = -1e9*ibias
let m8_na = 1e9*abs(i_m8)
let second_net_na = 1e9*(abs(i_sink) - abs(i_push))
let m9_na = 1e9*abs(i_m9)
let mg_na = 1e9*abs(i_mg)
let hp_na = 1e9*abs(i_hp)
let vr_minus_vg_mv = 1000*(vr_v - vg_v)
let vsg8_mv = 1000*(vg_v - n1_v)
echo "vout_v = $&vout_v"
echo "m8_na = $&m8_na"
echo "second_net_na = $&second_net_na"
echo "m9_na = $&m9_na"
echo "mg_na = $&mg_na"
echo "hp_na = $&hp_na"
echo "vr_minus_vg_mv = $&vr_minus_vg_mv"
echo "vsg8_mv = $&vsg8_mv"

* ============================================================================
* Conductances on VG
* ============================================================================

meas tran gm_m8    avg @n.xdut.xcore.xbuf.xm8.nsg13_hv_pmos[gm]     from=$&t_wait to=$&t_stop
meas tran gm_mg    avg @n.xdut.xcore.xbuf.xmg.nsg13_hv_nmos[gm]     from=$&t_wait to=$&t_stop
meas tran gm_pc    avg @n.xdut.xcore.xbuf.xmpuc.nsg13_hv_pmos[gm]   from=$&t_wait to=$&t_stop
meas tran gmb_pc   avg @n.xdut.xcore.xbuf.xmpuc.nsg13_hv_pmos[gmb]  from=$&t_wait to=$&t_stop
meas tran gds_pc   avg @n.xdut.xcore.xbuf.xmpuc.nsg13_hv_pmos[gds]  from=$&t_wait to=$&t_stop
meas tran gds_pu   avg @n.xdut.xcore.xbuf.xmpu.nsg13_hv_pmos[gds]   from=$&t_wait to=$&t_stop
meas tran gm_sc    avg @n.xdut.xcore.xbuf.xmskc.nsg13_hv_nmos[gm]   from=$&t_wait to=$&t_stop
meas tran gmb_sc   avg @n.xdut.xcore.xbuf.xmskc.nsg13_hv_nmos[gmb]  from=$&t_wait to=$&t_stop
meas tran gds_sc   avg @n.xdut.xcore.xbuf.xmskc.nsg13_hv_nmos[gds]  from=$&t_wait to=$&t_stop
meas tran gds_sk   avg @n.xdut.xcore.xbuf.xmsk.nsg13_hv_nmos[gds]   from=$&t_wait to=$&t_stop
meas tran v_copy   avg v(rcopy)    from=$&t_wait to=$&t_stop
meas tran i_copy   avg i(vrcopy)   from=$&t_wait to=$&t_stop

* Second output: RO2 as ten copies of the segment, and the push and the
* sink each as a cascode over its mirror, whose output conductance is
* gds_c gds_m / (gm_c + gmb_c + gds_c + gds_m). That form also holds once a
* cascode leaves saturation and its gds takes over.
let ro2_mohm = 1e-6*10*v_copy/abs(i_copy)
let g_push = abs(gds_pc*gds_pu)/(abs(gm_pc) + abs(gmb_pc) + abs(gds_pc) + abs(gds_pu))
let g_sink = abs(gds_sc*gds_sk)/(abs(gm_sc) + abs(gmb_sc) + abs(gds_sc) + abs(gds_sk))
let g2 = 1/(1e6*ro2_mohm) + g_push + g_sink
let g2_us = 1e6*g2
let gm8_ratio = abs(gm_m8)/g2
let hold_ratio = gm8_ratio
if abs(gm_mg) gt abs(gm_m8)
  let hold_ratio = abs(gm_mg)/g2
end
echo "ro2_mohm = $&ro2_mohm"

* regulator off: bias below 10 nA, RDY low or VOUT more than 5 % off
if (abs(vout_v - 1.2) gt 0.06) or (rdy_v lt vin_v/2) or (ibias_na lt 10)
  echo "regulator off in the window, g2_us, gm8_ratio and hold_ratio not measured"
else
  echo "g2_us = $&g2_us"
  echo "gm8_ratio = $&gm8_ratio"
  echo "hold_ratio = $&hold_ratio"
end
.endc

.end
