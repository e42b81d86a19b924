# CI time

CI must end within 45 minutes on two cores. The figures below come from one run of `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit dee4e6f, on an 8-core machine held to two cores by taskset. The item times are those that `make test` prints (`time:` lines) and the job counts are those of the characterisation summary.

## Measured

| Item | What it does | Time |
|---|---|---|
| .venv/done | virtual environment and pip installs, empty pip cache | 32 s |
| unit | pytest, 441 passed and 5 expected failures, including the ngspice tests | 19 s |
| sample | extract, netlist, characterise and write dfrtp_1 at tt_025C_1v80 | 241 s |
| checks | pending list, table shape and characterisation summary | 1 s |
| signoff | `signoff run signoff/ifaged.toml` | 4 s |
| whole run | .ci/run from start to end | 297 s |

| Job | Sessions | Transients | Cache hits | Core-seconds |
|---|---|---|---|---|
| dfrtp_1 at tt_025C_1v80 | 1 | 575 | 0 | 239 |

The job runs 85 index points on each of its two arcs (the 7 by 7 kit grid and the 36 cell middles, no split needed). The CLK to Q arc takes two plans at each point (rise and fall), the RESET_B clear arc four (CLK and D in every state), and capacitance five transients, so 515 points were asked for. The other 60 transients are deterministic retries with a longer tail or a finer step. A transient costs 0.415 core-seconds on average at tt.

## Projection for the six cells at the three corners

The counts are those of the plan's budget. The cost of a transient is the 0.415 core-seconds measured above; the cost at ss_150C_1v60 has not been measured and is taken as equal.

| Item | Count | Core-minutes |
|---|---|---|
| delay and slew, one corner | 735 transients before refinement | 5 |
| delay and slew, one corner, at the rate of dfrtp_1 (5.9 transients a grid entry) | 4,310 transients | 30 |
| constraints on the kit grids, one corner | 411 bisections of about 8 runs | 23 |
| constraints refined to 8 ps, ss | 1,050 bisections of about 8 runs | 58 |
| constraints refined to 8 ps, tt | 700 bisections of about 8 runs | 39 |

At the measured rate the three corners need about 3 x 30 + 58 + 58 + 39 = 245 core-minutes of transients, or 123 minutes on two cores, so the full set cannot run in CI. The sample therefore holds dfrtp_1 at tt_025C_1v80 only, without constraints. The other cells and corners stand on signoff/pending and are to be built by `make library` (not built yet).
