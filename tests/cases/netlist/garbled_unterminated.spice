* A .SUBCKT that never reaches its .ENDS.
.SUBCKT demo_leaf A B
R1 A B 1k
Xn1 A B B B sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.6
