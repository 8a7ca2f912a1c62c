* ----------------------------------------------------------------------------
* schald_pass.sp    Pass array, sense copies and common-gate stage
* ----------------------------------------------------------------------------

.subckt schald_pass VIN VG VOUT ISNS ISNS2 IBC VSS

* ============================================================================
* Pass device
* ============================================================================

* One kit instance of the whole array costs one model evaluation and carries the
* mismatch of its full area. 4 um fingers, 2000 of them.
xmp    VOUT  VG   VIN  VIN  sg13_hv_pmos w=8000u l=0.45u ng=2000  ; 20 mA at VG 0.3 V, VSD 0.15 V, ss and 0 C with 40 % to spare

* ============================================================================
* Sense copies, 1/2000
* ============================================================================

xms    SENSE VG   VIN  VIN  sg13_hv_pmos w=4u    l=0.45u ng=1     ; one finger, drain held at VOUT below
xms2   ISNS2 VG   VIN  VIN  sg13_hv_pmos w=4u    l=0.45u ng=1     ; plain copy into the limit's resistor, reads high while MP is in triode

* ============================================================================
* Common-gate stage holding SENSE at VOUT
* ============================================================================

* Both devices stay in weak inversion from 20 nA to 10 uA, so SENSE sits on
* VOUT while MP is in triode and lies 0.2 V below it at light load, where MS
* is saturated and the ratio holds anyway.
xmd    IBC   IBC  VOUT VIN  sg13_hv_pmos w=2u    l=1u   ng=1      ; 20 nA from IBC
xmc    ISNS  IBC  SENSE VIN sg13_hv_pmos w=1000u l=1u   ng=500    ; 500 x the diode, 20 nA a finger at 20 mA

* ============================================================================
* Estimated wire loads
* ============================================================================

xcvg   VG    VSS  cparasitic c=2p
xcvout VOUT  VSS  cparasitic c=2p

.ends schald_pass
