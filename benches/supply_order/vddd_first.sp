supply order: VDDD first with EN high and CLK running, then a slow VDD ramp
.include common.sp

* SUPPLIES
* VDD ramps over 3 us, 0.5 us after VDDD.
vvdd VDD 0 pwl(0 0 0.5u 0 3.5u {vdd})
vvddd VDDD 0 pwl(0 0 0.2u {vddd})
ven sen 0 pwl(0 0 0.2u {vddd})

* CLOCK
* One wake's worth of cycles while VDD ramps, so that an unheld sequencer would raise READY
* before VDD is up, then a second wake at 100 us, after VDD_OK has risen at every corner.
vclk sclk clk_late pulse(0 {vddd} 0.225u 2n 2n 23n 50n 36)
vclk_late clk_late 0 pulse(0 {vddd} 100u 2n 2n 23n 50n 36)

.control
save v(VDD) v(VDDD) v(EN) v(READY) v(PU) v(RST) v(PA_IN) v(PA_CM) v(PB_IN) v(PB_CM) v(PC_IN) v(PC_CM)
+ v(xdut.en_seq) v(xdut.force)
tran 0.2n 103u 0 100n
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
echo "ready_expected 1" >> params.dat
.endc
.end
