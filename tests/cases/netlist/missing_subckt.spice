* The top cell calls a subcircuit this file does not define.
.SUBCKT demo_leaf A B
R1 A B 1k
.ENDS demo_leaf

.SUBCKT demo_top A B
Xleaf A B demo_leaf
Xgone A B demo_absent
.ENDS demo_top
