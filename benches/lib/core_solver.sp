* Solver floor of the core benches

* Open plate switches leave the plates floating at t = 0, so every node gets a DC path to
* ground for the operating point. At 1e-12 S that path, like the default gmin, is as large as
* FG's own leakage, and OUT drifted by 66 mV/ms at fast_hot. At 1e-15 S, 44 of the 360 gain
* and offset runs fell back to ngspice's transient solution, so the path is 1e-14 S and gmin
* 1e-15 S.
.option rshunt=1e14 gmin=1e-15
