* resistor divider: 1 kohm over 1 kohm
* ---------------------------------------------------------------------------
* divider_sweep.sp  linear divider for counted DC sweeps
* ---------------------------------------------------------------------------

* out is half of in at every level
Vsupply   in     0    dc 0
Rtop      in     out  1k
Rbottom   out    0    1k
.end
