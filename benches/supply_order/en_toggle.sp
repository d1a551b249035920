supply order: EN pulses and falls while the sequencer's rail ramps
.include common.sp

* SUPPLIES AND EN
* Pulses of 5, 10 and 20 ns, then EN falls 3 ns after a rise, then stays high from 400 ns.
vvdd VDD 0 {vdd}
vvddd VDDD 0 {vddd}
ven sen 0 pwl(0 0 200n 0 202n {vddd} 207n {vddd} 209n 0 250n 0 252n {vddd} 262n {vddd} 264n 0
+ 300n 0 302n {vddd} 322n {vddd} 324n 0 350n 0 352n {vddd} 355n {vddd} 357n 0 400n 0 402n {vddd})
vclk sclk 0 pulse(0 {vddd} 25n 2n 2n 23n 50n 44)

.control
save v(VDD) v(VDDD) v(EN) v(READY) v(PU) v(RST) v(PA_IN) v(PA_CM) v(PB_IN) v(PB_CM) v(PC_IN) v(PC_CM)
+ v(xdut.en_seq) v(xdut.force)
tran 0.2n 2.5u 0 100n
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
