|------------------------------------------------------------------------------
| garbled.ibs  reader case with one unreadable current in [Pulldown]
|------------------------------------------------------------------------------
[IBIS Ver]      7.1
[File Name]     garbled.ibs
[File Rev]      1.0
[Component]     test_pad
[Manufacturer]  gadrive test case
[Pin]   signal_name     model_name
1       PAD             out_fast
[Model]         out_fast
Model_type      Output
C_comp          2.5p            NA              NA
[Pulldown]
| voltage       I(typ)          I(min)          I(max)
-3.3            -100m           NA              NA
0               12.3.4m         NA              NA
3.3             50m             NA              NA
[End]
