* Output stage whose pad reaches the ground rail through a poly resistor.

.SUBCKT leak_top PAD PD PU VDD VSS
XN PAD PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=2 w=5.0 l=0.6
XP PAD PU VDD VDD sky130_fd_pr__pfet_g5v0d10v5 m=2 w=7.0 l=0.5
XRleak PAD VSS sky130_fd_pr__res_generic_po W=1 L=100 m=1
.ENDS leak_top
