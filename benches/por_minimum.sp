segue-drive supply detector at the supply minimums, both supplies ramped up together from 0 V

* SUPPLIES
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddd vddd 0 pwl(0 0 10u {vddd})

xdut vdd vddd 0 lost vdd_ok sd_por

* LOADS
* LOST drives the FORCE inputs of nine sd_ls, VDD_OK one sg13g2 input
clost lost 0 30f
cok vdd_ok 0 5f

* SOLVER
* as in the startup deck
.option chgtol=1e-15 maxord=1

.control
save v(vdd) v(vddd) v(lost) v(vdd_ok) v(xdut.mid) v(xdut.top) v(xdut.tf) v(xdut.lhi) v(xdut.llo)
+ @n.xdut.xm3.nsg13_hv_nmos[ids]
tran 100n 3.01m 0 1u
let iref = @n.xdut.xm3.nsg13_hv_nmos[ids]
let vdd = v(vdd)
let vddd = v(vddd)
let ok = v(vdd_ok)
let lost = v(lost)
let mid = v(xdut.mid)
let top = v(xdut.top)
let tf = v(xdut.tf)
let lhi = v(xdut.lhi)
let llo = v(xdut.llo)
set wr_singlescale
set wr_vecnames
wrdata por_minimum.dat vdd vddd ok lost mid top tf lhi llo iref
echo "win_0 2.9e-3" > params.dat
echo "win_1 3.01e-3" >> params.dat
.endc
.end
