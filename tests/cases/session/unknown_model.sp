* diode with a model the deck lacks
* ---------------------------------------------------------------------------
* unknown_model.sp  element naming an undefined model
* ---------------------------------------------------------------------------
Vsupply   in     0    dc 1
Rseries   in     anode  1k
Dclamp    anode  0    nosuchdiode
.end
