|------------------------------------------------------------------------------
| peer_staged.ibs  peer_pad.ibs with V-t tables and a driver schedule
|------------------------------------------------------------------------------
[IBIS Ver]      7.1
[File Name]     peer_staged.ibs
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
[Driver Schedule]
| Model_name          Rise_on_dly   Rise_off_dly  Fall_on_dly   Fall_off_dly
gpiov2_dm6_fast_s1    0             NA            0             NA
gpiov2_dm6_fast_s2    125p          1.5n          NA            2.25n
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
[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time          V(typ)          V(min)          V(max)
0               0               0               0
250p            123.456m        87.6543m        167.89m
600p            987.654m        701.234m        1.23456
1.2n            1.51234         1.23457         1.78901
3n              1.55432         1.26789         1.81234
|
[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
C_fixture = 2.5p
| time          V(typ)          V(min)          V(max)
0               1.78901         1.56789         2.01234
300p            2.34567         NA              2.67891
800p            3.12345         2.81234         3.45678
2n              3.29876         2.99876         3.59876
|
[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_max = 0
| time          V(typ)          V(min)          V(max)
0               1.55432         1.26789         1.81234
200p            1.23456         1.04321         1.43210
700p            345.678m        298.765m        398.765m
2.5n            1.23456m        2.34567m        0.98765m
|
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time          V(typ)          V(min)          V(max)
0               3.29876         2.99876         3.59876
350p            2.87654         2.65432         3.12345
900p            1.98765         1.87654         2.12345
2.4n            1.76543         1.55432         1.98765
|
|------------------------------------------------------------------------------
[Model]         gpiov2_dm6_fast_s1
| first stage: its own pull tables, C_comp of zero, no clamps
Model_type      I/O
Vinl = 0.8
Vinh = 2.0
| variable      typ             min             max
C_comp          0               0               0
|
[Temperature Range]     25.0000         100.000         -40.0000
[Voltage Range]         3.30000         3.00000         3.60000
|
[Pulldown]
| voltage       I(typ)          I(min)          I(max)
-3.30000        -12.3456m       -9.87654m       -15.4321m
0.00000         0.00000         0.00000         0.00000
6.60000         8.76543m        6.54321m        10.9876m
|
[Pullup]
| voltage       I(typ)          I(min)          I(max)
-3.30000        11.2345m        8.76543m        14.3210m
0.00000         0.00000         0.00000         0.00000
6.60000         -7.65432m       -5.43210m       -9.87654m
|
[Ramp]
| variable      typ             min             max
dV/dt_r         0.456789/1.23456n 0.345678/1.56789n 0.567891/987.654p
dV/dt_f         0.445566/1.11111n 0.334455/1.44444n 0.556677/876.543p
R_load = 50
|
[Rising Waveform]
R_fixture = 50
V_fixture = 0
| time          V(typ)          V(min)          V(max)
0               0               0               0
400p            234.567m        176.543m        298.765m
2n              612.345m        498.765m        723.456m
|
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
| time          V(typ)          V(min)          V(max)
0               3.3             3.0             3.6
500p            3.01234         2.76543         3.28765
2n              2.71234         2.49876         2.98765
|
|------------------------------------------------------------------------------
[Model]         gpiov2_dm6_fast_s2
| second stage
Model_type      I/O
Vinl = 0.8
Vinh = 2.0
| variable      typ             min             max
C_comp          0               0               0
|
[Temperature Range]     25.0000         100.000         -40.0000
[Voltage Range]         3.30000         3.00000         3.60000
|
[Pulldown]
| voltage       I(typ)          I(min)          I(max)
-3.30000        -45.6789m       -34.5678m       -56.7891m
0.00000         0.00000         0.00000         0.00000
6.60000         32.1098m        24.6813m        40.1234m
|
[Pullup]
| voltage       I(typ)          I(min)          I(max)
-3.30000        41.2345m        31.2345m        52.3456m
0.00000         0.00000         0.00000         0.00000
6.60000         -29.8765m       -22.3456m       -37.6543m
|
[Ramp]
| variable      typ             min             max
dV/dt_r         1.23456/876.543p 1.01234/1.12345n 1.43210/654.321p
dV/dt_f         1.21212/865.432p NA               1.41414/643.210p
R_load = 50
|
[Rising Waveform]
R_fixture = 50
V_fixture = 0
| time          V(typ)          V(min)          V(max)
0               0               0               0
350p            543.21m         432.109m        654.321m
1.8n            1.12345         0.987654        1.23456
|
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
| time          V(typ)          V(min)          V(max)
0               3.3             3.0             3.6
450p            2.65432         2.43210         2.87654
1.8n            2.12345         1.98765         2.34567
|
|------------------------------------------------------------------------------
[End]
