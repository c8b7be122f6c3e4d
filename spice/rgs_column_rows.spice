* a column slice that holds only rows 14 and 15, the rows that the access bench reads; it stands for every
* slice but the far one there, so the other fourteen cells become their bitline load
.subckt rgs_column_rows BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PRE_B WEN D SE SET_B RST_B VDD VSS

* the two cells read
x14 BL BLB WL14 VG14 VDD VSS rgs_bitcell
x15 BL BLB WL15 VG15 VDD VSS rgs_bitcell

* fourteen access-device drains at 0.35 fF and 43 um of met1 at 12 fF
cbl BL VSS 17f
cblb BLB VSS 17f

* periphery at the bottom of the bitlines
xprecharge BL BLB PRE_B VDD VSS rgs_precharge
xwrite BL BLB D WEN VDD VSS rgs_write_driver
xsense BL BLB SE SET_B RST_B VDD VSS rgs_sense_amp
.ends rgs_column_rows
