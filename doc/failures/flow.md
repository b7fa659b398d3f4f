# Logic flow failures

## Fixed

**Full adders at the slow corner.** The stock sky130hd flow extracts full adders and maps them to the kit's `fa` and `ha` cells. At ss_100C_1v60 each `fa` takes 0.8 to 1.2 ns, and the vote count of `word` followed by the bisection arithmetic chained seven of them. The routed setup slack at the slow corner was -6.61 ns. The flow configuration now sets `ADDER_MAP_FILE` empty, so ABC maps the arithmetic into ordinary gates. The same RTL and constraints then gave -2.14 ns. `SYNTH_ARGS = -noabc` would not have helped, because the flow passes `SYNTH_ARGS` only to the coarse synthesis steps and runs ABC on its own.

**Word vote inside the next-state logic.** `logic_setup_slack` was missed at the slow corner. The detector word is loaded half a ctl_clk period before the capture edge, and the RTL voted on `word` and ran the whole next-state logic in that same half period. At ss_100C_1v60 the path from `word` to `run_length`, `skip`, `state` and `out_of_range` took about 6.5 ns of logic, against about 4.4 ns left after the 5.5 ns input delay, setup, uncertainty and clock latency. Paths that start at a register had 2.6 ns of slack at the slow corner.

We now compute every register's next value for each vote outcome (late, early, tie) from registered state alone, and the vote only selects among the three at the end. That alone was not enough, because ABC sees every input arriving at time zero. It treats the short path from `word` as slack and folds the vote back into the deep logic for area, so the routed path from `word` still ran through nine gates. The vote and the final select therefore sit in their own module (`dll_ctrl_vote`), which synthesis keeps as a hierarchy boundary. The conversion to Verilog passes `--keep-hierarchy` to slang, and the flow configuration names the module in `SYNTH_KEEP_MODULES`. Synthesis stops with an error if that name no longer matches. The path from `word` is now the 8-bit vote (four gates), a fanout buffer and two gates of select.

The sequence is unchanged. A Yosys equivalence check (`equiv_make`, `equiv_simple`, `equiv_induct`) against the previous RTL, run outside the project, proved every register and output equal, and the logic bench passes all its cases.

Every attempt below routed with no DRC or antenna violation. The figures come from `python3 flow/run_flow.py`, which times the routed database with OpenRCX parasitics and one Liberty corner loaded at a time.

| Attempt | Setup slack, slow | Setup slack, fast | Hold slack, worse corner |
|---|---|---|---|
| Stock adder map, word at half period ±1 ns, 35% utilization | -6.61 ns | 0.68 ns | 0.24 ns |
| Adders left to ABC, 45% utilization | -2.14 ns | 1.85 ns | 0.24 ns |
| Word window narrowed to ±0.5 ns, which still covers the detector and divider delays | -1.45 ns | 2.42 ns | 0.24 ns |
| Next state for each vote outcome, one flat module | -0.79 ns | 2.60 ns | 0.25 ns |
| Vote and select kept as their own module through synthesis | 0.52 ns | 3.07 ns | 0.25 ns |

The last run gave 1373 cells, 10541 µm² of cell area and a 21658 µm² die, against 1143 cells and 17785 µm² of die for the flat attempt. It took 6.5 minutes on two cores.

A copy of the RTL that registers `word` on the rising edge of ctl_clk before the vote had also been put through the same flow, outside the project. It routed clean with 0.77 ns of setup slack at the slow corner and 0.24 ns of hold slack. That change delays every vote by one logic cycle, so the tracking step would also have to skip two logic cycles after a code change instead of one. It was not made in the RTL, and neither the model nor the logic bench has been run with it.

## Still missed

None.

## Walk with a point at fine 25

After the walk got its extra point at (tap 0, fine 25), `python3 flow/run_flow.py` gave 0.488 ns of setup slack (slow corner, fast 3.14 ns), 0.239 ns of hold slack (fast corner) and no violations, with 1439 cells on 22,889 um2 of die and 3.72 mW at 100 MHz in the typical library.

## Registered vote

With the word's majority registered on the capture edge, nothing but the 8-bit count and compare lies between `word` and a flop, so the vote module and its `SYNTH_KEEP_MODULES` entry were removed and the conversion no longer keeps hierarchy. `harm` is asynchronous to ctl_clk and enters through two flops, so the constraints give it a false path instead of an input delay.

**Power figure from ports alone.** The first power run read the tracking case's dump with OpenSTA's `read_vcd`, which annotated 60 of 3205 pins, exactly the ports. Every register output was left to the tool's default activity. Yosys keeps the RTL names on the register output nets, so `flow/activity.py` now counts each bit's toggles and time at 1 in the dump and sets that activity on the driver of the net of the same name (110 nets in the tracking case), and OpenSTA propagates from there through the logic. The same run first failed on its own report parser, which expected two numbers on the `vcd` line of `report_activity_annotation`, while the tool prints one.

**Aliases read as bits of one vector.** Icarus gives one identifier code to every alias of a net (`vote_late` and `late`). The first version of the activity reader appended both names to that code as if they were two bits, so `vote_late` read no toggles. Each alias now gets the whole code's value. This was found on the tracking dump before any power figure was taken.

