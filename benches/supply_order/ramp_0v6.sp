supply order: VDDD on a slow ramp held at 0.6 V with EN high and CLK running
.param level=0.6
.include ramp.sp
.end
