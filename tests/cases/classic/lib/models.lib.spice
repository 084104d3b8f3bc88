* a library of the classic library's form, for the runner's tests

.lib tt
.param mc_mm_switch=0
.include "corners/tt.spice"
.include "r+c/res_typical__cap_typical.spice"
.include "r+c/res_typical__cap_typical__lin.spice"
.endl tt

.lib ss
.param mc_mm_switch=0
.include "corners/ss.spice"
.include "r+c/res_typical__cap_typical.spice"
.include "r+c/res_typical__cap_typical__lin.spice"
.endl ss

.lib tt_mm
.param mc_mm_switch=1
.include "corners/tt.spice"
.include "r+c/res_typical__cap_typical.spice"
.include "r+c/res_typical__cap_typical__lin.spice"
.endl tt_mm

.lib ff
.param mc_mm_switch=0
.include "corners/ff.spice"
.endl ff
