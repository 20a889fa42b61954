* Demonstration devices.

.subckt demo_nfet d g s b mult=1
+
.param l=1 w=1 nf=1
+ nrd={0.14/w}
Mdemo_nfet d g s b demo_nfet_model l = {l} w = {w} nf = {nf}
.ends demo_nfet

.subckt demo_wide d g s b mult=1
.param l=1 w=1
Mdemo_wide d g s b demo_nfet_model l = {l} w = {2*w}
.ends demo_wide

.subckt demo_res r0 r1 w=1 l=1
R0 r0 r1 {l/w}
.ends demo_res
