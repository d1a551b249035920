supply order: VDDD dropout of 200 us while enabled and ready
.param off=200u
.include dropout.sp
.end
