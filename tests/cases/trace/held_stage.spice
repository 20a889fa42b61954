* held_stage.spice  two push-pull segments behind an inverter pre-driver
.SUBCKT inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 m=1 w=2.0 l=0.5
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=1 w=1.0 l=0.5
.ENDS inv

.SUBCKT stage PAD PD<1> PU<1> PD<2> PU<2> VDD VSS
XN1 PAD PD<1> VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=2 w=5.0 l=0.6
XP1 PAD PU<1> VDD VDD sky130_fd_pr__pfet_g5v0d10v5 m=2 w=7.0 l=0.5
XN2 PAD PD<2> VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=4 w=5.0 l=0.6
XP2 PAD PU<2> VDD VDD sky130_fd_pr__pfet_g5v0d10v5 m=4 w=7.0 l=0.5
.ENDS stage

.SUBCKT held_top PAD A VDD VSS
Xpre1 A pd<1> VDD VSS inv
Xpre2 A pu<1> VDD VSS inv
Xpre3 A pd<2> VDD VSS inv
Xpre4 A pu<2> VDD VSS inv
Xout PAD pd<1> pu<1> pd<2> pu<2> VDD VSS stage
.ENDS held_top
