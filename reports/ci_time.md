# CI time

CI must end within 45 minutes on two cores. The figures below come from one run of `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit 037228f, on an 8-core machine held to two cores by taskset, with nothing else running on those cores. The item times are those that `make test` prints (`time:` lines) and the job counts are those of the characterisation summary.

## Measured

| Item | What it does | Time |
|---|---|---|
| .venv/done | virtual environment and pip installs, empty pip cache | 33 s |
| unit | pytest on two workers (pytest-xdist), 1028 passed and 6 expected failures, including the ngspice tests and the solver's fifteen-year runs | 260 s |
| sample | extract, stress step, shift and aged netlists of the default profile, then dfrtp_1 at tt_025C_1v80 beside ss_150C_1v60 fresh and aged on one index, and their three libraries | 2578 s |
| aged | the rest of the aged step and the shift tables of the calibration chain | 6 s |
| checks | pending list, Id-Vg, the calibration chain rerun, the aged delta check (55 points against the libraries, 26 of them against reports/aged_deltas.csv), table shape and characterisation summaries | 261 s |
| signoff | `signoff run signoff/ifaged.toml`: rebuilt 3 of 3, arcs 45 of 45, faults 4 of 4 (829 s), liberty open on the other cells' rows, verdict SIGNOFF OPEN; .ci/run exit 0 | 837 s |
| whole run | .ci/run from start to end | 3976 s |

| Job and round | Sessions | Transients | Cache hits | Core-seconds |
|---|---|---|---|---|
| dfrtp_1 at tt_025C_1v80 | 1 | 1050 | 0 | 406 |
| dfrtp_1 at ss_150C_1v60, round 1 | 1 | 1672 | 0 | 1189 |
| dfrtp_1 at ss_150C_1v60__auto15y, round 1 | 1 | 1445 | 0 | 1148 |
| dfrtp_1 at ss_150C_1v60, round 2 (histories of both jobs) | 1 | 0 | 6 | 1 |
| dfrtp_1 at ss_150C_1v60__auto15y, round 2 | 1 | 215 | 6 | 100 |
| dfrtp_1 at ss_150C_1v60, round 3 (5 middles split) | 1 | 861 | 6 | 549 |
| dfrtp_1 at ss_150C_1v60__auto15y, round 3 | 1 | 865 | 6 | 560 |
| dfrtp_1 at ss_150C_1v60, round 4 (1 middle split) | 1 | 463 | 6 | 303 |
| dfrtp_1 at ss_150C_1v60__auto15y, round 4 | 1 | 462 | 6 | 302 |

In round 4 a further split of RESET_B to Q would have needed 15 load points, past the limit of 14. Its two middles left lie within the delta bound (0.886 ps against 1.03 ps and 2.14 ps against 2.31 ps), so the split stopped there. The mission pair ran 5,983 transients in 4,152 core-seconds, and the tt job ran beside it on the same two cores.

The whole run took 66 minutes, over the 45-minute budget of the plan and the 60 minutes of the developers' rule. The row `project:budget:ci_time` of signoff/pending holds it.

## What the repair of the second review costs

The run of 2072572 (the last one recorded here before the repair) took 1796 s, with 575 transients and 145 core-seconds at tt and 3,338 transients and 945 core-seconds for the mission pair over three rounds.

| Cause | Measured |
|---|---|
| set-up histories as side states | the mission jobs measure 2.24 plan points for every point of one history and group (reports/aged_deltas.md, run of 9fbb1d2): the CLK to Q rise runs all four histories, every other group two |
| longer set-up before the edge | the settling rule of 0.05 ps doubles the long set-up step up to four times at large loads (settle reruns in the table above) |
| reltol 1e-4 for the mission pair | 0.71 to 0.79 core-seconds a transient in round 1 of the pair, against 0.28 on average for the pair at 2072572 and 0.39 at tt here, at reltol 1e-3 |
| delay-delta split | four rounds; the third and fourth measure the points that the splits add |

At tt, with reltol 1e-3, a transient cost 0.39 core-seconds against 0.25 before, because the histories hold the state through more set-up steps.

## Threshold shift

The stress step ran each cell in one transient: 12 combinations of dfrtp_1, 6 of dlxtp_1 and 2 of inv_1. The fifteen-year solve of their 11 classes, all at once and every cycle explicit, took 284,904 steps in 10,958 phases and 30.2 s, in the CI run of ab2d337. The target is under one minute.

## Step rule

The largest transient step is the smaller of the input and output slews (reports/step_study.md, run of d064b65), where halving it moves no delay or transition at tt by more than 0.5%. The mission pair runs at reltol 1e-4, the loosest tolerance at which halving the step, reltol divided by ten and doubled set-up steps each move the direct delta at the slowest grid corner of each arc by less than a tenth of its bound (same report).

## Projection for the six cells at the three corners

At the rates of this run, the mission pair of one cell costs about 4,150 core-seconds and a tt job about 400, so the six cells' delay and slew tables at the three corners need about 5 core-hours before any constraint. The full set is built by `make library` only (not built yet), and the CI sample holds dfrtp_1 alone.
