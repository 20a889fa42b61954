* RC step: 1 kohm into 1 nF
* ---------------------------------------------------------------------------
* rc_step.sp  first-order RC step response
* ---------------------------------------------------------------------------

* 1 V step at 1 us with a 1 ns edge
Vstep     in     0    dc 0 pulse(0 1 1u 1n 1n 10u 20u)

Rseries   in     out  1k
Cload     out    0    1n
.end
