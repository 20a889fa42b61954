* Segmented output stage: metal options, a tied finger, a finger behind a
* series resistor and a pull-up bank instanced twice.

.SUBCKT opt_short A B
R1 A mid 0.01
R2 B mid 0.01
.ENDS opt_short

.SUBCKT opt_open A B
R1 A end_a 0.01
R2 B end_b 0.01
.ENDS opt_open

.SUBCKT tie_r A B
XR A B sky130_fd_pr__res_generic_po W=0.5 L=10 m=1
.ENDS tie_r

.SUBCKT inv IN OUT VSS VDD
XMN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=1 w=1.0 l=0.5
XMP OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 m=1 w=2.0 l=0.5
.ENDS inv

.SUBCKT nunit ND NG NS
Xn ND NG NS NS sky130_fd_pr__nfet_g5v0d10v5 m=2 w=5.0 l=0.6
.ENDS nunit

.SUBCKT punit PD PG PS
Xp PD PG PS PS sky130_fd_pr__pfet_g5v0d10v5 m=2 w=5.0 l=0.6
.ENDS punit

.SUBCKT pd_bank PAD PD[2] PD[1] TIE VSS
Xs1 PD[2] g_a opt_short
Xo1 PD[1] g_a opt_open
Xs2 PD[1] g_b opt_short
Xo2 PD[2] g_b opt_open
Xs3 TIE g_c opt_short
Xtie VSS TIE tie_r
Xu0 PAD PD[2] VSS nunit
Xu1 PAD g_a VSS nunit
Xu2 PAD PD[1] VSS nunit
Xu3 PAD g_b VSS nunit
Xu4 PAD g_c VSS nunit
.ENDS pd_bank

.SUBCKT pu_bank PAD PU[2] PU[1] VDD
Xu0 PAD PU[2] VDD punit
Xu1 PAD PU[1] VDD punit
.ENDS pu_bank

.SUBCKT slow PAD PD PU VSS VDD
Xn PAD PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=4 w=5.0 l=0.6
Xp PAD PU VDD VDD sky130_fd_pr__pfet_g5v0d10v5 m=4 w=7.0 l=0.5
.ENDS slow

.SUBCKT seg_top PAD IN VDD VSS TIE_LO
Xpre_pd3 IN pd<3> VSS VDD inv
Xpre_pd2 IN pd<2> VSS VDD inv
Xpre_pd1 IN pd<1> VSS VDD inv
Xpre_pd0 IN pd<0> VSS VDD inv
Xpre_pu2 IN pu<2> VSS VDD inv
Xpre_pu1 IN pu<1> VSS VDD inv
Xpre_pu0 IN pu<0> VSS VDD inv
Xpd PAD pd<2> pd<1> TIE_LO VSS pd_bank
Xpu_a PAD pu<2> pu<1> VDD pu_bank
Xpu_b PAD pu<2> pu<1> VDD pu_bank
Xn3 PAD pd<3> VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=1 w=5.0 l=0.6
Rseries PAD pad_r 25
Xslow pad_r pd<0> pu<0> VSS VDD slow
.ENDS seg_top
