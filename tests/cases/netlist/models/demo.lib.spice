* Demonstration model library with two corners.

.lib tt
.param corner_shift=0
.include "demo_devices.spice"
.include corners/demo_tt.spice
.endl tt

.lib ss
.include "demo_devices.spice"
.include 'corners/demo_ss.spice'
.endl ss

.lib broken
.include "demo_absent.spice"
.endl broken
