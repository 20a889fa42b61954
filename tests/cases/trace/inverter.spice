* Inverter-like output stage: two fingers on each side, one gate net each.

.SUBCKT inv IN OUT VSS VDD
XMN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=1 w=1.0 l=0.5
XMP OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 m=1 w=2.0 l=0.5
.ENDS inv

.SUBCKT stage PAD PD PU VSS VDD
XN1 PAD PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=2 w=5.0 l=0.6
* drain and source written the other way round
XN2 VSS PD PAD VSS sky130_fd_pr__nfet_g5v0d10v5 m=3 w=5.0 l=0.6
XP1 PAD PU VDD VDD sky130_fd_pr__pfet_g5v0d10v5 m=2 w=7.0 l=0.5
+ mult=1 sa=0.265 sb=0.265
XP2 PAD PU VDD VDD sky130_fd_pr__pfet_g5v0d10v5 m=2 w=7.0 l=0.5
.ENDS stage

.SUBCKT inv_top PAD IN VDD VSS
*.PININFO PAD:B IN:I VDD:B VSS:B
Xpd IN pd<0> VSS VDD inv
Xpu IN pu<0> VSS VDD inv
Xout PAD pd<0>
+ pu<0> VSS VDD stage
.ENDS inv_top

.SUBCKT wrap_top PAD IN VDD VSS
Xcore PAD IN VDD VSS inv_top
.ENDS wrap_top
