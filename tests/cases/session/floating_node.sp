* capacitive divider: 1 nF over 1 nF
* ---------------------------------------------------------------------------
* floating_node.sp  operating point found only by transient
* ---------------------------------------------------------------------------

* out has no DC path, so the operating point matrix is singular there
Vsupply   in     0    dc 1
Cseries   in     out  1n
Cload     out    0    1n
.end
