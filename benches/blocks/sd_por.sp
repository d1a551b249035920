sd_por block bench: thresholds on slow supply ramps, idle current and VDD_OK on a fast VDDD ramp

* SUPPLIES
* VDD ramps up over 1 ms with VDDD present. VDDD then ramps down and up over 100 us each,
* drops within 100 ns at 1.7 ms and returns at 1.8 ms, drops within 1 us at 1.95 ms and
* returns within 1 us at 2.2 ms. From 2.4 ms VDD falls to
* 1 V and rises again at 0.25 V/ms for the VDD_OK thresholds. From 24 ms VDDD ramps down
* and up over 1 ms each for LOST's thresholds.
vvdd vdd 0 pwl(0 0 1m {vdd} 2.4m {vdd} {2.4m+(vdd-1)*4m} 1 {2.4m+(vdd-1)*8m} {vdd})
vvddd vddd 0 pwl(0 {vddd} 1.1m {vddd} 1.2m 0 1.3m 0 1.4m {vddd}
+ 1.7m {vddd} 1.7001m 0 1.8m 0 1.801m {vddd} 1.95m {vddd} 1.951m 0 2.2m 0 2.201m {vddd} 24m {vddd} 25m 0 26m 0 27m {vddd})

xdut vdd vddd 0 lost vdd_ok sd_por

* LOADS
* LOST drives the FORCE inputs of nine sd_ls, VDD_OK one sg13g2 input
clost lost 0 30f
cok vdd_ok 0 5f

.control
save v(vdd) v(vddd) v(lost) v(vdd_ok) i(vvdd) i(vvddd)
tran 50n 27.5m 0 0.5u
meas tran vdd_v find v(vdd) at=1.05m
meas tran vddd_v find v(vddd) at=1.05m
let idd = -(i(vvdd) + i(vvddd))

* THRESHOLDS
meas tran t_ok_rise when v(vdd_ok)=vddd_v/2 rise=1
meas tran vdd_ok_rise_v find v(vdd) at=t_ok_rise
meas tran t_lost_rise when v(lost)=vdd_v/2 rise=1 td=1.1m
meas tran lost_rise_v find v(vddd) at=t_lost_rise
meas tran t_lost_fall when v(lost)=vdd_v/2 fall=1 td=1.3m
meas tran lost_fall_v find v(vddd) at=t_lost_fall

* VDD_OK THRESHOLDS ON SLOW VDD RAMPS
meas tran t_ok_fall_slow when v(vdd_ok)=vddd_v/2 fall=1 td=2.4m
meas tran vdd_ok_fall_v find v(vdd) at=t_ok_fall_slow
meas tran t_ok_rise_slow when v(vdd_ok)=vddd_v/2 rise=1 td=$&t_ok_fall_slow
meas tran vdd_ok_rise_slow_v find v(vdd) at=t_ok_rise_slow
let vdd_ok_hyst_v = vdd_ok_rise_slow_v - vdd_ok_fall_v

* LOST ON SLOW VDDD RAMPS
meas tran t_lost_rise_slow when v(lost)=vdd_v/2 rise=1 td=24m
meas tran lost_rise_slow_v find v(vddd) at=t_lost_rise_slow
meas tran t_lost_fall_slow when v(lost)=vdd_v/2 fall=1 td=26m
meas tran lost_fall_slow_v find v(vddd) at=t_lost_fall_slow

* LOST AFTER A FAST VDDD DROP
* The delay counts from VDDD passing 0.9 V, the lower aim for LOST's threshold.
meas tran t_drop when v(vddd)=0.9 fall=1 td=1.69m
meas tran t_lost_drop when v(lost)=vdd_v/2 rise=1 td=1.69m
let lost_drop_delay_ns = (t_lost_drop - t_drop) * 1e9
meas tran t_drop_1us when v(vddd)=0.9 fall=1 td=1.9m
meas tran t_lost_drop_1us when v(lost)=vdd_v/2 rise=1 td=1.9m
let lost_drop_1us_delay_ns = (t_lost_drop_1us - t_drop_1us) * 1e9

* STATES WITH VDDD ABSENT
meas tran lost_absent_min min v(lost) from=1.25m to=1.3m
meas tran lost_dropout_min min v(lost) from=2.1m to=2.2m

* IDLE CURRENT
meas tran ipor avg idd from=1.5m to=1.69m
meas tran ipor_end avg idd from=23.5m to=24m

* VDD_OK ON A FAST VDDD RETURN
meas tran t_ok_return when v(vdd_ok)=vddd_v/2 rise=1 td=2.2m
meas tran vddd_ok_delay_v find v(vddd) at=t_ok_return
let vddd_ok_delay_ns = (t_ok_return - 2.2m) * 1e9

let ipor_na = ipor * 1e9
let ipor_end_na = ipor_end * 1e9
let lost_absent_ok = lost_absent_min gt 0.9 * vdd_v
let lost_dropout_ok = lost_dropout_min gt 0.9 * vdd_v
echo "vdd_ok_rise_v = $&vdd_ok_rise_v"
echo "vdd_ok_rise_slow_v = $&vdd_ok_rise_slow_v"
echo "vdd_ok_fall_v = $&vdd_ok_fall_v"
echo "vdd_ok_hyst_v = $&vdd_ok_hyst_v"
echo "lost_fall_v = $&lost_fall_v"
echo "lost_rise_v = $&lost_rise_v"
echo "lost_rise_slow_v = $&lost_rise_slow_v"
echo "lost_fall_slow_v = $&lost_fall_slow_v"
echo "lost_drop_delay_ns = $&lost_drop_delay_ns"
echo "lost_drop_1us_delay_ns = $&lost_drop_1us_delay_ns"
echo "ipor_na = $&ipor_na"
echo "ipor_end_na = $&ipor_end_na"
echo "vddd_ok_delay_v = $&vddd_ok_delay_v"
echo "vddd_ok_delay_ns = $&vddd_ok_delay_ns"
echo "lost_absent_ok = $&lost_absent_ok"
echo "lost_dropout_ok = $&lost_dropout_ok"
.endc
.end
