* ----------------------------------------------------------------------------
* schald_ota.sp    Folded-cascode OTA with capped adaptive tail
* ----------------------------------------------------------------------------

.subckt schald_ota VIN VSS INP INN N1 N2 PL NF NCAS PCAS IBP IBN ISNS SS SB PA TAIL CAP

* ============================================================================
* Bias references
* ============================================================================

* reference diodes
xmnb   IBP  IBP  VSS  VSS  sg13_hv_nmos w=2u   l=4u  ; 50 nA unit, moderate inversion, long for matching
xmpb   IBN  IBN  VIN  VIN  sg13_hv_pmos w=2u   l=4u  ; 50 nA unit, matches every PMOS source below
xmsn   ISNS ISNS VSS  VSS  sg13_hv_nmos w=10u  l=2u  ; sense diode, below 0.8 V at 10 uA

* cascode bias, 25 nA each
xmcn1  NCAS IBN  VIN  VIN  sg13_hv_pmos w=1u   l=4u  ; half unit
xmcn2  NCAS NCAS VSS  VSS  sg13_hv_nmos w=0.4u l=10u  ; narrow diode, sits 0.15 V above the cascode VGS
xmcp1  PCAS IBP  VSS  VSS  sg13_hv_nmos w=1u   l=4u  ; half unit
xmcp2  PCAS PCAS VIN  VIN  sg13_hv_pmos w=0.5u l=8u  ; narrow diode, 0.25 V over the load VSG

* ============================================================================
* Adaptive tail, capped at 1.4 uA
* ============================================================================

* Most of the sensed current reaches the tail through a 5 kHz low-pass. A
* direct tail step lands on N1 through the PL side long before Cc lets the N2
* side follow, and that loop through M8 and MP held a 470 kHz cycle at 1 mA.
* A small direct part stays, because its step into N1 is what ends the low
* catcher's pull after a surge of the load current (region C at slow_cold
* cycled at 20 mA without it).
xrsa1  ISNS SA1  VSS  rhigh w=0.5u l=145u  ; eight equal segments, 3.4 MOhm in all
xrsa2  SA1  SA2  VSS  rhigh w=0.5u l=145u
xrsa3  SA2  SA3  VSS  rhigh w=0.5u l=145u
xrsa4  SA3  SA4  VSS  rhigh w=0.5u l=145u
xrsa5  SA4  SA5  VSS  rhigh w=0.5u l=145u
xrsa6  SA5  SA6  VSS  rhigh w=0.5u l=145u
xrsa7  SA6  SA7  VSS  rhigh w=0.5u l=145u
xrsa8  SA7  SAG  VSS  rhigh w=0.5u l=145u
xcsa1  SAG  VSS  cap_cmim w=41u l=41u  ; four plates, 10 pF in all, corner near 5 kHz
xcsa2  SAG  VSS  cap_cmim w=41u l=41u
xcsa3  SAG  VSS  cap_cmim w=41u l=41u
xcsa4  SAG  VSS  cap_cmim w=41u l=41u
xmsa   PA   SAG  CAP  VSS  sg13_hv_nmos w=12u  l=2u  ; 1.2 x the sensed current, low-passed
xmsf   PA   ISNS CAP  VSS  sg13_hv_nmos w=2u   l=2u  ; 0.2 x direct, a seventh of the old loop gain, under 0 dB
xmcap  CAP  IBP  VSS  VSS  sg13_hv_nmos w=56u  l=4u  ; 28 units, limits the copy to 1.4 uA
xmsb   PA   SB   CAP  VSS  sg13_hv_nmos w=2u   l=1u  ; start-up boost, takes the tail to its cap while SB is high
xmpa   PA   PA   VIN  VIN  sg13_hv_pmos w=40u  l=2u  ; wide, weak inversion up to the cap

* tail
xmt    TAIL IBN  VIN  VIN  sg13_hv_pmos w=4u   l=4u  ; 100 nA static
xmta   TAIL PA   VIN  VIN  sg13_hv_pmos w=40u  l=2u  ; adaptive part, VSD down to 0.12 V at slow_cold

