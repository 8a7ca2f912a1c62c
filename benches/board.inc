* ----------------------------------------------------------------------------
* board.inc    Off-chip capacitor, supply feed and reference sources
* ----------------------------------------------------------------------------

* The deck drives node vsup and loads node vout.

* off-chip capacitor
Cout   vout   cout1  1u
Resr   cout1  cout2  {esr}
Lesl   cout2  0      1n

* supply feed
Rfeed  vsup   vfeed  0.1
Lfeed  vfeed  vin    1n

* reference and enable, both through 10 kOhm
Vref   vref0  0      dc 0.6
Rref   vref0  vref   10k
Ren    vsup   en     10k

* 1 POhm and 1 fF from every node to ground. Without them the transient can
* stop with timestep too small near VIN 1 V of the power-up ramp, where the
* bias cell's kick node floats; they add under 1 pA and far less than the
* wiring's own capacitance.
.options rshunt=1e15 cshunt=1e-15
