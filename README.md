# If-Aged

If-Aged produces timing views of sky130_fd_sc_hd cells for automotive sign-off, fresh and aged by a mission profile. Cells are characterised with ngspice (libngspice through the package's own ctypes binding) on the netlists that Magic extracts from the kit's layouts, and the Liberty it writes is judged by `signoff`.

## Commands

| Command | Does |
|---|---|
| `make models` | sets up a virtual environment in `.venv`, extracts the cells, characterises them and writes the default library `build/lib/ifaged_hd__tt_025C_1v80.lib` |
| `make test` | runs the unit tests, builds the CI sample, runs the project's own checks and then `signoff run signoff/ifaged.toml` |

`.ci/run` installs what it needs, checks the tools below and calls `make test`. `JOBS` sets the number of worker processes (default: the number of cores).

| Other target | Does |
|---|---|
| `make lib/ifaged_hd__tt_025C_1v80.lib` | refreshes the committed sample from the built library (signoff's rebuilt check compares the two) |
| `make reports/corners.md` | rewrites the report of the kit's shipped corners |
| `make reports/step_study.md` | reruns the convergence study of the transient step rule on the sample cell |
| `make clean` | removes build/, the cache with it |

## Tools

| Tool | Used for |
|---|---|
| `signoff` | extraction of the cell netlists (`signoff extract`) and the sign-off of every library (`signoff run`) |
| libngspice (ngspice 45 shared library) | every transient of the characteriser |
| yosys, sta (OpenSTA) | read the Liberty inside `signoff run` |
| magic | the extraction inside `signoff extract` |
| sky130A in `$PDK_ROOT` | device models, layouts, Liberty headers and index values |

Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failing item on signoff/pending, and no release is cut while that list holds a row.

## Flow

| Step | Reads | Writes | Code |
|---|---|---|---|
| extract | kit layouts | build/extracted/CELL.spice | `signoff extract` |
| netlists | extracted netlists | build/netlists/CORNER/CELL.sp | `ifaged netlists` |
| characterise | netlists, kit header and index values | build/tables/CORNER/CELL.json | `ifaged characterise` |
| write | tables, cells/*.toml | build/lib/LIBRARY.lib | `ifaged write` |
| check | tables, signoff/pending | build/reports/characterisation.md, a non-zero exit on a miss | `ifaged.verify` |
| sign off | signoff/ifaged.toml | build/signoff/ifaged/report.json | `signoff run` |

A fresh netlist is the extracted netlist unchanged. The shift, stress and age steps of an aged corner are not built yet (see signoff/pending).

## Characterisation

One job is one cell at one corner. It runs in its own worker process and run folder (build/runs/CORNER/CELL), loads its deck once with num_threads=1 and alters sources and loads between points. The deck template is ifaged/spice/decks/cell.sp, and it serves the delay and slew runs and the capacitance runs alike, because both are made in the one session of the job. The device models are the corner's files of libs.tech/combined and the .spiceinit settings are those of signoff's decks.

| Item | Method |
|---|---|
| input edge | the library's driver waveform, a straight ramp whose 20% to 80% time is the index slew |
| delay | input 50% to output 50% |
| transition | output 20% to 80%, divided by slew_derate_from_library |
| time step | at most the smaller of the input slew and the measured output slew divided by STEP_DIVISOR (now 1), the coarsest divisor at which halving the step moves no delay or transition by more than 0.5% (reports/step_study.md); a run that breaks this is repeated with the finer step |
| side state | every side state that gives the edge; each entry takes the greatest delay and the greatest transition |
| state set-up | the stored state is set by clear, preset or a clock edge with fast edges (20 ps ramps) at least 0.6 ns apart. The output must be within 2% of the supply before the measured edge, and the set-up steps are doubled, at most four times, until it is |
| grid | index values from the kit's table of the same cell and corner (no table value is read). A run at the middle of every grid cell is compared with the bilinear value. Where it misses by more than 4% or 1.6 ps, the axis whose edge middle also misses is split, at most 4 rounds and 14 points an axis |
| capacitance | charge into the pin over the swing for a ramp at the middle index slew, in every side state in which the stored state holds; the greatest is written. Each toggle has a window of its full ramp plus 0.6 ns, and a pin current above 1% of its peak at the window's end refuses the run |

A job that cannot finish stops the flow with a non-zero exit and a message naming the cell: a missing kit Liberty file, an unknown cell, a garbled cell description, a failed ngspice run, an output that does not settle within the retry count, a state that is not set up within its doublings, a pin current that does not settle within the capacitance window or a grid that does not converge within its rounds.

## Liberty limits

| Pin | Attribute | Value |
|---|---|---|
| input | max_transition | the smallest last index_1 point of the arcs related to the pin |
| output | max_transition | the least of default_max_transition and every input max_transition of the library |
| output | max_capacitance | the load at which the worst transition of the output, over every arc, sense and input slew, reaches its max_transition; the last load point where it never does |

Within these limits no table of a cell, or of a cell it drives, is read beyond its last point.

The cache in build/cache holds the vectors that ngspice produced, keyed by the SHA-256 of the deck, of every file it includes (followed through nested includes), the .spiceinit, the ngspice version and the alter and tran commands of the run. Every measurement and check runs again on a hit, so a change to the thresholds or to the measuring code reaches the Liberty without `make clean`. A job's runs reach the cache only when the whole job has succeeded, so a failed run leaves nothing there and is never given a default value.

Each job prints its progress on stderr: corner, cell, arc, the points done of those planned so far and the transients run, every tenth point and at the end of each refinement round.

## Own checks

`make test` runs these after the sample is built and before `signoff run`. Each fails with a non-zero exit. A unit test that needs sta, yosys, magic, libngspice or signoff fails naming the tool when it is missing; none is skipped.

| Check | Fails when |
|---|---|
| `ifaged.verify.pending` | a row of signoff/pending would waive an accuracy gate (signoff arcs, reference or rebuilt) or has no reason of three words |
| `ifaged.verify.tables` | a delay or transition does not grow with load, or a transition is not positive |
| `ifaged.verify.summary` | a job result lacks its counts or refinement record; otherwise it writes build/reports/characterisation.md |

reports/ci_time.md records each item of a CI run on two cores and projects the cost of the six cells at the three corners.

## Corners

corners.toml holds the library corners. Operating conditions and voltage_map are written from the corner row, and the header and index values come from the kit file it names. reports/corners.md lists the corners the kit ships.

| Library | Process | V | C | Age | Kit header |
|---|---|---|---|---|---|
| ifaged_hd__tt_025C_1v80 | tt | 1.80 | 25 | fresh | tt_025C_1v80 |
| ifaged_hd__ss_150C_1v60 | ss | 1.60 | 150 | fresh | ss_100C_1v60 |
| ifaged_hd__ss_150C_1v60__auto15y | ss | 1.60 | 150 | automotive_15y | ss_100C_1v60 |

## Repository

| Path | Contents |
|---|---|
| ifaged/ | the Python package (spice, char, liberty, verify) |
| ifaged/spice/decks/ | SPICE deck template and .spiceinit |
| cells/ | cell descriptions (pins, ff or latch group, functions, arcs, pg_pin groups) |
| corners.toml | library corners |
| signoff/ | ifaged.toml and pending |
| lib/ | committed Liberty samples, each naming the command that made it |
| reports/ | short reports, each naming its run |
| doc/ | design_review.rst |
| tests/ | unit tests, tests/cases (own inputs), tests/faults (planted patches) |

## Python packages

numpy, scipy, liberty-parser and pytest from PyPI, each under its own name.
