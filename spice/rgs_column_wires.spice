* estimated bitline wire loads of one column: 43 um of met1 per line with its neighbour coupling
.subckt rgs_column_wires BL BLB VSS
cbl BL VSS 12f
cblb BLB VSS 12f
.ends rgs_column_wires
