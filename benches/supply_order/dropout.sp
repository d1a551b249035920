* VDDD dropout of length off while enabled and ready, shared by the dropout decks
.include common.sp

* SUPPLIES
* VDDD and the pins fall over 1 us from 2.1 us, stay at 0 V for off and return over 1 us.
vvdd VDD 0 {vdd}
vvddd VDDD 0 pwl(0 {vddd} 2.1u {vddd} 3.1u 0 {3.1u+off} 0 {4.1u+off} {vddd})
ven sen 0 pwl(0 0 0.2u 0 0.202u {vddd} 2.1u {vddd} 3.1u 0 {3.1u+off} 0 {4.1u+off} {vddd})

* CLOCK
* One wake, then ten cycles from 0.5 us after the return.
vclk sclk clk_back pulse(0 {vddd} 0.225u 2n 2n 23n 50n 36)
vclk_back clk_back 0 pulse(0 {vddd} {4.6u+off} 2n 2n 23n 50n 10)

* RUN
.csparam tstop={6.1u+off}
.csparam tmax=100n
.csparam ready_expected=1
.include record.sp

* DROPOUT
.control
echo "dropouts 1" >> params.dat
echo "lost_v 0.1" >> params.dat
echo "return_v 0.85" >> params.dat
.endc
