* ----------------------------------------------------------------------------
* pacer.inc    Short time steps through the power-up
* ----------------------------------------------------------------------------

* A 180 kHz sine on a node of its own holds the step near 200 ns through the
* first 500 us. With longer steps the power-up stopped with timestep too small
* in a few mismatch samples (near 3.7 us in the function bench at tt and 1.4 V,
* at 104 us in the psrr bench at ff, 70 C and wcs passives). Breakpoints every
* 200 ns do the same at about four times the cost.
Bpace  pace_s    0       v = sin(6.2831853*180k*time)*v(pace_env)
Venv   pace_env  0       pwl(0 1 500u 1 510u 0)
Rpace  pace_s    pace_n  1
Cpace  pace_n    0       1n
