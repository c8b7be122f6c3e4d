* typed out by tools/gen_row_wires.py, do not edit
* strap resistance only: the drawn slices and footer hold the row's wire capacitance
.subckt rgs_row_wires WLD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VGF VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15 VSS
* wordline strap from the driver at column 0 outwards
rwl0 WLD WL0 3.2
rwl1 WL0 WL1 3.2
rwl2 WL1 WL2 3.2
rwl3 WL2 WL3 3.2
rwl4 WL3 WL4 3.2
rwl5 WL4 WL5 3.2
rwl6 WL5 WL6 3.2
rwl7 WL6 WL7 3.2
rwl8 WL7 WL8 3.2
rwl9 WL8 WL9 3.2
rwl10 WL9 WL10 3.2
rwl11 WL10 WL11 3.2
rwl12 WL11 WL12 3.2
rwl13 WL12 WL13 3.2
rwl14 WL13 WL14 3.2
rwl15 WL14 WL15 3.2
* virtual-ground rail from the footer at column 0 outwards
rvg0 VGF VG0 0.25
rvg1 VG0 VG1 0.25
rvg2 VG1 VG2 0.25
rvg3 VG2 VG3 0.25
rvg4 VG3 VG4 0.25
rvg5 VG4 VG5 0.25
rvg6 VG5 VG6 0.25
rvg7 VG6 VG7 0.25
rvg8 VG7 VG8 0.25
rvg9 VG8 VG9 0.25
rvg10 VG9 VG10 0.25
rvg11 VG10 VG11 0.25
rvg12 VG11 VG12 0.25
rvg13 VG12 VG13 0.25
rvg14 VG13 VG14 0.25
rvg15 VG14 VG15 0.25
.ends rgs_row_wires
