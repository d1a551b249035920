supply order: VDDD on a slow ramp held at 0.8 V with EN high and CLK running
.param level=0.8
.include ramp.sp
.end
