* Made-up FET model subcircuits for the bin reader, no kit values

.subckt nokit_pfet d g s b mult=1
.param l = 1 w = 1
Mnokit_pfet d g s b nokit_model l = {l} w = {w}
.model nokit_model.0 pmos
+ lmin = 1.0e-07 lmax = 2.0e-07 wmin = 5.0e-07 wmax = 1.0e-06
.model nokit_model.1 pmos
+ lmin = 2.0e-07 lmax = 4.0e-07 wmin = 1.0e-06 wmax = 3.0e-06
.ends nokit_pfet

.subckt nokit_no_instance d g s b mult=1
.param l = 1 w = 1
.ends nokit_no_instance

.subckt nokit_no_bins d g s b mult=1
Mnokit_no_bins d g s b nokit_other l = {l} w = {w}
.ends nokit_no_bins

.subckt nokit_no_lmax d g s b mult=1
Mnokit_no_lmax d g s b nokit_short l = {l} w = {w}
.model nokit_short.0 pmos
+ lmin = 1.0e-07 wmin = 5.0e-07 wmax = 1.0e-06
.ends nokit_no_lmax
