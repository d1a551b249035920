segue-drive supply detector start-up on a 10 us and a 1 ms VDD ramp with VDDD present

* SUPPLIES
* Two copies of the detector, each with its own VDD ramp, share one VDDD.
vfast vdd_fast 0 pwl(0 0 10u {vdd})
vslow vdd_slow 0 pwl(0 0 1m {vdd})
vvddd vddd 0 {vddd}

xfast vdd_fast vddd 0 lost_fast ok_fast sd_por
xslow vdd_slow vddd 0 lost_slow ok_slow sd_por

* LOADS
* LOST drives the FORCE inputs of the shifters and sd_pwr, VDD_OK one sg13g2 input
clost_fast lost_fast 0 40f
cok_fast ok_fast 0 5f
clost_slow lost_slow 0 40f
cok_slow ok_slow 0 5f

* SOLVER
* The reference's gate node stops the 10 us ramp with 'timestep too small' at the default
* chgtol, and at slow_cold also at 1e-15 with the second-order method. Backward Euler with the
* smaller chgtol finishes at every corner.
.option chgtol=1e-15 maxord=1

.control
* The reference's own diode (M3) carries one branch current.
save v(vddd) v(vdd_fast) v(vdd_slow) v(ok_fast) v(lost_fast) v(ok_slow) v(lost_slow)
+ @n.xfast.xm3.nsg13_hv_nmos[ids] @n.xslow.xm3.nsg13_hv_nmos[ids]
tran 100n 3m 0 1u
let iref_fast = @n.xfast.xm3.nsg13_hv_nmos[ids]
let iref_slow = @n.xslow.xm3.nsg13_hv_nmos[ids]
let vddd = v(vddd)
let vdd_fast = v(vdd_fast)
let vdd_slow = v(vdd_slow)
let ok_fast = v(ok_fast)
let ok_slow = v(ok_slow)
let lost_fast = v(lost_fast)
let lost_slow = v(lost_slow)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vddd vdd_fast vdd_slow ok_fast ok_slow lost_fast lost_slow iref_fast iref_slow
echo "win_0 2.8e-3" > params.dat
echo "win_1 3.0e-3" >> params.dat
.endc
.end
