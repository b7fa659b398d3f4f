Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by working concrete cases through it at the worst corner. Each row below is a fault that the review could show, with the fix now in the design and the test or run that covers it. Rows 11 and 12 come from a second reading of the plan, and rows 13 and 14 from simulation of the first cuts; they are kept in the same form. A run named here is one of the benches in ``signoff/macrostrobe.toml`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - Slow corner, 800 MHz. With the fine code counting legs switched on, code 21 sat about 70 ps above the minimum, so the master at tap 0 was already past T. The walk read late, late, early, early, late, kept tap 3 and locked at 2T with the slave 312 ps off. A loop run started by force cannot see this.
     - breaks quarter error and lock
     - The fine code counts legs switched off, so code 0 is the true minimum delay. The walk starts at (tap 0, fine 0). A lock counts only with the master within two fine steps of T.
     - ``model`` bench from reset at 533 and 800 MHz (lock_time rows); logic case ``walk_takes_first_late_after_early``.
   * - 2
     - Slow corner. A current ratio of 5 from 60 ps gave at most 240 ps of fine range, 2.67 coarse steps of 90 ps, and less in practice because only the starved edge scales.
     - breaks fine_span
     - The starved part spans about 35 to 280 ps (72 units down to 9) and the coarse step stays at or below 70 ps at the slow corner. Leg and switch capacitance is kept well below the starved node's load.
     - ``segment`` bench, fine_span at every corner and both temperature ends. The planted MSB-leg fault (the leg at unit width) is caught by the rows ``fine_carry_dnl`` (``carry`` bench, the step from code 31 to 32 in local steps, -20.1 LSB at ss in a run of the patched copy against -0.02 at tt without it) and ``fine_monotonic``, because the delay then falls from code 31 to 32. ``segment_monotonic`` reads it too. It moves fine_span by only about 10% (3.76 to 4.92 at tt in a segment run of the patched copy, against 4.23 to 5.53 without it), since the ends of the range are set by the fixed leg and by every leg on, so fine_span does not catch it.
   * - 3
     - Slow corner. The lock could land one coarse step above the walk code, where the 1/I law gave a fine step of 10 to 13.5 ps and the quarter-cycle budget grew to about 21.5 ps.
     - likely breaks quarter error
     - The fine step is printed for the lock window and held against the quarter-cycle budget. Row 11 moves the walk code, which changes this window, so the budget is rechecked there.
     - ``model`` bench prints ``worst_fine_step_ps``; quarter_error from the ``loop`` bench.
   * - 4
     - Slow corner, 200 MHz below-range case. The master reached 5.2 ns, past the 5 ns period, so the search locked near code 6 and the flag stayed low.
     - likely breaks range_flag
     - The below-range case runs at 150 MHz. The bench refuses to run when 1.1 times the longest master delay reaches the period. The walk ends at (tap 9, fine 63) and the flag rises when no late point follows an early one.
     - range_flag row at every corner; logic case ``no_crossing_150``.
   * - 5
     - Slow corner near 760 MHz. The retimed decision changed 0.73 to 0.83 ns after a receiver edge while the logic clock arrived 0.76 to 0.96 ns after it, so the logic could capture a changing value. Icarus has no clock tree, so no logic run shows this.
     - likely breaks lock in silicon
     - The detector shifts one decision an input cycle into an eight-bit register, and a word register loads on the divider's ``load``, one input cycle after the ctl_clk rise and seven before the rise that reads it.
     - ``wordgap`` bench (rx, pd and div8) at 533 and 800 MHz, row ``word_gap`` of at least 2 ns at every corner.
   * - 6
     - Slow corner, tracking between codes 15 and 16. If bit 4 switched 50 ps after bits 0 to 3, a passing edge saw code 0 or 31 and moved by up to 150 ps. Ideal bridges switch every bit together, so the loop run hid it.
     - likely breaks strobe placement in silicon
     - Each segment has its own ``codereg`` that changes all six bits on the falling edge of ctl_clk, with each driver scaled to its leg. Taps move only during the search.
     - ``codestep`` bench stepping 15 to 16 and 31 to 32 across the clock phase, row ``code_step`` of at most 1 ps outside the two codes' delays.
   * - 7
     - 800 MHz loop run from five codes away. One update took 80 ns, one code was 20% of the offset, so a model half a step off read 40%, and sixteen codes would have needed 1.76 us of simulation.
     - likely breaks model_agreement and the run time
     - Eight decisions a logic cycle and one update every two logic cycles (20 ns). The loop run starts 16 codes away. Agreement is taken over the approach up to the first reversal, as a share of the 16-code offset, and the lock codes must agree within one code.
     - ``loop`` bench with its CPU time; tests of the agreement measure in ``tests/test_model.py`` (one- and two-code shifts, garbled input); logic case ``detector_offset_half_step``.
   * - 8
     - Fast corner, -40 C, reference from enable. The body-bias generator's branches carry picoamperes while the n-well holds about 0.5 pF, so the time constant reached 13.5 us against the 500 ns limit.
     - likely breaks iref_settling
     - The generator drives only the gate of a unity-gain buffer that drives the n-well and supplies its junction leakage. The generator and the buffer stay on with the supply, and settling is taken from enable.
     - ``iref`` bench from enable at every corner (iref_settling row).
   * - 9
     - Any approach of four or more updates. The loss-of-lock rule fired before lock had ever been declared.
     - breaks the lock sequence
     - The loss rule applies only once locked.
     - logic case ``force_sixteen_codes_away``: ``locked`` rises once and stays.
   * - 10
     - CI as first planned took about 35 minutes, past its 30-minute aim, because the loop runs were long.
     - margin risk
     - The shorter loop runs of row 7. The CI time is measured on a clean clone for every landing.
     - whole CI run on a clean clone, its time recorded with each landing.
   * - 11
     - Lock at 533 MHz and 1.89 V just above code 21. Code 21 is only 6% of the fine delay range, so the lock has about 14 ps of fine delay below it, while each segment has about 420 ps of unstarved delay. A supply fall to 1.71 V slows that part by more than 3.4%, tracking runs into code 0, cannot change the tap, and the loop loses lock. Corner benches lock afresh at fixed conditions, so no row shows it.
     - breaks lock in the field
     - The walk holds the fine code at one third of the fine delay range (code 50, the ``WALK_FINE`` parameter), which leaves about 80 ps of room below the lock at the slow corner. It visits (tap 0, fine 38) on the way, because the climb from code 0 to code 50 alone moved the master by 0.47 T at tt with the measured tables. The point was at fine 25 until the extracted segment's tables at ss put 0.452 T between codes 25 and 50 and 0.078 T below; code 38 splits that climb into two moves of about 0.28 T. The fine step in the new lock window is printed and held against the quarter-cycle budget.
     - logic case ``drift_slowdown_after_lock`` (the coarse part slows by 12% after a lock at 533 MHz and tracking must hold lock with the flag low); ``worst_fine_step_ps`` and ``walk_step_max_frac`` (row ``walk_step``) from the ``model`` bench.
   * - 12
     - The n-well buffer was biased from the core, which carries no current while ``en`` is low, so the 0.5 pF n-well drifted on junction leakage. When ``en`` rose, the core needed the n-well bias to start and the buffer needed the core's current to drive it, so start-up depended on leakage and on how long ``en`` had been low.
     - likely breaks iref_settling
     - The n-well buffer and the body-bias generator are biased from a small always-on branch of their own that does not depend on the core.
     - ``iref`` bench, settling taken after a long disabled period, at both temperature ends.
   * - 13
     - Slow corner, -40 C. The plan's two-transistor body-bias generator carried about 4 pA there, so the simulator's own junction conductance moved its output by 11 mV and the reference current fell by more than 10%, while at the fast corner and 125 C the same pair drew 46 uA. Found in the reference's own bench, not in a reading of the plan.
     - breaks iref_temperature
     - The generator is now a pfet_01v8 diode against a pfet_01v8_lvt follower, both on fixed currents from the always-on branch, with a resistive divider taking the body bias from their difference. This changes the plan's reference section and has not had a separate reading of its own.
     - ``iref`` bench at every corner and at both crossings (iref_temperature, iref_settling).
   * - 14
     - Typical corner, 800 MHz closed loop. The plan's fine stage (two NMOS-starved inverters with binary legs on the starved node) shared charge between the legs and the starved node, so its delay depended on the clock period and on how many switches were on. The closed loop on transistors stopped passing edges once the code rose past 50 and never held lock. Found in the loop run.
     - breaks loop_lock
     - The code now sets one DAC current, mirrored into one NMOS tail that starves inverter A's fall and one PMOS tail that starves inverter B's rise, each ramp ending on an identical plain inverter. Every edge passes one starved transition and the starved nodes see no switch. This changes the plan's fine stage from two NMOS-starved inverters.
     - ``segment`` bench (monotonic, fine_span) and the ``loop`` bench at the typical corner.

Checked and found sound in the same reading: the detector's sign and the false point at T/2, the fine search at the kept tap, the fast corner's reach at 533 MHz, the walk at 533 MHz at every corner and at 800 MHz at the typical and fast corners, NAND delay drift over temperature, power, the mismatch budget with an A_VT of about 5.5 mV um, the duty budget, and the reference's error over temperature after trim.

Review of the first closed loop
-------------------------------

The landed design was reviewed again after its first closed loop on transistors, by reading the cells, benches, logic, model and notes, with one short segment run at the slow corner and a whole CI run on a clean clone. Rows 15 to 23 are the faults it found, rows 24 to 28 come from a second reading of the plan's changes. The figures that the tests give now are in the README's table and in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 15
     - Typical corner, 800 MHz loop. The slave's falling edge ran about 45 ps behind its rising edge, so the quarter-cycle error over both edges was 54 ps, and rise minus fall reached -70 to +97 ps over the corners at tap 9. The fine stage starved the fall with an nfet tail and the rise with a pfet tail, and each coarse cell's forward and return NANDs differed in size and load.
     - breaks quarter error and duty
     - Forward and return NANDs are now equal in size and load, so the coarse line cancels its own skew to a few picoseconds. The fine stage is to pass both edges through identical n-starved falls on a true and a complement path, recombined by a latch (row 25).
     - ``segment`` bench prints ``edge_skew_ps`` at taps 0 and 9, codes 0, 50 and 63, both temperature ends (project row ``edge_skew``, ±3 ps); quarter error over both edges from the ``loop`` bench.
   * - 16
     - Slow and fast corners. Every segment bench and the model's tables used an ideal 10 uA, while the reference gives 7.0 uA at ss and 13.6 uA at ff at its reset trims, and its current trim could not reach 10 uA at ss.
     - breaks segment_delay_min and model agreement
     - Every bench that holds a segment takes its bias from the reference cell. The bias include finds the trims as bring-up would, the current code nearest the typical corner's current at 25 C and the TC code of the reference bench's own search, and every bench prints ``ib_ua``. The trim range now spans 0.47 to 1.5 times the reset current. The mismatch bench, which runs at the typical corner alone, holds the reset codes, where that search lands.
     - ``iref`` bench prints ``trim_i_code`` at each corner; ``segment``, ``path``, ``codestep``, ``harm``, ``mismatch`` and ``model`` print ``ib_ua`` and the trims.
   * - 17
     - Loop run at tt and ff. The logic's outputs were unknown at the operating point, so the trims sat low and the reference was still settling at the force, and the ff loop took a false lock and lost it.
     - breaks loop_lock and agreement
     - The harness drives the logic's reset values from time zero at the bring-up trims, every buffered line inside the core has its initial level, and the run prints when ib1 to ib5 came within 1% of their final value and when the force came.
     - ``loop`` bench prints ``bias_settle_ns`` and ``force_ns`` and fails when the force comes first.
   * - 18
     - Typical corner power. 7.34 mW of analog power plus 3.72 mW for the logic is over 10 mW. The logic computed its next state three times to meet setup on the late word (1,439 cells).
     - breaks power
     - The word's majority is registered on ``ctl_clk`` and two words are skipped after each code change (row 26), which leaves 868 cells. The power row counts the logic from OpenSTA's ``report_power`` on the routed logic with the activity of the loop run's own logic.
     - ``loop`` bench prints ``power_analog_mw``, ``power_logic_mw`` and their sum ``power_mw``; ``flow`` bench.
   * - 19
     - Typical corner mismatch. The bench gave each segment an ideal source while each segment's bias comes through its own output mirror, and it averaged the rise and fall errors.
     - breaks quarter_mismatch
     - The reference with its output mirrors is in the bench, every multiplied device carries ``mult``, the mirror units are 0.5/3 for about 0.6% current sigma, and the rising and falling errors are printed apart with the worse held. The codes are those at which each sample's own master spans 1250 ps.
     - ``mismatch`` bench, 30 samples at tt.
   * - 20
     - Slow corner after extraction. The minimum master can pass T at 800 MHz, and then the walk finds early then late at 2T and locks with the slave near T/2.
     - breaks lock and range_flag
     - A harmonic check samples the detector reference with segment 2's spare replica output on both edges (row 24) and the logic raises the flag and stops the walk when a master lies between T and 2T. The minimum-delay target is 220 ps at ss (row 27).
     - ``harm`` bench (``harm_below``, ``harm_above``, ``harm_duty``); model cases above the range at every corner; logic case ``above_range``.
   * - 21
     - 533 MHz at every corner. With the walk code at 50 the fine search ran over codes 50 to 63 of the lower tap, where the fine steps are 10 to 45 ps.
     - likely breaks quarter placement at 533 MHz
     - The lock-landing rule of the plan's sequencer: one vote at (late tap, fine 0) sends the search below the walk code at the upper tap when it reads early, so the lock lands where steps are small.
     - ``model`` bench prints ``fine_step_at_lock_533_ps``, ``fine_step_at_lock_800_ps`` and the room below the lock at both rates and every corner; logic cases ``lock_landing_early_branch`` and ``lock_landing_late_branch``.
   * - 22
     - Every corner, tracking. A fine code step moved the segment's edge 120 to 183 ps outside the two codes' delays, because a switching DAC leg shares its drain charge with vn.
     - breaks strobe placement on every update
     - Off legs into a dump held at vn's level with dummy switches, or cascoded legs (row 28).
     - ``codestep`` bench on LSB-only steps at the lock codes (40 to 41, 44 to 45) and on the carries 15 to 16 and 31 to 32; project row ``code_step``.
   * - 23
     - Slow corner. The 150 MHz below-range case refused to run because the longest master reached 6.6 ns.
     - range_flag unmeasured
     - Both range rates come from the bench's own tables at each corner: below the range the highest whole MHz whose period exceeds 1.1 times the longest master, above it the lowest whose period lies 5% or more below the shortest master.
     - ``model`` bench at every corner prints ``below_range_mhz`` and ``above_range_mhz``.
   * - 24
     - The harmonic check sampled on segment 2's rising edge alone switches at 2·duty·T. With a 46% reference an in-range master is flagged, and with a 54% one an input above the range passes and locks at 2T.
     - breaks range_flag and lock
     - Two samples, one on each edge of segment 2's replica output, switch at 2·D·T and 2·(1−D)·T. Where they disagree the first main vote decides.
     - ``harm`` bench with the reference at 46% and 54%; model cases at 800 MHz and above the range at 46% and 54% duty.
   * - 25
     - Starving both sides of each inverter leaves each ramp ending near a different threshold, about 6 ps of skew for every 10 mV of offset, against the ±3 ps row.
     - breaks the rise-minus-fall row
     - True and complement n-starved paths recombined by a latch, so both edges pass identical circuits.
     - ``segment`` bench ``edge_skew_ps`` at every corner and both temperature ends.
   * - 26
     - Registering the word adds a cycle, so with one skipped word each vote reads the previous point, the walk stops one point late and tracking dithers over three codes.
     - breaks lock placement
     - The word now loads one input cycle after the ctl_clk rise, so its majority runs into the sequencer without a register, and two words are skipped after each code change. An update takes three logic cycles (it took four with the vote registered and three words skipped, row 42).
     - logic bench lock cases; the loop run's dither at lock.
   * - 27
     - A 230 ps minimum times 1.25 for extraction is 287.5 ps, above 280, and the rise-minus-fall budget sat under a ±5 ps row.
     - breaks segment_delay_min after extraction
     - Target at most 220 ps on the schematic, itemised by stage in ``doc/segment_budget.md``; rise minus fall within ±3 ps.
     - ``segment`` bench at ss; the extracted segment in the layout's configuration.
   * - 28
     - A dump that drifts more than about 4 mV from vn, or a switch's own channel charge on an LSB-only step, still moves vn beyond the 1 ps row, and an always-on DAC draws 72 units a segment.
     - breaks code_step and power
     - A regulated dump with at most 2 mV of offset and dummy switches, or cascoded legs, with the unit current chosen with the power budget.
     - ``codestep`` bench; ``power`` row.

The review also found measurements that did not report what their names said, each fixed in its bench: duty is now the worst over taps 0 and 9 at codes 0 and 63, the mismatch bench runs at each sample's own lock codes, the lock-window step is taken at the codes the loop locks on, the reference bench loads each output with a fine stage's bias input and times a trim step (``trim_step_ns``), the model votes on words as the detector and divider form them, the word gap is taken at the logic's clock with the detector fed through replicas, and every ``m=N`` carries ``mult=N``.

Review of the corners
---------------------

The design as it stood after the corners was reviewed by reading its fine stage, benches, loop bench, logic and model against the specification, with one segment run at the sf corner, a whole CI run on a clean clone and model cases at other rates and duties. Rows 29 to 36 are its findings, rows 37 to 41 come from a second reading of the changes it asked for, and row 42 from a step run of the transistor loop made during that review. The figures that the tests now give are in the README's table and in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 29
     - Every corner, loop bench. The transistor run started at the model's lock code and the agreement figure divided by a 16-code offset that no run applied, so two runs that dither by one code read 12.5% whatever happened, and the logic's own ``locked`` never rose.
     - the model_agreement row was void
     - The transistor run starts five codes above the model's lock code, preset at reset (``TAP_RESET`` and ``FINE_RESET`` of ``dll_ctrl``), and runs until ``locked`` has risen and held for one update. Agreement is the largest code difference over the approach up to the first reversal in either run, as a share of the five codes applied. The run fails when the first correction moves away from lock, when ctl_clk does not come once every eight input cycles, or when a word does not carry eight decisions.
     - ``loop`` bench at tt, ss and ff; ``tests/test_loop.py`` (one-code lag gives 20.0, two-code lag 40.0, runs that part in opposite directions, garbled input, a correction away from lock, a missing ctl_clk, a short word).
   * - 30
     - Typical corner, 800 MHz. Power was 11.47 mW against 10, and each fine stage drew about 365 uA whatever it did: a DAC whose off legs ran into a dump, and a ramp tail steered at 3.5 times the DAC current.
     - breaks power
     - The loop run prints each block's supply power over its locked window, from its own supply net in ``macrostrobe_core``. The DAC unit is 1 uA with the bias mirror halved, and the ramp devices are smaller. The tail is still always steered, and the coarse line takes about 60% of the plan's share for a segment, so the row is not yet met.
     - ``loop`` bench at tt (``power_*_mw`` and ``power_mw``); ``segment`` bench ``power_uw``; attempts in ``doc/failures/seg.md``.
   * - 31
     - Every corner. A segment's rise minus fall was set by the width of its output pull-up and moved with the code, and the slave's falling edge landed 12 to 32 ps late in the loop against 4.9 to 11.7 ps in the segment bench, because the receiver drove segment 1 and the slave while every other segment was driven by a segment output.
     - breaks quarter_error and edge_skew
     - Segment 1, the slave and the detector's reference replica are each driven through ``segdrv``, a copy of a segment's output stage loaded as a segment output, so every segment sees the same drive and the rising lock still cancels. The stage that is symmetric by construction waits, since ``edge_skew`` has three or more recorded attempts.
     - ``loop`` bench, slave edges on both senses; ``segment`` bench ``edge_skew_ps``.
   * - 32
     - Slow corner, 800 MHz. The lock sat on tap 0 at code 53 with 7.5 ps a code, the codes dithered over three values and the slave took every one, so the slave's rising edge alone spanned 18.6 ps.
     - breaks quarter_error
     - The slave has its own code (``slave_fine``) and code register. It is loaded from the master's code when tracking begins and on force, and in tracking steps one code towards the master's whenever the two differ by more than one.
     - logic cases ``slave_at_lock_ss_800``, ``slave_still_under_three_code_dither``, ``slave_follows_drift`` and ``slave_on_reset_force_and_flag``; ``loop`` bench prints the master's and the slave's dither.
   * - 33
     - Typical corner, mismatch: 23.0 ps at three sigma against 15, with a short code-current diode and tails, and a figure that mixed the two edges' systematic offsets into one spread.
     - breaks quarter_mismatch
     - The code-current diode and the tails have four times their earlier gate area. The figure is the mismatch part of each sample (its error less the same bench's error with the mismatch switched off), on the edge of larger magnitude, with its sign; each edge's mean and sigma are printed as stretch rows. Both definitions on the same 30 seeds are in ``doc/mismatch.md``. The bench runs at a 10 ps step, because halving its earlier 20 ps moved the row's upper end by 3.15 ps, and halving 10 ps moves it by 0.59 ps.
     - ``mismatch`` bench, 30 samples at tt, runs mm-10-klu and mm-5-klu.
   * - 34
     - Crossing ss_cold. The harmonic check misread its 46% and 54% duty cases, and a line slowed by extraction moves the minimum master towards the check's thresholds.
     - likely breaks lock after extraction
     - The reference replica and segment 2's replica now carry equal loads, and h1 has its own clock chain, so the sum of the two samplers' offsets stays within 11 ps. The bench checks the logic's reading with the line 1.3 times slower than its schematic at 46%, 50% and 54% input duty, and a master just above T.
     - ``harm`` bench (rows ``harmonic_slow_line`` and ``harmonic_near_above``) at tt, ss, ff and the four crossings; ``doc/failures/harm.md``.
   * - 35
     - Segment and code-step benches. A 20 ps step limit moved a tap-9 delay by 17 ps and a code step by 7.4 ps, against rows of 3 and 1 ps.
     - figures not trustworthy
     - Each bench that judges a row in picoseconds was run at its step and at half of it, and the step came down until the row moved by less than a tenth of its limit: 5 ps for the segment and code-step benches, 20 ps for the mismatch bench, 5 ps for the model's tables and 10 ps for the loop deck.
     - pairs recorded in ``doc/failures/seg.md`` and ``doc/loop_runs.md``.
   * - 36
     - CI took 167.6 CPU minutes on eight cores, against the 160 that leave a two-core machine inside 120 minutes, and the step run of row 29 adds to it.
     - CI may not land on a two-core machine
     - The loop bench finds the lock code with a few segment runs instead of whole tables, the step run is preset at reset and stops one update after lock, and the mismatch bench's lock search is cheaper. Later, updates of three logic cycles, the reference's trim search with the bench's own supplies at 0 V, a model bench that stops at a fine table that does not rise, and the loop's logic power on the flow bench's routed layout. Each bench's CPU minutes are kept in the notes on CI time. Still open: CI took 211.4 to 227.3 CPU minutes at commits 677e029 and ab3bcad (``ci_cpu_time`` in ``signoff/pending``).
     - CI's CPU time in each closing note.
   * - 37
     - Cold start at ss, 800 MHz. A slave that only steps one code an update when the two codes differ by more than one would need 52 updates from code 0 while ``locked`` is already high.
     - breaks quarter_error after reset
     - The slave's code is loaded from the master's when tracking begins and on force, and ``locked`` holds only with the two within one code.
     - logic case ``slave_at_lock_ss_800`` on the slow corner's tables (``tests/cases/model_tables_ss.json``).
   * - 38
     - A skew calibration that nulls the master's falling edge against the reference's leaves most of the receiver-driven segments' extra skew on the slave, and its detector also sees the rising error's dither.
     - breaks quarter_error
     - No calibration is used. Every segment is driven by the same stage with the same load (row 31).
     - ``loop`` bench, both slave edges.
   * - 39
     - An offset current on the complement tail moves the falling edge by one fine step a unit, 1 to 8 ps over the lock codes at ss.
     - a trim that scales with the code
     - No such trim is used (row 38).
     - none needed.
   * - 40
     - The step run of row 29 at 4 to 4.5 CPU seconds a simulated nanosecond takes 23 to 35 CPU minutes a corner.
     - over the budget of 20 minutes a corner
     - The codes are preset at reset, so the force comes at 21 ns instead of 41, and the run stops one update after ``locked`` rises. A 40 ns probe put subcircuit expansion at 7 s, not the 136 s on record, and tolerances and step limits other than 10 ps with trtol 7 only cost more (``doc/loop_runs.md``).
     - ``loop_cpu_min`` printed by the ``loop`` bench at every corner.
   * - 41
     - With a five-code offset one code of difference is exactly 20%, the limit.
     - margin
     - Kept at five codes: one code passes, as the lock-code row allows, and two fail. Both trajectories are printed.
     - ``tests/test_loop.py`` one- and two-code lags.
   * - 42
     - Forced five codes above the lock, the transistors' first update moved one code away from lock, because the first vote still read decisions made on the codes before the force. A short transistor run of the detector, divider and code registers showed the second word after a change still holding five old decisions, since the fine stage settles over about two input cycles after its code register switches.
     - breaks model agreement and lock placement
     - Two words are skipped after every code change, the force included. The word register loads one input cycle after the ctl_clk rise, three before the code registers' edge, so the second word loaded after a change is the first made wholly on the new codes and the vote reads it straight from the word: an update takes three logic cycles and the worst lock from reset is 1504 input cycles (four logic cycles and 1688 with a registered vote and three skipped words). The model's word pipeline follows each segment's settling after the code register's edge, fitted to that run.
     - logic cases ``first_update_after_force_towards_lock`` and ``skipped_words_hold_the_old_sign``; ``loop`` bench at every corner (first correction towards lock).

Review of the drawn segment
---------------------------

The design was reviewed again once the segment was drawn, by reading the cells, benches, logic and layout scripts with single-corner runs on the drawn segment and a whole CI run on a clean clone. Rows 43 to 51 are its findings and rows 52 to 56 come from a second reading of the changes it asked for; in that review's own table they are D1 to D14, in the same order. Rows 43, 46, 47 and 49 to 51 and rows 54 to 56 are mended with the loop on the extracted segment and the model at its rate, and say so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 43
     - Every figure of the loop's configuration comes from the segment's schematic, which lost its estimated wire loads when the segment was drawn, against 1,102 fF of drawn wiring. A trial of the loop on the extracted segment missed ``quarter_mismatch`` (-16.63 ps) and the walk step.
     - figures describe no silicon
     - Mended later: the segment gets its layout key and the merged extraction in the loop's configuration, so every bench and the loop simulate it in all five places. Until then the README names every figure of the schematic as such, and ``extracted_loop`` stays in ``signoff/pending``.
     - The loop's configuration at tt, ss and ff on the extracted segment (not run yet).
   * - 44
     - Minimum segment delay at ss. With the segment driven by a schematic output cell and loaded by a dummy input, both without wiring, the row read 279.4 ps against 280. Between extracted neighbours it read 286.9 ps at 125 °C. The fine stage's output ``fwd0`` carries 6.5 fF and ``comp`` 6.3 fF, which the stage was not sized for. With resistance extracted the bench had given 332.1 ps at -40 °C, on a network with branches of 5 to 49 GΩ that no drawn shape has.
     - breaks ``segment_delay_min``
     - The segment bench drives the segment from an extracted segment and loads it with one and its replica. The fine stage's comp inverter and output pair and cell 0's turn-around NAND were resized for the drawn wiring, and the row reads 263.0 ps at ss (the fine-stage layout failure notes, Minimum delay between extracted neighbours). The resistance run is judged on its total, its nonphysical branches set aside, and sign-off stays on capacitance.
     - ``segment_min`` bench of ``signoff/segment.toml`` on the merged extraction at every corner and both temperature ends. The recorded RC run at ss gave 342.8 ps, over the limit, so moving the supply contacts and the gate connections to metal stays in ``signoff/pending`` (segment budget, Resistance).
   * - 45
     - ``segdrv`` kept 1.0, 1.0 and 0.3 fF where the drawn cell 0 had 3.15, 3.59 and 4.57 fF on ``out``, ``turn`` and ``ret1``, and ``seg_input_load`` had none of the drawn ``in`` and ``comp`` wiring. Segment 1 and the slave got sharper edges than segments 2 to 4, and segment 4 and the slave less load.
     - breaks equal drives on the drawn line
     - Both cells carry the merged extraction's capacitance on their matching nets, each capacitor with a comment naming the net it copies, every coupling taken to ground.
     - The slave's edges against the master's in the loop bench (quarter error, both edges) on the extracted segment, with row 43 (not run yet).
   * - 46
     - From five codes above the lock both runs of the loop bench are late for four updates, and the comparison stops at the first reversal, so ``agreement_pct`` can read only 0% or 20%.
     - the agreement row tests little
     - Mended later: the comparison over the approach stays, and the two runs' dither centres over a locked window of two updates after ``locked`` are compared too. The figure is the larger.
     - Unit tests of the measure; the loop bench at every corner (not built yet).
   * - 47
     - Typical corner, 800 MHz: 10.40 mW against 10 on the wire-free segment. Each fine stage holds about 0.38 mW whatever it does, through the dump and the steered tail between ramps.
     - breaks ``power``
     - Mended later, after the specification stands: the steered tail gated off once its ramp is sensed, no dump current, and the harmonic check switched off after the walk. ``power`` stays pending with its three recorded attempts.
     - Loop bench power by block on the extracted segment (not run yet).
   * - 48
     - Signoff's extraction of the segment gives 484 devices where the schematic has 276 groups of parallel devices, so the loop and the mismatch bench on it take about twice and four times the CPU.
     - CI may not land on a smaller machine
     - ``make layout`` writes the project's own extraction with Magic's ``ext2spice merge aggressive`` and ``cthresh 0``, and gives each merged device ``mult`` equal to its multiplier, since the kit's mismatch scales with sqrt(l·w·mult). The segment configuration names it as the segment's ``extracted``.
     - ``tests/test_set_mult.py``; the segment bench and the mismatch bench on both extractions (segment budget, Extraction).
   * - 49
     - At 533 MHz the model locks two to four codes away from the transistors, since every table of the model is measured settled at 800 MHz.
     - the model is off at the low end of the range
     - Mended later: the tables are measured at the rate the model runs, and the 533 MHz lock code is checked against the transistor master line settled at that rate.
     - Model bench at every corner (not built yet).
   * - 50
     - The mismatch bench reads every edge within two cycles of the operating point, before the fine stage's tail bias has settled, so its nominal lock lands four codes away from the settled loop's and its figure is of a state the locked line never holds.
     - ``quarter_mismatch`` is not of the locked line
     - Mended later: each sample's lock and edges come from the settled line, started from the settled nominal's bias nodes, then area goes to the sources that dominate.
     - Mismatch bench against the loop bench at tt, within one code and 2 ps (not run yet).
   * - 51
     - The loop deck's operating point at ff, preset for 533 MHz, found no solution after 45 CPU minutes.
     - the loop bench may fail CI at ff
     - Mended later: the deck gets a start that does not hang on the nodes that fail to converge.
     - The operating point at ff at both presets, recorded (not run yet).
   * - 52
     - The drive and load capacitors of row 45 land while the loop's configuration still simulates the schematic, where ``quarter_mismatch`` was met by 0.28 ps.
     - a met row can turn red
     - A met row that these capacitors push past its limit goes into ``signoff/pending`` with its figure and row 50 as its reason.
     - The mismatch bench of the loop's configuration after row 45 (mismatch notes, Drive and load of the drawn segment).
   * - 53
     - A test of the resistance run that allows each li1 or poly run 5% lets two runs of 4.5% add about 24 ps.
     - hides a miss
     - The RC run is judged on its total against 280 ps at ss at both temperature ends.
     - The recorded RC run, 342.8 ps at ss and -40 °C against 280 (segment budget, Resistance; ``segment_resistance`` in ``signoff/pending``).
   * - 54
     - Mismatch samples settled over ten cycles cost about five short runs each, which CI cannot take over 30 samples.
     - CI time
     - Mended later with row 50: each run starts from the settled nominal's bias nodes, shown on a few samples to give the settled edges within 1 ps.
     - CI's CPU by bench (not run yet).
   * - 55
     - A comparison of the model over the whole run turns reversals one code apart, which the lock-code row allows, into 40%.
     - a false failure
     - Mended later with row 46: the approach cycle by cycle and the locked window by dither centres.
     - Unit tests of the measure (not built yet).
   * - 56
     - The 9.98 mW of the review's trial on the extracted segment came before the capacitors of row 45, about 0.13 mW more.
     - margin of ``power``
     - Mended later: ``power`` stays pending until a run on the finished netlist passes.
     - Loop bench power at tt (not run yet).

Findings after the reviews
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 57
     - ``seg_input_load`` held its open drains with ideal 1 MΩ resistors.
     - breaks the rule on ideal elements
     - Drains follow comp through weak kit nfets, leaving the tt loop's codes as they were.
     - ``tests/test_cells_ideal.py``; the segment's failure notes.
   * - 58
     - Bring-up named no wait before rst_n. A walk started as the supply settled met ib1 at 30% of its value (ss, -40 C) and raised ``out_of_range``.
     - no lock at power-on
     - rst_n held low 5.7 us after the supply.
     - iref bench, ``startup_us``.
   * - 59
     - The results table read ``quarter_mismatch`` as met from the schematic; the extracted segment gives 20.19 ps.
     - a missed row read as met
     - The row gives both figures and its status names the miss.
     - Mismatch bench, merged extraction, 8505c0a.
