* ESD clamps sized below and above the device bins.
.SUBCKT demo_esd IN GATE VGND NBODY
*.PININFO GATE:I IN:B NBODY:B VGND:B
XI1 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 w=5.4 l=0.6 mult=1
+ sa=0.0 sb=0.0 sd=0.0 topography=normal area=0.048 perim=0.94
XI2 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 mult=2 m=3
+ w=150 l=0.6 sa=0.0
XI3 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=40.31 l=0.55
XI4 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 m=2 w = 17.494999 l=0.55
.ENDS demo_esd
