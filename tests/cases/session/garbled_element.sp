* resistor line with trailing words
* ---------------------------------------------------------------------------
* garbled_element.sp  element line ngspice cannot parse
* ---------------------------------------------------------------------------
Vsupply   in     0    dc 1
Rseries   in     out  1k 2k 3k
Rload     out    0    1k
.end
