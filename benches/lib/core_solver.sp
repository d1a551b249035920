* Solver floor of the core benches

* Open plate switches leave the plates floating at t = 0, so every node gets a DC path to
* ground for the operating point. The path is 1e-15 S, and so is gmin, because at 1e-12 S
* either is as large as FG's own leakage: OUT then drifted by 66 mV/ms at fast_hot.
.option rshunt=1e15 gmin=1e-15
