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

Every figure is from the schematic (no layout is drawn yet) unless it says model. Each is the worst over the corners tt, ss and ff (and over both temperature ends or both rates where the row has them), from the sign-off run of CI on a clean clone (`signoff run signoff/macrostrobe.toml`), unless the run column names a `signoff sim` of one bench. That CI run took 35.0 minutes on eight cores and 191.0 CPU minutes (user plus system of `time bash .ci/run`), and ended at SIGNOFF OPEN for macrostrobe (all four planted faults caught) and at SIGNOFF FAIL for segment, whose pending row for its one item was added after the run; a `signoff run signoff/segment.toml` with that row then ended at SIGNOFF OPEN. The loop runs are described in `doc/loop_runs.md`.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| Segment delay, tap 0 fine 0 | ≤ 280 ps | 224.8 ps | ss, 125 °C | segment bench | met |
| Segment delay, tap 9 fine 63 | ≥ 510 ps | 927.7 ps | ff, -40 °C, reset trims | segment bench | met |
| Fine range in coarse steps | ≥ 3 | 3.36 | ss, 125 °C | segment bench | met |
| Rise minus fall, one segment (project) | ≤ 3 ps | 12.7 ps (3.9 to 12.7 over the corners) | ss, -40 °C | segment bench | missed |
| Quarter error from mismatch, 3σ | ≤ 15 ps | 28.8 ps (σ 3.2 ps, mean 19.2 ps) | tt, 30 samples | mismatch bench | missed |
| Loop lock on transistors | locked | locked at tt and ss; at ff the transistor deck's reference drifts and the code falls from 47 to 44 | 800 MHz | loop bench, two-run form | missed at ff |
| Quarter-cycle error, 800 MHz, both edges | ≤ 20 ps | 48.8 ps (tt 23.7 ps) | ss | loop bench, hold run | missed |
| Model against transistors | ≤ 20% | 12.5% at tt and ss; voided at ff | tt, ss | loop bench, hold run | missed at ff |
| Codes, model against transistors (project) | ≤ 1 code | 0 at tt and ss; 2 at ff, voided | tt, ss | loop bench, hold run | missed at ff |
| Power, 800 MHz | ≤ 10 mW | 11.35 mW (9.98 analog, 1.37 logic) | tt | loop bench, hold run | missed |
| Duty at the samplers | 46 to 54% | 52.60% | ff, 800 MHz | path bench | met |
| Insertion delay, rx and obuf | report | 311.4 to 494.8 ps | ff to ss | path bench | reported |
| Reference over temperature, after TC trim | ≤ 3% | 1.75% | tt, ss | iref bench | met |
| Reference settling from enable | ≤ 500 ns | 248 ns | ss | iref bench | met |
| Lock from reset, 533 MHz (model) | ≤ 2000 cycles | 1308 | ff | model bench | met |
| Lock from reset, 800 MHz (model) | ≤ 2000 cycles | 1236 | ff | model bench | met |
| Out-of-range flag (model) | raised | raised below and above the range, at 46% and 54% duty | every corner | model bench | met |
| Walk step, largest master move (project) | ≤ 0.45 T | 0.471 T | ss | model bench | missed |
| Fine step at the 800 MHz lock (project) | ≤ 8 ps | 8.30 ps | ss | model bench | missed |
| Harmonic check, below, above and at 46/54% duty (project) | right | right | tt, ss, ff | harm bench | met |
| Word change to ctl_clk rise (project) | ≥ 2 ns | 5.39 ns at tt; no figure at ss, where the bench finds no word change in its window | ss | wordgap bench | missed at ss (no figure) |
| Code step at the lock codes and carries (project) | ≤ 1 ps outside | 6.7 ps (2.1 to 6.7 over the corners) | ff | codestep bench | missed |
| Logic bench | 0 failures, ≥ 6 cases | 0 failures in 23 cases, one listed miss | | cocotb and Icarus | met |
| Logic setup and hold slack, routed | ≥ 0 ns | 1.073 and 0.161 ns, 0 violations, 868 cells | slow and fast | flow, sky130hd, 5% derate | met |

The whole approach on transistors, from 16 codes below the lock, took 50 to 55 CPU minutes a corner (`doc/loop_runs.md`), over the specification's 30, so the loop bench uses the specification's two-run form: the approach on the model, and a hold run of the whole transistor deck forced to the model's lock code. The hold run took 9.6 to 11.4 CPU minutes a corner, and the whole loop bench 18 to 22.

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
