* Output stage with a pfet from the pad to the core supply.

.SUBCKT rail_top PAD PD PU VDD VCC VSS
XN PAD PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=2 w=5.0 l=0.6
XP PAD PU VDD VDD sky130_fd_pr__pfet_g5v0d10v5 m=2 w=7.0 l=0.5
XPc PAD PU VCC VCC sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.15
.ENDS rail_top