* replica at one quarter for the folding sinks
xmtr   NF   IBN  VIN  VIN  sg13_hv_pmos w=1u   l=4u  ; 25 nA
xmtar  NF   PA   VIN  VIN  sg13_hv_pmos w=10u  l=2u  ; quarter of the adaptive part
xmfd   NF   NF   VSS  VSS  sg13_hv_nmos w=8u   l=4u  ; folding reference diode

* ============================================================================
* Input pair and folded cascode
* ============================================================================

* pair in its own NWell, FB on the diode side
xm1    F1   INN  TAIL TAIL sg13_hv_pmos w=200u l=1u ng=10  ; 200 um2 a side for matching, weak inversion for headroom
xm2    N2   INP  TAIL TAIL sg13_hv_pmos w=200u l=1u ng=10  ; matched to xm1
xm2s   N2   SS   TAIL TAIL sg13_hv_pmos w=400u l=1u ng=20  ; soft start: the lower of SS and VREF sets FB; twice xm1, so the pass stays off at equal gates when the ramp starts

* folding sinks, each carries the whole tail
xmf1   F1   NF   VSS  VSS  sg13_hv_nmos w=32u  l=4u  ; 4 x replica; 128 um2, since the pair sets most of the output spread, and 512 um2 cycled at 100 uA and 1 mA
xmf2   N2   NF   VSS  VSS  sg13_hv_nmos w=32u  l=4u  ; 4 x replica, matched to xmf1

* NMOS cascodes
xmc1   PL   NCAS F1   VSS  sg13_hv_nmos w=20u  l=1u  ; wide, low VGS keeps the sinks saturated
xmc2   N1   NCAS N2   VSS  sg13_hv_nmos w=20u  l=1u  ; N2 is the low-impedance node for Cc

* PMOS load, low-voltage cascode mirror
xmp3   P3   PL   VIN  VIN  sg13_hv_pmos w=16u  l=4u  ; load mirror, also copied by the second output; 64 um2, the next share of the spread
xmp3c  PL   PCAS P3   VIN  sg13_hv_pmos w=10u  l=1u  ; cascode
xmp4   P4   PL   VIN  VIN  sg13_hv_pmos w=16u  l=4u  ; matched to xmp3
xmp4c  N1   PCAS P4   VIN  sg13_hv_pmos w=10u  l=1u  ; cascode

* N2 clamp. A fast rise of VOUT pumps Cc's charge into N2; above about 0.6 V
* the pair's drain junction would forward into the tail and flip its steering.
xmcl   N2   N2   VSS  VSS  sg13_hv_nmos w=20u  l=1u  ; under 1 nA at 0.2 V, several uA above 0.5 V

* Active N2 clamp. When VOUT rises fast after a short, Cc's current lifts N2
* until xmc2 turns off, and the charge left there holds N1 high for 200 us.
* NREF is a replica of N2 with xmc2 carrying 5 nA, a decade below its least
* working current. The PMOS pair compares N2 with NREF at its gates, so the
* clamp draws no DC current from N2 and leaves the loop alone; once N2 passes
* NREF, CLD rises and the stacked sink takes Cc's current.
xmdr   VIN  NCAS NREF VSS  sg13_hv_nmos w=20u  l=1u  ; replica of xmc2
xmdk   NREF IBP  VSS  VSS  sg13_hv_nmos w=0.4u l=8u  ; a tenth of the unit, 5 nA, sets the replica's current
xmdt   QT   IBN  VIN  VIN  sg13_hv_pmos w=1u   l=4u  ; comparator tail, 25 nA
xmqa   QD   N2   QT   QT   sg13_hv_pmos w=4u   l=1u  ; pair in its own NWell; takes the whole tail while N2 is below NREF
xmqb   CLD  NREF QT   QT   sg13_hv_pmos w=4u   l=1u  ; matched to xmqa; its offset is small against the decade of margin
xmqd   QD   QD   VSS  VSS  sg13_hv_nmos w=1u   l=2u  ; mirror diode
xmqo   CLD  QD   VSS  VSS  sg13_hv_nmos w=1u   l=2u  ; holds CLD at VSS while N2 is below NREF, so the sink is off
xmdc   N2   CLD  DCS  VSS  sg13_hv_nmos w=1u   l=1u  ; sink, several uA with CLD high
xmdcs  DCS  CLD  VSS  VSS  sg13_hv_nmos w=1u   l=1u  ; stacked with xmdc; a few uA is all Cc's current needs

.ends schald_ota
