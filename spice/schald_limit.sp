* ----------------------------------------------------------------------------
* schald_limit.sp    Output current limit on the pass gate
* ----------------------------------------------------------------------------

.subckt schald_limit VIN VSS VREF VG ISNS ISNS2 IBP IBN

* plain copy into rhigh
xrb    ISNS2 VSS  VSS  rhigh        w=2u  l=34u

* common-gate copy into rhigh
xmca   CA   ISNS VSS  VSS  sg13_hv_nmos w=10u  l=2u
xmda   CA   CA   VIN  VIN  sg13_hv_pmos w=20u  l=2u
xmoa   SA   CA   VIN  VIN  sg13_hv_pmos w=20u  l=2u
xra    SA   VSS  VSS  rhigh        w=2u  l=34u

* comparator A
xmta   TA   IBN  VIN  VIN  sg13_hv_pmos w=1u   l=4u
xmra   RA   VREF TA   TA   sg13_hv_pmos w=4u   l=4u
xmsa   EA   SA   TA   TA   sg13_hv_pmos w=4u   l=4u
xmna   RA   RA   VSS  VSS  sg13_hv_nmos w=2u   l=4u
xmea   EA   EA   VSS  VSS  sg13_hv_nmos w=2u   l=4u
xmfa   FA   EA   VSS  VSS  sg13_hv_nmos w=2u   l=4u
xmpa   FA   FA   VIN  VIN  sg13_hv_pmos w=2u   l=4u
xmha   GA   FA   VIN  VIN  sg13_hv_pmos w=2u   l=4u
xmla   GA   RA   VSS  VSS  sg13_hv_nmos w=2u   l=4u
xmua   VG   GA   VIN  VIN  sg13_hv_pmos w=200u l=0.45u
xcma   VG   GA   cap_cmim  w=20u l=20u

* comparator B
xmtb   TB   IBN  VIN  VIN  sg13_hv_pmos w=1u   l=4u
xmrb   RB   VREF TB   TB   sg13_hv_pmos w=4u   l=4u
xmsb   EB   ISNS2 TB   TB  sg13_hv_pmos w=4u   l=4u
xmnb   RB   RB   VSS  VSS  sg13_hv_nmos w=2u   l=4u
xmeb   EB   EB   VSS  VSS  sg13_hv_nmos w=2u   l=4u
xmfb   FB   EB   VSS  VSS  sg13_hv_nmos w=2u   l=4u
xmpb   FB   FB   VIN  VIN  sg13_hv_pmos w=2u   l=4u
xmhb   GB   FB   VIN  VIN  sg13_hv_pmos w=2u   l=4u
xmlb   GB   RB   VSS  VSS  sg13_hv_nmos w=2u   l=4u
xmub   VG   GB   VIN  VIN  sg13_hv_pmos w=200u l=0.45u
xcmb   VG   GB   cap_cmim  w=20u l=20u

.ends schald_limit
