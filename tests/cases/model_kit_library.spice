* two sections of a kit library
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include corners/tt.spice
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.include continuous/parameters_fet_tt.spice
.endl tt_mm
