* what the drawn column slice holds of one row, for benches that build a slice from leaf cells: its bitline pair
* (17.9 fF on BL in the merged extraction, taken as 20 fF) and the row's wordline strap and VG rail across it
.subckt rgs_slice_load BL BLB WL VG VSS
cbl BL VSS 20f
cblb BLB VSS 20f
cwl WL VSS 1.0f
cvg VG VSS 2.1f
.ends rgs_slice_load
