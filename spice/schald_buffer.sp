* ----------------------------------------------------------------------------
* schald_buffer.sp    Gate drive: follower, second output, limit, release
* ----------------------------------------------------------------------------

.subckt schald_buffer VIN VSS VOUT VG N1 PL NF NCAS PCAS IBP IBN ISNS RDY IBC P9 LCD MGD HP D8 MGS HREF HCD VR

* ============================================================================
* Second output, rests balanced on VG
* ============================================================================

* push copies the OTA's diode-side branch
xmpu   PU   PL   VIN  VIN  sg13_hv_pmos w=96u  l=4u  ; 6 x load mirror, 300 nA at rest, 36 to 63 nA above the sink, which M8 takes
xmpuc  VG   PCAS PU   VIN  sg13_hv_pmos w=60u  l=1u  ; cascode

* sink copies the folding sinks, cascoded so VG is referred to VIN
xmsk   SK   NF   VSS  VSS  sg13_hv_nmos w=96u  l=4u  ; 3 x tail, matches the resting push
xmskc  VG   NCAS SK   VSS  sg13_hv_nmos w=80u  l=1u  ; cascode

* RO2 returns to a replica of the gate at no load, so that it carries no
* current there and the push and sink rest balanced whatever VSG the pass
* device needs. A fixed sink against RO2 to VIN left the pair steered by the
* VSG of each corner.
xmrr   VR   VR   VIN  VIN  sg13_hv_pmos w=924u l=0.45u ng=231  ; MP's length and fingers, 50 nA at MP's no-load density of 0.43 uA in 8 mm
xmrs   VR   IBP  VSS  VSS  sg13_hv_nmos w=1u   l=4u  ; half unit; the high catcher's reference draws the other 25 nA

* RO2, so the gate pole stays above the light-load crossover
xr2a   VR   R2A  VSS rhigh w=0.5u l=145u             ; ten equal segments, 4.3 MOhm in all
xr2b   R2A  R2B  VSS rhigh w=0.5u l=145u
xr2c   R2B  R2C  VSS rhigh w=0.5u l=145u
xr2d   R2C  R2D  VSS rhigh w=0.5u l=145u
xr2e   R2D  R2E  VSS rhigh w=0.5u l=145u
xr2f   R2E  R2F  VSS rhigh w=0.5u l=145u
xr2g   R2F  R2G  VSS rhigh w=0.5u l=145u
xr2h   R2G  R2H  VSS rhigh w=0.5u l=145u
xr2i   R2H  R2I  VSS rhigh w=0.5u l=145u
xr2j   R2I  VG   VSS rhigh w=0.5u l=145u

* ============================================================================
* Follower, holds VG from no load up
* ============================================================================

xm8    D8   N1   VG   VG   sg13_hv_pmos w=100u l=0.4u ng=10  ; own NWell on VG, wide for a low VSG near the follower floor
xm18   D8   ISNS VSS  VSS  sg13_hv_nmos w=400u l=2u  ; 40 x sense, the follower's drain limit above the floor
xm18f  D8   IBP  VSS  VSS  sg13_hv_nmos w=20u  l=4u  ; 0.5 uA floor, so M8 can bring VG down after MP was off; draws nothing while M8 is off

* follower bias, 5 x the sensed current up to 6 uA
xm9n   P9   ISNS C9   VSS  sg13_hv_nmos w=10u  l=2u  ; 1 x sense
xm9c   C9   IBP  VSS  VSS  sg13_hv_nmos w=48u  l=4u  ; 24 units cap the copy at 1.2 uA, 6 uA of follower bias, for the gate pole above 3 mA
xm9d   P9   P9   VIN  VIN  sg13_hv_pmos w=10u  l=1u  ; diode
xm9    VG   P9   VIN  VIN  sg13_hv_pmos w=50u  l=1u  ; 5 x, also brakes MP at the end of start-up

* ============================================================================
* Low catcher, NMOS sink MG on VG (region C)
* ============================================================================

* clamp reference, 25 nA
xmlr   LREF IBN  VIN  VIN  sg13_hv_pmos w=1u   l=4u  ; half unit
xmlrd  LREF LREF VSS  VSS  sg13_hv_nmos w=0.5u l=8u  ; narrow long diode, 1/160 of the catcher

* catcher conducts the OTA's excess pull once N1 falls near 0.2 V
xmlc   LCD  LREF N1   VSS  sg13_hv_nmos w=10u  l=1u  ; 160 x the reference, clamps N1 about 0.19 V below LREF's VGS
xmlcd  LCD  LCD  VIN  VIN  sg13_hv_pmos w=1u   l=1u  ; catcher diode

