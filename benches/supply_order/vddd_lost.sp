supply order: VDDD lost while enabled and returning
.include common.sp

* SUPPLIES
* VDDD and the pins fall at 2.1 us, stay off 1 us and return within 0.2 us.
vvdd VDD 0 {vdd}
vvddd VDDD 0 pwl(0 {vddd} 2.1u {vddd} 2.3u 0 3.3u 0 3.5u {vddd})
ven sen 0 pwl(0 0 0.2u 0 0.202u {vddd} 2.1u {vddd} 2.3u 0 3.3u 0 3.5u {vddd})

* CLOCK
* One wake, then ten cycles after the return. A sequencer that returns unreset raises READY
* within them, while a full reset needs 16.
vclk sclk clk_back pulse(0 {vddd} 0.225u 2n 2n 23n 50n 36)
vclk_back clk_back 0 pulse(0 {vddd} 4u 2n 2n 23n 50n 10)

* RUN
.csparam tstop=6u
.csparam tmax=100n
.csparam ready_expected=1
.include record.sp

* DROPOUT
.control
echo "dropouts 1" >> params.dat
echo "lost_v 0.1" >> params.dat
echo "return_v 0.85" >> params.dat
.endc
.end
