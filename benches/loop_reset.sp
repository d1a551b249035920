segue-drive loop gain in reset, switch and cx closed, double injection between AO and FB
.include lib/core_fixture.sp
.param x4=0
.param rst=1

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

* DEVICE, LOAD AND PROBE
xdut VDD VDDD 0 VIN VCM IREF AO FB FG pu rstn cxn pain pacm pbin pbcm pcin pccm core_ls
* The load sits on the FB side, so the break also cuts its return through the VCM pin.
cl FB VCM 5p
rl FB VCM 10k
vinj FB AO dc 0 ac 1
iinj 0 AO dc 0 ac 0
* Bench element for DC only: it sets the gate's operating point and is open at every loop frequency.
lfg FG FB 1T

* CONTROLS, held at their amplify (rst = 0) or reset (rst = 1) levels
vpu pu_s 0 {vddd}
vrst rst_s 0 {vddd*(1-rst)}
vcx cx_s 0 {vddd*(1-rst)}
vpain pain_s 0 {vddd*(1-rst)}
vpacm pacm_s 0 {vddd*rst}
vpbin pbin_s 0 {vddd*(1-rst)*x4}
vpbcm pbcm_s 0 {vddd*(1-(1-rst)*x4)}
rpu pu_s pu 50
rrst rst_s rstn 50
rcx cx_s cxn 50
rpain pain_s pain 50
rpacm pacm_s pacm 50
rpbin pbin_s pbin 50
rpbcm pbcm_s pbcm 50
rpcin pbin_s pcin 50
rpccm pbcm_s pccm 50

.control
ac dec 40 1k 1g
let tv = -v(AO)/v(FB)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 1g
let iload = -i(vinj)
let ti = (1 - iload)/iload
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tv_re tv_im ti_re ti_im
.endc
