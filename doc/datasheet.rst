macrostrobe datasheet
=====================

macrostrobe is a master-slave read-strobe DLL for a wide stacked-memory PHY on SKY130 at 1.8 V (±5%), from -40 to 125 C. It takes the 533 to 800 MHz strobe clock through a 50 ohm pad, locks a master line of four delay segments to one period, and drives a fifth segment on the same codes, so the slave delays the strobe by a quarter period. The output buffer carries that strobe to sixteen DQ sampler clock inputs over 200 fF of route.

Operation
---------

Each segment is a fine stage followed by a ten-cell NAND coarse line. The tap (0 to 9) turns the edge around further along the NAND line, and each tap adds two NAND delays. The 6-bit fine code switches binary-weighted legs of a current DAC off (code 0 is the shortest delay), and the DAC current starves one transition of each clock edge. The fine stage takes its current from a peaking current reference that is trimmed to be flat over temperature, so only the coarse cells drift and tracking absorbs it.

A StrongARM bang-bang detector compares the master output with the next input edge through matched replicas. One decision an input cycle goes into an eight-bit shift register, and a word register hands eight decisions at a time to the logic, which runs on the input clock divided by eight. The word register loads one input cycle after the logic clock's rise, and the code registers take a new code on its fall three input cycles later. The logic takes the word's majority straight into its sequencer at the next rise and skips the two words after each code change, so an update takes three logic cycles and every vote is taken on decisions made on the codes in use. The two words cover the code register's edge, the fine stage's settling over about two input cycles, the detector's shift register and the word register.

After reset the logic waits 64 logic cycles for the reference and loads the trims. A harmonic check then reads segment 2's spare replica output against the detector's reference, once on each edge, at the minimum-delay point. If the master already lies between one and two periods there, the flag is raised and the walk never starts, so the loop cannot lock at 2T. Otherwise the walk steps the tap up from the minimum delay with the fine code at 50 (one third of the fine delay range), with one extra point at fine 38 on tap 0, until the detector goes from early to late. One vote at (late tap, fine 0) then decides where the lock lands: if it reads early, the fine code is bisected between 0 and 50 at the late tap, where the steps are small; otherwise between 50 and 63 at the tap below. Tracking moves the fine code by one on a majority of eight decisions, and a tie holds it. Lock is declared after two reversals, and lost after four steps in one direction.

The slave segment has a code of its own. It is loaded from the master's code when tracking begins and on force, and in tracking it steps one code towards the master's only when the two differ by more than one, so it rests at the centre of the master's dither. ``locked`` holds only while the two are within one code.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - pad
     - in
     - strobe clock, rail to rail through 50 ohm
   * - strobe
     - out
     - quarter-cycle strobe to the sixteen samplers and their route
   * - ctl_clk
     - out
     - logic clock, the input clock divided by eight
   * - w0..w7
     - out
     - detector word, w0 newest, 1 = late
   * - harm0, harm1
     - out
     - harmonic check, sampled on the rising and the falling edge of segment 2's replica output, 1 = master below one period
   * - en, ti0..ti4, tt0..tt3
     - in
     - reference enable, current trim and TC trim
   * - tap0..tap9, code0..code5
     - in
     - one-hot tap and the master's fine code from the logic, buffered by kit cells inside the core
   * - scode0..scode5
     - in
     - the slave's fine code (``slave_fine`` of the logic), buffered by kit cells inside the core
   * - vdd, vss
     - supply
     - 1.8 V. Inside, ``macrostrobe_core`` takes one supply net a block, all tied to vdd by the top

Registers
---------

The register bus of ``dll_ctrl`` is synchronous to ctl_clk, and read data appears one cycle after the address.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
     - Reset
   * - 0
     - CTRL
     - bit 0 run, bit 1 force (self-clearing: load TAP and FINE and go to tracking), bit 2 hold (freeze codes)
     - run = 1
   * - 1
     - TRIM_I
     - current trim, 5 bits
     - 16
   * - 2
     - TRIM_TC
     - TC trim, 4 bits
     - 8
   * - 3
     - TAP
     - tap in use; a written value is used by force (values above 9 read as 9)
     - 0
   * - 4
     - FINE
     - fine code in use; a written value is used by force
     - 0
   * - 5
     - STATUS
     - bit 0 locked, bit 1 out_of_range, bits 7:4 state (0 idle, 1 wait, 2 trim, 3 walk, 4 fine, 5 track, 6 stop, 7 land)
     - 0
   * - 6
     - SLAVE
     - slave fine code in use, 6 bits, read only
     - 0

