* ----------------------------------------------------------------------------
* schald.sp    Schald LDO top cell
* ----------------------------------------------------------------------------

.subckt schald VIN VOUT VREF EN VSS

xbias  VIN VSS EN IBP IBN RDY schald_bias
xcore  VIN VSS VREF FB VOUT VG IBP IBN RDY ISNS ISNS2 IBC schald_core
xpass  VIN VG VOUT ISNS ISNS2 IBC VSS schald_pass
xdiv   VOUT FB VSS schald_divider

.ends schald
