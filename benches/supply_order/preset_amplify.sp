supply order: shifters preset to amplify while VDDD is absent, then EN low
.include common.sp

* SUPPLIES
* The shifter latches start in the amplify pattern of x4 (pu, plates at VIN, reset open). VDDD
* is absent until 1 us, then comes up with EN low.
vvdd VDD 0 {vdd}
vvddd VDDD 0 pwl(0 0 1u 0 1.2u {vddd})
ven sen 0 0
vclk sclk 0 0
.ic v(xdut.xlpu.latch)={vdd} v(xdut.xlpu.latch_b)=0 v(xdut.xlrst.latch)={vdd} v(xdut.xlrst.latch_b)=0
+ v(xdut.xlcx.latch)={vdd} v(xdut.xlcx.latch_b)=0
+ v(xdut.xlpain.latch)={vdd} v(xdut.xlpain.latch_b)=0 v(xdut.xlpbin.latch)={vdd} v(xdut.xlpbin.latch_b)=0
+ v(xdut.xlpcin.latch)={vdd} v(xdut.xlpcin.latch_b)=0

* RUN
.csparam tstop=2u
.csparam tmax=10n
.csparam ready_expected=0
.include record.sp
.end
