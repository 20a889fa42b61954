* level1_devices.spice  level-1 stand-ins for the kit's two 5 V devices, sizes in microns
.SUBCKT sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1
M1 d g s b nlevel1 w={w*1e-6} l={l*1e-6}
.ENDS sky130_fd_pr__nfet_g5v0d10v5
.SUBCKT sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1
M1 d g s b plevel1 w={w*1e-6} l={l*1e-6}
.ENDS sky130_fd_pr__pfet_g5v0d10v5
.model nlevel1 nmos level=1 vto=0.7 kp=50u
.model plevel1 pmos level=1 vto=-0.7 kp=20u
