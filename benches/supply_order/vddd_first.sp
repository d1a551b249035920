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

* RUN
.csparam tstop=3.003m
.csparam tmax=1u
.csparam ready_expected=1
.include record.sp
.end
