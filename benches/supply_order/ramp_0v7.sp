supply order: VDDD on a slow ramp held at 0.7 V with EN high and CLK running
.param level=0.7
.include ramp.sp
.end
