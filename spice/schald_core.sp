* ----------------------------------------------------------------------------
* schald_core.sp    OTA, gate drive and compensation capacitor
* ----------------------------------------------------------------------------

.include schald_ota.sp
.include schald_buffer.sp
.include schald_limit.sp
.include schald_softstart.sp

.subckt schald_core VIN VSS VREF FB VOUT VG IBP IBN RDY ISNS ISNS2 IBC

xota   VIN VSS VREF FB N1 N2 PL NF NCAS PCAS IBP IBN ISNS SS SB PA TAIL CAP schald_ota
xbuf   VIN VSS VOUT VG N1 PL NF NCAS PCAS IBP IBN ISNS RDY IBC P9 LCD MGD HP D8 MGS HREF HCD VR schald_buffer
xss    VIN VSS IBN RDY SS SB schald_softstart
xlim   VIN VSS VREF VG ISNS ISNS2 IBP IBN GA GB SA schald_limit

* Cc from VOUT to the folding node N2, 24 equal plates of 2.5 pF for the drawn array
xcc1   VOUT N2  cap_cmim w=41u l=41u  ; 41 um square, under the kit's 8 pF plate limit, 60 pF in all
xcc2   VOUT N2  cap_cmim w=41u l=41u
xcc3   VOUT N2  cap_cmim w=41u l=41u
xcc4   VOUT N2  cap_cmim w=41u l=41u
xcc5   VOUT N2  cap_cmim w=41u l=41u
xcc6   VOUT N2  cap_cmim w=41u l=41u
xcc7   VOUT N2  cap_cmim w=41u l=41u
xcc8   VOUT N2  cap_cmim w=41u l=41u
xcc9   VOUT N2  cap_cmim w=41u l=41u
xcc10  VOUT N2  cap_cmim w=41u l=41u
xcc11  VOUT N2  cap_cmim w=41u l=41u
xcc12  VOUT N2  cap_cmim w=41u l=41u
xcc13  VOUT N2  cap_cmim w=41u l=41u
xcc14  VOUT N2  cap_cmim w=41u l=41u
xcc15  VOUT N2  cap_cmim w=41u l=41u
xcc16  VOUT N2  cap_cmim w=41u l=41u
xcc17  VOUT N2  cap_cmim w=41u l=41u
xcc18  VOUT N2  cap_cmim w=41u l=41u
xcc19  VOUT N2  cap_cmim w=41u l=41u
xcc20  VOUT N2  cap_cmim w=41u l=41u
xcc21  VOUT N2  cap_cmim w=41u l=41u
xcc22  VOUT N2  cap_cmim w=41u l=41u
xcc23  VOUT N2  cap_cmim w=41u l=41u
xcc24  VOUT N2  cap_cmim w=41u l=41u

.ends schald_core
