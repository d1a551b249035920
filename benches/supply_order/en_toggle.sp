supply order: EN pulses and falls while the sequencer's rail ramps
.include common.sp

* SUPPLIES AND EN
* Pulses of 5, 10 and 20 ns, then EN falls 3 ns after a rise, then stays high from 400 ns.
vvdd VDD 0 {vdd}
vvddd VDDD 0 {vddd}
ven sen 0 pwl(0 0 200n 0 202n {vddd} 207n {vddd} 209n 0 250n 0 252n {vddd} 262n {vddd} 264n 0
+ 300n 0 302n {vddd} 322n {vddd} 324n 0 350n 0 352n {vddd} 355n {vddd} 357n 0 400n 0 402n {vddd})
vclk sclk 0 pulse(0 {vddd} 25n 2n 2n 23n 50n 44)

* RUN
.csparam tstop=2.5u
.csparam tmax=100n
.csparam ready_expected=1
.include record.sp
.end
