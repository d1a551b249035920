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

* RUN
.csparam tstop=3.003m
.csparam tmax=1u
.csparam ready_expected=1
.include record.sp
.end
