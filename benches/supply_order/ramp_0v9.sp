supply order: VDDD on a slow ramp held at 0.9 V with EN high and CLK running
.param level=0.9
.include ramp.sp
.end
