# CI time

CI must end within 45 minutes on two cores, and the limit is 60. It now meets the limit but not the budget, and signoff/pending holds the row project:budget:ci_two_cores. The figures below come from two runs of `HOME=$(mktemp -d) taskset -c C bash .ci/run` on clean clones of commit 116c35d, one on cores 0 and 1 and one on cores 2 and 3 of an 8-core machine, started together. Cores 4 to 7 were idle apart from a few minutes of one-core probes during the unit items. The item times are those that `make test` prints (`time:` lines), and the job counts are those of the characterisation summary. `.ci/run` takes its workers from the cores it is given (`nproc`), two here.

## Measured on two cores

| Item | What it does | Cores 0 and 1 | Cores 2 and 3 |
|---|---|---|---|
| .venv/done | virtual environment and pip installs, with an empty pip cache | 52 s | 52 s |
| unit | the stress step and mission netlists of dfrtp_1, then pytest on two workers: 1565 passed and 9 expected failures | 791 s | 784 s |
| sample | dfrtp_1 at tt_025C_1v80 beside the mission pair of ss_150C_1v60 and ss_150C_1v60__auto15y as one job; then their three libraries, the tt one with the committed constraint tables | 1739 s | 1678 s |
| aged | the rest of the aged step and the shift tables of the calibration chain | 9 s | 10 s |
| checks | pending list, Id-Vg, calibration chain, delta check (64 of 64 library points and 54 of 54 reference points), constraint check (15 of 15 off-grid points, 49 of 49 replayed entries), table shapes and summaries | 309 s | 322 s |
| signoff | `signoff run signoff/ifaged.toml`: SIGNOFF OPEN on the other cells' liberty rows only; rebuilt 3 of 3, reference 1 of 1, logic 3 of 3, arcs 50 of 50, faults 4 of 4 (470 s in the first run) | 485 s | 459 s |
| total | `.ci/run` exit 0 | 3385 s | 3305 s |

Each delay job ran as three parts (CLK to Q, RESET_B to Q, pin capacitances), two at a time. In the mission pair each half counts the core-seconds of its own runs. A job's wall time runs from its first part's start to its last part's end. Counts are the same in both runs. Core-seconds and wall seconds are those of the first run, with the second in parentheses.

| Job | Deck loads | Transients | Time points | Core-seconds | Wall seconds |
|---|---|---|---|---|---|
| dfrtp_1 at tt_025C_1v80 | 3 | 560 | 1,064,677 | 395 (384) | 437 (426) |
| mission pair, fresh half (offsets at zero) | shared | 2872 | 4,068,667 | 1410 (1362) | 1733 (1673) |
| mission pair, aged half | 3 | 2863 | 4,039,798 | 1349 (1313) | 1733 (1673) |

CLK to Q of the pair converged at 8 by 9 points after two delta rounds. RESET_B to Q reached 12 by 14 points after two rounds and 23 middle splits, the load axis at its 14-point limit, with 23 middles still past the delta bound, so it is left out of the aged library. That arc's part runs on one core for most of the pair's wall time.

## What changed since the run of b4d3864

| Change | Effect |
|---|---|
| side states and histories pruned by the four corners and the centre of each delay table, the kept plans of each output edge within 0.1 ps of the slowest in delay and transition there | tt job 560 transients against 1632; mission pair 5735 against 10,416 (CLK to Q keeps 4 of 10 plans of the rise and 1 of 2 of the fall, RESET_B to Q 5 of 8). Sample item 1739 s against 3181 s |
| tests/test_idvg.py lost the run of the Id-Vg check on case shifts of the three cells, and tests/test_calibration.py the rerun of the calibration chain, as `make checks` runs ifaged.verify.idvg on the same three cells' aged netlists and ifaged.verify.chain on the chain tables of the flow | unit 791 s against 858 s, with the tests this change adds |
| the constraint check trials every search that the pruning dropped at each off-grid point | 634 trials in the check; the checks item took 309 s, against 438 s to the summary in the run of b4d3864, with the same 302 fresh and 301 aged transients of the delta check |
| `.ci/run` takes JOBS from `nproc` | two workers under `taskset -c 0,1`; every core on a wider machine |

The remaining 685 s over the budget is mostly the RESET_B to Q part of the pair (311 points of both ages on one core, for an arc that ends outside the aged library), the unit item and signoff's four faults. The plan's next step of the sample rule, mission corners with only the cells that the delta and path checks need, is already the state of the sample.

## Constraints

The constraint tables are not characterised in CI. The tt tables, rebuilt under the pruning and the line seeds, took 8,558 transients, 4,564 core-seconds and 1,281 s on six workers in the `make constraints` run of this change (reports/constraints.md of 8bd5789), against 50,634 transients and 21,450 core-seconds before. CI writes the committed tables into the tt library and rechecks them.

## Step rule

The largest transient step is the smaller of the input and output slews (reports/step_study.md, run of d42d3be), where halving it moves no delay or transition at tt by more than 0.5%. The mission pair runs at reltol 1e-4, trtol 0.15 and chgtol 1e-14. At these settings its zero-offset runs differ from the fresh netlist by up to 0.93 ps in delay and 5.59 ps in transition at the slowest grid corner (reports/zero_offset.md). reltol 1e-6 brings that under 0.1 ps at 4.4 times the time points, which is not spent.

## Projection

At the rates of these runs a mission pair of one cell costs about 2,700 core-seconds and a tt job about 400, once its arcs converge in fewer points than RESET_B to Q of dfrtp_1. The full set is built by `make library` only (not built yet).
