* sd_core with its nine level shifters, and a stand-in for the sequencer's pattern
.include ../../spice/sd_core.spice
.include core_ls.sp
