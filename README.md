# macrostrobe

macrostrobe is a master-slave read-strobe DLL for a wide stacked-memory PHY, on SKY130 at 1.8 V (±5%) from -40 to 125 °C. It locks a master line of four delay segments to one period of the 533 to 800 MHz strobe clock and delays the strobe by a quarter period in a fifth segment on the same codes, which centres it in the data eye for sixteen DQ samplers. The fine delay runs on a peaking current reference that is trimmed flat over temperature, so tracking only has to absorb the coarse cells' drift.

```
pad ─50Ω─ rx ─┬─ segdrv ─ seg1 ─ seg2 ─ seg3 ─ seg4 ─ rep ─ pd.clk     master, each segment loaded by a replica
              ├─ segdrv ─ rep ─────────────────────────────── pd.ref
              ├─ segdrv ─ seg5 ─ obuf ─ 200 fF route ─ 16 samplers    slave
              └─ div8 ─ ctl_clk, load
seg2's replica ─ harm ◀─ pd.ref                                       harmonic check, harm[1:0]
pd ─ word[7:0] ─ dll_ctrl ─ tap_sel[9:0] ───────────────────────────▶ all five segments
                         ├ fine[5:0] ─ codereg (one a segment) ─────▶ seg1 to seg4
                         └ slave_fine[5:0] ─ codereg ───────────────▶ seg5
iref ─ ib1..ib5 ─ one fine stage each; trims and enable from dll_ctrl
```

Each `segdrv` is a copy of a segment's output stage with a segment's load, so every segment, the slave and the detector's reference take the same edge.

## Results

![lock](doc/lock_transient.png) ![tuning](doc/tuning_curves.png)

The delay segment is drawn, and its own configuration (`signoff run signoff/segment.toml`) judges the minimum segment delay on the project's merged extraction of its layout, with the segment driven and loaded by extracted segments as the line has it: 263.0 ps at ss and 125 °C against 280, with DRC, LVS and extraction passing (segment configuration at commit 0f1d8a5).  Every other figure is from the schematic, since the loop's configuration still simulates the segment's schematic in its five places (the `extracted_loop` row of `signoff/pending`), unless it says model or extracted. Each is the worst over the corners tt, ss and ff (and over both temperature ends or both rates where the row has them), from the sign-off run of CI on a clean clone at commit fb6dd6e (`signoff run` on both configurations), unless a crossing is named (`make crossings`, doc/crossings.md). The segment's configuration ended at SIGNOFF PASS there and all five planted faults were caught. The loop's configuration ended at SIGNOFF FAIL only because `quarter_mismatch`, met in that run, still stood in `signoff/pending`. The run took 84.3 minutes on eight cores and 399.0 CPU minutes (user plus system of `time bash .ci/run`), against the 60 and 160 that CI allows (`ci_wall_time` and `ci_cpu_time` in `signoff/pending`), on a machine where the same loop run took 1.45 times the CPU of the earlier runs. With that row removed, CI on a clean clone at commit fd1f37f gave the same figures and ended at SIGNOFF OPEN and SIGNOFF PASS, in 63.7 minutes of wall and 331.3 CPU minutes. The loop runs are described in the loop-run notes and the CPU time by bench in the notes on CI time.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| Segment delay, tap 0 fine 0 | ≤ 280 ps | 263.0 ps extracted (0f1d8a5); 207.8 ps on the schematic | ss, 125 °C | segment benches | met |
| Segment delay, tap 9 fine 63 | ≥ 510 ps | 959.4 ps | ff, -40 °C | segment bench | met |
| Fine range in coarse steps | ≥ 3 | 4.01 | ss, 125 °C | segment bench | met |
| Fine step across the DAC's top carry, code 31 to 32 (project) | within ±0.5 LSB | -0.037 LSB | tt | carry bench | met |
| Rise minus fall, one segment (project) | ≤ 3 ps | 20.74 ps (7.7 to 20.7 over the corners; 4.6 to 11.1 before the resizing for the drawn wiring) | ss, -40 °C | segment bench | missed |
| Quarter error from mismatch, 3σ | ≤ 15 ps | 12.22 ps on the schematic (mismatch part of the worse edge, σ 3.97); 20.19 ps on the extracted segment, commit 8505c0a | tt, 30 samples | mismatch bench, 10 ps step | met on the schematic, missed on the extracted segment (`extracted_loop`) |
| Loop lock on transistors | locked | locked at tt, ss and ff | 800 MHz | loop bench, step run | met |
| Quarter-cycle error, 800 MHz, both edges | ≤ 20 ps | 10.50 ps (tt 10.32, ss 10.07) | ff | loop bench, step run | met |
| Model against transistors | ≤ 20% | 0% over a five-code step | tt, ss, ff | loop bench, step run | met |
| Codes, model against transistors (project) | ≤ 1 code | 1 (0 at ss and ff) | tt | loop bench, step run | met |
| Power, 800 MHz | ≤ 10 mW | 10.82 mW (10.40 before the drawn drive and load and the resizing) | tt | loop bench, step run | missed |
| Duty at the samplers | 46 to 54% | 46.99% (46.74% at the ss_cold crossing) | tt, 800 MHz | path bench | met |
| Insertion delay, rx and obuf | report | 385.3 to 629.8 ps | ff to ss | path bench | reported |
| Reference over temperature, after TC trim | ≤ 3% | 1.76% | ss | iref bench | met |
| Reference settling from enable | ≤ 500 ns | 249.0 ns | ss | iref bench | met |
| Lock from reset, 533 MHz (model) | ≤ 2000 cycles | 1292 | ff | model bench | met |
| Lock from reset, 800 MHz (model) | ≤ 2000 cycles | 1268 | ff | model bench | met |
| Out-of-range flag (model) | raised | raised below and above the range, at 46% and 54% duty | every corner | model bench | met |
| Walk step, largest master move (project) | ≤ 0.45 T | 0.299 T | tt | model bench | met |
| Fine step at the 800 MHz lock (project) | ≤ 8 ps | 8.10 ps | ss | model bench | missed |
| Harmonic check, below, above, at 46/54% duty, slower line, just above T (project) | right | right | tt, ss, ff and the four crossings | harm bench | met |
| Word change to ctl_clk rise (project) | ≥ 2 ns | 9.00 ns (8.90 ns at the ss_cold crossing) | ff | wordgap bench | met |
| Code step at the lock codes and carries (project) | ≤ 1 ps outside | 2.4 ps (1.4 to 2.4; 5.08 ps at the ss_cold crossing) | tt | codestep bench | missed |
| Logic bench | 0 failures, ≥ 6 cases | 0 failures in 29 cases, one listed miss | | cocotb and Icarus | met |
| Logic setup and hold slack, routed | ≥ 0 ns | 0.651 and 0.161 ns, 0 violations, 1144 cells | slow and fast | flow, sky130hd, 5% derate | met |

