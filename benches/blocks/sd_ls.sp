sd_ls block bench: delay, static current and the forced pattern

* SUPPLIES
vvdd vdd 0 {vdd}
vvddd vddd 0 pwl(0 0 2u 0 2.1u {vddd})

* FORCE held through the VDDD power-up, released at 5 us
vforce force 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)

* A from a flop through 50 Ohm
va a_src 0 pwl(0 0 3u 0 3.002u {vddd} 4u {vddd} 4.002u 0
+ 6u 0 6.002u {vddd} 7u {vddd} 7.002u 0 8u 0 8.002u {vddd})
ra a_src a 50

xdut vdd vddd 0 a force y yb sd_ls
cy y 0 100f
cyb yb 0 100f

* start the latch in the state opposite to the forced one
.ic v(xdut.latch)={vdd} v(xdut.latch_b)=0

.control
save v(vdd) v(vddd) v(a) v(y) v(yb) i(vvdd) i(vvddd)
tran 1n 10u
let supply = v(vdd)
meas tran vdd_v find v(vdd) at=1u
let level = v(vddd)[length(v(vddd)) - 1]
let idd = -(i(vvdd) + i(vvddd))

* FORCED PATTERN
meas tran y_off_max max v(y) from=0.5u to=2u
meas tran yb_off_min min v(yb) from=0.5u to=2u
meas tran y_force_a_max max v(y) from=2.5u to=5u
meas tran yb_force_a_min min v(yb) from=2.5u to=5u
let forced_ok = (y_off_max lt 0.1 * vdd_v) and (yb_off_min gt 0.9 * vdd_v)
let forced_a_ok = (y_force_a_max lt 0.1 * vdd_v) and (yb_force_a_min gt 0.9 * vdd_v)

* DELAYS
meas tran tplh trig v(a) val=level/2 rise=2 targ v(y) val=vdd_v/2 td=5.5u rise=1
meas tran tphl trig v(a) val=level/2 fall=2 targ v(y) val=vdd_v/2 td=5.5u fall=1
meas tran tplh_yb trig v(a) val=level/2 fall=2 targ v(yb) val=vdd_v/2 td=5.5u rise=1
meas tran tphl_yb trig v(a) val=level/2 rise=2 targ v(yb) val=vdd_v/2 td=5.5u fall=1
meas tran y_edge_rise trig v(y) val=0.1*vdd_v td=5.5u rise=1 targ v(y) val=0.9*vdd_v td=5.5u rise=1
meas tran y_edge_fall trig v(y) val=0.9*vdd_v td=5.5u fall=1 targ v(y) val=0.1*vdd_v td=5.5u fall=1

* QUIET WINDOWS, A LOW AND A HIGH
meas tran idd_low avg idd from=5.5u to=5.9u
meas tran idd_high avg idd from=9u to=9.9u
meas tran ivdd_high avg i(vvdd) from=9u to=9.9u
meas tran ivddd_high avg i(vvddd) from=9u to=9.9u
meas tran ivdd_low avg i(vvdd) from=5.5u to=5.9u
meas tran ivddd_low avg i(vvddd) from=5.5u to=5.9u

let tplh_ns = tplh * 1e9
let tphl_ns = tphl * 1e9
let tplh_yb_ns = tplh_yb * 1e9
let tphl_yb_ns = tphl_yb * 1e9
let rise_ns = y_edge_rise * 1e9
let fall_ns = y_edge_fall * 1e9
let idd_static_na = 1e9 * max(abs(idd_low), abs(idd_high))
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "tplh_yb_ns = $&tplh_yb_ns"
echo "tphl_yb_ns = $&tphl_yb_ns"
echo "y_rise_ns = $&rise_ns"
echo "y_fall_ns = $&fall_ns"
echo "idd_static_na = $&idd_static_na"
echo "forced_ok = $&forced_ok"
echo "forced_a_ok = $&forced_a_ok"
.endc
.end
