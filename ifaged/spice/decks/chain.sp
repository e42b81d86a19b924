* {title}
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
{models}
.option seed=1
.temp {temperature}
.include "{netlist}"
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vin n0 0 pwl(0 0 1 0)
{stages}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
.end
