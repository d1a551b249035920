supply order: VDDD on a slow ramp held at 1.0 V with EN high and CLK running
.param level=1.0
.include ramp.sp
.end
