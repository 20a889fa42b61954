* resistor-load nFET inverter into 50 ohm and 1 pF
* ---------------------------------------------------------------------------
* settings_edge.sp  inverter edges for simulator setting checks
* ---------------------------------------------------------------------------
{models}

* supply and input: rising at 0.5 ns, falling at 5.6 ns
Vsupply   vdd    0    dc 3.3
Vinput    in     0    dc 0 pulse(0 3.3 0.5n 100p 100p 5n 40n)

* inverter
Rpullup   vdd    out  2k
Xpulldown out    in   0     0     sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6

* load
Rload     out    load 50
Cload     load   0    1p
.end