The rows still missed stand in `signoff/pending` with their figures and the notes that hold their attempts.

### Power by block

| Block | Power at tt, 800 MHz |
|---|---|
| rx | 0.52 mW |
| five segments | 5.01 mW (1.00 mW each) |
| code registers | 0.19 mW |
| pd | 0.23 mW |
| div8 | 0.19 mW |
| replicas, drive copies and dummy loads | 0.85 mW |
| obuf, samplers and route | 1.76 mW |
| harm | 0.18 mW |
| iref | 0.13 mW |
| tap, code and trim drivers | 0.004 mW |
| logic (flow, with the run's own switching) | 1.33 mW |
| total | 10.40 mW |

These are averages over the locked window (235.8 to 265.9 ns) of the tt step run of the loop bench in the CI run at commit 677e029 (schematic), each from its block's own supply. One segment in the loop draws 1.00 mW at its lock codes (tap 1, codes 37 and 38). In the segment bench at tt, 800 MHz, one segment at tap 1 and code 50 draws 912.3 µW at -40 °C and 951.2 µW at 125 °C (`power_uw`, CI run). The logic's 1.33 mW is OpenSTA's power on the flow bench's routed logic with the switching of the step run.

The loop bench's step run starts five codes above the model's lock code, with the codes preset at reset, and stops one update after the logic's own `locked` has risen; an update takes three logic cycles. The model runs from the same preset. At every corner both runs took the same code in every logic cycle up to the first reversal, and the slave stayed at the centre of the master's dither. In the CI run at commit a4284ad the transistor run took 21.5, 23.7 and 32.4 CPU minutes at tt, ss and ff, against a budget of 20 and a limit of 30, which ff now exceeds (21.0, 21.8 and 29.3 at commit 677e029). At ff about 6 minutes of that is the operating point, where dynamic gmin stepping fails before true gmin stepping finishes (loop-run notes).

## Layout

![layout](doc/layout.png)

The delay segment is the one drawn block: `layout/seg.tcl` draws it in Magic on the kit's layers, and `make layout` writes `build/gds/seg.gds`. The fine stage (lower left) holds the common-centroid DAC with its decoupling MIM, the bias pair, the tail filters and, at its top edge, the two mirrored ramps with the output pair. The ten coarse cells sit in a row above it, each with its forward row below a shared vdd rail and its return row mirrored above, so that the forward and return NANDs are drawn alike. The segment takes 131.8 by 105.0 µm, 13,843 µm² by the sign-off figure, of which the fine stage is 7,979 µm² and the coarse line 1,119 µm². It passes DRC in the kit's KLayout deck and in Magic's full rules and matches its schematic in netgen (275 devices), and its capacitance-only extraction carries 1092 fF of wiring (sign-off run of the segment configuration at commit 0f1d8a5). The plot is drawn from the GDS by `layout/plot_layout.py`.

## Set-up and use

The project needs the tools of this machine image: ngspice 45 with d_cosim (Icarus), Icarus Verilog 13, Yosys with read_slang, Magic, netgen, KLayout's Python module, OpenROAD-flow-scripts with sky130hd in `$FLOW_HOME`, SKY130A in `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine of that image, the main job (segment tables and the model's lock from reset at the typical corner, both rates; about 10 minutes on one core):

    python3 -m pip install -r requirements.txt && make model

and the tests:

    python3 -m pip install -r requirements.txt && make test

`bash .ci/run` does what CI does: it installs the packages, runs `make test`, draws the segment with `make layout`, and runs `signoff run` on every configuration in `signoff/`. `make loop CORNER=tt` runs the loop bench at one corner (the step run on transistors and the model from the same preset), `make flow` the logic's physical flow, and `make crossings` each block's shortest bench at the crossings of the ranges (outside CI, results in `doc/crossings.md`).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with sizing reasons beside the devices; `macrostrobe.sp` wires them |
| layout/ | the Magic script of the delay segment and the plot of its GDS |
| benches/ | ngspice testbenches of the blocks, and the sampler and route load models |
| rtl/ | `dll_ctrl`, the loop logic |
| tb/ | the logic's cocotb bench, its reset test and the loop-run wrapper |
| model/ | the edge-by-edge loop model, with the `model` and `loop` entry points |
| flow/ | the logic's OpenROAD flow script and constraints |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurements, planted faults and test inputs |
| doc/ | datasheet, design review and the notes on design failures |
