* Schald bias cell start-up testbench
* ------------------------------------------------------------
* bias.sp    Bias cell start-up and supply current testbench
* ------------------------------------------------------------

xbias vin 0 en ibp ibn rdy schald_bias

* ============================================================
* Supply and enable
* ============================================================

vsupply  supply  0    pwl(0 0 1m {vdd})
rsupply  supply  vin  0.1
ren      vin     en   10k

* ============================================================
* Loads
* ============================================================

* The core mirrors both outputs into diodes. These sit near the middle of the
* allowed windows (IBP 0.35 to 0.7 V, IBN 0.35 to 0.75 V below VIN).
vibp      ibp      ibpload     0
xmnload   ibpload  ibpload     0           0           sg13_hv_nmos  w=4u l=4u    ; W/L 1 puts 50 nA at 0.46 to 0.59 V
vibn      ibnload  ibn         0
xmpload   ibnload  ibnload     loadsupply  loadsupply  sg13_hv_pmos  w=8u l=4u    ; W/L 2 puts 50 nA at 0.54 to 0.69 V below VIN
vload     vin      loadsupply  0
xmpready  vin      rdy         vin         vin         sg13_hv_pmos  w=2u l=2.7u  ; the core's RDY gate, about 20 fF

* ============================================================
* Transient and figures
* ============================================================

* The IBN load is fed through vload and taken off the supply current, so
* iq_bias_na is the current into the cell's VIN pin. It includes the current
* sourced at IBP and leaves out the current sunk at IBN.
.options method=gear reltol=1e-4
.tran 0.1u 1.5m 0 1u

.meas tran iout_na     find par('min(i(vibp), i(vibn))*1e9')        at=1.5m
.meas tran rdy_v       find v(rdy)                                  at=1.5m
.meas tran iq_bias_na  find par('(-i(vsupply) - i(vload))*1e9')     at=1.5m

.control
set num_threads = 1
run
.endc

.end
