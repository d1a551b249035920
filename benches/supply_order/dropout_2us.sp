supply order: VDDD dropout of 2 us while enabled and ready
.param off=2u
.include dropout.sp
.end
