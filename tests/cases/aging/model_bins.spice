* Made-up FET model subcircuits for the toxe reader, no kit values

.subckt nokit_pfet d g s b mult=1
.param l = 1 w = 1
Mnokit_pfet d g s b nokit_model l = {l} w = {w}
.model nokit_model.0 pmos
+ lmin = 1.0e-07 lmax = 2.0e-07 wmin = 5.0e-07 wmax = 1.0e-06
+ epsrox = 3.9 toxe = 4.1E-9
.model nokit_model.1 pmos
+ lmin = 2.0e-07 lmax = 4.0e-07 wmin = 1.0e-06 wmax = 3.0e-06
+ epsrox = 3.9 toxe = {4.1e-9*1.02}
.model nokit_model.2 pmos
+ lmin = 4.0e-07 lmax = 8.0e-07 wmin = 1.0e-06 wmax = 3.0e-06
+ epsrox = 3.9 toxm = 4.1E-9
.ends nokit_pfet
