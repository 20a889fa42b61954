* A continuation line ahead of every statement.
+ A B demo_leaf
.SUBCKT demo_leaf A B
R1 A B 1k
.ENDS demo_leaf
