segue-drive settling of a 1 V output step at x4
.include lib/core_fixture.sp
.include lib/core_solver.sp
.param x4=1
.param vlow={vdd/2-0.125}
.param vhigh={vdd/2+0.125}

* SUPPLIES AND PINS
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vref vref 0 {vdd/2}
rcm vref VCM 10
ccm VCM 0 100p
iref 0 IREF 10u
rref IREF 0 10meg
vsrc vsrc 0 pwl(0 {vlow} 3u {vlow} 3.01u {vhigh} 5u {vhigh} 5.01u {vlow})
rin vsrc VIN 1k

* DEVICE AND LOAD
xdut VDD VDDD 0 VIN VCM IREF OUT OUT FG pu rstn cxn pain pacm pbin pbcm pcin pccm core_ls
cl OUT VCM 5p
rl OUT VCM 10k
xctl 0 pu rstn cxn pain pacm pbin pbcm pcin pccm ctl_seq x4={x4}

.control
save v(OUT)
tran 0.5n 7u
let out = v(OUT)
set wr_singlescale
set wr_vecnames
wrdata step.dat out
echo "band 1e-3" > params.dat
echo "t_rise 3.0e-6" >> params.dat
echo "rise_final_0 4.6e-6" >> params.dat
echo "rise_final_1 4.95e-6" >> params.dat
echo "t_fall 5.0e-6" >> params.dat
echo "fall_final_0 6.6e-6" >> params.dat
echo "fall_final_1 6.95e-6" >> params.dat
.endc
