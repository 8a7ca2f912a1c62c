* ----------------------------------------------------------------------------
* schald_softstart.sp    Soft-start ramp and start-up tail boost
* ----------------------------------------------------------------------------

.subckt schald_softstart VIN VSS IBN RDY SS SB

* SS rises at 80 nA / CSS once RDY is high, and at 30 nA / CSS once SB falls.
* The OTA's third input takes the lower of SS and VREF, so FB follows the
* ramp and the loop never slews. SB keeps the OTA's tail at its cap while VOUT
* is below the common-gate sense's headroom, so the pair can carry Cc's
* current there; above it the sensed charging current holds the tail at its
* cap, and the boost is off before the ramp ends.

* ============================================================================
* Ramp
* ============================================================================

xmsi   SS   IBN  VIN  VIN  sg13_hv_pmos w=1.2u l=4u  ; 30 nA; 25 nA took 301 us into 60 Ohm at slow_cold; in triode once SS reaches VIN
xmsf   SF   IBN  VIN  VIN  sg13_hv_pmos w=2u   l=4u  ; one unit, 50 nA more while SB is high, so the ramp is fast up to VOUT 0.9 V
xmsw   SS   SB   SF   VSS  sg13_hv_nmos w=1u   l=1u  ; switch, opens as SB falls
xcss1  SS   VSS  cap_cmim w=45u  l=45u  ; four plates, 12 pF in all: VOUT rises at 13 V/ms to 0.9 V, then at 5 V/ms, slow enough for the light-load loop at the end
xcss2  SS   VSS  cap_cmim w=45u  l=45u
xcss3  SS   VSS  cap_cmim w=45u  l=45u
xcss4  SS   VSS  cap_cmim w=45u  l=45u

* ============================================================================
* Boost flag, high while SS is below about one NMOS threshold
* ============================================================================

xmbp   SB   SS   VIN  VIN  sg13_hv_pmos w=0.5u l=10u  ; weak pull-up, puts the trip near the NMOS threshold and bounds the crowbar current
xmbn   SB   SS   VSS  VSS  sg13_hv_nmos w=2u   l=1u  ; trips as SS passes about 0.45 V, VOUT 0.9 V, where the sense reads again

* ============================================================================
* Reset while RDY is low
* ============================================================================

xmri   RN   RDY  VIN  VIN  sg13_hv_pmos w=0.5u l=2u  ; inverter, rail-to-rail input, no standing current
xmrn   RN   RDY  VSS  VSS  sg13_hv_nmos w=0.5u l=2u  ; inverter
xmrs   SS   RN   VSS  VSS  sg13_hv_nmos w=1u   l=1u  ; empties CSS while the bias is not ready

.ends schald_softstart
