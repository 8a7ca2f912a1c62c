* ----------------------------------------------------------------------------
* schald_buffer.sp    Gate drive: follower, second output, limit, release
* ----------------------------------------------------------------------------

.subckt schald_buffer VIN VSS VOUT VG N1 PL NF NCAS PCAS IBP IBN ISNS RDY IBC P9 LCD MGD HP D8 MGS HREF HCD VR

* ============================================================================
* Second output, holds VG below the hand-off
* ============================================================================

* push copies the OTA's diode-side branch
xmpu   PU   PL   VIN  VIN  sg13_hv_pmos w=96u  l=4u ng=12  ; 6 x load mirror, 300 nA at rest; twelve 8 um units as drawn
xmpuc  VG   PCAS PU   VIN  sg13_hv_pmos w=60u  l=1u  ; cascode

* sink copies the folding sinks, cascoded so VG is referred to VIN
xmsk   SK   NF   VSS  VSS  sg13_hv_nmos w=96u  l=4u ng=12  ; 3 x tail, matches the resting push; twelve 8 um units as drawn
xmskc  VG   NCAS SK   VSS  sg13_hv_nmos w=80u  l=1u  ; cascode

* RO2 returns to VR, a replica of the gate at the hand-off load. Below it the
* gate sits above VR, RO2 sinks, and the pair must steer the push up, which
* pulls N1 onto the high clamp and holds M8 off through its gate. Above it
* RO2 pushes, N1 comes down and M8 takes the gate as a follower. The hand-off
* is therefore set by VR's current density, a current ratio, and no driver
* snaps on at a threshold.
xmrr   VR   VR   VIN  VIN  sg13_hv_pmos w=24u  l=0.45u ng=6  ; MP's length and 4 um fingers; 25 nA is MP's density at 8 uA
xmrs   VR   IBP  VSS  VSS  sg13_hv_nmos w=1u   l=4u  ; half unit

* RO2, twice the gain of region A for half its gate pole
xr2a   VR   R2A  VSS rhigh w=0.5u l=145u             ; twenty equal segments, 8.6 MOhm in all
xr2b   R2A  R2B  VSS rhigh w=0.5u l=145u
xr2c   R2B  R2C  VSS rhigh w=0.5u l=145u
xr2d   R2C  R2D  VSS rhigh w=0.5u l=145u
xr2e   R2D  R2E  VSS rhigh w=0.5u l=145u
xr2f   R2E  R2F  VSS rhigh w=0.5u l=145u
xr2g   R2F  R2G  VSS rhigh w=0.5u l=145u
xr2h   R2G  R2H  VSS rhigh w=0.5u l=145u
xr2i   R2H  R2I  VSS rhigh w=0.5u l=145u
xr2j   R2I  R2J  VSS rhigh w=0.5u l=145u
xr2k   R2J  R2K  VSS rhigh w=0.5u l=145u
xr2l   R2K  R2L  VSS rhigh w=0.5u l=145u
xr2m   R2L  R2M  VSS rhigh w=0.5u l=145u
xr2n   R2M  R2N  VSS rhigh w=0.5u l=145u
xr2o   R2N  R2O  VSS rhigh w=0.5u l=145u
xr2p   R2O  R2P  VSS rhigh w=0.5u l=145u
xr2q   R2P  R2Q  VSS rhigh w=0.5u l=145u
xr2r   R2Q  R2R  VSS rhigh w=0.5u l=145u
xr2s   R2R  R2S  VSS rhigh w=0.5u l=145u
xr2t   R2S  VG   VSS rhigh w=0.5u l=145u

* ============================================================================
* Hand-off threshold
* ============================================================================

* M8's drain limit and the high catcher's push are bounded by a copy of the
* sensed current less about four times the hand-off's. The threshold is a
* fraction of the bias unit, so it spreads with the beta multiplier's resistor.
xmhs   HX   ISNS VSS  VSS  sg13_hv_nmos w=20u  l=2u  ; 2 x sense
xmht   HX   IBN  VIN  VIN  sg13_hv_pmos w=2u   l=6u  ; 33 nA, four times the hand-off's sensed current
xmhd   HX   HX   VIN  VIN  sg13_hv_pmos w=8u   l=1u  ; takes 2 x sense less the threshold, wide for headroom at 20 mA
xmho   HN   HX   VIN  VIN  sg13_hv_pmos w=8u   l=1u  ; copy
xmhn   HN   HN   VSS  VSS  sg13_hv_nmos w=20u  l=2u  ; diode; a 10u/2u copy carries the bounded sense

