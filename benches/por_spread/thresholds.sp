segue-drive supply detector thresholds on slow ramps of each supply, for the spread over mismatch

* SUPPLIES
* Both supplies rise together from 0 V in 10 us and are held. From 1.5 ms VDD falls to 2.0 V and
* rises again at 0.25 V/ms, as in the block bench. From 10 ms VDDD falls to 0.6 V and rises again
* at the block bench's 1 ms ramp rate.
.param vdd_low=2.0 vddd_low=0.6
.param t_vdd={1.5m + (vdd - vdd_low) * 4m} t_vdd_up={1.5m + (vdd - vdd_low) * 8m}
.param t_vddd={10m + (vddd - vddd_low) / vddd * 1m} t_vddd_up={10m + (vddd - vddd_low) / vddd * 2m}
vvdd vdd 0 pwl(0 0 10u {vdd} 1.5m {vdd} {t_vdd} {vdd_low} {t_vdd_up} {vdd})
vvddd vddd 0 pwl(0 0 10u {vddd} 10m {vddd} {t_vddd} {vddd_low} {t_vddd_up} {vddd})

xdut vdd vddd 0 lost vdd_ok sd_por

* LOADS
* as in the block bench
clost lost 0 30f
cok vdd_ok 0 5f

* SOLVER
* as in the startup deck
.option chgtol=1e-15 maxord=1

.control
save v(vdd) v(vddd) v(lost) v(vdd_ok)
tran 100n 11.5m 0 1u
meas tran vdd_v find v(vdd) at=1.4m
meas tran vddd_v find v(vddd) at=1.4m
meas tran up_at_hold find v(vdd_ok) at=1.4m
meas tran lost_at_hold find v(lost) at=1.4m

* VDD_OK
meas tran t_ok_fall when v(vdd_ok)=vddd_v/2 fall=1 td=1.5m
meas tran vdd_ok_fall_v find v(vdd) at=t_ok_fall
meas tran t_ok_rise when v(vdd_ok)=vddd_v/2 rise=1 td=$&t_ok_fall
meas tran vdd_ok_rise_v find v(vdd) at=t_ok_rise
let vdd_ok_hyst_v = vdd_ok_rise_v - vdd_ok_fall_v

* LOST
meas tran t_lost_rise when v(lost)=vdd_v/2 rise=1 td=10m
meas tran lost_rise_v find v(vddd) at=t_lost_rise
meas tran t_lost_fall when v(lost)=vdd_v/2 fall=1 td=$&t_lost_rise
meas tran lost_fall_v find v(vddd) at=t_lost_fall
let lost_hyst_v = lost_fall_v - lost_rise_v

* Up at the end of the hold: VDD_OK high and LOST low
let up_before = (up_at_hold gt 0.9 * vddd_v) * (lost_at_hold lt 0.1 * vdd_v)
echo "up_before = $&up_before"
echo "vdd_ok_hyst_v = $&vdd_ok_hyst_v"
echo "lost_hyst_v = $&lost_hyst_v"
.endc
.end
