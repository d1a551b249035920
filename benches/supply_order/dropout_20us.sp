supply order: VDDD dropout of 20 us while enabled and ready
.param off=20u
.include dropout.sp
.end
