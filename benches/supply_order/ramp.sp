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

.control
save v(VDD) v(VDDD) v(EN) v(READY) v(PU) v(RST) v(PA_IN) v(PA_CM) v(PB_IN) v(PB_CM) v(PC_IN) v(PC_CM)
+ v(xdut.en_seq) v(xdut.force)
tran 0.2n $&tstop 0 100n
let vdd = v(VDD)
let vddd = v(VDDD)
let en = v(EN)
let ready = v(READY)
let pu = v(PU)
let rst = v(RST)
let pa_in = v(PA_IN)
let pa_cm = v(PA_CM)
let pb_in = v(PB_IN)
let pb_cm = v(PB_CM)
let pc_in = v(PC_IN)
let pc_cm = v(PC_CM)
let en_seq = v(xdut.en_seq)
let force = v(xdut.force)
set wr_singlescale
set wr_vecnames
wrdata supply_order.dat vdd vddd en ready pu rst pa_in pa_cm pb_in pb_cm pc_in pc_cm en_seq force
echo "reset_s 0.76e-6" > params.dat
echo "ready_expected 0" >> params.dat
.endc
