* {title}
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
{models}
.option seed=1
.temp {temperature}
.param vdd={vdd}
.include "{netlist}"
xdut {ports} {cell}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {vdd}
vvpwr vpwr 0 {vdd}
{sources}
{loads}
.option noinit klu method=gear reltol={reltol} chgtol={chgtol} trtol={trtol} abstol=1.8e-09
.end
