Design review
=============

The findings of the plan's design review, made before design work, fall into ordinary operation (O), limits, errors and mode changes (L) and budgets (B). A second reading of the plan added the cases C1 to C3. The table gives each finding with its failing case, severity, the fix in the design and what covers it. Where the part is not built yet, the covering entry is the row of signoff/pending that holds it, and the rule stands in the section below so that the part is built with it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1
     - serious
     - The interface condition C(0) N_it = (kf/kr) N0 is hydrogen species S = 1 with exponent 1/4. A default of S = 2 gives 1/6, 33% off, and a test of 1/6 cannot catch it.
     - S = 1 is the default, S = 2 a reported variant, E_D = 0.173 eV.
     - tests/test_solver.py (DC exponent within 3% of 1/4 for S = 1 and of 1/6 for S = 2, similarity prefactor within 1% for both, the 30% room-temperature rule for both energies); reports/solver.md
   * - O2, L2, B1
     - serious
     - Phases restarting at 1 us with a growth factor of 1.2 need about 5.1 million steps over fifteen years, 8 to 97 minutes a solve.
     - Diffusion time, a first step of 1e-6 of the phase, and an averaged cycle after M = 100 cycles, weighted by diffusion time.
     - tests/test_solver.py (halving every step, doubling the explicit cycles, explicit against averaged after one year, fifteen years under a minute); reports/solver.md and reports/ci_time.md (steps and core-seconds of the fifteen-year default solve)
   * - O3
     - serious
     - A transmission-gate PMOS of dfrtp_1 with both diffusions at Q was counted as stressed half the time, which overstates its shift 3.4 times.
     - A device is stressed only where its source-gate voltage, from the higher diffusion, is at least half the supply.
     - tests/test_stress.py (a transmission-gate PMOS with both diffusions low is relaxed and with either one high is stressed; source-gate voltage 1 uV either side of half the supply; dfrtp_1 under the default profile in ngspice, where X11, gate a_27_47 (!CLK) between a_1108_47 and a_761_289, has SP = 0.5 x 0.999 x 0.05 from a hand count of its stressed combinations, P(CLK = 1) x P(RESET_B = 1) x P(D = 1)); reports/stress.md
   * - O4
     - serious
     - Shifting every PMOS of the calibration chain is a case the flow never makes, so the prefactor came out 2.5 times too small.
     - The chain input is held low, shifts come from the stress step, and the falling input edge must rise 10%.
     - ``make checks`` (ifaged.verify.chain: the chain rerun through the stress step, the solver with the calibrated A, the aged netlist and the chain deck must rise 10.0% within 0.2% of it, and the delvto route must agree within 0.5%); reports/calibration.md (110.49 mV found in 17 runs, +9.9996%, delvto +0.427%, in the run of 1bb1d26); tests/test_calibration.py (a bisection that does not converge in its count, a target outside the bracket, a missing chain delay and a coefficient file without A fail)
   * - O5
     - serious
     - A mean aged-over-fresh ratio over a setup table that crosses zero shrank the derated setup while ageing grew it.
     - Delays take the mean ratio, a check is derated only where every entry is positive, and the report states the change left out.
     - not built: ``project:check:derate``
   * - O6
     - minor
     - The Id-Vg check compared the netlist with itself, so a shift in mV written as V or on the wrong instance passed.
     - The measured shift is compared with the stress table's value for that instance.
     - ``make checks`` (ifaged.verify.idvg on every PMOS of dfrtp_1, dlxtp_1 and inv_1 at ss_150C_1v60__auto15y); tests/test_idvg.py (a case table of 40 to 105 mV passes; planted patches that write the shift in mV, with the wrong sign or from the next instance each fail; the limit just inside and just past each of its bounds in both signs; the same faults on a case table of the uncalibrated default size, 0.03 to 0.12 mV, after T3; X6 against the model's delvto)
   * - O7
     - minor
     - A 150 C library whose header is read from ss_100C_1v60 states 100 C.
     - Operating conditions, nominal conditions and voltage_map are written from the corner row.
     - tests/test_writer.py (ss_150C_1v60 row with the ss_100C_1v60 header reads back 150 C and 1.6 V); signoff liberty at the mission corner stands on ``ifaged:liberty:ss_150C_1v60/present``
   * - L1
     - serious
     - A node inside an off PMOS stack of dfrtp_1 sits at 0.40 to 0.47 of the supply, so a rule on every net stops the shift step.
     - The level rule applies to PMOS gate nets only.
     - tests/test_stress.py (gate nets at 0.31, 0.5 and 0.69 of the supply fail naming the net, 0.29 and 0.71 pass, a net that is no gate at 0.45 passes; dfrtp_1 and dlxtp_1 run through all 12 and 6 combinations in ngspice, with nets between 0.1 and 0.9 of the supply that are no PMOS gate). With the 1 ms hold at 150 C of the stress step at acf8b05 the stack nodes of dfrtp_1 read 0.18 to 0.21 and 0.81 to 0.82 of the supply, not 0.40 to 0.47 as in the review's case
   * - L3, B2
     - serious
     - The kit's constraint grids bend by 25 to 49 ps between points, so an 8 ps check fails on most interval middles.
     - Delay and slew intervals are split where a middle run misses by 4% or 1.6 ps, constraint intervals at 6 ps.
     - delay half: ifaged/char/grid.py with tests/test_grid.py, signoff arcs between points on dfrtp_1 at tt; constraint half: ifaged/char/constraints.py (refine_line, and grid.refine with the 6 ps rule) with tests/test_constraints.py (a bend of 5.9 and 6.1 ps, a line that never agrees), ifaged.verify.constraints in ``make checks`` (two points off the grid of each 2-D table and one of each 1-D table at the three corners, bisected afresh from the wide bracket, within 8 ps) and tests/test_constraint_check.py; the bisection counts of every table in reports/constraints.md
   * - L4
     - serious
     - A cache keyed by deck text misses a changed netlist that the deck includes by path, so a planted fault hits clean results.
     - The key hashes the deck, every included file (nested includes followed), the .spiceinit, the ngspice version and the alter and tran commands. The cache holds only the vectors that ngspice produced (R1).
     - tests/test_cache.py (one changed character of an included netlist misses)
   * - L5
     - serious
     - A latch has no clock-to-output delay to push out, so dlxtp_1 setup and hold could not be measured.
     - The reference is the D to Q delay, and a trial must keep the value after GATE falls.
     - not built: ``ifaged:liberty:sky130_fd_sc_hd__dlxtp_1/tt_025C_1v80/present``, ``project:check:constraints``
   * - L6
     - minor
     - An enable or latch gate at probability 0 leaves the stored state undetermined.
     - The profile reader rejects it, naming the pin.
     - tests/test_profile.py (DE of an enable flop and GATE of a latch at probability 0 rejected naming the pin, at probability 1 and in between accepted with the stationary value of the data); tests/test_stress.py (``ifaged shift`` on dlxtp_1 stops naming GATE at probability 0 and passes the profile at 1)
   * - L7
     - minor
     - A fast pin at probability 1 gives SP = 0 and a first boundary value of 0 times infinity.
     - A class whose multiplier is 0 only recovers.
     - tests/test_solver.py (a class at SP = 0 from N_it = 0 stays at zero with floating-point errors raised)
   * - B3
     - serious
     - The plan's own counts reach 65 to 74 minutes on two cores, past the 60-minute limit.
     - Every item is counted and timed, CI must end within 45 minutes, and the sample shrinks in a stated order.
     - reports/ci_time.md
   * - B4, L8
     - serious
     - With every pin fast, dropping recovery moves the delay delta by 17 to 20%, inside the 20% bound, so the fault is missed.
     - Each fault's move is predicted and must be at least twice the tolerance; the default profile holds dfrtp_1's D at 0.05 and RESET_B static.
     - the four [[fault]] entries of signoff/ifaged.toml (tests/faults/shift_on_nmos, inverted_probability, recovery_dropped, celsius_arrhenius), each run by ``signoff run`` with the command ``make deltas-reference``; reports/faults.md (predicted and measured moves on dfrtp_1 CLK to Q rise, run of dc9b9cf: over the arc's five check points each fault moves the delta by 7.3 to 80.6 times its bound (NMOS), 19.8 to 33.9 (probability), 7.2 to 13.5 (recovery) and 3.0 to 7.9 (Celsius)); faults 4 of 4 in the ``signoff run`` of dc9b9cf). The recovery fault drops recovery for fast devices too (their switched multiplier m becomes m^(1/2)), the case the finding names, not only in gated time
   * - B5
     - serious
     - An ngspice start through sky130.lib.spice takes about 8 s, up to 36 core-minutes for the stress and shift checks.
     - One loaded session per cell and corner for every step, with the continuous model files.
     - session counts in the characterisation summary (build/reports/characterisation.md, reports/ci_time.md)
   * - B6
     - minor
     - The kit's slew grids miss the bend in the last interval at ss by 5.4 to 6.2%.
     - The interval refinement of L3.
     - ifaged/char/grid.py; signoff arcs between points (tt now, ss with the mission corner)
   * - B7
     - minor
     - A 10 ps transient step moved a 19 ps output slew by 5%.
     - The largest step is a share of the smaller of the input slew and the measured output slew, the coarsest share at which halving the step moves nothing by more than 0.5% (R5).
     - tests/test_characterise.py (halving the step at the smallest and largest grid corner moves delay and transition by under 0.5%); reports/step_study.md
   * - C1
     - serious
     - Each constraint and pulse width is bisected in one data case, so the easier of two stored values can ship (sdfxtp_2 SCE selecting a 1 or a 0).
     - Every constraint and pulse width is bisected in each side state and stored value that its condition allows, and the greatest is written. The own constraint check covers the same states.
     - tests/test_constraints.py (setup and hold of D in both stored values, recovery and removal only with data that would change the cleared state, clock pulses in both stored values, the clear pulse in both clock and data levels, histories as searches of their own); the searches an entry of every table in reports/constraints.md
   * - C2
     - serious
     - The clock-gate rule "a whole pulse or none" passes a trial that loses the enabled pulse, and a trial with no output edge has no bound.
     - Each trial has one expected output: a full edge or pulse within the 10% pushout, or no excursion beyond a stated share of the supply. Anything else fails.
     - ifaged.char.constraints.judge with tests/test_constraints.py (a pushout of 1.099 and 1.101 of the undisturbed delay, a falling edge read in its own sense and not in the other, an edge that does not stay, an excursion of 0.099 and 0.101 of the supply from either rail, an excursion before the window, garbled waves); tests/test_constraint_sweep.py (the data edge swept in 1 ps steps across one bisected setup, with the pushout read apart from the judge)
   * - C3
     - serious
     - Fresh and aged tables refined apart can differ by interpolation error of about twice the real ageing, and the derate then divides entries at unequal slews and loads.
     - The fresh and aged tables of an arc share one index, the union of both sets of splits, and an interval is also split where the interpolated delta misses its bound with margin.
     - ``ifaged characterise --shared`` in ``make sample`` (dfrtp_1 at ss_150C_1v60 and ss_150C_1v60__auto15y); tests/test_shared.py (union in either order, both jobs rerun from the union, failure after six rounds; a delay delta just inside and just past 0.8 of its bound in both signs and both bound regimes, a miss in the last interval, the split on both axes, the point limit, missing, garbled and misplaced middles, a delta miss that splits and reruns both jobs); ifaged/verify/deltas.py in ``make checks`` and tests/test_deltas.py. In the build of 46aafb6 the shared index took three rounds and six middle splits on the delay delta (CLK to Q grew to 11 by 12 points, RESET_B to Q kept 8 by 8), and all 15 check points were within their bound, the closest RESET_B to Q cell_fall at 0.144 ns and 0.237 pF (8.16 ps from the libraries against 6.98 ps direct, bound 1.40 ps). The split and the check cover the delay tables, the quantity of the specification's row; transition deltas are not split on (D6 of Review of the aged delta check)

First review of the characteriser
---------------------------------

The first review of the dfrtp_1 characteriser found the faults R1 to R6, each with a failing case, and R7 by reasoning. Each test named here was run against the code before the repair and failed there, the engine tests in part because the repair changed the interfaces they call. The OpenSTA test of R4, run on the earlier test file without sta on PATH, counted as skipped.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The cache stored finished delays, transitions and charges under a key that left out the thresholds, the derate and the measuring code, and the output level check was skipped on a hit. A copy with a 30% output threshold and a replaced edge measurement returned the old 300.70 ps for CLK to Q rise (D = 1) at 0.01 ns and 0.5 fF, where an uncached run gives 290.35 ps.
     - The cache holds only the vectors that ngspice produced, under the key of what ngspice was given. Every measurement and check runs again on a hit, so a change to them reaches the Liberty without ``make clean``.
     - tests/test_job.py (a changed threshold, a replaced measurement and a stored run that fails the level check, each on a hit); tests/test_cache.py (vectors only, full precision, garbled entries fail naming the file)
   * - R2
     - serious
     - Toggles were 0.6 ns apart and charge was integrated over 0.6 ns whatever the ramp. At a middle slew of 0.282 ns CLK and D fall capacitance came out 2.9% and 3.2% low, and at 0.651 ns the ramps overlapped and D gave about half its value.
     - The second toggle comes a full ramp plus 0.6 ns after the first, and each window has that length. A pin current above 1% of its peak at a window's end refuses the run.
     - tests/test_job.py (an ideal pin within 0.5% at middle slews of 0.1225, 0.282, 0.651 and 1.2 ns; 0.99% of the peak left passes, 1.01% fails); tests/test_characterise.py (every pin of dfrtp_1 within 0.5% of a five times longer window at 0.122 and 0.651 ns). In a run of dfrtp_1 at ss_150C_1v60 on the tree after d5519b2 the D current was 1.6% of its peak at the end of a 0.97 ns window, so the settling time now doubles, at most three times, before a run is refused; tests/test_job.py (a decaying current settles after one doubling, a constant one fails after three)
   * - R3
     - serious
     - Q had max_capacitance 0.174876 pF and no max_transition, so the default of 1.5 ns applied while Q's rise transition reached 1.851 ns at that load, beyond the last index_1 point of every cell it drives.
     - Every output carries max_transition, the least of default_max_transition and every input limit of the library. Its max_capacitance is the load at which the worst output transition over every arc, sense and input slew reaches that limit.
     - tests/test_writer.py (crossings between loads and at grid points, rise or fall worst in either order, a worst row that is not the last, arcs on different load grids, an output already over the limit at the first load, a missing transition table)
   * - R4
     - minor
     - Tests that need OpenSTA were skipped when ``sta`` was missing, so a machine without it passed them unrun.
     - Every test that needs sta, yosys, magic, libngspice or signoff fails naming the tool when it is missing.
     - tests/test_writer.py (a missing tool fails the test; an OpenSTA test run without sta on PATH counts as failed, not skipped); tests/test_ngspice.py (libngspice)
   * - R5
     - minor
     - A largest step of a twentieth of the smaller slew cost far more than the 0.5% accuracy needs.
     - The share is chosen by a convergence study on dfrtp_1 at tt: the coarsest divisor at which halving the step moves no delay or transition of the grid points and grid-cell middles by more than 0.5%.
     - reports/step_study.md (``make reports/step_study.md``); tests/test_characterise.py (halving test at the chosen rule)
   * - R6
     - minor
     - ``ifaged characterise`` printed nothing for minutes.
     - Each job prints its corner, cell, arc, points done of those planned and transients run on stderr, every tenth point and at the end of a round. No output file changes.
     - tests/test_job.py (progress lines of a stubbed arc, with tables equal to those of a run without progress)
   * - R7
     - minor
     - Found by reasoning. A state set by a capturing edge had 0.6 ns to settle at the largest load, and the level check before the measured edge accepted 10% of the supply.
     - The output must be within 2% of the supply before the measured edge. Where it is not, the set-up steps are doubled, at most four times, and the length found is kept for that load.
     - tests/test_job.py (2% limit in both directions, doubled steps, failure by count, length kept per load); every point of the sample at every load

Review of the solver build
--------------------------

Building the threshold shift solver changed the plan in two places: the step growth (S1) and the cycle and tail of a mission. One reviewer, who saw only the requirements and the plan with those changes, computed the cases N1 to N10 with a scheme of their own. The rows give the reviewer's figures unless they name a commit of this project.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - Backward Euler with steps growing by 1.2, as planned, misses the ten-year similarity prefactor by -1.12% for S = 1, over the 1% bound (measured at fb9e19c with growth 1.2). A first step of 1e-9 instead of 1e-6 still gives -1.10%, and 400 cells or a first cell of 1e-4 nm change nothing, so the error is the step growth.
     - Steps grow by 1.1 (-0.60% for S = 1, -0.47% for S = 2).
     - tests/test_solver.py (similarity prefactor within 1% for S = 1 and 2, halving every step under 1%); reports/solver.md
   * - N1
     - serious
     - The comparison of explicit cycles with the averaged tail after one year depends on the order of the phases in a cycle, which the plan leaves free: +2.93% with powered bins first, -1.74% with gated bins first, because the tail gives a cycle mean and explicit cycling a point value.
     - A cycle is every bin's powered time and then every bin's gated time. Every cycle runs explicitly up to 20,000 cycles, and a longer mission ends with ten explicit cycles behind its tail.
     - tests/test_solver.py (tail after 100 cycles against every cycle explicit, 0.82% after one year and 0.91% after fifteen, measured at ad86e95 with the solver of reports/solver.md; 0.28% and 0.98% at eefa21a, before the cycle rule of T1); reports/solver.md
   * - N2
     - serious
     - A static class whose stressed cycles are rare (SP = 0.001, cycles 999, 1999 and so on) had each stress day averaged into one phase, which put its fifteen-year N_it 17.8% high, while the one-year check saw 0 in both runs and doubling M moved nothing.
     - Default missions run every cycle explicitly. In a tail, a cycle in which a static class changes level, or next to one, stays explicit.
     - tests/test_solver.py (the six stress days of SP = 0.001, cycles 0 to 5000 under the cycle rule of T1, are explicit; the tail against every cycle explicit at fifteen years, under 1% for every default class, 0.91% at most at ad86e95). Static SP = 0.01 was not run.
   * - N3
     - serious
     - At a gated share of 0.99 the averaged tail overstates N_it by 11.8% after one year and 4.3% after fifteen, and doubling M moves it by only 0.09%, so the planned checks cannot see it.
     - Every cycle runs explicitly up to 20,000 cycles, so a daily cycle has no tail for 54 years. Beyond that the tail stands as it is.
     - listed miss: tests/test_solver.py (11.1% after one year, 4.2% after fifteen, measured at eefa21a with the solver of reports/solver.md) and ``project:case:tail_gated_share``
   * - N4
     - serious
     - A static class at SP = 0.5 makes every tail cycle its own phase: about 750,000 steps at 1.1, and 16 million with a one-hour cycle, far over the one-minute target.
     - A cycle is two phases whose first steps are 1e-2 of that part of one cycle (about 26 steps a phase; against 1e-6, N_it moved by 0.13% at most after one year of explicit cycles, measured at eefa21a with the solver of reports/solver.md). More than 100,000 phases fail by count.
     - tests/test_solver.py (a one-hour cycle with a static class at 0.5 fails by count; fifteen years of the default classes under 300,000 steps, 284,904 in the run of reports/solver.md at eefa21a)
   * - N5
     - serious
     - The tail error depends on the cycle count, not the years: with a 720-hour cycle (183 cycles in fifteen years) the tail was 1.9% above explicit cycling for fast classes and 3.0% for static 0.5.
     - Every cycle runs explicitly up to 20,000 cycles.
     - tests/test_solver.py (a mission is two phases a cycle with no tail below the limit)
   * - N6
     - serious
     - The plan's figures for the solver (growth 1.2, about 70 steps a phase, 56,000 steps, a prototype at 0.3%) are out of date.
     - README and reports/solver.md state the rules and the measured figures. The plan itself is not edited here.
     - reports/solver.md
   * - N7
     - minor
     - The partial last cycle of a mission was undefined; with a 720-hour cycle, cutting its last 0.625 cycle in phase order moved N_it by 2.2%.
     - The last cycle is cut in phase order.
     - tests/test_solver.py (15 years end with a whole powered half and half a gated half)
   * - N8
     - minor
     - Merging phases on exactly equal float multipliers breaks where a multiplier comes from a running sum, which only costs steps.
     - Every cycle takes its multipliers from one template, so equal stress gives equal values.
     - tests/test_solver.py (a mission without gating is one phase)
   * - N9
     - minor
     - Two devices on opposite levels of one static pin were given patterns from their own SP, so SP = 0.999 was relaxed in cycle 0 while SP = 0.001 was stressed in cycle 999.
     - Above 0.5 the stressed cycles are the complement of the pattern of 1 - SP. At exactly 0.5 both levels still get the same cycles, which needs the pin and level from the stress step.
     - tests/test_solver.py (opposite levels never stressed together at 0.001, 0.25 and 0.3); ``project:case:static_pin_pattern``
   * - N10
     - minor
     - Measured, not a fault: on the default profile the growth factor moves fifteen-year N_it by 0.1%, so 1.1 is needed only for long DC phases.
     - None needed.
     - tests/test_solver.py (halving every step)

Review of the stress build
--------------------------

Building the stress step filled in what the plan leaves open: the temperature and hold of the operating points, the probability of the stored state, the rate that makes the state fast and the second route of the Id-Vg check. One reviewer, who saw only the requirements, the plan and a statement of these rules, computed the cases T1 to T5 with scripts of their own (their own solver with one temperature, and ngspice on the extracted netlists). The rows give the reviewer's figures unless they name a test or a commit of this project. The reviewer also found that every combination of dfrtp_1 and dlxtp_1 gives the same stressed devices at 150, 125, 85, 25 and -40 C, that every PMOS gate net sits at a rail, and that the 25% band of the delvto route fails a factor of 2 and a sign.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - serious
     - The static RESET_B devices of dfrtp_1 (SP = 0.001) were stressed in cycles 999 to 4999 and recovered for the last 479 days, so their N_it at the end of the mission was 21 times below the value with the same days ending at the mission's end. Any SP below one over the cycle count gave no stressed cycle at all.
     - The shift tables take the greatest N_it of the mission, which does not depend on where the stressed cycles fall, and cycle k is stressed when ceil((k+1) SP) > ceil(k SP), so cycle 0 always is. The plan's floor rule and its end-of-mission value are replaced. X20 and X25 of dfrtp_1 moved from 0.00091 to 0.0193 mV at the uncalibrated prefactor (reports/stress.md).
     - tests/test_solver.py (the greatest N_it of a static class at SP = 0.002 is the same with its stressed cycles counted from either end, and over ten times its end value; SP = 1e-4 gets cycle 0; the cycle rule at 0.25 and 1e-4)
   * - T2
     - serious
     - The stationary P(Q = 1) = P(D) P(RESET_B) was multiplied by P(RESET_B) again in the RESET_B high combinations. At RESET_B = 0.5 this halved the SP of X6, X11, X16 and X18 (X6 0.0125 for 0.025).
     - Inputs that force the state hold only that state, and a free state is 1 with the probability that keeps the stationary value as the marginal (P(D) for dfrtp_1 with RESET_B high).
     - tests/test_stress.py (X6 at 0.5 x 0.05 with RESET_B at 0.5 in ngspice; the state is P(D) among RESET_B high combinations at 0.999 and 0.5; the marginal stays 0.04995)
   * - T3
     - serious
     - With the uncalibrated default shifts of at most 0.14 mV, a lost, mis-signed or swapped shift stays inside 2 mV, so the check on the default build cannot fail on them.
     - The limit is the least of 2 mV and the greater of 1% of the shift and 1 uV. The largest reading error of the default build was 0.051 uV in the CI run of ad86e95.
     - tests/test_idvg.py (the three planted faults on a case table of 0.03 to 0.12 mV; the limit either side of each bound)
   * - T4
     - minor
     - In an open latch Q follows D, so the state rate is not an upper bound there. With GATE at 60 toggles a day and D fast, the stress step of acf8b05 gave X8, X10 and X12 of dlxtp_1 as static, because flipping D in an open combination found no combination with the old state.
     - A pin that moves the inputs into an assignment that forces the state reaches that assignment's one combination.
     - tests/test_stress.py (dlxtp_1 with GATE static and D fast: X8, X10 and X12 fast, X5 static)
   * - T5
     - minor
     - At a profile whose hottest bin is 25 C, nets that only leakage drives still moved by 17.8 mV over the last 10% of a 1 ms hold, and the step stopped.
     - A net that still moves gets the whole transient again with a hold of 10 ms, then 100 ms, and fails after that. Edges are 0.5 ns and the largest step 50 us, because in a trial of the 10 ms hold with 50 ps edges and a largest step of a twentieth of the hold, ngspice stopped with a timestep too small at an edge.
     - tests/test_stress.py (a single 25 C bin holds 10 ms and gives the table of the default profile)

Delay and slew side states
--------------------------

Every delay and slew entry is run in each side state that gives the edge, and the entry takes the greatest delay and, apart from it, the greatest transition. The same rule carries to constraints as case C1.

Not shown
---------

Two cases were looked at in the first review and not shown: floating stack nodes beyond the two of L1, and how signoff's trial 30% short of a table value treats negative hold values.

Review of the aged delta check
------------------------------

The delay-delta split, the delta check, its reference and the four planted faults were read by one reviewer who saw only the requirements, the plan and the built code, and who ran the check, the reference and the four patches in copies of the tree. The rows give the reviewer's figures unless they name a test or a commit of this project. The reviewer found that fresh and aged keep their order through the split, the check and the reference, that the bound is taken on the direct delta and on the reference delta, that every check point is off the grid with one in the last interval of each axis, and that all four patches apply and do what their first lines say.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - The delta check printed every point with its cell, arc and sense, so a clean run already printed the text that the [[fault]] entries look for, and ``signoff run`` refused all four entries (faults 0 of 4 in the run of b318b89). A miss on another sense would also have named the rise.
     - A passing point is printed without the cell name, and only a miss carries the label ``CELL ARC SENSE``.
     - tests/test_deltas.py (no passing line holds the text of the fault entries; a miss on the fall alone does not name the rise; a miss on the rise does)
   * - D2
     - serious
     - The reference wrote fresh, aged and delta rounded apart to 1 fs, and its reader demands that the delta be aged minus fresh within 1 fs, so a rebuilt reference could be unreadable (fresh 1.6221725 and aged 1.6128934 gave a row the reader refused; 14 of 400 drawn pairs, fixed seed, with the writer of 46aafb6, computed on the tree after b318b89).
     - The written delta is the difference of the two written values.
     - tests/test_deltas.py (400 drawn pairs, fixed seed, read back)
   * - D3
     - minor
     - A union of two 14-point indices could reach 16 points, and a delta miss on another arc then stopped with a bare KeyError.
     - The union is held to 14 points an axis, and the split checks only the arcs it splits.
     - tests/test_shared.py (union past the limit, an arc without misses left alone)
   * - D4
     - minor
     - reports/aged_deltas.csv depended on the phony sample target, so ``make reports/faults.md`` rewrote the committed reference before measuring against it.
     - The reference depends on the built libraries, and the faults report reads the committed file without making it (an order-only prerequisite was tried and still remade it).
     - Makefile; the reference of 46aafb6 is the committed one
   * - D5
     - minor
     - The faults report compared only the greatest move with twice the bound and did not compare the X6 ratio with its prediction, and it never failed.
     - Every check point of the named arc must move by twice the bound, the X6 ratio must reach 0.95 of the predicted one, and the report exits non-zero naming a fault that falls short.
     - tests/test_faults_report.py (one point just under twice the bound in either order, a ratio just either side of its share)
   * - D6
     - minor
     - Transition deltas are neither split on nor checked. On the shipped shared grid 18 middles miss 20% or 1 ps on the transition delta (5 of CLK to Q, 13 of RESET_B to Q), some with the sign reversed (RESET_B fall_transition at 1.202 ns and 0.0275 pF, +1.05 ps from the libraries against -1.80 ps direct). A run of RESET_B fall_transition at 3.387 ns and 0.3 pF, on the netlists of the tree after 84bb0d6, gave a direct delta of -0.98 ps at the step rule of STEP_DIVISOR 1, -2.21 ps at 4 and +0.10 ps at 16, so at large transitions the step alone moves the delta by about 2 ps.
     - The mission pair splits its shared grid on the rise and fall transition deltas as on the delay deltas (delay misses first), and ``ifaged.verify.deltas`` checks the transition tables at every accuracy and reference point with the same bound; reports/aged_deltas.csv names each row's table. An aged arc whose delta still misses its bound when no split fits is left out of the aged library and listed. Runs at reltol 1e-4 to 1e-6 and step divisors 1 and 4 moved the RESET_B to Q fall transition delta by at most 0.3 ps at 0.01 ns, 0.0413 pF, at 2.58 ns, 0.0829 pF and at 3.1547 ns, 0.22498 pF, so the misses are the tables' interpolation, not the step.
     - tests/test_pair.py (a transition delta miss splits as a delay miss does; a delay miss goes before a worse transition miss; an aged arc past the bound is left out by name); tests/test_shared.py (a transition delta just inside and past 0.8 of its bound; group transitions read from their own column); tests/test_deltas.py (each transition table read for its own rows, rise against fall and transition against delay in both orders, just inside and past the bound, the outside RESET_B point at 3.1547 ns and 0.22498 pF on ngspice, an arc left out of the aged library only where its tables record it); reports/aged_deltas.md of da97867 (64 of 64 points within the bound on CLK to Q, delays and transitions; RESET_B to Q left out, listed as ``project:aged:sky130_fd_sc_hd__dfrtp_1/RESET_B_to_Q``)

Review of the aged flow
-----------------------

A review of the aged flow, from the extracted netlist to the planted faults, found the rows below, each with a failing case. H1, H2, P1, P4 and P5 changed the method of set-up, history, tolerance and check points. Their failing cases are the review's own measurements, and the tests named for them were written with the repair and were not run on the code before it. Each test named for H3 to H7 was run against the code before the repair and failed there, the faults report tests in part because the repair changed the interfaces they call.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - serious
     - Delay deltas at log-drawn unseen points of ss_150C_1v60 missed 20% or 1 ps four times (CLK to Q fall at 0.0414 ns and 0.349 pF, +76.7 ps from the libraries against +60.0 ps direct). The fresh entry at 0.028 ns and 0.375 pF was 21 ps fast because Q stood 0.73% short of the supply before the edge, which the 2% set-up rule accepted, while the aged entry started settled. No check point had a load above 0.2374 pF.
     - Every net that the edge swings must be left with at most 0.05 ps of delay to move at the output's own rate, a twentieth of the least delta bound, so a fresh and an aged run together stay within a tenth of it. Long set-up steps follow every change of the stored state and precede the edge. The delta check gains accuracy points in every interval of each refined axis and reference points at the review's drawn and grid points.
     - tests/test_job.py (a net just inside and just past the limit, the limit following the output's rate, residuals by rail distance and by extrapolation, floating and unswung nets left alone, doubling by count naming the net); tests/test_characterise.py (test_entries_at_the_review_grid_points_start_settled, the three grid points of tests/cases/deltas/review_points.csv at 0.375 pF within 2 ps of the review's direct runs); ``make checks`` (ifaged.verify.deltas at every point of reports/aged_deltas.md)
   * - H2
     - serious
     - The floating stack node a_1217_47 of dfrtp_1 holds -0.135 V after a capturing edge and 0.912 V after the operating point, a 3.4 ps move of the RESET_B to Q fall. The aged runs started from the operating point and the fresh ones from an edge, because the operating point with D high left Q high in one netlist and low in the other.
     - How the state was written is a side state: clock edge, holding pulse, clear pulse and the operating point with clear asserted, each from an operating point that an asserted clear fixes. The fresh and aged jobs of a shared index run the same histories, agreed between rounds.
     - tests/test_stimulus.py (every history ends in its state with clear held at the operating point, the edge history toggles on its last clock edge, the holding pulse keeps the state, the operating-point history toggles nothing); tests/test_shared.py (histories that differ rerun both jobs with those of both, in either order; a result without its record fails)
   * - P1
     - serious
     - Four histories at every entry would cost about 3.7 times the transients of dfrtp_1.
     - Every side state in every history runs at the four corners and the centre of each arc's index. Of each output edge, the least set of plans, taken greedily, whose delay and transition lie within 0.1 ps of the slowest of all plans at each of the five points runs at the other entries; the others run nowhere else. The fresh and aged runs of a mission pair keep the union, and the delta check runs every side state and history at its own points.
     - tests/test_job.py (a plan leading at the centre alone by 0.099 and 0.101 ps, a plan leading in transition alone, the slowest plan in either order, a whole side state dropped, the cover in either order, missing or garbled values, probe points without net levels); tests/test_shared.py (the slowest side state of a cell read from the kept histories only); tests/test_deltas.py (a side state dropped at the probe points that is 20 ps slower between them, aged only, makes the delta check miss); reports/aged_deltas.md (spreads, histories run and the measured factor); reports/ci_time.md
   * - P2
     - serious
     - The plan's 411 constraint bisections are one an entry, where side states and stored values make about 2.8, so refined constraints at ss cost about 60 core-minutes fresh and 37 aged.
     - Entries, searches an entry, bisections, trials and core-seconds are counted per table in each job's record. The measured cost put the constraint characterisation out of CI (Review of the constraint build, K3): ``make constraints`` builds it, and CI rechecks the committed tables.
     - reports/constraints.md (every table of the build behind the committed tables); reports/ci_time.md (the constraint check in CI); signoff/pending row project:sample:constraints
   * - P3
     - serious
     - An aged search seeded at the fresh result with a fixed 4 ps bracket needs 5 runs at best and 13 when ageing moves the value by 50 to 60 ps, and a change can be negative.
     - The aged search starts at the fresh value of the same search and point plus the aged-minus-fresh change of the nearest point already solved, with a half bracket of the larger of 4 ps and half that change, widened both ways by doubling steps.
     - tests/test_constraints.py (the seed and bracket from the neighbour's change, a change of -60 and +60 ps, widening both ways, the widening count, no seed where the fresh job has no value of that search at the point). In the first ``make constraints`` run of this change (on the tree of ec4a402 before its seed repair), the aged parts of the mission pair that finished took 5.1 to 9.7 runs a seeded search against 7.2 to 12.2 a fresh search in the same arcs of the fresh job; the aged setup part failed at a search seeded from a fresh value 1.4 ns away, the case now tested, and the pair has not been rerun (signoff/pending)
   * - P4
     - serious
     - A 0.5% rule on halving the step allows 15.5 ps on a 3.1 ns delay whose delta bound is 8 ps, and reltol = 1e-3 leaves about 1.6 mV of tolerance where 0.56 mV moves a delay by 1 ps.
     - The study of reports/step_study.md runs the direct delta at the slowest grid corner of each arc at reltol 1e-3 and 1e-4, each with the step halved, reltol divided by ten and every set-up step doubled, and the loosest tolerance whose tightenings all move it by less than a tenth of its bound is chosen. In the study of d064b65 the CLK to Q fall at 1e-3 moved 1.355 ps when reltol was divided by ten, against 0.733 ps, and at 1e-4 no delta moved by more than 0.972 ps against a limit of 1.525 ps, so the fresh and aged jobs of a shared index and the direct runs take reltol 1e-4. A corner alone keeps 1e-3. The CI run of 037228f then took 66 minutes, so the study of d42d3be tries the truncation error factor (trtol) and the least charge tolerance (chgtol) as well, and of the passing candidates chooses the one whose runs take the fewest time points. At trtol 1, halving the step moved the RESET_B to Q delta by 2.007 ps against 1.116 ps. At chgtol 1e-14, the ngspice default, in place of 1e-16 no move passed 0.510 ps against limits of 0.710 to 1.558 ps, with 66,282 time points against 219,906, so the pair and the direct runs take reltol 1e-4, trtol 0.15 and chgtol 1e-14. Reltol 3e-4 failed at chgtol 1e-16 (CLK to Q fall 0.865 ps against 0.691 ps).
     - tests/test_study.py (a tightening at 0.099 and 0.101 of the bound in both signs, the 1 ps floor, the passing candidate with the fewest time points chosen in either cost order, a tie, a failing cheaper candidate, no passing candidate, missing runs and time points); reports/step_study.md
   * - P5
     - serious
     - Fixed delta points on the kit grid reach one half of each split interval, where deltas missed, and a grid split differently is not reached at all.
     - Accuracy points from each build's own index, point k in slew interval k and load interval k, each modulo its count, at 0.3 and 0.6 of the interval. The fixed reference points of the faults stay and gain the four drawn and four grid points of the review.
     - tests/test_deltas.py (a point in every interval of each axis, both halves of a split interval, indices that differ, the reference points reaching the first and last slew and the last load interval, a reference point on the grid read as the entry); ``make checks``
   * - S1
     - serious
     - Found in the build of this repair. The RESET_B to Q table takes the slowest of its side states, and below 0.03 ns CLK low is the slower under about 0.066 pF in one job and 0.072 pF in the other, and CLK high above. Ageing moves the CLK-low plans by about 6 ps and the CLK-high ones by 3.0 to 5.7 ps, so the two tables change side state at different loads and their difference bends between grid points (round tables of the build of 00b0120). Splitting both axes at every missed middle needed 15 by 10 points, past the limit of 14, and stopped a build of the tree after 0df1d1a.
     - A missed middle splits only the axes along which the slowest side state changes between the corners of its grid cell, in either job, each leading by more than 0.1 ps at one end; where it changes along neither, both axes. Across one axis alone the split goes where the two leading side states cross in each job, so the bend of each table lies on its grid. Where a split would still pass 14 points or six rounds, it stops if every middle left lies within the bound itself, which the job result lists, and the flow stops otherwise.
     - tests/test_shared.py (a change across load, across slew, across both and across neither, in both job orders; a lead of 0.099 and 0.101 ps; the crossing of each job placed, close crossings merged; missing corner points; garbled points; a middle left at 0.9 and at 1.1 of the bound past the point limit); the build of reports/aged_deltas.md
   * - H3
     - minor
     - An extracted PMOS line continued on a '+' line of ad, pd, w and l had its shift source written between the two lines, so the continuation belonged to the source. The aged inv_1 read back with "X1 has no w", and ngspice refused it with "unknown parameter (ad)".
     - The source is written after the device's last physical line. A '+' line continues the last line that is neither blank nor a comment, in the reader and the writer as in ngspice.
     - tests/test_netlist.py (test_continued_pmos_line_ages_and_reads_back and test_continued_pmos_line_runs_in_ngspice, with the PMOS line of inv_1 continued once, and twice with a comment between; it reads back with its shift and, in ngspice, puts the gate 42.5 mV above its driver)
   * - H4
     - minor
     - The faults report predicted the celsius_arrhenius shift ratio as 19^(1/4) = 2.088. The solver's own D(T) over the bins of the default profile makes the diffusion time 24.96 times as long, which gives 2.235, the ratio reports/faults.md measures (run of dc9b9cf). A ratio failed only below 0.95 of its prediction, so 1.051 of it passed.
     - Every predicted ratio is taken from the solver's scaling laws, its D(T) and the profile. The Celsius fault uses the diffusion time with the temperatures in Celsius taken as kelvin over that in kelvin, to the power 1/(2(S+1)). The inverted probability uses the SP of X6 from the profile's pins read both ways, and the dropped recovery uses that SP and the gated share. A measured ratio outside 0.95 to 1.05 of its prediction fails.
     - tests/test_faults_report.py (test_device_ratio_just_past_either_end_of_its_band_is_short at 0.949, 0.951, 1.049 and 1.051 of the prediction; test_celsius_prediction_against_a_hand_calculation; test_predictions_follow_the_profile; test_celsius_prediction_of_a_bin_at_or_under_0_c_fails); reports/faults.md of b84bd05 (Celsius ratio 2.235 measured against 2.235 predicted, every point of the named arc moved by 2.9 to 80.0 times its bound)
   * - H5
     - minor
     - The Stress step column of the hand values in reports/stress.md was the profile reader's own stationary P(Q = 1), the formula of the hand value itself, so a double count in the stress step (X6 at 0.0125 for 0.025, the case of T2) passed.
     - The column is the SP of X6 in the stress table of dfrtp_1 (and of X1 in that of inv_1). The report exits non-zero, naming the figure, when a table value misses its hand value by more than 1 ppm of it.
     - tests/test_stress.py (test_stress_report_with_x6_off_its_hand_value_fails with X6 at 0.0125, at half the default value and 0.1% low; test_stress_report_limit_just_inside_and_just_past at 0.99 and 1.01 ppm on either side; test_stress_report_without_x6_fails; test_stress_report_with_the_inverter_off_its_hand_value_fails); reports/stress.md
   * - H6
     - minor
     - A profile bin at -273.15 C passed the reader, and ``ifaged shift`` then ended in a bare CoefficientError traceback from D(T) at 0 K. A supply under the threshold ended the same way.
     - The reader rejects a bin at or below -273.15 C, naming the file and the key. ``ifaged shift`` turns a coefficient or solver error into an exit with a message naming the profile.
     - tests/test_profile.py (test_rejected_profile_names_file_and_key at -273.15 and -273.16 C, with a temperature of nan, of -inf or missing; test_profile_at_limit_loads at -273.14 C; test_shift_command_on_a_bad_profile_exits_naming_the_file with a bin at -273.15 C, a supply of 0.5 V, a garbled file and a missing key)
   * - H7
     - minor
     - The chain check wrote its inv_1 with zero shifts and altered the shifts in, so the aged netlist writer was never run with a shift. A writer that gave the shift in mV or with the wrong sign passed.
     - The chain's inv_1 is written by the age step with the shifts of the chain tables, once for the odd stages and once for the even ones, and the aged run comes before any alter. Calibration still bisects by alter on the same netlist.
     - tests/test_calibration.py (test_planted_writer_fault_fails_the_chain_rerun with tests/faults/idvg_sign, a falling-edge rise of -7.85% in a run on the tree after 9883c1f, and with idvg_millivolts, where the chain no longer switches; test_chain_rerun_meets_the_calibrated_rise; test_chain_netlist_holds_the_table_shifts_as_the_age_step_writes_them)

Review of job parts
-------------------

To share two cores between the arcs of one cell, a characterisation job now runs as parts, one worker process for each timing arc and one for the pin capacitances, merged into the job result. This changes the plan's rule that a job is one cell at one corner in one worker process with one loaded session. One reviewer, who saw only the requirements and the plan with this change and not the code, found the rows below. The rows give the reviewer's cases; the fixes and the runs that cover them are this project's.

Plan sentences that change: job control is a pool of processes over the parts of the jobs and a merge of each job's parts; a job is one cell at one corner and runs as parts, each in a new process with its own run folder build/runs/CORNER/CELL/PART and one session; a part loads its deck at its first transient; the tables use one session per part, the stress step and the shift checks one per cell and corner; a job's wall time runs from the start of its first part to the end of its last.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - J1
     - serious
     - The CI run of 037228f took 66 minutes. An idle core of about 400 s at the end of the first round is worth at most 200 s, so parts alone leave CI past the limit.
     - The fresh and aged pair and the delta runs take chgtol 1e-14, which the step study chooses as the passing candidate with the fewest time points (reports/step_study.md), and the cache key names included files by digest, so signoff's copies for the planted faults find the runs of their unchanged netlists.
     - reports/ci_time.md (CI run of 5814c1c on two cores: 2089 s, sample 1386 s, faults 322 s)
   * - J2
     - minor
     - One session per part and round adds loads: in a later round an arc with no new points still loads its deck.
     - A part loads its deck at its first transient, so a part whose points are all known from an earlier round, or all in the cache, loads none. Parts stay one for each arc.
     - tests/test_job.py (test_the_deck_loads_at_the_first_transient_and_once)
   * - J3
     - serious
     - A pool that keeps its workers runs several parts in one libngspice, whose state is global, so options and circuits of one part reach the next.
     - None needed: the pool replaces each worker after one task (maxtasksperchild=1), and a second session in one process is refused with an error, so a reused process fails its part rather than giving a wrong table.
     - tests/test_ngspice.py (one session per process)
   * - J4
     - serious
     - Two parts that make one cache key at once could read a half-written entry.
     - None needed: an entry is written to a temporary file and renamed into place. Runs and cache hits are counted apart.
     - no test writes one key from two processes; tests/test_cache.py covers staging and commit in one
   * - J5
     - minor
     - A capacitance part that leaves out a pin merges, and points of two parts with one key come out in completion order.
     - The merge needs every arc of the description and every input pin exactly once, and fails on one plan measured at one point by two parts. A result left by an earlier command is removed before the parts start.
     - tests/test_job.py (test_parts_that_miss_or_repeat_an_arc_or_a_pin_fail, test_one_point_measured_by_two_parts_fails, test_parts_merge_in_the_description_order_whatever_order_they_come in both orders)
   * - J6
     - minor
     - A part killed in a later round leaves the result of an earlier round in its folder, which the merge then reads.
     - Each part's result file is removed before the parts start, and a result is read only from a part whose worker returned. Folders are named by the arc's position in the description.
     - tests/test_job.py (test_a_job_has_a_part_for_each_arc_and_one_for_the_pins)
   * - J7
     - minor
     - The greatest part time is reported as the job's wall time, which reads low when parts queue.
     - The job's wall time runs from its first part's start to its last part's end. Only counts and core-seconds are summed.
     - tests/test_job.py (70 s from parts of 30, 50 and 40 s, by hand; a part without its start fails)
   * - J8
     - minor
     - Parts start in the description's order, so a long part can start last and run alone.
     - Not fixed: a part's size is not known before its first round. reports/ci_time.md gives the wall and core-seconds of each job.
     - reports/ci_time.md
   * - J9
     - minor
     - The pin capacitances once ran after the last arc in the same session, so a load that they did not set would hold that arc's value.
     - None needed: every run alters the ramp of every input and the load of every output.
     - a run of ``ifaged characterise --corner tt_025C_1v80`` at 9012707, as three parts, wrote a library of dfrtp_1 equal in every line but the header to lib/ifaged_hd__tt_025C_1v80.lib, built in one process
   * - J10
     - minor
     - Options sent to a session after its deck could be left out of the cache key, so a study run at another reltol would hit the normal run's entry.
     - None needed: the options are part of the deck key.
     - tests/test_study.py; reports/step_study.md (each candidate's runs in a cache of their own)
   * - J11
     - minor
     - A worker that dies in libngspice (a crash, not an error) leaves multiprocessing.Pool waiting for its result.
     - Not fixed, and not new with parts: the flow then stops at CI's time limit, never with a table. An error raised in a part names the cell, corner and part.
     - not covered by a test; signoff/pending row project:case:worker_crash

Review of the constraint build
------------------------------

The first build of the constraint search at tt_025C_1v80, on the tree of this change before ec4a402, cost about 0.5 core-seconds a trial, 9 to 10 trials a search and thousands of trials an arc, because the 6 ps split grows each 3 by 3 kit grid and recovery and removal run four histories at every entry. The constraint tables therefore leave CI: ``make constraints`` builds them at the three corners and commits constraints/CORNER/CELL.json, ``ifaged write`` reads those files into the libraries beside the delay tables that CI characterises, and CI rechecks them. One reviewer, who saw only the requirements (issue 16), the plan and a statement of this change with the measured costs, and not the code, found the rows below. The rows give the reviewer's cases; the fixes and what covers them are this project's.

Plan sentences that change: the constraint tables of the sample cell are built by ``make constraints``, not by the CI sample; each file names what it was built from and is refused when that differs from what CI builds; CI rechecks the committed values at points off the grid and by replaying the grid corners.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - serious
     - A digest of the netlist and the cell description alone lets a stale table through a change of the model files, the ngspice version, .spiceinit, the deck, the kit header, the corner row or a search setting.
     - Each file records the deck key of its job (deck text, every file it includes with the model files, .spiceinit, ngspice version), the digest of the kit file, the corner row and every setting of the search and its retries. ``ifaged write`` stops on any difference, naming the file and the input. A change of the search code alone is noted and left to the checks.
     - tests/test_constraint_flow.py (another netlist, deck key, kit digest and settings each refused; other code noted; missing, garbled and misplaced files refused); signoff/pending row project:case:constraint_code
   * - K2
     - serious
     - If a planted fault's build wrote the aged library, the digest stop would fail every fault for the wrong reason.
     - None needed: the fault entries build with ``make aged`` and run ``make deltas-reference``, neither of which writes a library.
     - signoff faults in the CI run of reports/ci_time.md
   * - K3
     - serious
     - The change takes the constraints of all three corners out of CI, where issue 16 allows only the tt corner's to leave, and the mission pair alone is past the 60-minute limit on two cores.
     - Taken as stated: the shortfall stands on signoff/pending, and ``make library`` (not built yet) is to run ``make constraints`` under its own sign-off. In the first ``make constraints`` run of this change, the tt tables took 17,899 transients and 5,898 core-seconds (the record that constraints/ holds, whose tables ec4a402 reproduces), and the fresh mission job ran 61,603 transients and 11,964 core-seconds in its first round alone.
     - signoff/pending rows project:sample:constraints, project:library:full and the rows of the mission corners; reports/constraints.md
   * - K4
     - serious
     - signoff's rebuilt check compares libraries written from the same committed tables, so it says nothing about their values.
     - ifaged.verify.constraints replays the committed value at the corner entries of every table (four of a 2-D table, two of a 1-D one): every kept search must pass at the value and one must fail 1 ps below it; a pulse at its own ramp is exempt from the lower trial.
     - tests/test_constraint_check.py (a value that holds, one failing in one search, one still passing 1 ps below, the floor exemption, a garbled solved list); ``make checks``
   * - K5
     - serious
     - One fixed point per table samples 3 to 6% of a refined grid and misses errors that scale with the value.
     - Two points per 2-D table, one in the first and one in the last interval of index_1 and both ends of index_2 between them, and one per 1-D table, at 0.29, 0.37, 0.63 or 0.71 of an interval.
     - tests/test_constraint_check.py (every point strictly inside an interval at a fraction that is not dyadic, both ends of both axes reached)
   * - K6
     - serious
     - Bisecting every side state and history from the wide bracket at every point costs about 1,900 trials at three corners, 8 to 13 minutes of two cores.
     - The search that is the most demanding at the nearest grid point is bisected from the wide bracket; every other kept search is tried once at the table value plus 8 ps, where a failure is a miss.
     - tests/test_constraint_check.py (the most demanding search picked with unequal values in both orders, another search failing at the table plus 8 ps, a bisection 8 ps out and just inside); reports/ci_time.md
   * - K7
     - serious
     - An arc left out of a library when its grid does not converge leaves OpenSTA checking nothing on that pin.
     - Not taken: the project's rule leaves a model that misses out of the library and lists it by name, corner and error. ``ifaged write`` leaves out an arc whose worst middle is past 8 ps, naming it, and writes one that stopped within 8 ps with a note. Every arc of the committed tt tables converged.
     - tests/test_constraint_flow.py (an arc that stopped at 9.5 ps left out and named, one at 7.9 ps kept with a note)
   * - K8
     - serious
     - Nothing ties the fresh and aged files of the mission pair together, so one can be rebuilt alone onto another index.
     - ``ifaged write`` reads the partner that a file's shared_index names and stops unless every arc has the same index in both. The tt tables are not on a shared index.
     - tests/test_constraint_flow.py (a partner with another index, an equal one, a missing one)
   * - K9
     - serious
     - Aged splits of their own need fresh runs, a seed from the written maximum can start up to 84.8 ps off, and a 4 ps bracket needs at least 6 runs, more than the plan's 5.
     - Both jobs rerun on the union of their indices and histories, as the delay tables do; every search is seeded from the fresh value of the same side state, stored value and history; the cost is the measured one.
     - tests/test_constraints.py (seeds by search label, and none from another point); signoff/pending rows of the mission corners, whose pair is not yet rerun
   * - K10
     - minor
     - Any change to the text of the aged netlist, down to a last digit of a shift, stops the write and forces hours of ``make constraints``.
     - Not taken: the netlists are written by the project's own writer, and a stop is the intended outcome of a changed netlist.
     - tests/test_constraint_flow.py (another netlist refused)
   * - K11
     - minor
     - The 1 ps sweep across a bisected setup was left out of the change.
     - The sweep runs in ``make test`` and in the report.
     - tests/test_constraint_sweep.py; reports/constraints.md (Second simulation)
   * - K12
     - minor
     - signoff's trial 30% short of a table value sits on the wrong side or within noise of a negative or near-zero value.
     - Not the project's to change: signoff's rule is the tool's. Its constraint items passed at tt with holds of -138.2 and -330.8 ps and a recovery of -351.8 ps in a run of ``signoff run --only arcs`` on the tt library of this change before ec4a402.
     - signoff arcs in the CI run of reports/ci_time.md

Third review: constraints at tt and their cost
----------------------------------------------

The constraint tables of dfrtp_1 at tt_025C_1v80 (built at ec4a402) were probed with bisection decks written apart from the project, with the same 10% pushout, 0.5 fF load, sense and sign, by small probes of the checks and by a seeded mutation draw (seed 20261221, three mutants a file). One reviewer read the plan's changes to the constraint search and the engine. Setup and hold held at every point tried (32 of 32 within 8 ps, grid entries within 0.31 ps). The rows give the review's cases; the fixes and what covers them are this project's. Q1 to Q3 were built by the engine issue after it, Q4 and Q5 by the cost issue after that.

Plan sentences that change: the history set is the product of how the stored state is written (edge, holding pulse, clear, dc) and the levels of the other inputs while it is written (each data assignment, and the clock stopped or pulsing during a clear), for the delay and the constraint tables alike; a recovery or removal search holds a dc write into its own assertion of the pin; the record lists the nets that float before the measured edge with their level under each history; an arc is written only where every run off its final grid lies within the 8 ps bound.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - serious
     - The one off-grid point of each pulse-width line lay in its last interval, where both ends sit at the pulse's own ramp (0.87 ns gives 1.45 = 0.87 / 0.6), so the bisection could only return the interpolated value. The CLK high-pulse entry at 0.07125 ns set from 0.166 to 0.100 ns, below its own ramp, and a RESET_B entry set 116 ps short both passed the constraint check, the table check and the write.
     - ``ifaged.verify.constraints`` replays every entry of a pulse-width line (eight at tt) and places the line's off-grid point, at the fraction of its number, in the first or last interval with an end above the pulse's own full ramp; a line wholly at its floor keeps its place over every interval and says so; a trial at the table value plus 8 ps is held at the floor. ``ifaged.verify.tables`` reads the kit header of its corner and fails an entry below its full ramp, naming cell, arc, table, entry and both values.
     - tests/test_constraint_check.py (on ngspice: the tt CLK high pulse at 0.07125 ns set to 0.100 ns, and the RESET_B low pulse at 0.255 ns and at 0.1325 ns set 116 ps short, each failing and named; lines with the fast or the slow end above the ramp; a line wholly at its floor; a trial held at the floor); tests/test_verify.py (0.5 ps below the ramp fails and at it passes; the corrupted files; a missing or garbled header, an unknown corner, a result of another corner); reports/constraints.md of 140916c (every entry of the three lines replayed at tt and held)
   * - M2
     - serious
     - With the tree's tt reltol changed from 1e-3 to 1e-4, ``ifaged write --constraints`` accepted the committed tables without a word, because the inputs it compared were rebuilt from the file's own tolerances, and deck.py, measure.py, cells.py and liberty/table.py were not in the code digest.
     - The write compares the file's reltol, trtol and chgtol with those that characterise now chooses for the corner (the mission pair's for a file with a shared_index, a lone corner's otherwise), stops naming the file, the tolerance and both values, and rebuilds the compared inputs from the tree's tolerances. The code digest covers those four modules beside the four of the search.
     - tests/test_constraint_flow.py (the committed tt tables refused with RELTOL, TRTOL or CHGTOL changed alone; a shared file compared with the pair's tolerances and refused at a lone corner's, a lone file refused at the pair's; a missing or garbled tolerance named; the digest changes with each of the eight modules and fails on a missing one)
   * - M3
     - medium
     - ``deltas.library_points`` on a pair of libraries that carries constraint arcs raised "the fresh and aged delay tables do not share one index", because constraint groups have no delay table. The mission libraries will carry constraint arcs once their tables are built.
     - Arcs with no delay table in either library are passed over; an arc with delay tables in one library only fails, named.
     - tests/test_deltas.py (case libraries with a setup arc of D give the clock arc's points alone; delay tables in one library only fail)
   * - M4
     - serious
     - A refinement that stops at its point limit reported the worst cell middle (6.75 ps) while a run at an edge middle had missed by 13.50 ps, and the arc was written "within 8 ps".
     - The record gives worst_run_ps, the worst of every run off the final grid against the final table, edge middles included, beside the worst cell middle. ``ifaged write`` leaves out an arc whose worst run is past 8 ps, converged or not, naming it and its error, and refuses a file whose record lacks the figure.
     - tests/test_grid.py and tests/test_constraints.py (an edge middle of an earlier split, off the final grid, counted in the worst run of a table and of a line); tests/test_constraint_flow.py (an arc at 8.001 ps left out converged or not, one stopped at 7.999 ps kept with a note, a missing or garbled figure refused); reports/constraints.md of 140916c (every tt table converged, worst run off the grid 7.13 ps in the hold tables)
   * - M5
     - minor
     - The README said the constraint check runs at each of the three corners; the Makefile runs it at tt only.
     - The README says that the check runs at each corner whose tables are committed, tt_025C_1v80 alone until the mission pair is built.
     - README (Own checks)
   * - M6
     - minor
     - Mutants that survived the unit tests: the related edge's 50% point moved by its whole ramp (caught only by the ngspice check, 2274 ps off); the place rotation of 1-D check points negated (no effect while dfrtp_1 is the only cell); the reference reader's absolute tolerance set to zero.
     - A unit test fixes the related edge's 50% crossing at the origin, the constrained one the value before (setup, recovery) or after it (hold, removal), and a pulse's two crossings its width apart. A case cell whose first pulse-width arc has one table fixes the place of every line table. Reference rows rounded apart near zero test the absolute tolerance.
     - tests/test_constraints.py (the trial timeline of every kind, with either ramp the longer); tests/test_constraint_check.py (tests/cases/constraint_check/nokit_pulse_first.toml and nokit_dfrtp, every line's place by its number among the cell's lines); tests/test_deltas.py (rows one unit of the sixth decimal off read, 1.1e-6 and 2e-6 ns off fail; listed miss: a row of unequal six-place delays one unit off, refused by 3e-17 ns of rounding)
   * - M7
     - serious
     - Bisections with decks written apart from the project found the tt removal of RESET_B at (0.01 ns, 0.01 ns) 26.5 ps more demanding after a clear pulse with D held at 1 (290.31 ps against the table's 263.81 ps) and 13.1 ps after a clear held from the operating point with the clock stopped. The stack node a_805_47 of the master latch's clear feedback floats while RESET_B and CLK are low and keeps the charge of its last event (-0.14 to 1.00 V across histories); the project's clear history returned D to 0. Recovery was 7.8 ps more demanding after a clear held from the operating point with one clock pulse.
     - The history set is the product of how the state is written and the levels of the other inputs while it is written: ten histories of Q low for dfrtp_1 (edge, hold, and clear and dc each with D at 0 and 1 and the clock stopped or pulsing) and two of Q high. A recovery or removal search holds a dc write into its own assertion of RESET_B. The record lists each floating net with its level under each history. The tt constraint tables are rebuilt on the new set.
     - tests/test_constraint_histories.py (the three rows, tests/cases/histories/dfrtp_1_tt.toml: each history bisected by the project within 1 ps of the review's value and a_805_47 within 0.05 V of its level; the committed table at least as demanding as each, to the 0.5 ps resolution; the record of the rebuilt removal table spans a_805_47 from below -0.1 V to above 0.95 V); tests/test_stimulus.py (the product set, the data level and clock pulse of every clear and dc write, the held dc write); tests/test_constraints.py and tests/test_job.py (floating nets just past and inside 2% of the supply, either order, a driven net moving with the corner alone, missing levels); reports/constraints.md of 140916c (the tables rebuilt on the product set: removal at 0.01 ns, 0.01 ns 289.81 ps from clear_D1, recovery there -174.79 ps from dc_D1_pulsed; the constraint check 15 of 15 off-grid points within 8 ps, worst -5.26 ps in removal, and 48 of 48 replayed entries)
   * - Q1
     - serious
     - A process pool that reports a lost worker (Python's) fails every pending job unnamed when one worker crashes, so one cell that crashes every time blocks the whole library.
     - Every parallel step runs its tasks through ``ifaged.workers``: one spawned process a task, at most one a core, the parent waiting on the result pipes and process sentinels with no clock and reading each exit code. A task whose target raises, that cannot start, or whose process ends without a result or with a non-zero exit fails at once on stderr by its label (cell, corner and part for characterise), and the other tasks go on and keep their results. Characterise, the stress step, the Id-Vg check, the constraint check, the delta check and the step study use it.
     - tests/test_workers.py (a task that kills itself with SIGKILL, first and last, on one and two workers; a raising task; os._exit(0) without a result; exit 3 after a result; an 8 MB result; a task that cannot start; unreadable and unsendable results; jobs 0 refused); tests/test_pair.py (two mission pairs on two workers, one of whose parts kills itself: that pair fails by name, the other is written); tests/test_constraint_check.py (a constraint worker that cannot start fails by its arc)
   * - Q2
     - serious
     - Cached a run at a time, a resumed session sends no alters for the hits, so the first miss after them runs at the deck's template slew (115 ps off in the D setup at 1.5 ns) and is cached under a correct key.
     - Every run enters the cache as it ends, written aside and renamed. Every run sends, and its key holds, the absolute value of every input waveform, every output load and every gate offset of the netlist (``Bench.setting``), and a run that leaves one out is refused; simulator options are part of the deck key and are sent at the load. A failed run is never cached.
     - tests/test_characterise.py (on ngspice: a reloaded deck asked for one cached point alone runs nothing and gives the cached values, and the first miss after a string of hits equals the same point run alone on an empty cache; it fails when the waveforms are not sent after a hit); tests/test_job.py (a part stopped after one and after three runs resumes with that many hits and the same values; a failed run leaves no entry; after hits a miss sends every waveform and the load); tests/test_pair.py (every run sets every offset at its absolute value, zero for the fresh run; a run without a source or a load is refused); tests/test_cache.py
   * - Q3
     - serious
     - The union of kept side states across separate fresh and aged jobs needs an exchange both ways; with two workers taking two fresh jobs first, both wait for partners queued behind them.
     - The mission pair of a cell is one job on the aged netlist (``ifaged.char.pair``): every point runs with its gate offsets altered to zero for the fresh table and to the shifts for the aged one, on one loaded session. The histories are chosen in both and each group keeps those that either keeps, both tables refine on one grid, the delay and transition delta splits run inside the part, and an aged constraint search starts from the fresh value of its own point. No job waits for another.
     - tests/test_pair.py (two pairs on two workers finish with no partner; delta splits of delays and transitions, the point and round limits; the union of histories in either order; fresh runs first at each point); the mission pair build of the sample item in CI; reports/zero_offset.md (the zero-offset runs against the fresh netlist at the slowest grid corner of each arc)
   * - Q4
     - serious
     - The plan's 49 minutes for six cells' constraints at ss is below the 11,964 core-seconds that dfrtp_1's fresh job took alone, so refined constraints cannot stay in CI.
     - Refined tables are built by ``make constraints`` and committed; CI rereads them, refuses stale ones and rechecks the corner entries and the off-grid points. Every search of a constraint table (side state, stored value and history) is bisected at the four corners and the centre of the kit's index (a line at its ends and centre), and the least set, taken greedily, that holds each of those points within the 0.5 ps resolution of the most demanding runs at the other entries. The constraint check trials every dropped search at table value + 8 ps at its off-grid points.
     - tests/test_constraints.py (a search leading at the centre alone kept, one within 0.5 ps dropped, 0.45 and 0.55 ps at one point, ties in either input order, missing or garbled values, an arc on a stand-in job); tests/test_constraint_check.py (a dropped search 8.5 ps past the table between grid points misses, 7.9 ps passes; a group with no kept history allowed, a table without one refused); tests/test_pair.py (both ages run the union); reports/constraints.md (cost before and after, and the rebuilt tt tables against the earlier ones at the kit's grid); reports/ci_time.md; signoff/pending row project:sample:constraints
   * - Q5
     - minor
     - A half bracket of a quarter of the extrapolated change costs 6 to 9 runs on straight rows and still widens in bent intervals.
     - A fresh search extrapolates or interpolates the two nearest solved entries of its row, else its column, with a half bracket of 1.5 times the miss of the last seed along that line, at least 4 ps (16 ps before the line's first miss). Without such a line it falls back to the bilinear cell, the nearest point and the wide bracket. Runs and searches are recorded per table and seed.
     - tests/test_constraints.py (row and column extrapolation to 90 ps and interpolation to 75 ps by hand, a pulse-width line, misses of 2.6 and 2.7 ps giving 4.0 and 4.05 ps, a line's first search at 16 ps, the hint ahead of the line, runs per seed and table); reports/constraints.md (runs a fresh search, before and after)
