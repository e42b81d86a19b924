# CI time

CI must end within 45 minutes on two cores. The figures below come from one run of `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit 5814c1c, on an 8-core machine held to two cores by taskset, with nothing else running on those cores. The item times are those that `make test` prints (`time:` lines) and the job counts are those of the characterisation summary. The run took 2089 s (34.8 minutes) and exited 0. `signoff run` gave SIGNOFF OPEN, open on the other cells' liberty rows of signoff/pending only.

## Measured

| Item | What it does | Time |
|---|---|---|
| .venv/done | virtual environment and pip installs, empty pip cache | 35 s |
| unit | pytest on two workers (pytest-xdist), 1051 passed and 6 expected failures, including the ngspice tests and the solver's fifteen-year runs | 237 s |
| sample | extract, stress step, shift and aged netlists of the default profile, then dfrtp_1 at tt_025C_1v80 beside ss_150C_1v60 fresh and aged on one index, and their three libraries | 1386 s |
| aged | the rest of the aged step and the shift tables of the calibration chain | 6 s |
| checks | pending list, Id-Vg, the calibration chain rerun, the aged delta check (55 points against the libraries, 26 of them against reports/aged_deltas.csv; 307 fresh and 306 aged transients), table shape and characterisation summaries | 90 s |
| signoff | `signoff run signoff/ifaged.toml`: rebuilt 3 of 3, arcs 45 of 45, faults 4 of 4 (322 s), liberty open on the other cells' rows, verdict SIGNOFF OPEN | 334 s |
| whole run | .ci/run from start to end | 2089 s |

Each job ran as three parts (CLK to Q, RESET_B to Q, pin capacitances). Core-seconds are summed over the parts; a job's wall time runs from its first part's start to its last part's end.

| Job and round | Deck loads | Transients | Time points | Cache hits | Core-seconds | Wall seconds |
|---|---|---|---|---|---|---|
| dfrtp_1 at tt_025C_1v80 | 3 | 1050 | 1,622,678 | 0 | 409 | 403 |
| dfrtp_1 at ss_150C_1v60, round 1 | 3 | 1643 | 2,722,924 | 0 | 556 | 442 |
| dfrtp_1 at ss_150C_1v60__auto15y, round 1 | 3 | 1496 | 2,588,449 | 0 | 602 | 376 |
| ss_150C_1v60, round 2 (histories of both jobs) | 0 | 0 | 0 | 6 | 4 | 2 |
| ss_150C_1v60__auto15y, round 2 | 1 | 122 | 81,262 | 6 | 32 | 29 |
| ss_150C_1v60, round 3 (5 middles split) | 2 | 684 | 517,112 | 6 | 139 | 76 |
| ss_150C_1v60__auto15y, round 3 | 2 | 675 | 516,922 | 6 | 182 | 98 |
| ss_150C_1v60, round 4 (1 middle split) | 1 | 460 | 345,885 | 6 | 109 | 106 |
| ss_150C_1v60__auto15y, round 4 | 1 | 461 | 344,335 | 6 | 114 | 113 |
| ss_150C_1v60, round 5 (2 middles split) | 1 | 1170 | 719,295 | 6 | 189 | 185 |
| ss_150C_1v60__auto15y, round 5 | 1 | 1153 | 711,831 | 6 | 198 | 196 |

The mission pair ran 7,864 transients in 2,125 core-seconds over five rounds and ended with 8 middles split on the delay delta; the tt job ran beside it on the same two cores. A part whose points were all known from an earlier round loaded no deck.

In signoff's four planted faults, the copy of the project found every fresh direct run in the cache: the clean run of `make deltas-reference` ran no transient, and each fault ran 144 to 146 aged transients and no fresh one.

## What changed since the run of 037228f

The run of 037228f took 3976 s (sample 2578 s, checks 261 s, signoff 837 s, of which faults 829 s), past the 45-minute budget.

| Change | Effect in this run |
|---|---|
| the pair and the delta runs at chgtol 1e-14 in place of 1e-16 (reports/step_study.md, run of d42d3be: a third of the time points at the slowest grid corner, every tightening within a tenth of the bound) | 0.27 core-seconds a transient in the pair, against 0.69 in the run of 037228f; the pair's split needed a fifth round, so it ran 7,864 transients against 5,983 |
| cache keys name included files by digest, not by path | signoff's copies for the planted faults reran only the aged direct runs: faults 322 s against 829 s |
| the delta check runs its reference points apart from its accuracy points | the runs of `make deltas-reference` are the same decks as the reference runs of `make checks`, so signoff's clean run was all cache hits |
| a job runs as parts, one worker process for each arc and one for the pins | the arcs of one cell share the two cores; rounds with no new points for an arc load no deck |

Candidates that did not serve: reltol 3e-4 and trtol 1 failed the step study (same report), and trtol 1 also put the CLK to Q fall entry at 0.63 ns and 0.375 pF 3.9 ps off the review's direct run in the unit tests of a CI run of 4832a44.

## Threshold shift

The stress step ran each cell in one transient: 12 combinations of dfrtp_1, 6 of dlxtp_1 and 2 of inv_1. The fifteen-year solve of their 11 classes, all at once and every cycle explicit, took 284,904 steps in 10,958 phases and 43.2 s in this run. The target is under one minute.

## Step rule

The largest transient step is the smaller of the input and output slews (reports/step_study.md, run of d42d3be), where halving it moves no delay or transition at tt by more than 0.5%. The mission pair runs at reltol 1e-4, trtol 0.15 and chgtol 1e-14: of the candidate settings at which halving the step, reltol divided by ten and doubled set-up steps each move the direct delta at the slowest grid corner of each arc by less than a tenth of its bound, the one whose runs take the fewest time points (same report). A corner alone keeps reltol 1e-3, trtol 0.15 and chgtol 1e-16.

## Projection for the six cells at the three corners

At the rates of this run, the mission pair of one cell costs about 2,100 core-seconds and a tt job about 400, so the six cells' delay and slew tables at the three corners need about 4 core-hours before any constraint. The full set is built by `make library` only (not built yet), and the CI sample holds dfrtp_1 alone. About 10 minutes of the 45 remain for what the sample still has to gain.
