* A parameter value that is not a number.
.SUBCKT demo_cell A B G
Xn1 A G B B sky130_fd_pr__nfet_g5v0d10v5 m=1 w=5.4.2
+ l=0.6 mult=1
.ENDS demo_cell
