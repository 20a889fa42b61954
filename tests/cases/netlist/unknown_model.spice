* A device name in the kit's namespace that the model library lacks.
.SUBCKT demo_leaf A G B
Xn1 A G B B sky130_fd_pr__nfet_g5v0d99v9 m=1 w=5.0 l=0.6
.ENDS demo_leaf

.SUBCKT demo_top A G B
Xleaf A G B demo_leaf
.ENDS demo_top
