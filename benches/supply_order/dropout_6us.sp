supply order: VDDD dropout of 6 us while enabled and ready
.param off=6u
.include dropout.sp
.end
