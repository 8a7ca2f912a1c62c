* ----------------------------------------------------------------------------
* schald_limit.sp    Output current limit on the pass gate
* ----------------------------------------------------------------------------

.subckt schald_limit VIN VSS VREF VG ISNS ISNS2 IBP IBN GA GB SA

* Each sensed current runs into rhigh and is compared with VREF, so the limit
* is 2000 VREF / R. Each comparator has its own pull-up on VG, so the larger
* of the two sensed currents sets the limit.

* ============================================================================
* Sense resistors
* ============================================================================

* plain copy
xrb    ISNS2  VSS    VSS           rhigh        w=2u    l=34u     ; 24 kOhm at tt, 0.6 V at 25 uA, wide for matching

* common-gate copy, mirrored into its own resistor
xmca   CA     ISNS   VSS    VSS    sg13_hv_nmos w=10u   l=2u      ; 1 x the sense diode, same L so the copy tracks
xmda   CA     CA     VIN    VIN    sg13_hv_pmos w=20u   l=2u      ; 40 um2 for matching
xmoa   SA     CA     VIN    VIN    sg13_hv_pmos w=20u   l=2u      ; matched to xmda
xra    SA     VSS    VSS           rhigh        w=2u    l=34u     ; as xrb

* ============================================================================
* Comparator A, common-gate path
* ============================================================================

* PMOS pair, since VREF is too low for an NMOS pair at slow_cold
xmta   TAILA  IBN    VIN    VIN    sg13_hv_pmos w=1u    l=4u      ; half unit, 25 nA
xmra   REFA   VREF   TAILA  TAILA  sg13_hv_pmos w=4u    l=4u      ; 16 um2 for a low offset against VREF
xmsa   SENA   SA     TAILA  TAILA  sg13_hv_pmos w=4u    l=4u      ; matched to xmra
xmna   REFA   REFA   VSS    VSS    sg13_hv_nmos w=2u    l=4u      ; long, weak inversion at 25 nA
xmea   SENA   SENA   VSS    VSS    sg13_hv_nmos w=2u    l=4u      ; as xmna
xmfa   FOLDA  SENA   VSS    VSS    sg13_hv_nmos w=2u    l=4u      ; copy of the sense side
xmpa   FOLDA  FOLDA  VIN    VIN    sg13_hv_pmos w=2u    l=4u      ; folds the sense side up to VIN
xmha   GA     FOLDA  VIN    VIN    sg13_hv_pmos w=2u    l=4u      ; holds GA at VIN below the threshold
xmla   GA     REFA   VSS    VSS    sg13_hv_nmos w=2u    l=4u      ; pulls GA down above it

* The pull-up must overcome the follower, which sinks up to 40 x ISNS. The
* Miller capacitor makes GA the dominant pole: without it the limit ran into
* a relaxation oscillation from 0 to 250 mA with a period near 3.5 us.
xmua   VG     GA     VIN    VIN    sg13_hv_pmos w=200u  l=0.45u   ; 3 mA at slow_cold with GA at VSS
xcma   VG     GA                   cap_cmim     w=20u   l=20u     ; 0.6 pF

* ============================================================================
* Comparator B, plain path
* ============================================================================

xmtb   TAILB  IBN    VIN    VIN    sg13_hv_pmos w=1u    l=4u      ; half unit, 25 nA
xmrb   REFB   VREF   TAILB  TAILB  sg13_hv_pmos w=4u    l=4u      ; 16 um2 for a low offset against VREF
xmsb   SENB   ISNS2  TAILB  TAILB  sg13_hv_pmos w=4u    l=4u      ; matched to xmrb
xmnb   REFB   REFB   VSS    VSS    sg13_hv_nmos w=2u    l=4u      ; long, weak inversion at 25 nA
xmeb   SENB   SENB   VSS    VSS    sg13_hv_nmos w=2u    l=4u      ; as xmnb
xmfb   FOLDB  SENB   VSS    VSS    sg13_hv_nmos w=2u    l=4u      ; copy of the sense side
xmpb   FOLDB  FOLDB  VIN    VIN    sg13_hv_pmos w=2u    l=4u      ; folds the sense side up to VIN
xmhb   GB     FOLDB  VIN    VIN    sg13_hv_pmos w=2u    l=4u      ; holds GB at VIN below the threshold
xmlb   GB     REFB   VSS    VSS    sg13_hv_nmos w=2u    l=4u      ; pulls GB down above it

xmub   VG     GB     VIN    VIN    sg13_hv_pmos w=200u  l=0.45u   ; as xmua
xcmb   VG     GB                   cap_cmim     w=20u   l=20u     ; as xcma

.ends schald_limit
