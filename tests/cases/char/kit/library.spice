* a made-up model library laid out as the kit's combined library, for the characteriser's tests

* the section of the locked typical corner
.lib tt
.param mc_switch=0
.param corner_factor=1
+ process_factor=1

.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include "continuous/models_fet.spice"
.include continuous/models_bjt.spice
.endl tt

* a section with a line that the characteriser does not read
.lib odd
.param corner_factor=1
.temp 30
.endl odd

* a section that is never closed
.lib open
.param corner_factor=1
