|------------------------------------------------------------------------------
| handwritten.ibs  reader case in mixed spelling, units and comment characters
|------------------------------------------------------------------------------
[IBIS ver]      7.1
[Comment char]  #_char
# From here on a hash starts a comment and a bar is plain text.
[File name]     handwritten.ibs
[File Rev]      2.0
[Date]          not kept by gadrive
[Source]        Typed by hand | bar kept
                over two lines.
[Notes]         First note.
Second note
  continued here.

Fourth note after a blank line.
[Disclaimer]    Skipped
                entirely.
[Component]     test_pad
[Manufacturer]  gadrive test case
[Package]
R_pkg           10m             NA              NA
L_pkg           1nH             NA              NA
C_pkg           1pF             NA              NA
[Pin]   signal_name     model_name      R_pin   L_pin   C_pin
1       PAD             pad_select      10m     1n      1p
2       VDD             power
3       VSS             GND
[Model_Selector] pad_select
out_fast        Fast output, full swing
in_only         Input
#
#------------------------------------------------------------------------------
[MODEL]         out_fast
# First description line,
#    continued on a second.
# Second description line.
Model_type      I/O
polarity        Inverting
ENABLE          Active-High
Vinl=0.8V
Vinh = 2.0V
Vmeas = 1.65V
# variable      typ             min             max
C_comp          2.5pF           2pF             NA
[Model Spec]
# variable      typ             min             max
Vinl            0.8             0.7             0.9
Vinh            2.0             1.9             2.1
Vmeas           1.65            1.5             1.8
[Temperature_Range]     25      100             -40
[voltage range]         3.3V    3.0V            3.6V
[Pulldown]
# voltage       I(typ)          I(min)          I(max)
-3.3            -100mA          NA              NA
0               0               0               0
3.3             50mA            40mA            60mA
[PULLUP]
-3.3            90mA            70mA            110mA
0               0               0               0
3.3             -45mA           -35mA           -55mA
[GND_Clamp]
-3.3            -1.2            NA              NA
-0.5            -2uA            NA              NA
0               0               NA              NA
[POWER_clamp]
-3.3            1.1             NA              NA
0               0               NA              NA
[Rising Waveform]
R_fixture = 50
V_fixture = 0
0               0               0               0
1n              3.3             3.3             3.3
[Ramp]
# variable      typ             min             max
dV/dt_r         2.0/1.0n        1.5/1.5n        NA
dV/dt_f         2.0/800p        NA              NA
R_load = 75ohm
#
[Model]         in_only
Model_type      Input
Vinl = 0.8
Vinh = 2.0
C_comp          1.5pF           NA              NA
[GND Clamp]
-1              -10m            NA              NA
0               0               NA              NA
[End]
Text after [End] is not read.
