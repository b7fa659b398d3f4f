# macrostrobe

macrostrobe is a master-slave read-strobe DLL for a wide stacked-memory PHY, on SKY130 at 1.8 V (±5%) from -40 to 125 °C. It locks a master line of four delay segments to one period of the 533 to 800 MHz strobe clock and delays the strobe by a quarter period in a fifth segment on the same codes, which centres it in the data eye for sixteen DQ samplers. The fine delay runs on a peaking current reference that is trimmed flat over temperature, so tracking only has to absorb the coarse cells' drift.

```
pad ─50Ω─ rx ──┬─ seg1 ─ seg2 ─ seg3 ─ seg4 ─ rep ─ pd.clk       master, each segment loaded by a replica
               ├─ rep ─────────────────────────────── pd.ref
               ├─ seg5 ─ obuf ─ 200 fF route ─ 16 samplers          slave
               └─ div8 ─ ctl_clk, load
seg2's spare replica ─ harm ◀─ pd.ref                                harmonic check, harm[1:0]
pd ─ word[7:0] ─ dll_ctrl ─ tap_sel[9:0] ──────────────────────────▶ all five segments
                         └ fine[5:0] ─ codereg (one a segment) ────▶ its segment
iref ─ ib1..ib5 ─ one fine stage each; trims and enable from dll_ctrl
```

## Results

![lock](doc/lock_transient.png) ![tuning](doc/tuning_curves.png)

Every figure is from the schematic (no layout is drawn yet) unless it says model. Each is the worst over the corners tt, ss and ff (and over both temperature ends or both rates where the row has them), from the sign-off run of CI on a clean clone (`signoff run signoff/macrostrobe.toml`). That CI run (commit 279d20c) took 50.1 minutes on eight cores and 289.7 CPU minutes (user plus system of `time bash .ci/run`), over the 200 that CI allows. The machine ran about 1.5 times slower than earlier the same day, judged by one fixed loop deck that took 68.7 s of analysis before and 102.2 s after the run, so at the earlier speed the same run would have taken about 196 CPU minutes. Both configurations ended at SIGNOFF OPEN, and all four planted faults were caught. The loop runs are described in `doc/loop_runs.md`.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| Segment delay, tap 0 fine 0 | ≤ 280 ps | 223.6 ps | ss, 125 °C | segment bench | met |
| Segment delay, tap 9 fine 63 | ≥ 510 ps | 1041.7 ps | ff, -40 °C | segment bench | met |
| Fine range in coarse steps | ≥ 3 | 3.38 | ss, 125 °C | segment bench | met |
| Rise minus fall, one segment (project) | ≤ 3 ps | 11.7 ps (4.9 to 11.7 over the corners) | ss, -40 °C | segment bench | missed |
| Quarter error from mismatch, 3σ | ≤ 15 ps | 23.0 ps (worse edge of each sample; rising edge alone 12.7 ps, falling edge alone 17.1 ps) | tt, 30 samples | mismatch bench | missed |
| Loop lock on transistors | locked | locked at tt, ss and ff | 800 MHz | loop bench, two-run form | met |
| Quarter-cycle error, 800 MHz, both edges | ≤ 20 ps | 31.4 ps (tt 19.1 ps, ff 28.6 ps) | ss | loop bench, hold run | missed at ss and ff |
| Model against transistors | ≤ 20% | 12.5% | tt, ss, ff | loop bench, hold run | met |
| Codes, model against transistors (project) | ≤ 1 code | 0 | tt, ss, ff | loop bench, hold run | met |
| Power, 800 MHz | ≤ 10 mW | 11.47 mW (10.12 analog, 1.35 logic) | tt | loop bench, hold run | missed |
| Duty at the samplers | 46 to 54% | 52.31% (50.62 to 52.31 over the corners) | ss, 800 MHz | path bench | met |
| Insertion delay, rx and obuf | report | 325.1 to 526.4 ps | ff to ss | path bench | reported |
| Reference over temperature, after TC trim | ≤ 3% | 1.75% | tt, ss | iref bench | met |
| Reference settling from enable | ≤ 500 ns | 248 ns | ss | iref bench | met |
| Lock from reset, 533 MHz (model) | ≤ 2000 cycles | 1324 | ff | model bench | met |
| Lock from reset, 800 MHz (model) | ≤ 2000 cycles | 1236 | ff | model bench | met |
| Out-of-range flag (model) | raised | raised below and above the range, at 46% and 54% duty | every corner | model bench | met |
| Walk step, largest master move (project) | ≤ 0.45 T | 0.387 T | ss | model bench | met |
| Fine step at the 800 MHz lock (project) | ≤ 8 ps | 7.50 ps | ss | model bench | met |
| Harmonic check, below, above and at 46/54% duty (project) | right | right | tt, ss, ff | harm bench | met |
| Word change to ctl_clk rise (project) | ≥ 2 ns | 5.22 ns | ff | wordgap bench | met |
| Code step at the lock codes and carries (project) | ≤ 1 ps outside | 6.7 ps (2.0 to 6.7 over the corners) | ff | codestep bench | missed |
| Logic bench | 0 failures, ≥ 6 cases | 0 failures in 23 cases, one listed miss | | cocotb and Icarus | met |
| Logic setup and hold slack, routed | ≥ 0 ns | 1.073 and 0.161 ns, 0 violations, 868 cells | slow and fast | flow, sky130hd, 5% derate | met |

The whole approach on transistors, from 16 codes below the lock, took 50 to 55 CPU minutes a corner (`doc/loop_runs.md`), over the specification's 30, so the loop bench uses the specification's two-run form: the approach on the model, and a hold run of the whole transistor deck forced to the model's lock code. The deck first solves its operating point without device bypass and then runs from it. In the CI run above the transistor part took 14.1, 12.4 and 17.7 CPU minutes at tt, ss and ff, and the whole loop bench about 26 minutes at tt, of which 4.4 are the flow's power run.

## Set-up and use

The project needs the tools of this machine image: ngspice 45 with d_cosim (Icarus), Icarus Verilog 13, Yosys with read_slang, OpenROAD-flow-scripts with sky130hd in `$FLOW_HOME`, SKY130A in `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine of that image, the main job (segment tables and the model's lock from reset at the typical corner, both rates; about 10 minutes on one core):

    python3 -m pip install -r requirements.txt && make model

and the tests:

    python3 -m pip install -r requirements.txt && make test

`bash .ci/run` does what CI does: it installs the packages, runs `make test`, and runs `signoff run` on every configuration in `signoff/`. `make loop CORNER=tt` runs the loop bench at one corner (the approach on the model and the hold run on transistors), `make flow` the logic's physical flow, and `make crossings` each block's shortest bench at the crossings of the ranges (outside CI, results in `doc/crossings.md`).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with sizing reasons beside the devices; `macrostrobe.sp` wires them |
| benches/ | ngspice testbenches of the blocks, and the sampler and route load models |
| rtl/ | `dll_ctrl`, the loop logic |
| tb/ | the logic's cocotb bench, its reset test and the loop-run wrapper |
| model/ | the edge-by-edge loop model, with the `model` and `loop` entry points |
| flow/ | the logic's OpenROAD flow script and constraints |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurements, planted faults and test inputs |
| doc/ | datasheet, design review and the notes on design failures |
