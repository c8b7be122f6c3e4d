* one column slice: sixteen cells on a bitline pair with its periphery
.subckt rgs_column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PRE_B WEN D SE SET_B RST_B VDD VSS

* cells, row 0 next to the precharge
x0 BL BLB WL0 VG0 VDD VSS rgs_bitcell
x1 BL BLB WL1 VG1 VDD VSS rgs_bitcell
x2 BL BLB WL2 VG2 VDD VSS rgs_bitcell
x3 BL BLB WL3 VG3 VDD VSS rgs_bitcell
x4 BL BLB WL4 VG4 VDD VSS rgs_bitcell
x5 BL BLB WL5 VG5 VDD VSS rgs_bitcell
x6 BL BLB WL6 VG6 VDD VSS rgs_bitcell
x7 BL BLB WL7 VG7 VDD VSS rgs_bitcell
x8 BL BLB WL8 VG8 VDD VSS rgs_bitcell
x9 BL BLB WL9 VG9 VDD VSS rgs_bitcell
x10 BL BLB WL10 VG10 VDD VSS rgs_bitcell
x11 BL BLB WL11 VG11 VDD VSS rgs_bitcell
x12 BL BLB WL12 VG12 VDD VSS rgs_bitcell
x13 BL BLB WL13 VG13 VDD VSS rgs_bitcell
x14 BL BLB WL14 VG14 VDD VSS rgs_bitcell
x15 BL BLB WL15 VG15 VDD VSS rgs_bitcell

* periphery at the bottom of the bitlines
xprecharge BL BLB PRE_B VDD VSS rgs_precharge
xwrite BL BLB D WEN VDD VSS rgs_write_driver
xsense BL BLB SE SET_B RST_B VDD VSS rgs_sense_amp
.ends rgs_column
