* bitline wire loads of one column: none, because the drawn slice's extraction holds its bitlines
* the subcircuit stays so that every level that places it still reads
.subckt rgs_column_wires BL BLB VSS
.ends rgs_column_wires