Writing run = 0 sends the sequencer to idle, clears ``locked`` and turns the reference off. Writing run = 1 again restarts from the wait. The out-of-range flag stays set until a restart or a force.

Bring-up
--------

1. Apply the supply. The reference starts with it, and ib1 comes within 1% of its final value at most 5.7 us after vdd reaches its final value, worst at ss and -40 C (3.6 us at tt, 4.1 us at ss and 3.1 us at ff). The slow part is the always-on branch, whose small current has to pull the generator node down from the supply. These are the iref bench's ``startup_us`` with every supply, en and the trim lines ramped from 0 V together in 100 ns at the bench's own trim codes (schematic, ``signoff sim`` at commit 50ec1df, at the ss_cold crossing for -40 C).
2. Hold rst_n low for at least 5.7 us after vdd reaches its final value, then release it with the strobe clock running. A walk started earlier meets a low fine current, the harmonic check reads the master above one period, and ``out_of_range`` is raised. The sequencer starts by itself (CTRL.run resets to 1) and locks within 2000 input cycles.
3. Read STATUS until ``locked`` is set. If ``out_of_range`` is set, the clock is outside the lock range or the trims are wrong.
4. For bring-up or test, write TAP and FINE and then CTRL with force set to start tracking from those codes.

The trims are set once at test. The TC trim is the code whose ib1 departs least from its 25 C value at -40 and 125 C, and the current trim the code whose ib1 at 25 C is nearest 9.80 uA, the typical corner's current at the reset codes. Every bench that holds a segment makes the same search through its bias include, and the logic's reset values are then set to the codes it finds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current trim
     - TC trim
     - ib1 at the corner's temperature
   * - tt, 25 C
     - 16
     - 8
     - 9.80 uA
   * - ss, 125 C
     - 27
     - 6
     - 9.80 uA
   * - ff, -40 C
     - 8
     - 13
     - 9.60 uA

The codes are from the bias include's search in the segment, model and loop benches, and the currents from the loop bench in the sign-off run of CI (schematic). At ff the search has given TC codes from 10 to 13 for different versions of the schematic.

Power
-----

Each block's power is its supply's average over the locked window of the loop bench's step run at tt, 800 MHz, with sixteen samplers and 200 fF of route (schematic, sign-off run of CI at commit 677e029, locked window 235.8 to 265.9 ns). The logic's power is OpenSTA's ``report_power`` on the routed logic at the typical corner, with the switching of the same run's logic (a VCD of ``dll_ctrl``). Their sum is the loop bench's ``power_mw``.

.. list-table::
   :header-rows: 1

   * - Block
     - Power
     - Plan
   * - rx
     - 0.52 mW
     - 0.6 mW
   * - five segments (1.00 mW each)
     - 5.01 mW
     - 2.8 mW
   * - code registers
     - 0.19 mW
     - 0.8 mW with pd and div8
   * - pd
     - 0.23 mW
     -
   * - div8
     - 0.19 mW
     -
   * - replicas, drive copies and dummy loads
     - 0.85 mW
     - 0.3 mW
   * - obuf, samplers and route
     - 1.76 mW
     - 1.5 mW
   * - harm
     - 0.18 mW
     -
   * - iref
     - 0.13 mW
     - 0.2 mW
   * - tap, code and trim drivers
     - 0.004 mW
     - 0.2 mW
   * - logic (flow, this run's switching)
     - 1.33 mW
     - 1.4 mW
   * - total
     - 10.40 mW
     - 7.8 mW, limit 10 mW

In the loop, one segment draws 1.00 mW at its lock codes (tap 1, codes 37 and 38). In the segment bench at tt, 800 MHz, one segment at tap 1, code 50 draws 912.3 uW at -40 C and 951.2 uW at 125 C (same CI run, schematic). The specification's 10 mW is not met, by 0.40 mW. The logic's share rose from 1.05 mW (CI run at commit 7693f95) to 1.33 mW with the three-cycle updates, whose word register and vote add logic (the logic flow's failure notes). The attempts are in the notes on power.

Results
-------

The README holds the results table, with every row's limit, figure, run and status. The delay segment is drawn (layout/seg.tcl) and takes 131.8 by 105.0 um, 13,843 um2 by the sign-off figure of the segment configuration, of which the fine stage is 7,979 um2 and the coarse line 1,119 um2. Five segments come to 0.069 mm2. The other analog blocks are not drawn, so their area is not known yet. The logic takes 19,887 um2 of die (9,747 um2 in 1144 cells) in the flow's sky130hd run of the CI run at commit 677e029.
