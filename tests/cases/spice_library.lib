* stand-in for the kit's combined model library
.lib ss
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
.endl ss

.lib ss_mm
.param MC_MM_SWITCH=1
.include continuous/models_fet.spice
.endl ss_mm

.lib ff
.param MC_MM_SWITCH=0
