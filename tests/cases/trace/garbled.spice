* Output stage with an instance that leaves out a node of its subckt.

.SUBCKT stage PAD PD PU VSS VDD
XN PAD PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=2 w=5.0 l=0.6
XP PAD PU VDD VDD sky130_fd_pr__pfet_g5v0d10v5 m=2 w=7.0 l=0.5
.ENDS stage

.SUBCKT garbled_top PAD PD PU VDD VSS
Xout PAD PD PU VSS stage
.ENDS garbled_top
