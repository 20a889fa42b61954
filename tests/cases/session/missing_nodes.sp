* resistor and capacitor lines with one node
* ---------------------------------------------------------------------------
* missing_nodes.sp  elements short of their nodes and value
* ---------------------------------------------------------------------------
Vsupply   in     0    dc 1
Rload     in     0    1k
Rshort    in
Cshort    in
.end
