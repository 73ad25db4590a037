* Made-up kit library with two sections
.lib tt_mm
.param MC_MM_SWITCH=1
.include continuous/models_fet.spice
.endl tt_mm

.lib ff_mm
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
.endl ff_mm
