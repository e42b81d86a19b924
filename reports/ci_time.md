# CI time

CI must end within 45 minutes on two cores. The figures below come from one run of `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit ec4a402, on an 8-core machine held to two cores by taskset. A `make constraints` run of the mission pair was running on cores 2 to 7 at the same time. The item times are those that `make test` prints (`time:` lines), and the job counts are those of the characterisation summary. The run took 2257 s (37.6 minutes) and exited 0. `signoff run` gave SIGNOFF OPEN, open only on the other cells' liberty rows of signoff/pending.

## Measured

| Item | What it does | Time |
|---|---|---|
| .venv/done | virtual environment and pip installs, with an empty pip cache | 36 s |
| unit | pytest on two workers (pytest-xdist), 1257 passed and 6 expected failures, including the ngspice tests, the constraint sweep and the solver's fifteen-year runs | 267 s |
| sample | extract, stress step, shift and aged netlists of the default profile; then dfrtp_1 at tt_025C_1v80 beside ss_150C_1v60 fresh and aged on one index; then their three libraries, the tt one with the committed constraint tables | 1467 s |
| aged | the rest of the aged step and the shift tables of the calibration chain | 7 s |
| checks | the pending list, Id-Vg, the calibration chain rerun, the aged delta check (55 points against the libraries, 26 of them against reports/aged_deltas.csv), the constraint check at tt_025C_1v80 (15 off-grid points and 30 replayed entries, 15 bisections, 448 transients), and the table shape checks and characterisation summaries | 192 s |
| signoff | `signoff run signoff/ifaged.toml`: rebuilt 3 of 3, arcs 54 of 54 (the 9 constraint items of tt among them), faults 4 of 4 (280 s), liberty open on the other cells' rows, verdict SIGNOFF OPEN | 288 s |
| whole run | .ci/run from start to end | 2257 s |

Each delay job ran as three parts (CLK to Q, RESET_B to Q, pin capacitances). Core-seconds are summed over the parts. A job's wall time runs from its first part's start to its last part's end.

| Job and round | Deck loads | Transients | Time points | Cache hits | Core-seconds | Wall seconds |
|---|---|---|---|---|---|---|
| dfrtp_1 at tt_025C_1v80 | 3 | 1050 | 1,622,678 | 0 | 406 | 408 |
| dfrtp_1 at ss_150C_1v60, round 1 | 3 | 1643 | 2,722,924 | 0 | 624 | 501 |
| dfrtp_1 at ss_150C_1v60__auto15y, round 1 | 3 | 1496 | 2,588,449 | 0 | 674 | 449 |
| ss_150C_1v60, round 2 (histories of both jobs) | 0 | 0 | 0 | 6 | 5 | 2 |
| ss_150C_1v60__auto15y, round 2 | 1 | 122 | 81,262 | 6 | 26 | 24 |
| ss_150C_1v60, round 3 (5 middles split) | 2 | 684 | 517,112 | 6 | 145 | 73 |
| ss_150C_1v60__auto15y, round 3 | 2 | 675 | 516,922 | 6 | 153 | 80 |
| ss_150C_1v60, round 4 (1 middle split) | 1 | 460 | 345,885 | 6 | 107 | 103 |
| ss_150C_1v60__auto15y, round 4 | 1 | 461 | 344,335 | 6 | 103 | 102 |
| ss_150C_1v60, round 5 (2 middles split) | 1 | 1170 | 719,295 | 6 | 197 | 194 |
| ss_150C_1v60__auto15y, round 5 | 1 | 1153 | 711,831 | 6 | 216 | 215 |

The transient counts equal those of the run of 5814c1c. The core-seconds run from 1% lower to 12% higher, with the constraint build running on the other cores.

## Constraints

The constraint tables are not characterised in CI. The tt tables alone took 17,899 transients and 5,898 core-seconds in the `make constraints` run whose record constraints/ holds (reports/constraints.md of ec4a402), about 49 minutes of two cores. The fresh job of the mission pair took 61,603 transients and 11,964 core-seconds in its first round. CI writes the committed tables into the tt library and rechecks them. The check took about 100 s of the checks item against the run of 5814c1c, and its 448 transients were all run, as a clean clone has no cache. signoff's arcs check simulated the nine constraint items of tt within the signoff item.

## What changed since the run of 5814c1c

| Change | Effect in this run |
|---|---|
| constraint check at tt_025C_1v80 in `make checks` | checks 192 s against 90 s |
| constraint groups in the tt library | arcs 54 items against 45; signoff 288 s against 334 s, within the spread of the faults item (280 s against 322 s) |
| unit tests of the constraint search, check, flow, report and sweep | unit 267 s against 237 s |

The run of 037228f took 3976 s and was past the budget. The repairs that brought CI under it are described in the run of 5814c1c: chgtol 1e-14 for the pair, cache keys without paths, delta reference points run apart, and job parts.

## Threshold shift

The stress step ran each cell in one transient: 12 combinations of dfrtp_1, 6 of dlxtp_1 and 2 of inv_1. The fifteen-year solve of their 11 classes, all at once and every cycle explicit, took 284,904 steps in 10,958 phases and 43.2 s in this run. The target is under one minute.

## Step rule

The largest transient step is the smaller of the input and output slews (reports/step_study.md, run of d42d3be), where halving it moves no delay or transition at tt by more than 0.5%. The mission pair runs at reltol 1e-4, trtol 0.15 and chgtol 1e-14: of the candidate settings at which halving the step, reltol divided by ten and doubled set-up steps each move the direct delta at the slowest grid corner of each arc by less than a tenth of its bound, the one whose runs take the fewest time points (same report). A corner alone keeps reltol 1e-3, trtol 0.15 and chgtol 1e-16.

## Projection for the six cells at the three corners

At the rates of the run of 5814c1c, the mission pair of one cell costs about 2,100 core-seconds and a tt job about 400. The six cells' delay and slew tables at the three corners therefore need about 4 core-hours before any constraint, and the constraints of dfrtp_1 took about 5 core-hours at tt and in the first round of the fresh mission job alone. The full set is built by `make library` only (not built yet), and the CI sample holds dfrtp_1 alone. About 7 minutes of the 45 remain for what the sample still has to gain.
