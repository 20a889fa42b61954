* An X line with parameters but no subcircuit name.
.SUBCKT demo_cell A B
XI9 m=1 w=2.0 l=0.5
.ENDS demo_cell
