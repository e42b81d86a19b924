# CI time

CI must end within 45 minutes on two cores. The figures below come from one run of `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit 2072572, on an 8-core machine held to two cores by taskset. The item times are those that `make test` prints (`time:` lines) and the job counts are those of the characterisation summary.

## Measured

| Item | What it does | Time |
|---|---|---|
| .venv/done | virtual environment and pip installs, empty pip cache | 54 s |
| unit | pytest, 891 passed and 6 expected failures, including the ngspice tests and the solver's fifteen-year runs | 475 s |
| sample | extract, stress step, shift and aged netlists of the default profile, then dfrtp_1 at tt_025C_1v80 and at ss_150C_1v60, fresh and aged side by side on one index with the delay-delta split, and their three libraries | 752 s |
| aged | the rest of the aged step (the other cells' aged netlists were made by the sample) and the shift tables of the calibration chain | 10 s |
| checks | pending list, Id-Vg of the aged netlists, the calibration chain rerun, the aged delta check (15 points, against the libraries and reports/aged_deltas.csv), table shape and characterisation summaries | 37 s |
| signoff | `signoff run signoff/ifaged.toml`, of which the four [[fault]] entries took 453 s | 468 s |
| whole run | .ci/run from start to end | 1796 s |

| Job and round | Sessions | Transients | Cache hits | Core-seconds |
|---|---|---|---|---|
| dfrtp_1 at tt_025C_1v80 | 1 | 575 | 0 | 145 |
| dfrtp_1 at ss_150C_1v60, round 1 | 1 | 846 | 0 | 259 |
| dfrtp_1 at ss_150C_1v60__auto15y, round 1 | 1 | 793 | 0 | 223 |
| dfrtp_1 at ss_150C_1v60, round 2 (5 middles split) | 1 | 667 | 343 | 185 |
| dfrtp_1 at ss_150C_1v60__auto15y, round 2 | 1 | 621 | 329 | 161 |
| dfrtp_1 at ss_150C_1v60, round 3 (1 middle split) | 1 | 208 | 893 | 63 |
| dfrtp_1 at ss_150C_1v60__auto15y, round 3 | 1 | 203 | 835 | 54 |

The two mission-corner jobs gave the same index in their first round. The delay-delta split then added five middles of CLK to Q in round 1 and one in round 2, and round 3 split nothing, so CLK to Q ends at 11 by 12 index points and RESET_B to Q at 8 by 8. The split cost 1,699 more transients and 463 more core-seconds than the first round alone, and the mission corner took 511 s of the sample. Each job doubled its capacitance settling once.

The machine was slower than in the run of 781ce21, where the same 575 transients of the tt job took 96 core-seconds against 145 here and the unit item 214 s against 475 s here (the test set grew by 56 tests, 12 s of them ngspice runs), so the item times vary by up to a half and more from run to run on this machine. The slowest test is the solver's halving of every step on the fifteen-year default profile, 193 s in a run of the same tests at 2072572 on two other cores.

Each [[fault]] entry runs `make deltas-reference` on a clean copy, then `make aged` (the stress step, the fifteen-year solve of three cells and their aged netlists) and the same command on the faulted copy, so four entries cost about 110 s each.

The tt job runs 85 index points on each of its two arcs (the 7 by 7 kit grid and the 36 cell middles, no split needed). The CLK to Q arc takes two plans at each point (rise and fall), the RESET_B clear arc four (CLK and D in every state), and capacitance five transients, so 515 points were asked for. The other 60 transients are deterministic retries with a longer tail or a finer step.

## Threshold shift

The stress step ran each cell in one transient: 12 combinations of dfrtp_1 in 1.0 s, 6 of dlxtp_1 in 0.4 s and 2 of inv_1 in under 0.1 s. The fifteen-year solve of their 11 classes, all at once and every cycle explicit, took 284,904 steps in 10,958 phases and 30.2 s, in the CI run of ab2d337. The run of reports/solver.md at 4e873e5 took the same steps for the eight classes of tests/cases/classes/dfrtp_1_default.toml in 28.6 core-seconds. The target is under one minute.

## Step rule

The largest transient step was a twentieth of the smaller of the input and output slews. It is now the smaller slew itself, the coarsest rule of reports/step_study.md at which halving the step moves no delay or transition by more than 0.5%.

| Run | Rule | Transients | Core-seconds | Core-seconds per transient |
|---|---|---|---|---|
| step study at 947b4e3, both rules in one run with six workers at once | 1/20 of the slew | 570 | 240 | 0.422 |
| step study at 947b4e3, both rules in one run with six workers at once | the slew | 570 | 88 | 0.155 |
| `make sample` at 8a213d3, alone on the machine | 1/20 of the slew | 575 | 185 | 0.322 |
| `make sample` at d48374b, alone on the same machine | the slew | 575 | 69 | 0.121 |

The sample rows differ in more than the step (the capacitance window and the set-up check changed with it), while the study rows differ only in the step.

## Projection for the six cells at the three corners

The counts are those of the plan's budget. The cost of a transient is the 0.155 core-seconds of the study. In the run of 781ce21 a transient cost 0.166 core-seconds at tt_025C_1v80 and 0.166 at ss_150C_1v60, so the ss cost is taken as equal; the cost of a constraint trial has not been measured and is taken as equal too.

| Item | Count | Core-minutes |
|---|---|---|
| delay and slew, one corner, at the rate of dfrtp_1 (5.9 transients a grid entry) | 4,310 transients | 11 |
| constraints on the kit grids, one corner | 411 bisections of about 8 runs | 8.5 |
| constraints refined to 8 ps, ss | 1,050 bisections of about 8 runs | 22 |
| constraints refined to 8 ps, tt | 700 bisections of about 8 runs | 14.5 |

At this rate the three corners need about 3 x 11 + 22 + 22 + 14.5 = 92 core-minutes of transients, or 46 minutes on two cores, before signoff's own runs, the shift solve and the path checks. The full set therefore still does not fit within 45 minutes, and the sample holds dfrtp_1 only, at the three corners and without constraints. The other cells and corners stand on signoff/pending and are to be built by `make library` (not built yet).