* gain of 80 into MG, and the follower bias turned off
xmlk   MGD  LCD  VIN  VIN  sg13_hv_pmos w=10u  l=1u  ; x 10
xmlst  P9   LCD  VIN  VIN  sg13_hv_pmos w=20u  l=1u  ; x 20, takes over xm9n's current so the follower bias fades in region C; x 30 oscillates
xmgd   MGD  MGD  VSS  VSS  sg13_hv_nmos w=4u   l=4u  ; diode
xmg    VG   MGD  MGS  VSS  sg13_hv_nmos w=32u  l=4u  ; x 8; at a gain of 20 region C at slow_cold cycled at 30 us
xmgsw  MGS  RDY  VSS  VSS  sg13_hv_nmos w=20u  l=0.45u  ; MG off until the bias runs; in MG's source only, so the diode holds MGD low meanwhile

* ============================================================================
* High catcher, PMOS push on VG after a falling load
* ============================================================================

* Clamp reference, 25 nA, taken from the replica of the no-load gate, so that
* N1's high clamp tracks VG at no load and M8 is off there at every corner. A
* clamp referred to VIN left M8 at VSG 0.25 V and 134 nA at fast_hot.
xmhr   HREF IBP  VSS  VSS  sg13_hv_nmos w=1u   l=4u  ; half unit
xmhrd  HREF HREF VR   VR   sg13_hv_pmos w=1u   l=8u  ; long diode, two units

* catcher conducts the OTA's excess push once N1 rises near the no-load gate
xmhc   HCD  HREF N1   N1   sg13_hv_pmos w=0.5u l=8u  ; own NWell on N1, one unit, so the clamp starts near VR, above N1 at no load
xmhcd  HCD  HCD  VSS  VSS  sg13_hv_nmos w=1u   l=1u  ; catcher diode

* gain of 20, capped at 40 x the sensed current so it is off at no load
xmhk   HP   HCD  HL   VSS  sg13_hv_nmos w=1u   l=1u  ; x 1
xmhl   HL   ISNS VSS  VSS  sg13_hv_nmos w=20u  l=2u  ; 2 x sense caps the copy
xmhpd  HP   HP   VIN  VIN  sg13_hv_pmos w=2u   l=1u  ; diode
xmhp   VG   HP   VIN  VIN  sg13_hv_pmos w=40u  l=1u  ; x 20, about 30 uA fully steered

* ============================================================================
* Start-up and enable holds, release sink
* ============================================================================

xmrdy  VG   RDY  VIN  VIN  sg13_hv_pmos w=0.5u l=10u  ; holds MP off until the bias runs, weak so the operating point still converges
xmrdn  N1   RDY  VIN  VIN  sg13_hv_pmos w=0.5u l=0.45u  ; holds M8 off while RDY is low, so that under load MP's sensed current cannot keep VG low through M18

* release: on when the diode-side branch exceeds 0.7 of the tail
xmrp   REL  PL   VIN  VIN  sg13_hv_pmos w=16u  l=4u  ; 1 x branch
xmrn   REL  NF   VSS  VSS  sg13_hv_nmos w=22.4u l=4u ; 0.7 of the tail, FB about 14 mV high, clear of the 0.6 T the branch rests at
xmrel  VOUT REL  VSS  VSS  sg13_hv_nmos w=4u   l=0.45u  ; sinks from VOUT while REL is high

* ============================================================================
* RZ-CZ network on N1, engaged by the load
* ============================================================================

* While M8 holds the gate, the loop through Cc, xmc2, N1 and M8 crosses above
* gm(xmc2)/(2 pi Cc), where N1's own capacitance would add a second
* integration. RZ and CZ make N1 resistive over that crossover. Below a few uA
* the same CZ would load N1 under the main crossover, so RZ is a PMOS to VIN
* whose conductance, its matched diode's current over UT, follows the sensed
* current less a threshold. NZ floats below VIN until RZ turns on.
xcz    N1   NZ   cap_cmim w=36u l=36u  ; 2 pF, about eight times N1's own capacitance
xmz    NZ   PZ   VIN  VIN  sg13_hv_pmos w=1u   l=1u   ; RZ, no DC current once on, 2.3 MOhm at tt with the diode at its 12 nA
xmzd   PZ   PZ   VIN  VIN  sg13_hv_pmos w=1u   l=1u   ; matched to xmz
xmzt   PZ   IBN  VIN  VIN  sg13_hv_pmos w=0.4u l=16u  ; 2.5 nA threshold, RZ open below about 2.5 uA of load
xmzn   PZ   ISNS CZS  VSS  sg13_hv_nmos w=20u  l=2u   ; 2 x sense
xmzc   CZS  IBP  VSS  VSS  sg13_hv_nmos w=0.7u l=4u   ; 0.35 unit caps the copy at 17.5 nA, from about 17 uA up
xczp   PZ   VIN  cap_cmim w=26u l=26u  ; 1 pF, so PZ turns slowly as the diode takes its first current; without it the dc bench stopped there

* ============================================================================
* Pass cell bias, common-gate
* ============================================================================

xmibc  IBC  IBP  VSS  VSS  sg13_hv_nmos w=0.8u l=4u  ; 20 nA

.ends schald_buffer
