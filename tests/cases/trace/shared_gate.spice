* Output stage whose pull-down and pull-up fingers share one gate net.

.SUBCKT shared_top PAD G VDD VSS
XN PAD G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=2 w=5.0 l=0.6
XP PAD G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 m=2 w=7.0 l=0.5
.ENDS shared_top
