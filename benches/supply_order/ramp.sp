* VDDD ramped at 0.6 V/ms to level and held there, shared by the ramp decks
.include common.sp

* SUPPLIES
* EN follows VDDD, as it does from a microcontroller on the same supply.
vvdd VDD 0 {vdd}
vvddd VDDD 0 pwl(0 0 {level/600} {level})
ven sen 0 pwl(0 0 {level/600} {level})

* CLOCK
* One wake at the level, 5 us after VDDD reaches it. The step is held to 100 ns, because runs
* with a 1 us step stopped with 'timestep too small' where LOST falls.
vclk sclk 0 pulse(0 {level} {level/600+5u} 2n 2n 23n 50n 36)

* RUN
.csparam tstop={level/600+17u}
.csparam tmax=100n
.csparam ready_expected=0
.include record.sp
