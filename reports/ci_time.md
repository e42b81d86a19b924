# CI time

CI must end within 45 minutes on two cores, and the limit is 60. It does not meet either since the product history set of review M7: signoff/pending holds the row project:budget:ci_two_cores. The figures below come from one run of `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit e136b28, on an 8-core machine held to two cores by taskset. Other work ran on cores 2 to 7 during it (a cached rerun of the tt constraint search, a sample build and signoff run, a unit-test run). The item times are those that `make test` prints (`time:` lines), and the job counts are those of the characterisation summary. The run was stopped after 4199 s, during the faults item of `signoff run`. By then every item had passed, and the signoff items before faults had passed or stood open on the other cells' liberty rows (rebuilt 3 of 3, reference 1 of 1, logic 3 of 3, arcs 54 of 54).

A second run on the same tree (06c08b0, tree equal to e136b28), held to cores 0 and 1 with nothing else on the machine for its first 30 minutes and a CI run of 48d01a7 on cores 2 to 7 after them, exited 0 after 4571 s: environment 52 s, unit 636 s, sample 2888 s, aged 11 s, checks 498 s, signoff 485 s (faults 4 of 4 in 466 s), SIGNOFF OPEN on the other cells' liberty rows only. The run of 48d01a7 on six cores (JOBS=6) exited 0 after 2545 s.

## Measured

| Item | What it does | Time |
|---|---|---|
| .venv/done | virtual environment and pip installs, with an empty pip cache | 55 s |
| unit | pytest on two workers (pytest-xdist), 1385 passed and 7 expected failures, including the ngspice tests, the constraint sweep, the review's history rows, the short committed pulses and the solver's fifteen-year runs | 632 s |
| sample | extract, stress step, shift and aged netlists of the default profile; then dfrtp_1 at tt_025C_1v80 beside ss_150C_1v60 fresh and aged on one index; then their three libraries, the tt one with the committed constraint tables | 2952 s |
| aged | the rest of the aged step and the shift tables of the calibration chain | 12 s |
| checks | the pending list, Id-Vg, the calibration chain rerun, the aged delta check (55 points against the libraries, 26 of them against reports/aged_deltas.csv, 403 fresh and 402 aged transients), the constraint check at tt_025C_1v80 (15 off-grid points and 48 replayed entries), and the table shape checks and characterisation summaries | 548 s |
| signoff | `signoff run signoff/ifaged.toml`, stopped in its faults item | not measured |

Each delay job ran as three parts (CLK to Q, RESET_B to Q, pin capacitances). Core-seconds are summed over the parts. A job's wall time runs from its first part's start to its last part's end.

| Job and round | Deck loads | Transients | Time points | Cache hits | Core-seconds | Wall seconds |
|---|---|---|---|---|---|---|
| dfrtp_1 at tt_025C_1v80 | 3 | 1632 | 2,318,154 | 0 | 1003 | 1064 |
| dfrtp_1 at ss_150C_1v60, round 1 | 3 | 2230 | 3,574,694 | 0 | 1315 | 1164 |
| dfrtp_1 at ss_150C_1v60__auto15y, round 1 | 3 | 2080 | 3,443,873 | 0 | 1313 | 793 |
| ss_150C_1v60, round 2 (histories of both jobs) | 0 | 0 | 0 | 6 | 6 | 3 |
| ss_150C_1v60__auto15y, round 2 | 1 | 122 | 81,262 | 6 | 45 | 41 |
| ss_150C_1v60, round 3 (5 middles split) | 2 | 1093 | 762,798 | 6 | 376 | 255 |
| ss_150C_1v60__auto15y, round 3 | 2 | 1078 | 759,459 | 6 | 394 | 268 |
| ss_150C_1v60, round 4 (1 middle split) | 1 | 460 | 345,885 | 6 | 168 | 164 |
| ss_150C_1v60__auto15y, round 4 | 1 | 461 | 344,335 | 6 | 179 | 179 |
| ss_150C_1v60, round 5 (2 middles split) | 1 | 1170 | 719,295 | 6 | 373 | 377 |
| ss_150C_1v60__auto15y, round 5 | 1 | 1153 | 711,831 | 6 | 401 | 407 |

## What changed since the run of ec4a402

| Change | Effect in this run |
|---|---|
| the product history set (review M7): ten histories of Q low, every one at every entry of the CLK to Q rise tables, as their spread passes 0.1 ps | transients of the tt job 1632 against 1050, of the first mission round 2230 and 2080 against 1643 and 1496, of the third 1093 and 1078 against 684 and 675; sample 2952 s against 1467 s |
| unit tests of the repairs (the short committed pulses and the history rows on ngspice, the write's tolerances in subprocesses), and the tests that run every history | unit 632 s against 267 s |
| every entry of a pulse-width line replayed, ten histories in the constraint check's kept searches, every history in the delta check | checks 548 s against 192 s |

A first try at pruning the delay histories (26c0563), keeping at each arc the fewest histories that give the greatest delay and transition within 0.1 ps at the four corners and the centre of its index, cut the tt job to 726 transients and the first fresh mission round to 1308, and moved no tt entry by more than 1.15 ps (rise_transition). It stopped the mission pair after four rounds, because RESET_B to Q then needed 11 by 15 points with a middle past the delta bound. It was reverted, and the pruning stays with issue 26.

## Constraints

The constraint tables are not characterised in CI. The tt tables on the product history set took 50,634 transients, 21,450 core-seconds and 5,940 s on six workers in the `make constraints` run whose record constraints/ holds (reports/constraints.md of 140916c), about three hours of two cores; the tables of the first history set had taken 17,899 transients and 5,898 core-seconds. CI writes the committed tables into the tt library and rechecks them.

## Threshold shift

The stress step ran each cell in one transient: 12 combinations of dfrtp_1, 6 of dlxtp_1 and 2 of inv_1. The fifteen-year solve of their 11 classes, all at once and every cycle explicit, took 284,904 steps in 10,958 phases and 71.8 s in this run, with other work on the machine, against 43.2 s in the run of ec4a402. The target is under one minute.

## Step rule

The largest transient step is the smaller of the input and output slews (reports/step_study.md, run of d42d3be), where halving it moves no delay or transition at tt by more than 0.5%. The mission pair runs at reltol 1e-4, trtol 0.15 and chgtol 1e-14: of the candidate settings at which halving the step, reltol divided by ten and doubled set-up steps each move the direct delta at the slowest grid corner of each arc by less than a tenth of its bound, the one whose runs take the fewest time points (same report). A corner alone keeps reltol 1e-3, trtol 0.15 and chgtol 1e-16.

## Projection for the six cells at the three corners

At the rates of this run, the mission pair of one cell costs about 4,600 core-seconds and a tt job about 1,000, and the constraints of dfrtp_1 took about 6 core-hours at tt alone. The full set is built by `make library` only (not built yet), and the CI sample holds dfrtp_1 alone. Nothing of the 45 minutes remains for what the sample still has to gain until the histories are pruned (issue 26).
