segue-drive model parameters: bias start and output offset at x4
.include ../lib/core_fixture.sp
.include ../lib/core_solver.sp
.param x4=1

* SUPPLIES AND PINS
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vref vref 0 {vdd/2}
rcm vref VCM 10
ccm VCM 0 100p
iref 0 IREF 10u
rref IREF 0 10meg
vsrc vsrc 0 {vdd/2}
rin vsrc VIN 1k

* DEVICE AND LOAD
xdut VDD VDDD 0 VIN VCM IREF OUT OUT FG pu rstn cxn pain pacm pbin pbcm pcin pccm core_ls
cl OUT VCM 5p
rl OUT VCM 10k
xctl 0 pu rstn cxn pain pacm pbin pbcm pcin pccm ctl_seq x4={x4}

.control
save v(OUT) v(VCM) i(vdd)
tran 1n 3u
let out = v(OUT)
let vcm = v(VCM)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata start.dat out vcm idd
echo "t_on 10e-9" > params.dat
echo "bias_0 0.8e-6" >> params.dat
echo "bias_1 0.95e-6" >> params.dat
echo "win_0 2.5e-6" >> params.dat
echo "win_1 3.0e-6" >> params.dat
.endc
