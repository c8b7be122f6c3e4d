* far slice as its schematic writes it
.subckt rgs_column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PRE_B WEN D SE SET_B RST_B VDD VSS
x15 BL BLB WL15 VG15 VDD VSS rgs_bitcell
xsense BL BLB SE SET_B RST_B VDD VSS rgs_sense_amp
.ends rgs_column
