* Two-level pad slice: buses, continuation lines and *.PININFO records.

.SUBCKT demo_top PAD DM[2] DM[1] DM[0] VDDIO VSSIO
+ OUT_H
*.PININFO PAD:B DM[2]:I DM[1]:I DM[0]:I
*.PININFO VDDIO:B VSSIO:B OUT_H:O
Xdrv_q0 dm_h<2> dm_h<1> dm_h<0> PAD VDDIO
+ VSSIO demo_driver
* pull-down finger
Xn11<0>_q0 PAD OUT_H VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 m=2 w=5.0 l=0.6
+ mult=1 sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
Xclamp OUT_H VSSIO demo_leaf
RS0<2> PAD OUT_H sky130_fd_pr__res_generic_m4 W=12.35 L=0.035
RI13 VDDIO VSSIO sky130_fd_pr__res_generic_m5 w=2.5385e+08u l=100000u
.ENDS demo_top

.subckt demo_driver pd_h<2> pd_h<1> pd_h<0> PAD VDDIO VSSIO
*.PININFO pd_h<2>:I pd_h<1>:I pd_h<0>:I PAD:B VDDIO:B VSSIO:B
Xleaf_a PAD VSSIO demo_leaf
xp0 PAD pd_h<0> VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=7.0 l=0.5
C1 PAD VSSIO 1.5p
.ends

.SUBCKT demo_leaf A B mult=1
*.PININFO A:B B:B
XR1 A B sky130_fd_pr__res_generic_po W=0.33 L=470 m=1
D1 A B demo_diode area=90E+12 perim=132E+6
.ENDS demo_leaf

.SUBCKT demo_unused A
R1 A 0 1k
.ENDS demo_unused
