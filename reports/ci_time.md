# CI time

CI must end within 45 minutes on two cores, and the limit is 60. It meets neither: signoff/pending holds the row project:budget:ci_two_cores. The figures below come from one run of `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit b4d3864, on an 8-core machine held to two cores by taskset, with a unit-test run on cores 2 to 7 for its first 8 minutes and nothing else after. The item times are those that `make test` prints (`time:` lines), and the job counts are those of the characterisation summary.

That run stopped in the checks item after 4546 s: the summary check refused the fresh half of the mission pair, whose result named no loaded session because both halves ran on the session that the aged bench had loaded. 1f08157 counts the session in both halves (tests/test_pair.py). Every earlier item and every check before the summary had passed: 1515 unit tests and 9 expected failures, the pending list, Id-Vg, the calibration chain, the delta check (64 of 64 library points and 54 of 54 reference points, 302 fresh and 301 aged transients) and the constraint check (15 of 15 off-grid points, 48 of 48 replayed entries). The three libraries it built equal those of lib/ byte for byte. The signoff item did not run. The tree of 1f08157 then ran `JOBS=6 bash .ci/run` on all eight cores (figures at the end).

## Measured on two cores

| Item | What it does | Time |
|---|---|---|
| .venv/done | virtual environment and pip installs, with an empty pip cache | 59 s |
| unit | the stress step and mission netlists of dfrtp_1, then pytest on two workers: 1515 passed and 9 expected failures | 858 s |
| sample | dfrtp_1 at tt_025C_1v80 beside the mission pair of ss_150C_1v60 and ss_150C_1v60__auto15y as one job; then their three libraries, the tt one with the committed constraint tables | 3181 s |
| aged | the rest of the aged step and the shift tables of the calibration chain | 9 s |
| checks | as above, to the summary check | 438 s |
| signoff | not run | |

Each delay job ran as three parts (CLK to Q, RESET_B to Q, pin capacitances), two at a time. Core-seconds are summed over the parts, and in the mission pair each half counts the core-seconds of its own runs. A job's wall time runs from its first part's start to its last part's end.

| Job | Deck loads | Transients | Time points | Core-seconds | Wall seconds |
|---|---|---|---|---|---|
| dfrtp_1 at tt_025C_1v80 | 3 | 1632 | 2,318,154 | 985 | 1217 |
| mission pair, fresh half (offsets at zero) | shared | 5236 | 5,574,922 | 2303 | 3174 |
| mission pair, aged half | 3 | 5180 | 5,518,113 | 2218 | 3175 |

The pair took three delta rounds and 39 middle splits. CLK to Q converged at 8 by 9 points after two rounds. RESET_B to Q reached 12 by 14 points, the load axis at its 14-point limit, with 18 middles still past the delta bound (15 of them fall_transition), so it is left out of the aged library.

## What changed since the run of 06c08b0

| Change | Effect in this run |
|---|---|
| the mission pair as one job on the aged netlist (review Q3), in place of two jobs that agreed their indices and histories over five rounds | 10,416 transients and 4521 core-seconds for the pair, against 9,847 and 4570 over the five rounds of 06c08b0 |
| the delta split on rise_transition and fall_transition as well as the delays | RESET_B to Q grows to 12 by 14 points from 8 by 8, three rounds; most of the pair's points are RESET_B to Q |
| the mission netlists built before the unit tests, the worker, cache, pair, zero-offset and transition-delta tests | unit 858 s against 636 s |
| the transition tables in the delta check | checks item to the summary 438 s, against 498 s for the whole item before |

## Constraints

The constraint tables are not characterised in CI. The tt tables on the product history set took 50,634 transients, 21,450 core-seconds and 5,940 s on six workers in the `make constraints` run whose record constraints/ holds (reports/constraints.md of 140916c), about three hours of two cores. CI writes the committed tables into the tt library and rechecks them.

## Step rule

The largest transient step is the smaller of the input and output slews (reports/step_study.md, run of d42d3be), where halving it moves no delay or transition at tt by more than 0.5%. The mission pair runs at reltol 1e-4, trtol 0.15 and chgtol 1e-14. At these settings its zero-offset runs differ from the fresh netlist by up to 0.93 ps in delay and 5.59 ps in transition at the slowest grid corner (reports/zero_offset.md). reltol 1e-6 brings that under 0.1 ps at 4.4 times the time points, which is not spent.

## Projection

At the rates of this run a mission pair of one cell costs about 4,500 core-seconds and a tt job about 1,000, before pruning. The full set is built by `make library` only (not built yet). Pruning the histories and side states by the corners of each table, extrapolated seeds and every core in CI are issue 26's.

## The run of 1f08157 on eight cores

`JOBS=6 bash .ci/run` on a clean clone of 1f08157 with an empty HOME, on all eight cores, exited 0 after 3539 s: environment 52 s, unit 467 s, sample 2549 s (the tt job 643 s, the mission pair 2545 s, its RESET_B to Q part the longest), aged 11 s, checks 240 s, signoff 220 s (SIGNOFF OPEN on the other cells' liberty rows only; rebuilt 3 of 3, reference 1 of 1, logic 3 of 3, arcs 50 of 50, faults 4 of 4 in 208 s). On more cores the pair is held by its RESET_B to Q part, which runs its rounds on one core.
