supply order: VDD first, then VDDD with EN already high
.include common.sp

* SUPPLIES
* VDD ramps over 1 us with VDDD absent. VDDD and EN come 1.5 us later.
vvdd VDD 0 pwl(0 0 1u {vdd})
vvddd VDDD 0 pwl(0 0 1.5u 0 2.5u {vddd})
ven sen 0 pwl(0 0 1.5u 0 2.5u {vddd})

* CLOCK
* With VDDD absent at power-up LOST is held for a few hundred us, and the reference takes
* about 0.5 ms to start at slow_cold. Every clock edge costs as much as 2 us of idle time, so
* CLK runs only from 3 ms, for one wake.
vclk sclk 0 pulse(0 {vddd} 3m 2n 2n 23n 50n 36)

* SOLVER
* sd_por starts its reference and releases its latches on a few nA. With the default abstol
* and vntol the run reaches those edges in steps of over 100 ns and stops with 'timestep too
* small' (17.7 us in at tt). With these it finishes at tt and fast_hot. At slow_cold it still
* stops at about 0.15 us, while VDD rises through 0.5 V.
.option abstol=1e-16 vntol=1e-9

* RUN
.csparam tstop=3.003m
.csparam tmax=1u
.csparam ready_expected=1
.include record.sp
.end
