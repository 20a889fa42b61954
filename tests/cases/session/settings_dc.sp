* 5 V nFET pair swept through its body diode and saturation
* ---------------------------------------------------------------------------
* settings_dc.sp  stiff DC curve for simulator setting checks
* ---------------------------------------------------------------------------
{models}

* Below 0 V both drains forward-bias their body diodes.
Vsweep    s      0    dc 0
Vgate     g      0    dc 3.3

* nFET with its gate high
Vmos      s      dm   dc 0
Xmos      dm     g    0     0     sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6

* nFET as diode behind 20 ohm
Vdiode    s      ds   dc 0
Rdiode    ds     dd   20
Xdiode    dd     dd   0     0     sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
.end
