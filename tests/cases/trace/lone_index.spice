* Output stage whose lowest pull-down index has no partner below it.

.SUBCKT inv IN OUT VSS VDD
XMN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=1 w=1.0 l=0.5
XMP OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 m=1 w=2.0 l=0.5
.ENDS inv

.SUBCKT lone_top PAD IN VDD VSS
Xpre_pd1 IN pd<1> VSS VDD inv
Xpre_pu1 IN pu<1> VSS VDD inv
Xpre_pd0 IN pd<0> VSS VDD inv
Xn1 PAD pd<1> VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=2 w=5.0 l=0.6
Xp1 PAD pu<1> VDD VDD sky130_fd_pr__pfet_g5v0d10v5 m=2 w=7.0 l=0.5
Xn0 PAD pd<0> VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=2 w=5.0 l=0.6
.ENDS lone_top
