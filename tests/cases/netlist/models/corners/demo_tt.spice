* Demonstration bins, typical corner.
.model demo_nfet_model.0 nmos
+ lmin = 5.0e-07 lmax = 1.0e-06 wmin = 1.0e-06 wmax = 5.0e-06
* bin card comment
+ level = 54
.model demo_nfet_model.1 nmos lmin=5.0e-07 lmax=1.0e-06 wmin=5.0e-06 wmax=2.0e-05 level=54
.model demo_diode d is=1e-15
