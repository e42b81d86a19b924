* {title}
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
{models}
.temp {temperature}
vs s 0 {supply}
vg g 0 {supply}
{devices}
.end
