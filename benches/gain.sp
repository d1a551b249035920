segue-drive gain error at two DC inputs
.include lib/core_fixture.sp
.include lib/core_solver.sp

* reltol = 1e-5 holds the charge on FG through the switching edges to 0.001% of gain
.option reltol=1e-5
.param x4=0
.param gain={1+3*x4}
.param span={0.4*(vdd-0.3)/2/gain}
.csparam gain={gain}

* SUPPLIES AND PINS
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vref vref 0 {vdd/2}
rcm vref VCM 10
ccm VCM 0 100p
iref 0 IREF 10u
rref IREF 0 10meg
vsrc vsrc 0 pwl(0 {vdd/2-span} 1.3u {vdd/2-span} 1.31u {vdd/2+span})
rin vsrc VIN 1k

* DEVICE AND LOAD
xdut VDD VDDD 0 VIN VCM IREF OUT OUT FG pu rstn cxn pain pacm pbin pbcm pcin pccm core_ls
cl OUT VCM 5p
rl OUT VCM 10k
* The bias is on from the operating point, so the reset can end at 0.3 us.
xctl 0 pu rstn cxn pain pacm pbin pbcm pcin pccm ctl_seq x4={x4} awake=1 trel=0.3u

.control
save v(OUT) v(VIN) v(VCM)
* the step grows to 20 ns once the output has settled after each edge
tran 1n 2.3u 0 20n
let out = v(OUT)
let vin = v(VIN)
let vcm = v(VCM)
set wr_singlescale
set wr_vecnames
wrdata gain.dat out vin vcm
echo "gain $&gain" > params.dat
echo "win_a0 1.1e-6" >> params.dat
echo "win_a1 1.3e-6" >> params.dat
echo "win_b0 2.1e-6" >> params.dat
echo "win_b1 2.3e-6" >> params.dat
.endc
