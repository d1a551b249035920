supply order: VDDD first with EN high and CLK running, then a slow VDD ramp
.include common.sp

* SUPPLIES
* VDD ramps over 3 us, 0.5 us after VDDD.
vvdd VDD 0 pwl(0 0 0.5u 0 3.5u {vdd})
vvddd VDDD 0 pwl(0 0 0.2u {vddd})
ven sen 0 pwl(0 0 0.2u {vddd})

* CLOCK
* One wake's worth of cycles while VDD ramps, so that an unheld sequencer would raise READY
* before VDD is up, then a second wake at 3 ms, once the reference has started (about 0.5 ms
* at slow_cold) and VDD_OK has risen.
vclk sclk clk_late pulse(0 {vddd} 0.225u 2n 2n 23n 50n 36)
vclk_late clk_late 0 pulse(0 {vddd} 3m 2n 2n 23n 50n 36)

* SOLVER
* sd_por starts its reference and releases its latches on a few nA. With the default abstol
* and vntol the run reaches those edges in steps of over 100 ns and stops with 'timestep too
* small' (192 us in at tt, 351 us at slow_cold). With these it takes them in short steps and
* finishes at tt, slow_cold and fast_hot.
.option abstol=1e-16 vntol=1e-9

* RUN
.csparam tstop=3.003m
.csparam tmax=1u
.csparam ready_expected=1
.include record.sp
.end
