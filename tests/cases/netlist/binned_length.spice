* An ESD clamp whose length lies outside every bin.
.SUBCKT demo_esd IN GATE VGND NBODY
XI1 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=2.0
.ENDS demo_esd
