|------------------------------------------------------------------------------
| peer_pad.ibs  sky130 GPIO pad, hand-written peer-parser case
|------------------------------------------------------------------------------
[IBIS Ver]      7.1
[File Name]     peer_pad.ibs
[File Rev]      1.0
[Source]        Written by hand to exercise the peer IBIS parsers.
[Notes]         Values are illustrative, not characterised.
|
|------------------------------------------------------------------------------
[Component]     sky130_fd_io__top_gpiov2
[Manufacturer]  gadrive test case
[Package]
| variable      typ             min             max
R_pkg           52.3456m        41.2345m        63.4567m
L_pkg           4.5n            3.98765n        5.01234n
C_pkg           1.23p           1.10123p        1.35678p
|
[Pin]   signal_name     model_name      R_pin   L_pin   C_pin
PAD     PAD             gpiov2_pad
VDDIO   VDDIO           POWER
VSSIO   VSSIO           GND
|
[Model Selector] gpiov2_pad
gpiov2_dm6_fast  Push-pull output, fast slew, with input buffer
|
|------------------------------------------------------------------------------
[Model]         gpiov2_dm6_fast
Model_type      I/O
Polarity        Non-Inverting
Enable          Active-Low
Vinl = 0.8
Vinh = 2.0
| variable      typ             min             max
C_comp          4.52345p        4.12345p        4.98765p
|
[Temperature Range]     25.0000         100.000         -40.0000
[Voltage Range]         3.30000         3.00000         3.60000
|
[Pulldown]
| voltage       I(typ)          I(min)          I(max)
-3.30000        -98.7654m       -71.2345m       -131.234m
-1.00000        -41.2345m       -30.1234m       -55.6789m
0.00000         0.00000         0.00000         0.00000
1.65000         38.1234m        27.6543m        52.3456m
6.60000         61.2345m        44.5678m        82.9012m
|
[Pullup]
| voltage       I(typ)          I(min)          I(max)
-3.30000        87.6543m        63.4567m        118.765m
-1.00000        36.5432m        26.7891m        49.8765m
0.00000         0.00000         0.00000         0.00000
1.65000         -33.4567m       -24.1234m       -46.7891m
6.60000         -54.3210m       -39.8765m       -73.2109m
|
[GND Clamp]
| voltage       I(typ)          I(min)          I(max)
-3.30000        -412.345m       -356.789m       -478.912m
-1.00000        -23.4567m       -18.7654m       -29.8765m
-0.40000        -1.23456u       -0.98765u       -1.56789u
0.00000         -2.5e-12        -1.5e-12        -3.5e-12
3.30000         1.23456n        0.98765n        1.54321n
|
[POWER Clamp]
| voltage       I(typ)          I(min)          I(max)
-3.30000        398.765m        345.678m        462.345m
-1.00000        21.2345m        17.3456m        27.6543m
-0.40000        1.11111u        0.87654u        1.43210u
0.00000         2.5e-12         1.5e-12         3.5e-12
3.30000         -1.11111n       -0.87654n       -1.40000n
|
[Ramp]
| variable      typ             min             max
dV/dt_r         1.98000/512.345p 1.80000/705.432p 2.16000/374.321p
dV/dt_f         1.97000/498.765p 1.79000/689.012p 2.15000/365.432p
R_load = 50.0000
|
|------------------------------------------------------------------------------
[End]
