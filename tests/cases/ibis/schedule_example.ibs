|------------------------------------------------------------------------------
| schedule_example.ibs  the IBIS specification's [Driver Schedule] example
|------------------------------------------------------------------------------
| The [Driver Schedule] rows are those of the example given under that keyword
| in the IBIS specification, names, delays and NA as printed there, with
| MODEL_OUT listed in its own schedule. The scheduled models were written by
| hand with a type and one I-V table each.
[IBIS Ver]      7.1
[File Name]     schedule_example.ibs
[File Rev]      1.0
[Component]     schedule_example
[Manufacturer]  gadrive test case
[Package]
| variable      typ             min             max
R_pkg           0               NA              NA
L_pkg           0               NA              NA
C_pkg           0               NA              NA
[Pin]   signal_name     model_name
1       OUT             MODEL_OUT
2       VDD             POWER
3       VSS             GND
|
[Model]         MODEL_OUT
Model_type      Output
Polarity        Non-Inverting
C_comp          1.5pF           NA              NA
[Driver Schedule]
| Model_name    Rise_on_dly     Rise_off_dly    Fall_on_dly     Fall_off_dly
MODEL_OUT       0.0ns           NA              0.0ns           NA
|
| stages added to the top-level model
M_O_SOURCE1     0.5ns           NA              0.5ns           NA
M_O_SOURCE2     0.5n            1.5n            NA              NA
M_O_DRAIN1      1.0n            NA              1.5n            NA
M_O_DRAIN2      NA              NA              1.5n            2.0n
| bus-hold stage
M_O_DRAIN3      NA              1.0n            NA              0.5n
[Pulldown]
| voltage       I(typ)          I(min)          I(max)
-3.3            -60m            NA              NA
0               0               NA              NA
3.3             45m             NA              NA
[Pullup]
| voltage       I(typ)          I(min)          I(max)
-3.3            55m             NA              NA
0               0               NA              NA
3.3             -40m            NA              NA
|
[Model]         M_O_SOURCE1
Model_type      Open_source
[Pullup]
-3.3            20m             NA              NA
3.3             -15m            NA              NA
|
[Model]         M_O_SOURCE2
Model_type      Open_source
[Pullup]
-3.3            10m             NA              NA
3.3             -8m             NA              NA
|
[Model]         M_O_DRAIN1
Model_type      Open_drain
[Pulldown]
-3.3            -20m            NA              NA
3.3             15m             NA              NA
|
[Model]         M_O_DRAIN2
Model_type      Open_drain
[Pulldown]
-3.3            -10m            NA              NA
3.3             8m              NA              NA
|
[Model]         M_O_DRAIN3
Model_type      Open_drain
[Pulldown]
-3.3            -2m             NA              NA
3.3             1.5m            NA              NA
|
[End]
