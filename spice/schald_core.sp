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

* Cc from VOUT to the folding node N2
xcc1   VOUT N2  cap_cmim w=82u l=82u  ; six plates, 60 pF in all
xcc2   VOUT N2  cap_cmim w=82u l=82u
xcc3   VOUT N2  cap_cmim w=82u l=82u
xcc4   VOUT N2  cap_cmim w=82u l=82u
xcc5   VOUT N2  cap_cmim w=82u l=82u
xcc6   VOUT N2  cap_cmim w=82u l=82u

* wire load
xwn1   N1  VSS  cparasitic c=50f  ; N1 runs from the OTA to the follower

.ends schald_core
