segue-drive model parameters: loop gain and feedback factor at x4, with OUT at VCM and 0.5 V either side, and with cx
.include ../lib/core_fixture.sp
.param x4=1
.param cx=0
.param level=0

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
cl FB VCM 5p
rl FB VCM 10k
vinj FB AO dc 0 ac 1
iinj 0 AO dc 0 ac 0
* Bench elements for DC only: they set the gate's operating point, and OUT at {level} from VCM,
* and are open at every loop frequency.
lfg FG fgref 1T
vlevel fgref FB dc {-level}

* CONTROLS, in amplify, cx from {cx}
vpu pu_s 0 {vddd}
vrst rst_s 0 {vddd}
vcx cx_s 0 {vddd*(1-cx)}
vpain pain_s 0 {vddd}
vpacm pacm_s 0 0
vpbin pbin_s 0 {vddd*x4}
vpbcm pbcm_s 0 {vddd*(1-x4)}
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
set wr_singlescale
set wr_vecnames

* amplify, OUT at VCM
reset
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 10 1g
let tv = -v(AO)/v(FB)
let beta = v(FG)/v(FB)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 1g
let ti = (1 + i(vinj))/(-i(vinj))
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
let beta_re = real(ac1.beta)
let beta_im = imag(ac1.beta)
wrdata loop_amp.dat tv_re tv_im ti_re ti_im beta_re beta_im

* OUT 0.5 V below and above VCM
alterparam level=-0.5
reset
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 10 1g
let tv = -v(AO)/v(FB)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 1g
let ti = (1 + i(vinj))/(-i(vinj))
let tv_re = real(ac3.tv)
let tv_im = imag(ac3.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_low.dat tv_re tv_im ti_re ti_im

alterparam level=0.5
reset
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 10 1g
let tv = -v(AO)/v(FB)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 1g
let ti = (1 + i(vinj))/(-i(vinj))
let tv_re = real(ac5.tv)
let tv_im = imag(ac5.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_high.dat tv_re tv_im ti_re ti_im

* cx switched in, OUT at VCM
alterparam level=0
alterparam cx=1
reset
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 10 1g
let tv = -v(AO)/v(FB)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 1g
let ti = (1 + i(vinj))/(-i(vinj))
let tv_re = real(ac7.tv)
let tv_im = imag(ac7.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_cx.dat tv_re tv_im ti_re ti_im
.endc
