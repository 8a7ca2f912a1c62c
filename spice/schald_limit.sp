* ----------------------------------------------------------------------------
* schald_limit.sp    Output current limit on the pass gate
* ----------------------------------------------------------------------------

.subckt schald_limit VIN VSS VREF VG ISNS ISNS2 IBP IBN

* plain sense path, unused until the second comparator is in
xmsd   ISNS2 ISNS2 VSS  VSS  sg13_hv_nmos w=10u   l=2u    ; diode, as the common-gate path's

* limit near 35 mA: the sensed current scaled by 1/175 in two mirrors of equal L
xmla   LA   ISNS VSS  VSS  sg13_hv_nmos w=1u    l=2u   ; 1/10 of the sense diode
xmlb   LA   LA   VIN  VIN  sg13_hv_pmos w=10u   l=1u   ; diode
xmlc   LC   LA   VIN  VIN  sg13_hv_pmos w=0.57u l=1u   ; 1/17.5
xmld   LC   LC   VSS  VSS  sg13_hv_nmos w=1u    l=2u   ; diode
xmls   LIM  LC   VSS  VSS  sg13_hv_nmos w=1u    l=2u   ; copy, 100 nA at 35 mA
xmlr   LIM  IBN  VIN  VIN  sg13_hv_pmos w=4u    l=4u   ; 100 nA reference
xmlim  VG   LIM  VIN  VIN  sg13_hv_pmos w=10u   l=0.45u  ; pulls VG up when LIM falls

.ends schald_limit