* ============================================================================
* Follower, holds VG above the hand-off
* ============================================================================

xm8    D8   N1   VG   VG   sg13_hv_pmos w=100u l=0.4u ng=10  ; own NWell on VG, wide for a low VSG near the follower floor
xm18   D8   HN   VSS  VSS  sg13_hv_nmos w=400u l=2u  ; 40 x the bounded sense, M8's drain limit
xm18f  D8   IBP  VSS  VSS  sg13_hv_nmos w=20u  l=4u  ; 0.5 uA floor, so M8 enters as a follower and never at its limit; idle while N1 holds M8 off

* Follower bias, 5 x the sensed current up to 3 uA. It stays on the sensed
* current itself: behind the threshold's two starved diodes its own loop, of
* gain near one, cycled at the threshold's load.
xm9n   P9   ISNS C9   VSS  sg13_hv_nmos w=10u  l=2u  ; 1 x sense
xm9c   C9   IBP  VSS  VSS  sg13_hv_nmos w=24u  l=4u  ; 12 units cap the copy at 0.6 uA, 3 uA of follower bias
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
xmlst  P9   LCD  VIN  VIN  sg13_hv_pmos w=12u  l=1u  ; x 12, takes over xm9n's current so the follower bias fades in region C; x 30 oscillates
xmgd   MGD  MGD  VSS  VSS  sg13_hv_nmos w=4u   l=4u  ; diode
xmg    VG   MGD  MGS  VSS  sg13_hv_nmos w=32u  l=4u  ; x 8; at a gain of 20 region C at slow_cold cycled at 30 us
xmgsw  MGS  RDY  VSS  VSS  sg13_hv_nmos w=20u  l=0.45u  ; MG off until the bias runs; in MG's source only, so the diode holds MGD low meanwhile

* ============================================================================
* High catcher, PMOS push on VG after a falling load
* ============================================================================

* Clamp reference, 25 nA, taken from a replica of the no-load gate, so that
* N1's high clamp tracks VG at no load and M8 is off there at every corner. A
* clamp referred to VIN left M8 at VSG 0.25 V and 134 nA at fast_hot, and one
* from VR at 3.3 nA.
xmhr   HREF IBP  VSS  VSS  sg13_hv_nmos w=1u   l=4u  ; half unit
xmhrd  HREF HREF VQ   VQ   sg13_hv_pmos w=4u   l=8u  ; wide diode, so the high clamp holds N1 high enough to keep M8 off at fast_hot
xmrq   VQ   VQ   VIN  VIN  sg13_hv_pmos w=924u l=0.45u ng=231  ; replica of the no-load gate, MP's length and fingers at 25 nA

* catcher conducts the OTA's excess push once N1 rises near the no-load gate
xmhc   HCD  HREF N1   N1   sg13_hv_pmos w=0.5u l=8u  ; own NWell on N1, one unit, so the clamp starts near VQ, above N1 at no load
xmhcd  HCD  HCD  VSS  VSS  sg13_hv_nmos w=1u   l=1u  ; catcher diode

* gain of 20, capped at 40 x the bounded sense, so it is off through region A
xmhk   HP   HCD  HL   VSS  sg13_hv_nmos w=1u   l=1u  ; x 1
xmhl   HL   HN   VSS  VSS  sg13_hv_nmos w=20u  l=2u  ; 2 x the bounded sense caps the copy
xmhpd  HP   HP   VIN  VIN  sg13_hv_pmos w=2u   l=1u  ; diode
xmhp   VG   HP   VIN  VIN  sg13_hv_pmos w=40u  l=1u  ; x 20, about 30 uA fully steered

* ============================================================================
* Start-up hold and release sink
* ============================================================================

xmrdy  VG   RDY  VIN  VIN  sg13_hv_pmos w=0.5u l=10u  ; holds MP off until the bias runs, weak so the operating point still converges

* release: on when the diode-side branch exceeds 0.7 of the tail
xmrp   REL  PL   VIN  VIN  sg13_hv_pmos w=16u  l=4u  ; 1 x branch
xmrn   REL  NF   VSS  VSS  sg13_hv_nmos w=22.4u l=4u ; 0.7 of the tail, FB about 14 mV high, clear of the 0.6 T the branch rests at
xmrel  VOUT REL  VSS  VSS  sg13_hv_nmos w=4u   l=0.45u  ; sinks from VOUT while REL is high

* common-gate bias for the pass cell
xmibc  IBC  IBP  VSS  VSS  sg13_hv_nmos w=0.8u l=4u  ; 20 nA

.ends schald_buffer
