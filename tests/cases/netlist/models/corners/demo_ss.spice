* Demonstration bins, slow corner.
.model demo_nfet_model.0 nmos
+ lmin = 5.0e-07 lmax = 2.0e-06 wmin = 1.0e-06 wmax = 2.0e-05
+ level = 54