**Dumps silenced by the runner.** cocotb's Icarus runner passes `-none` to vvp when waves are off, which also suppressed the `$dumpvars` of the dump module (`VCD info: dumping is suppressed`). The logic bench drops that flag for the activity run alone.

## Slave code and four-cycle updates

**Pins against a supply stripe.** With the six `slave_fine` outputs added, one run of the flow placed `rst_n`, `fine[2]` and `slave_fine[4]` on met3 at the die's right edge, where a met4 stripe of the supply grid runs and its via pads sit at every rail. Detailed routing stopped on nine spacing violations between those pins and the pads and ran through all its iterations, about 48 minutes on two cores, before the run was stopped. An earlier run of a larger version of the same logic had routed clean, so it depends on where the pins land. The flow configuration now keeps pins off the right edge (`PLACE_PINS_ARGS = -exclude right:*`), and the next run routed with no violation in about 4 minutes.

**Registers behind the flow's buffers.** The power figure stood at 1.96 mW after the change, against 1.29 mW for the earlier logic with three skipped words alone. An instance report showed the slave code's registers among the largest consumers while the tracking dump has them all but still. The flow drives every output port through a buffer (`clkdlybuf4s15` here), so the net that keeps the register's RTL name is the buffer's output, and the register's own output net had no annotation. OpenSTA then gave it an activity propagated through the next-code logic. The annotation now also sets the same switching on the pins behind a chain of buffers and delay cells, up to eight deep (44 pins in the tracking case). A unit test runs the annotation in tclsh against a small netlist of stubs.

| Run | Cells | Setup slack, slow | Hold slack, fast | Violations | Logic power, typical |
|---|---|---|---|---|---|
| Earlier logic, pins off the right edge, earlier annotation | 867 | 1.155 ns | 0.161 ns | 0 | 1.35 mW |
| Earlier logic, same, annotation behind buffers | 867 | 1.155 ns | 0.161 ns | 0 | 1.02 mW |
| Three skipped words alone, earlier annotation | 903 | 0.922 ns | 0.162 ns | 0 | 1.29 mW |
| First slave code (compares on the next code), earlier annotation | 1247 | 0.706 ns | 0.163 ns | 0 | 1.27 mW |
| Slave code, pins anywhere | | | | 9 | not reached |
| Slave code, pins off the right edge, earlier annotation | 1084 | 1.028 ns | 0.162 ns | 0 | 1.96 mW |
| Slave code, pins off the right edge, annotation behind buffers (`make flow`) | 1084 | 1.028 ns | 0.162 ns | 0 | 1.05 mW |

The runs of the earlier logic were made on a copy of the project with that RTL, outside the project. The loop bench takes the logic's power from the same annotation with the loop run's own dump, so its logic figure falls by about the same 0.3 mW.

## Vote straight from the word

With the word's majority taken into the sequencer without a register (the `dll_ctrl` failure notes, word load one input cycle after the rise), the count and compare sit in front of the sequencer's next-state logic. Each row below is `python3 flow/run_flow.py` on the RTL named, with the tracking case's switching unless a dump is named.

| Run | Cells | Setup slack, slow | Hold slack, fast | Violations | Logic power, typical |
|---|---|---|---|---|---|
| Registered vote, three skipped words (run flow_base) | 1084 | 1.028 ns | 0.162 ns | 0 | 1.05 mW |
| Vote from the word, word loaded on the ctl_clk fall (flow_new) | 1251 | −1.684 ns | 0.163 ns | 0 | 1.76 mW |
| Word loaded one input cycle after the rise (flow_new2) | 1139 | 0.543 ns | 0.164 ns | 0 | 1.37 mW |
| Same, word passed to the count only when its vote is read (flow_new3) | 1176 | 0.836 ns | 0.162 ns | 0 | 1.34 mW |
| Same, with the tt step run's dump (flow_pw4) | 1176 | 0.836 ns | 0.162 ns | 0 | 1.43 mW |
| Vote nets keep their names through the conversion (flow-cur) | 1165 | 0.557 ns | 0.147 ns | 0 | 1.26 mW |
| Same, with the tt step run's dump (flow-keep) | 1165 | 0.557 ns | 0.147 ns | 0 | 1.30 mW |
| Votes masked in place of the word (flow-vm, a copy outside the project) | 1239 | 0.634 ns | 0.161 ns | 0 | 1.38 mW |

**Keep attributes dropped by the conversion.** `vote_late` and `vote_early` carry `(* keep *)` so that the activity reader can set their switching from the dump, but the conversion to plain Verilog wrote its netlist with `-noattr`, which drops every attribute, so the flow's synthesis merged them and OpenSTA carried a switching probability through the count into the sequencer. The conversion now keeps attributes. The two nets then take their switching from the dump, and the logic's power came down by 0.08 to 0.13 mW. It stays 0.21 to 0.24 mW above the registered vote's, because the switching of the count's own nets is still a probability carried from the word's bits. Masking the two votes instead of the word's bits gave more cells and more power, so the word's bits stay masked.

