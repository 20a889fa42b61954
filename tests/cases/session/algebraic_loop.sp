* behavioural source switched by its own output
* ---------------------------------------------------------------------------
* algebraic_loop.sp  transient without a solution past 1 us
* ---------------------------------------------------------------------------

* Once in rises, v(x) = v(in) only while v(x) < 0.5, which has no solution
* for v(in) above 0.5; the step size collapses.
Vstep     in     0    dc 0 pulse(0 1 1u 1n 1n 10u 20u)
Bloop     x      0    V = v(x) < 0.5 ? v(in) : 0
Rload     x      0    1k
.end
