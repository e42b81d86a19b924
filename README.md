# If-Aged

If-Aged produces timing views of sky130_fd_sc_hd cells for automotive sign-off, fresh and aged by a mission profile. Cells are characterised with ngspice (libngspice through the package's own ctypes binding) on the netlists that Magic extracts from the kit's layouts, and the Liberty it writes is judged by `signoff`.

## Commands

| Command | Does |
|---|---|
| `make models` | sets up a virtual environment in `.venv`, extracts the cells, gives every PMOS of dfrtp_1, dlxtp_1 and inv_1 its threshold shift under the embedded default profile (profiles/automotive_15y.toml) in build/shift/automotive_15y/ and writes their aged netlists of ss_150C_1v60__auto15y, then characterises dfrtp_1 and writes its three libraries: `build/lib/ifaged_hd__tt_025C_1v80.lib`, `ifaged_hd__ss_150C_1v60.lib` (the mission corner, fresh) and `ifaged_hd__ss_150C_1v60__auto15y.lib` (aged) |
| `make test` | runs the unit tests, builds the CI sample, runs the project's own checks and then `signoff run signoff/ifaged.toml` |

`.ci/run` installs what it needs, checks the tools below and calls `make test`. `JOBS` sets the number of worker processes (default: the number of cores).

| Other target | Does |
|---|---|
| `make lib/LIBRARY.lib` | refreshes a committed sample from the built library (signoff's rebuilt check compares the two) |
| `make reports/corners.md` | rewrites the report of the kit's shipped corners |
| `make reports/step_study.md` | reruns the convergence study of the transient step rule on the sample cell, and the study of the direct aged-minus-fresh delay that sets the tolerance of the mission pair |
| `make reports/solver.md` | reruns the checks of the threshold shift solver and times the default profile |
| `make reports/stress.md` | rewrites the stress table (SP, kind and dVth of every PMOS) of the default profile |
| `make calibrate` | bisects the calibration chain, writes reports/calibration.md and the prefactor A of coefficients/nbti.toml |
| `make reports/paper.md` | recomputes the efficacy paper's figures on the calibration chain |
| `make reports/aged_deltas.csv` | checks the mission libraries' aged-minus-fresh delay against direct runs and writes the direct deltas of the reference points as the reference of the planted faults |
| `make reports/aged_deltas.md` | the same check against the committed reference, with every point and the cost of the jobs behind the libraries |
| `make constraints` | characterises the constraint tables of the sample cell at the three corners (core-hours, not in CI) and copies them to constraints/CORNER/CELL.json, which is committed |
| `make reports/constraints.md` | the cost of every constraint table, the comparison with the kit's tables at tt, the rows of the last constraint check and a sweep of one bisected setup; with BEFORE=DIR and BEFORE_RUN=TEXT, the cost of an earlier build beside it and every table against it at the kit's grid points (within 1 ps) |
| `make reports/faults.md` | applies each planted fault of signoff/ifaged.toml to a copy of the work tree and reports its move on the named arc |
| `make deltas-reference` | direct deltas of dfrtp_1 against reports/aged_deltas.csv, the command of the [[fault]] entries |
| `make clean` | removes build/, the cache with it |

## Tools

| Tool | Used for |
|---|---|
| `signoff` | extraction of the cell netlists (`signoff extract`) and the sign-off of every library (`signoff run`) |
| libngspice (ngspice 45 shared library) | every transient of the characteriser, the operating points of the stress step, the threshold extraction and the Id-Vg check |
| patch | applies the planted faults of tests/faults to a copy of the package |
| yosys, sta (OpenSTA) | read the Liberty inside `signoff run` |
| magic | the extraction inside `signoff extract` |
| sky130A in `$PDK_ROOT` | device models, layouts, Liberty headers and index values |

Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failing item on signoff/pending, and no release is cut while that list holds a row.

## Flow

| Step | Reads | Writes | Code |
|---|---|---|---|
| extract | kit layouts | build/extracted/CELL.spice | `signoff extract` |
| shift | mission profile, coefficients/nbti.toml, extracted netlists | build/shift/PROFILE/CELL.csv (one row per PMOS) | `ifaged shift` (ifaged/stress, ifaged/nbti) |
| netlists | extracted netlists, shifts of an aged corner | build/netlists/CORNER/CELL.sp | `ifaged netlists` (ifaged/netlist.py) |
| characterise | netlists, kit header and index values | build/tables/CORNER/CELL.json | `ifaged characterise` |
| write | tables, cells/*.toml | build/lib/LIBRARY.lib | `ifaged write` |
| check | tables, signoff/pending | build/reports/characterisation.CORNER.md, a non-zero exit on a miss | `ifaged.verify` |
| sign off | signoff/ifaged.toml | build/signoff/ifaged/report.json | `signoff run` |

A fresh netlist is the extracted netlist unchanged, byte for byte. The aged netlist moves the gate of every PMOS to a new net behind a DC source of its shift, and leaves the device line otherwise as it was:

    X6 Q a_1283_21__x6 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.3012 ps=2.66 w=1 l=0.15
    V_X6_dvth a_1283_21__x6 a_1283_21 3.06948e-05

The gate then sits dVth above its driver, which raises |Vth| by exactly dVth. A device line continued on '+' lines keeps them, as the source is placed after the device's last physical line (blank and comment lines between continuations are read as ngspice reads them). The aged corner names its profile in corners.toml (age), and the age step reads that profile's table. A table row that names no PMOS, a PMOS without a row, or a gate net that differs from the netlist's stops the step, naming the file and the instance.

## Stress of each device

The stress step runs one ngspice session a cell, at tt, the profile's supply and its hottest bin. One transient walks through every combination of input pins and stored state: the state is written (clock edge or open latch with clear and preset off), the combination's clock or enable level is applied and then its other pins, and the combination is held for 1 ms so that nets driven only by leakage reach their DC level. Where a net still moves at the end, the whole transient is run again with a hold of 10 ms and then 100 ms (at 25 C the 1 ms hold is too short). Every net is read at the end of the hold.

| Item | Rule |
|---|---|
| stressed | the source-gate voltage, from the higher of the two diffusions, is at least half the supply |
| PMOS gate net | a level between 0.3 and 0.7 of the supply stops the step, naming the net and the combination; other nets may sit anywhere |
| combination | every assignment of the input pins; inputs that force the state (clear, preset, an open latch) hold that state only, the others hold either state |
| combination weight | the product of the profile's pin probabilities and of the state's probability. A forced state has probability 1, and a free state is 1 with the probability that keeps the profile's stationary P(state = 1) as the marginal (for dfrtp_1 with RESET_B high, P(D = 1)) |
| SP | the sum of the weights of the combinations in which the device is stressed |
| stored state rate | the lesser of half the clock (or enable) toggles and the toggles of the pins that decide the next state |
| fast | some pin or stored state with at least 100 toggles a profile cycle changes the device's stress alone; otherwise static. A pin that moves the inputs into a forcing assignment reaches the forced state, so D of an open latch changes the devices on Q |
| settling | a net that moves by more than 0.1% of the supply over the last 10% of its hold, or an output more than 10% of the supply from the level its function gives, stops the step |

Every distinct class (SP to nine digits, kind) of a run is solved at once, and each cell's table holds instance, gate net, SP, class, kind, N_it (1/cm2) and dVth (mV). NMOS devices get no row. reports/stress.md lists the tables of the default profile and compares the SP of dfrtp_1's X6 (P(D = 1) x P(RESET_B = 1)) and of inv_1's X1 (P(A = 0)) in them with hand counts from the profile. A difference over 1 ppm of the hand value fails the report, naming the figure.

## Threshold shift

The shift of a PMOS comes from the reduced reaction-diffusion system of On the Efficacy of NBTI Mitigation Techniques (Section III-A), with the interface condition C(0) N_it = (kf / kr) N0 under stress (species S = 1) and a sink under recovery. It is solved on 200 geometric finite volumes (first cell 1e-3 nm, last face 20 diffusion lengths out) by backward Euler in diffusion time, tau = integral of D(T) dt, so a temperature bin only changes how fast tau runs. Every device class is a column of one tridiagonal solve. The stress boundary m (K / N_it)^S is solved at each step by Newton's method on N_it, and a class at m = 0 only recovers.

| Item | Rule |
|---|---|
| time steps | a single phase starts at 1e-6 of its length; each part of a profile cycle starts at 1e-2 of that part of one cycle; steps grow by 1.1 |
| cycle | every bin's powered time, then every bin's gated time (recovery); as temperature only sets how fast tau runs, a cycle is a powered and a gated phase, and neighbouring phases of equal stress merge |
| partial cycle | the last cycle of a mission is cut in that order |
| fast class | boundary multiplier SP in powered time (the limit of a switched boundary) |
| static class | multiplier 1 in the powered time of its stressed cycles, else 0. At SP up to 0.5, cycle k is stressed when ceil((k+1) SP) > ceil(k SP), so cycle 0 is and any SP above 0 gives at least one; above 0.5, it is stressed when that rule does not hold for 1 - SP, so opposite levels of one pin are never stressed together |
| explicit cycles | every cycle up to 20,000 cycles; a longer mission keeps its first 20,000 and last 10 explicit, and averages each cycle between them over its phases by diffusion time, unless a static class changes level in it or next to it; at most 100,000 phases |
| temperature | D(T) = D_ref exp(-E_D / k (1/T - 1/T_ref)), T in kelvin |
| result | the greatest N_it of each class over the mission, which a static class reaches at the end of its last stressed cycle and a fast class at the end of its last powered time |
| shift | dVth = q N_it / Cox, Cox = epsrox eps0 / tox |

coefficients/nbti.toml holds every model coefficient with its unit and source, and no other file holds one. Vth0 is the constant-current threshold of pfet_01v8_hvt at tt and 105 C (100 nA x W/L at |Vds| = 0.05 V), from `python -m ifaged.nbti.threshold`. The prefactor A is calibrated (see Calibration below).

A mission profile (profiles/*.toml) gives years, supply, cycle_hours, the gated share, temperature bins with shares of powered time, and the probability and toggle rate of the pins: listed per cell, else the clock setting for clock pins, else default_pin. A pin is fast at 100 toggles per cycle or more. The reader rejects, naming the file and key, a missing or unknown key, shares that do not sum to 1 within 1e-9, a probability outside 0 to 1, a negative rate, a temperature at or below -273.15 C, an unknown cell or pin, and an enable or latch gate whose probability leaves the stored state undetermined.

`ifaged shift --profile FILE CELL...` runs the stress step of each cell in its own worker process and writes build/shift/PROFILE/CELL.csv. `ifaged shift --profile FILE --classes FILE --out FILE` solves device classes given by hand (name, SP, fast or static) into one CSV of class, SP, kind, N_it and dVth, for the solver's own report. Both print progress on stderr. A profile that the model cannot solve (a supply under the threshold, for example) stops the command with a message naming the profile. reports/solver.md gives the solver's checks and the time of the fifteen-year default solve.

## Calibration

The internal-node-control slides (Background, Analytical Models) assume a 10% delay rise after ten years of static stress, and the prefactor A is calibrated to that assumption. `make calibrate` (`ifaged calibrate --write`) builds an eleven-stage chain of extracted inv_1 cells, each loaded by the next and the last by one more inv_1, at tt, 105 C and 1.8 V, and holds its input low for ten years with no gating (profiles/chain_input_low.toml and chain_input_high.toml). The stress step gives the odd stages' PMOS SP = 1 and the even stages' SP = 0, both static. In one loaded session the chain's gate-offset sources are altered and bisected (at most 40 runs, to 1e-5 of the rise) until the falling input edge, which passes every stressed PMOS, is 10.0% slower than fresh. N_it scales as A^(S/(S+1)), so the solver's shift at the previous A gives the new A in one step. The command writes reports/calibration.md and the prefactor entry of coefficients/nbti.toml, whose source names the run.

| Check | Fails when |
|---|---|
| `ifaged.verify.chain` (in `make checks`) | the chain rerun through the whole flow (stress step, solver with the file's A, the aged inv_1 written by the age step with the tables' shifts, chain deck) misses a 10.0% falling-edge rise by more than 0.2% of it, the same shift given through the model's delvto moves that delay by more than 0.5%, or A is not calibrated |

reports/paper.md (`make reports/paper.md`) recomputes the efficacy paper's averaging-error study, its activity-factor and power-gating figures and its Table I on this chain and solver. Its figures are compared with the paper's in shape and are not gated.

## Characterisation

One job is one cell at one corner, or the fresh and aged corners of the mission pair together. It runs as parts, one for each timing arc and one for the pin capacitances. Each part runs in a worker process of its own (ifaged/workers.py), at most one a core, with its own run folder (build/runs/CORNER/CELL/PART). The parent waits on the processes and reads each exit code, so a part whose worker raises, or dies inside libngspice without a result, fails at once on stderr by cell, corner and part, while the other parts go on and keep their results. The job then fails by name. A part loads its deck once with num_threads=1 and alters sources, loads and gate offsets between points; the hints it carries from point to point (expected transition, tail and set-up time) never leave an arc. When every part has succeeded, their results are merged into build/tables/CORNER/CELL.json: the arcs in the description's order, the pins, the measured points and the summed counts. Parts that disagree in cell, corner, tolerances or netlist, or that miss or repeat an arc or a pin, fail the job. The deck template is ifaged/spice/decks/cell.sp, and it serves the delay and slew runs and the capacitance runs alike. The device models are the corner's files of libs.tech/combined and the .spiceinit settings are those of signoff's decks.

Every transient enters the cache (build/cache) as it ends, so a stopped command or a failed search resumes from its last run. The key is the SHA-256 of the deck text, every file it includes, .spiceinit, the ngspice version and the alter commands of the run. Because a hit sends nothing to ngspice, every run sends the absolute value of every input waveform, every output load and every gate offset of the netlist, and a run that leaves one out is refused (ifaged/char/bench.py). A failed run is never cached.

| Item | Method |
|---|---|
| input edge | the library's driver waveform, a straight ramp whose 20% to 80% time is the index slew |
| delay | input 50% to output 50% |
| transition | output 20% to 80%, divided by slew_derate_from_library |
| time step | at most the smaller of the input slew and the measured output slew divided by STEP_DIVISOR (now 1), the coarsest divisor at which halving the step moves no delay or transition by more than 0.5% (reports/step_study.md); a run that breaks this is repeated with the finer step, and a run whose step collapses (ngspice's "timestep too small") runs again with half the largest step, at most twice |
| tolerance | reltol 1e-3, trtol 0.15 and chgtol 1e-16 for a corner alone. For the mission pair and the delta check's direct runs, reltol 1e-4, trtol 0.15 and chgtol 1e-14 (DELTA_RELTOL, DELTA_TRTOL, DELTA_CHGTOL): of the candidate settings at which halving the step, reltol divided by ten and doubled set-up steps each move the direct delta at the slowest grid corner of each arc by less than a tenth of its bound, the one whose runs take the fewest time points (reports/step_study.md) |
| side state | every side state that gives the edge; each entry takes the greatest delay and the greatest transition |
| history | how the stored state was written is a side state of its own. A history is one way of writing it, a clock edge that toggles it (edge), that edge and an extra clock pulse that holds it (hold), the clear or preset pulse from the other state (clear, preset) and the operating point with that pin asserted (dc), taken with each level of the other inputs while it is written: every data assignment that writes or keeps the state, and for clear, preset and dc every data assignment with the clock stopped or pulsing once during the assertion. The name carries the levels where there is a choice (clear_D1_pulsed: the clear with D held at 1 and one clock pulse inside it). The data keep their level after the write until the measured step sets the side state. dfrtp_1 has ten histories of Q low and two of Q high. Every history starts from an operating point that an asserted clear or preset fixes, where the flop has one. Every side state in every history runs at the five probe points of the arc's index, its four corners and its centre (the middle entry of each axis). Of each output edge, the least set of plans that holds, at every probe point, a delay and a transition within 0.1 ps of the slowest of all plans is kept, taken greedily (the plan that covers most of the points still open first, ties to the greater sum and then to the name), and only the kept plans run at the other entries. A side state whose every history is dropped runs at the probe points alone. The record (runs of each group, empty where it was dropped, and the spread of its histories at the probe points) is written to the job result, with the floating nets below |
| floating nets | a net whose level at the start of the measured step differs between the histories of a group by more than 2% of the supply at one probe point is held by charge alone, as every driven net settles to one level under the same inputs. The record lists each such net with its least and greatest level under each history over the corners (in dfrtp_1, the stack node a_805_47 of the master latch's clear feedback, from -0.14 V after a clear with D held at 1 to 0.98 V after a clear held from the operating point with one clock pulse) |
| state set-up | the stored state is set with fast edges (20 ps ramps). The step after the last change of the stored state and the step before the measured edge last the set-up time (0.6 ns at first); the others 0.6 ns, because an earlier change settles inside the later long steps and the operating point needs none. The output must be within 2% of the supply before the measured edge, and every net of the cell that is within 2% of a rail before the edge and that the edge swings by half the supply (the output among them) may have left to move at most 0.05 ps of delay at the output's own 20% to 80% rate. What is left is the lesser of the distance to the rail and the geometric extrapolation of the net's moves over the last half and quarter of the step before the edge. The set-up time doubles, at most four times for each rule, until both hold; it is kept per load for the next plan and slew |
| grid | index values from the kit's table of the same cell and corner (no table value is read). A run at the middle of every grid cell is compared with the bilinear value. Where it misses by more than 4% or 1.6 ps, the axis whose edge middle also misses is split, at most 4 rounds and 14 points an axis |
| capacitance | charge into the pin over the swing for a ramp at the middle index slew, in every side state in which the stored state holds; the greatest is written. Each toggle has a window of its full ramp plus 0.6 ns of settling. Where the pin current at the window's end is above 1% of its peak, the settling time doubles, at most three times, and then the run is refused (dfrtp_1 at ss and 150 C needed one doubling in the CI run of 781ce21) |
| mission pair | `ifaged characterise --corner ss_150C_1v60 --shared ss_150C_1v60__auto15y` runs one job on the aged netlist. Each PMOS shift sits in a DC source in series with its gate, and every point runs twice on one loaded session, with every such source altered to zero for the fresh table and to its shift for the aged one. Both ages run every plan at the probe points, and each group keeps the histories that either age keeps. Both tables are refined on one grid, an interval splitting where either misses. At each grid cell's middle the runs give the direct aged-minus-fresh delay and transition. Where the two tables' bilinear difference misses it by more than 0.8 of its bound (20% or 1 ps, the bound of the delta check), the grid is split at that middle and refined again. The split is made across the axes along which the slowest side state of the table changes between the corners of that grid cell, in either age, each of the two leading by more than 0.1 ps at one end, and across both where it changes along neither. Where it changes across one axis alone, that axis is split where the two leading side states cross in each age (the root of their linear difference between the cell's corners, roots within 5% of the interval merged), not at the middle: the slowest of several side states bends where another one takes over, and the fresh and aged tables bend at different loads. Points already run are not run again. Delay misses are split before transition misses, the worst first in each, and a miss whose split would pass 14 points an axis waits for a later round; at most six rounds. Where no split fits, the split stops. The arc's refinement record lists the middles still past 0.8 of the bound (within_bound) and those past the bound itself (past_bound), both gathered in shared_index of the job result. `ifaged write` leaves an aged arc with a middle past the bound out of the aged library, naming it and its first miss, and the arc stands on signoff/pending by name with its measured error; the fresh library keeps it. reports/zero_offset.md compares the zero-offset runs with runs of the fresh netlist at the slowest grid corner of each arc. At the pair's tolerances 16 of its 20 plans differ by more than the 0.1 ps asked (worst 0.93 ps in delay and 5.59 ps in transition, CLK to Q rise at 5 ns and 0.375 pF), and signoff/pending lists it |

A job that cannot finish stops the flow with a non-zero exit and a message naming the cell: a missing kit Liberty file, an unknown cell, a garbled cell description, a failed ngspice run, an output that does not settle within the retry count, a state that is not set up within its doublings, a pin current that does not settle within the capacitance window after its doublings, or a grid that does not converge within its rounds.

## Constraints

Setup and hold of D, recovery and removal of RESET_B and the minimum pulse widths of CLK (high and low) and RESET_B (low, with related_output_pin Q) are found by bisection on the time of the constrained edge against the related edge (ifaged/char/constraints.py). Each table entry takes the most demanding value over every side state and stored value that the flop's condition allows and over the set-up histories kept for it. The values are the least that pass, to the resolution below.

| Item | Rule |
|---|---|
| value | setup and recovery: related 50% minus constrained 50%; hold and removal: constrained 50% minus related 50%; pulse width: 50% to 50% of the pulse |
| edges | the library's driver ramp at the index transitions (index_1 related, index_2 constrained); a pulse has the related transition on both edges and is never shorter than its full ramp, so at slow slews the width is the ramp itself |
| load | the least load of the kit's index of the cell's first delay arc (0.0005 pF for dfrtp_1) |
| expected output | each trial names one: a full output edge to the stored value that the trial must give, at most 10% later than the undisturbed delay (the kit's violation_delay_degrade_pct of the cell) and ending within 10% of its rail; or no excursion of the output by more than 10% of the supply from the window's opening to 2 ns after the last input edge. Anything else fails |
| undisturbed delay | a far trial, with the constrained edge 1 ns and two full ramps away from the related one, once per search and related transition; it must pass, and it sets the set-up step by the settling rules of the delay tables (output within 2% of its rail, every swung net within 0.05 ps of delay) |
| side states | setup and hold: both stored values where the data pin decides the captured value; recovery and removal: data that would change the cleared state; clock pulses: both stored values with the data that changes them; clear pulse: both clock levels and both data levels |
| side states and histories | every search of a table (each side state, stored value and history) is bisected at the four corners of the kit's index and at its centre, and a pulse-width line at its two ends and its centre. A search covers a point where its value lies no more than 0.5 ps (the resolution) below the greatest value there. The kept set is taken greedily, the search that covers most of the points still open first, ties to the greater sum of its values and then to the greater label, and only kept searches run at the other entries. The record gives per group its kept histories (runs, which may be empty), every history's values at the five points (values_ps) and their spread. Recovery and removal assert the asynchronous pin before the constrained edge, so a dc history there holds it from the operating point to that edge rather than releasing it and asserting it again. The floating nets of each group are read from the far trials at the corners |
| bracket | the first point of a search takes the wide bracket (plus and minus half the two full ramps and 0.25 ns). A fresh search is seeded from the two nearest solved entries of the same search along its row (same index_1), or along its column where the row has fewer than two, extrapolated or interpolated linearly, and a pulse-width line from its own entries. Its half bracket is 1.5 times the miss of the last search seeded along the same line, at least 4 ps, and 16 ps before the line has a miss. Without such a line the search takes the bilinear value of a solved cell plus and minus 8 ps, else the nearest solved point plus and minus 16 ps. A second history at a point starts from the first one's value plus and minus 4 ps. A point already solved is not bisected again. The record counts runs and searches per table and per seed (line, cell, nearest, hint, seeded, wide) |
| aged search | the fresh value of the same search at the point plus the aged-minus-fresh change of the nearest point already solved, with a half bracket of the larger of 4 ps and half that change |
| widening | the failing end moves outward by a doubling step, at most 8 times; a bracket that never holds a pass and a fail is an error naming cell, arc, search and point |
| resolution | 0.5 ps |
| grid | the kit's index of the same cell and corner (ss_100C_1v60 for the mission corners); an interval is split where a bisection at its middle misses the interpolated value by more than 6 ps, at most 4 rounds and 14 points an axis for a table and 8 rounds for a pulse-width line, whose bend where the pulse's own ramp takes over moves into a half of its interval each round. A table past those limits is kept with converged false. The record gives the worst cell middle (worst_middle_ps) and the worst of every run off the final grid against the final table (worst_run_ps), edge middles that an earlier round ran for its split among them. `ifaged write` leaves out an arc whose worst run misses by more than the 8 ps bound, converged or not, naming it and its error, and writes one that stopped at its limits within the bound with a note |
| mission pair | one job on the aged netlist, as for the delay tables. At each point the fresh search runs first, and the aged search of the same point starts from its value. Each group keeps the histories that either age keeps, and both tables are refined on one grid |

The constraint tables cost core-hours (reports/constraints.md), so they are not rebuilt in CI. `make constraints` characterises them at the three corners into build/constraints and copies them to constraints/CORNER/CELL.json, which is committed. Each file records what it was built from: the digests of the netlist and of the cell description, the key of the deck (its text, every file it includes, .spiceinit and the ngspice version), the digest of the kit file, the corner row, the simulator tolerances and every setting of the search. The files of the mission pair name the aged netlist and deck, and whether the gate offsets were at zero or at their shifts (gate_offsets). Apart from these it records the digest of the search code (ifaged/char/constraints.py, bench.py, stimulus.py, job.py and grid.py, ifaged/spice/deck.py and measure.py, ifaged/cells.py and ifaged/liberty/table.py). `ifaged write --constraints` reads the file into the library beside the delay tables that CI has just characterised. It stops, naming the file and the tolerance with both values, where the file's reltol, trtol or chgtol differs from what characterise now uses for that corner. A file with a shared_index record is compared with the tolerances of the mission pair, and any other file with those of a corner alone. It also stops, naming the file and the input, where anything else but the code differs from what is now built. A missing or garbled tolerance, or a shared_index that names no partner, stops it as well. Other code is noted and left to the checks. The fresh and aged files of the mission pair must have the same index for every arc.

constraints/ holds the tables of tt_025C_1v80 only (reports/constraints.md). The mission libraries are written with `--without-constraints`, which leaves every constraint arc out and names it, because the first `make constraints` run of the mission pair ended without tables; signoff/pending gives each corner's state.

## Liberty limits

| Pin | Attribute | Value |
|---|---|---|
| input | max_transition | the smallest last index_1 point of the arcs related to the pin |
| output | max_transition | the least of default_max_transition and every input max_transition of the library |
| output | max_capacitance | the load at which the worst transition of the output, over every arc, sense and input slew, reaches its max_transition; the last load point where it never does |

Within these limits no table of a cell, or of a cell it drives, is read beyond its last point.

The cache in build/cache holds the vectors that ngspice produced, keyed by the SHA-256 of the deck (its include and library lines naming their files by digest rather than by path), of every file it includes (followed through nested includes), the .spiceinit, the ngspice version and the alter and tran commands of the run. The key holds no path, so a copy of the project, such as one in which signoff plants a fault, finds the runs of its unchanged netlists. Every measurement and check runs again on a hit, so a change to the thresholds or to the measuring code reaches the Liberty without `make clean`. A part's runs reach the cache only when the whole part has succeeded, so a failed run leaves nothing there and is never given a default value.

Each job prints its progress on stderr: corner, cell, arc, the points done of those planned so far and the transients run, every tenth point and at the end of each refinement round.

## Own checks

`make test` runs these after the sample is built and before `signoff run`. Each fails with a non-zero exit. A unit test that needs sta, yosys, magic, libngspice or signoff fails naming the tool when it is missing; none is skipped.

| Check | Fails when |
|---|---|
| `ifaged.verify.pending` | a row of signoff/pending would waive an accuracy gate (signoff arcs, reference or rebuilt) or has no reason of three words |
| `ifaged.verify.tables` | a delay or transition does not grow with load, a transition is not positive, a constraint table does not fit its index, or a pulse-width entry lies more than 1 fs below its own full ramp (slew x slew_derate_from_library / (slew_upper - slew_lower), from the kit header of the corner given by `--corner`); or the header or corner cannot be read, or a result is of another corner |
| `ifaged.verify.summary` | a job result lacks its counts or refinement record, or names no loaded ngspice session while it ran a transient or found nothing in the cache (a job answered wholly from the cache loads none); otherwise it writes build/reports/characterisation.CORNER.md |
| `ifaged.verify.idvg` | an applied shift differs from its table value by more than the least of 2 mV and the greater of 1% of the shift and 1 uV, or cannot be read |
| `ifaged.verify.constraints` | at two points off the grid of every 2-D constraint table and one of every 1-D table, at each corner whose tables are committed (tt_025C_1v80 alone until the mission pair is built; CONSTRAINT_CORNERS of the Makefile), the most demanding search bisected afresh from the wide bracket misses the interpolated table by more than 8 ps, or another search of the table, kept or dropped by the pruning, fails at the table value plus 8 ps (a pulse no shorter than its full ramp); or, at the corner entries of a 2-D table and at every entry of a pulse-width line, a kept search fails at the committed value, none fails 1 ps below it (a pulse at its own ramp is exempt from the lower trial), or a pulse lies below its ramp; or a file, record, kit header or run is missing or garbled. A line's point lies in the first or last interval with an end above the pulse's full ramp, where a bisection can differ from the interpolation. A line wholly at its floor keeps the place of its number over every interval, and its row says so. `--arc` checks one arc in its own places |
| `ifaged.verify.deltas` | at a check point of dfrtp_1, the difference of the two mission libraries' interpolated delay or transition (cell_rise, cell_fall, rise_transition, fall_transition) misses the direct aged-minus-fresh value by more than 20% of it or 1 ps, whichever is larger; or a direct delta at a reference point misses its row of reports/aged_deltas.csv by the same bound; or the two libraries do not share an index; or a library, table, row or run is missing or garbled, a reference without the table column or with an unknown table name included |

The Id-Vg check sweeps every PMOS of an aged netlist in one deck per cell, at the aged corner's process, temperature and supply, at |Vds| = 0.05 V, once behind its shift source as the netlist writes it and once bare. The gate voltage at 100 nA x W/L is read on each curve by log interpolation on the one crossing, and the difference must equal the table's dVth for that instance within 2 mV. A series source shifts exactly, so the limit is also 1% of the shift, but at least 1 uV for the reading (the largest error of the default build was 0.40 uV in the CI run of ab2d337), and a lost, mis-signed or swapped shift of 0.02 mV, the size of the default shifts before calibration (build of 5329e75), still fails. tests/test_idvg.py plants three faults (tests/faults/idvg_*.patch) on case tables of 40 to 105 mV and of 0.03 to 0.12 mV, and compares one device with a second route, the model's own delvto, which moves the constant-current gate voltage of dfrtp_1's X6 by about 0.89 of its value (40.13 mV for 45 mV at the aged corner, as the test measures it on every run) and must land within 25% of the shift.

The delta check runs the fresh and the aged netlist of dfrtp_1, each corner, arc and set of points in a worker process of its own, in every set-up history at the tolerance of the mission pair. It has two sets of points, run apart, so that `make deltas-reference` runs the same decks as the reference points of `make checks` and finds them in the cache. The accuracy points follow each build's own refined index: point k of an arc lies in slew interval k and load interval k, each taken modulo its count, at 0.3 and 0.6 of the two intervals, alternating, so every interval of each axis holds one and none lies on a grid that splits at middles. Such a point on a library's grid fails the check. The reference points are fixed: five fractions of the kit's ss_100C_1v60 index intervals (three of them in the last interval of one or both axes), four points drawn log-uniformly over the grid (seed 20261220) and four kit grid points, where the library value is the table entry. A RESET_B to Q point of an outside draw (3.1547 ns, 0.22498 pF) joins them. They reach the first and last slew intervals and the last load interval of each arc. The check covers the delay tables (cell_rise, cell_fall) and the transition tables (rise_transition, fall_transition) at the same points with the same bound. Each row of reports/aged_deltas.csv names its table, and a reference written without that column is refused. A transition miss is named "transition rise" or "transition fall", so only a miss of the CLK to Q rise delay gives the text of the [[fault]] entries. reports/aged_deltas.csv holds the direct fresh, aged and delta values in ns of the reference points with the run that made them, and reports/aged_deltas.md every point of a run with its library delta. The four [[fault]] entries of signoff/ifaged.toml (tests/faults/shift_on_nmos, inverted_probability, recovery_dropped and celsius_arrhenius) each remake the shift tables and aged netlists with `make aged` and must make `make deltas-reference` fail naming dfrtp_1's CLK to Q rise; reports/faults.md gives the predicted and measured moves.

`make reports/zero_offset.md` (`ifaged.verify.zero_offset`) is run by hand, not in CI. At the greatest slew and load of the kit's index of every delay arc it runs each plan in every history on the aged netlist with its gate offsets altered to zero and on the fresh netlist, each in a worker process of its own at the pair's tolerances, and fails when a delay or transition differs by more than 0.1 ps, or when a netlist is missing, the aged netlist holds no gate offsets or the fresh one holds some, the two corners differ in process, supply, temperature or kit file, or a run or its result is missing or garbled.

reports/ci_time.md records each item of a CI run on two cores and projects the cost of the six cells at the three corners.

## Corners

corners.toml holds the library corners. Operating conditions and voltage_map are written from the corner row, and the header and index values come from the kit file it names. reports/corners.md lists the corners the kit ships. The sample characterises dfrtp_1 at all three; signoff's arcs check simulates the aged netlist for the aged library, and its reference check compares only tt_025C_1v80, as the kit ships no ss corner at 150 C and the aged corner is set unlike_kit.

| Library | Process | V | C | Age | Kit header |
|---|---|---|---|---|---|
| ifaged_hd__tt_025C_1v80 | tt | 1.80 | 25 | fresh | tt_025C_1v80 |
| ifaged_hd__ss_150C_1v60 | ss | 1.60 | 150 | fresh | ss_100C_1v60 |
| ifaged_hd__ss_150C_1v60__auto15y | ss | 1.60 | 150 | automotive_15y | ss_100C_1v60 |

## Repository

| Path | Contents |
|---|---|
| ifaged/ | the Python package (nbti, stress, netlist, spice, char, liberty, verify) |
| coefficients/ | nbti.toml, every model coefficient with its unit and source |
| profiles/ | mission profiles; automotive_15y.toml is the embedded default |
| ifaged/spice/decks/ | SPICE deck template and .spiceinit |
| cells/ | cell descriptions (pins, ff or latch group, functions, arcs, pg_pin groups) |
| corners.toml | library corners |
| signoff/ | ifaged.toml and pending |
| constraints/ | committed constraint tables, CORNER/CELL.json, written by `make constraints` |
| lib/ | committed Liberty samples, each naming the command that made it |
| reports/ | short reports, each naming its run |
| doc/ | design_review.rst |
| tests/ | unit tests, tests/cases (own inputs), tests/faults (planted patches) |

## Python packages

numpy, scipy, liberty-parser and pytest from PyPI, each under its own name.
