|------------------------------------------------------------------------------
| waveforms.ibs  reader case with V-t tables, NA columns and a schedule
|------------------------------------------------------------------------------
[IBIS Ver]      7.1
[File Name]     waveforms.ibs
[File Rev]      1.0
[Component]     waveform_pad
[Manufacturer]  gadrive test case
[Pin]   signal_name     model_name
1       PAD             stage_top
2       VDD             POWER
|
[Model]         stage_top
Model_type      I/O
Vinl = 0.8
Vinh = 2.0
C_comp          2pF             NA              NA
[Driver Schedule]
| Model_name    Rise_on_dly     Rise_off_dly    Fall_on_dly     Fall_off_dly
stage_one       0               NA              0               NA
stage_two       250ps           NA              NA              1.25ns
[Pulldown]
| voltage       I(typ)          I(min)          I(max)
-3.3            -80m            -60m            -100m
3.3             80m             60m             100m
[Pullup]
| voltage       I(typ)          I(min)          I(max)
-3.3            70m             50m             90m
3.3             -70m            -50m            -90m
[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time          V(typ)          V(min)          V(max)
0               0               0               0
500p            400mV           NA              500mV
1.5n            1.65            1.5             1.8
[Falling_Waveform]
r_fixture=50ohm
V_fixture = 3.3V
V_fixture_max = 3.6V
C_fixture = 3pF
| time          V(typ)          V(min)          V(max)
0               3.3             NA              3.6
750p            2.2             NA              2.5
2.0n            1.65            NA              1.8
|
[Model]         stage_one
Model_type      I/O
[Pulldown]
-3.3            -50m            NA              NA
3.3             50m             NA              NA
|
[Model]         stage_two
Model_type      I/O
[Pullup]
-3.3            30m             NA              NA
3.3             -30m            NA              NA
|
[End]
