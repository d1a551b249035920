segue-drive wake with the sequencer as kit cells and event-driven, side by side
.include ../spice/segue_drive.spice
.param x4=0
.param gain={1+3*x4}
.param ten=200n
.param vstep={0.8*(vdd-0.3)/2/gain}
.csparam vddd_cs={vddd}
.csparam x4_cs={x4}

* SUPPLIES AND SOURCES
* The ideal sources are shared. Each device has its own source impedances and loads, as in the wake deck.
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vref vref 0 {vdd/2}
vsrc vsrc 0 {vdd/2+vstep}
vclk sclk 0 pulse(0 {vddd} {ten+25n} 2n 2n 23n 50n)
ven sen 0 pwl(0 0 {ten} 0 {ten+2n} {vddd})
vrange srange 0 {vddd*x4}

* KIT CELLS
rcm_kit vref VCM_KIT 10
ccm_kit VCM_KIT 0 100p
rin_kit vsrc VIN_KIT 1k
iref_kit 0 IREF_KIT pwl(0 0 {ten} 0 {ten+10n} 10u)
rref_kit IREF_KIT 0 10meg
cref_kit IREF_KIT 0 2p
rclk_kit sclk CLK_KIT 50
cclk_kit CLK_KIT 0 0.5p
ren_kit sen EN_KIT 50
cen_kit EN_KIT 0 0.5p
rrange_kit srange RANGE_KIT 50
crange_kit RANGE_KIT 0 0.5p
xkit VDD VDDD 0 VIN_KIT VCM_KIT OUT_KIT IREF_KIT EN_KIT RANGE_KIT CLK_KIT READY_KIT segue_drive
cl_kit OUT_KIT VCM_KIT 5p
rl_kit OUT_KIT VCM_KIT 10k
cready_kit READY_KIT 0 10f

* EVENT-DRIVEN
rcm_cosim vref VCM_COSIM 10
ccm_cosim VCM_COSIM 0 100p
rin_cosim vsrc VIN_COSIM 1k
iref_cosim 0 IREF_COSIM pwl(0 0 {ten} 0 {ten+10n} 10u)
rref_cosim IREF_COSIM 0 10meg
cref_cosim IREF_COSIM 0 2p
rclk_cosim sclk CLK_COSIM 50
cclk_cosim CLK_COSIM 0 0.5p
ren_cosim sen EN_COSIM 50
cen_cosim EN_COSIM 0 0.5p
rrange_cosim srange RANGE_COSIM 50
crange_cosim RANGE_COSIM 0 0.5p
xcosim VDD VDDD 0 VIN_COSIM VCM_COSIM OUT_COSIM IREF_COSIM EN_COSIM RANGE_COSIM CLK_COSIM READY_COSIM segue_drive_cosim
cl_cosim OUT_COSIM VCM_COSIM 5p
rl_cosim OUT_COSIM VCM_COSIM 10k
cready_cosim READY_COSIM 0 10f

* SOLVER
.include lib/whole_solver.sp

.control
* ngspice lowers trtol to 1 in a deck with XSPICE devices, so xtrtol keeps the kit-cell decks' 7.
set xtrtol=7
save v(OUT_KIT) v(VCM_KIT) v(VIN_KIT) v(READY_KIT) v(CLK_KIT) v(xkit.vdds) v(xkit.en_seq)
+ v(OUT_COSIM) v(VCM_COSIM) v(VIN_COSIM) v(READY_COSIM) v(CLK_COSIM) v(xcosim.vdds) v(xcosim.en_seq)
tran 0.2n 2.3u 0 10n
let out_kit = v(OUT_KIT)
let vcm_kit = v(VCM_KIT)
let vin_kit = v(VIN_KIT)
let ready_kit = v(READY_KIT)
let clk_kit = v(CLK_KIT)
let rail_kit = v(xkit.vdds)
let en_seq_kit = v(xkit.en_seq)
let out_cosim = v(OUT_COSIM)
let vcm_cosim = v(VCM_COSIM)
let vin_cosim = v(VIN_COSIM)
let ready_cosim = v(READY_COSIM)
let clk_cosim = v(CLK_COSIM)
let rail_cosim = v(xcosim.vdds)
let en_seq_cosim = v(xcosim.en_seq)
set wr_singlescale
set wr_vecnames
wrdata wake_pair.dat out_kit vcm_kit vin_kit ready_kit clk_kit rail_kit en_seq_kit
+ out_cosim vcm_cosim vin_cosim ready_cosim clk_cosim rail_cosim en_seq_cosim
let threshold = vddd_cs/2
echo "t_enable 201e-9" > params.dat
echo "x4 $&x4_cs" >> params.dat
echo "ready_threshold $&threshold" >> params.dat
echo "final_0 2.0e-6" >> params.dat
echo "final_1 2.3e-6" >> params.dat
.endc
