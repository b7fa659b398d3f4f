# macrostrobe

macrostrobe is a master-slave read-strobe DLL for a wide stacked-memory PHY, on SKY130 at 1.8 V (±5%) from -40 to 125 °C. It locks a master line of four delay segments to one period of the 533 to 800 MHz strobe clock and delays the strobe by a quarter period in a fifth segment on the same codes, which centres it in the data eye for sixteen DQ samplers. The fine delay runs on a peaking current reference that is trimmed flat over temperature, so tracking only has to absorb the coarse cells' drift.

```
pad ─50Ω─ rx ──┬─ seg1 ─ seg2 ─ seg3 ─ seg4 ─ rep ─ pd.clk       master, each segment loaded by a replica
               ├─ rep ─────────────────────────────── pd.ref
               ├─ seg5 ─ obuf ─ 200 fF route ─ 16 samplers          slave
               └─ div8 ─ ctl_clk, load
pd ─ word[7:0] ─ dll_ctrl ─ tap_sel[9:0] ──────────────────────────▶ all five segments
                         └ fine[5:0] ─ codereg (one a segment) ────▶ its segment
iref ─ ib1..ib5 ─ one fine stage each; trims and enable from dll_ctrl
```

## Results

![lock](doc/lock_transient.png) ![tuning](doc/tuning_curves.png)

Every figure is from the schematic (no layout is drawn yet) unless it says model. "Sign-off run" names the one `signoff run` of the whole configuration made for an earlier landing (before the walk's point at fine 25); "sign-off sim" a `signoff sim` of one bench, and `make model` and `make loop` are such runs at tt; the loop runs are described in `doc/loop_runs.md`.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| Segment delay, tap 0 fine 0 | ≤ 280 ps | 208.8 to 303.4 ps (303.4 at ss, -40 °C); 306.6 ps in the segment configuration, whose input buffer is the kit cell's extraction | segment bench, sign-off run, both temperature ends; segment configuration, sign-off sim at ss | missed at ss |
| Segment delay, tap 9 fine 63 | ≥ 510 ps | 1160 ps worst (ff, -40 °C) | segment bench, sign-off run | met |
| Fine range in coarse steps | ≥ 3 | 3.46 (ss, 125 °C) to 6.04 | segment bench, sign-off run | met |
| Quarter error from mismatch, 3σ | ≤ 15 ps | 14.3 ps | mismatch bench, 30 seeds, tt, sign-off run | met |
| Loop lock on transistors, tt | locked | locked at codes 44 and 45 from 460.7 ns, held to 580 ns, from 16 codes away | loop bench, `make loop`, 800 MHz, tt (xtrtol 7 run); the same in CI's sign-off run | met |
| Quarter-cycle error, 800 MHz | ≤ 20 ps | 40.1 ps over both slave edges (rising edge within 6.9 ps, falling edge 33 to 40 ps late) | loop bench, `make loop`, tt | missed |
| Model against transistors | ≤ 20% | 0% over the approach at tt | loop bench, `make loop`, tt | met at tt; ss and ff open |
| Lock codes, model against transistors | ≤ 1 code | 2 codes (44 and 45 against 42 and 43) | loop bench, `make loop`, tt | missed |
| Power, 800 MHz, tt | ≤ 10 mW | 9.00 mW, analog blocks only; the logic's 3.72 mW from the flow at 100 MHz is not counted yet | loop bench, `make loop`, tt | met by the row; over with the logic counted |
| Duty at the samplers | 46 to 54% | 52.11 to 53.61% | path bench, sign-off run | met |
| Insertion delay, rx and obuf | report | 311.7 to 500.0 ps over corners and rates | path bench, sign-off run | reported |
| Reference over temperature, after TC trim | ≤ 3% | tt 1.79, ss 1.80, ff 1.69% | iref bench, sign-off sim | met |
| Reference settling from enable | ≤ 500 ns | tt 131, ss 232, ff 223 ns | iref bench, sign-off sim | met |
| Lock from reset, 533 and 800 MHz | ≤ 2000 cycles | tt 1100 and 1092 cycles (model) | model bench, `make model`, tt | met at tt; at ss the bench stops at the range check |
| Out-of-range flag at 150 MHz | raised | raised at tt (model) | model bench, `make model`, tt | met at tt; at ss the case refuses to run |
| Walk step, largest master move | ≤ 0.45 T | 0.365 T at tt (model) | model bench, `make model`, tt | met at tt |
| Word change to ctl_clk rise | ≥ 2 ns | 4.97 ns worst | wordgap bench, sign-off run | met |
| Code step 15 to 16, 31 to 32 | ≤ 1 ps outside | 120.1 to 183.3 ps | codestep bench, sign-off run | missed |
| Logic bench | 0 failures, ≥ 6 cases | 0 of 15 | cocotb and Icarus | met |
| Logic setup and hold slack, routed | ≥ 0 ns | 0.488 and 0.239 ns, 0 violations | flow, sky130hd slow and fast, 5% derate | met |

The transistor loop run at tt took 25.5 CPU minutes for 580 ns (`make loop`, xtrtol 7 run), against a budget of 20 and a limit of 30; the whole loop bench, with its segment tables, detector offset and model cases, took 34.4 minutes (`doc/loop_runs.md`). In the sign-off run of CI on a clean clone the same bench at tt ran 620 ns, locked from 460.7 ns and held to the end, with 28.0 CPU minutes for the transistor run beside the other benches; that whole CI run took 41.7 minutes on eight cores and 184.6 CPU minutes (user plus system of `time bash .ci/run`), and ended at SIGNOFF OPEN for both configurations. Open rows and parts not built yet are listed in `signoff/pending`.

## Set-up and use

The project needs the tools of this machine image: ngspice 45 with d_cosim (Icarus), Icarus Verilog 13, Yosys with read_slang, OpenROAD-flow-scripts with sky130hd in `$FLOW_HOME`, SKY130A in `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine of that image, the main job (segment tables and the model's lock from reset at the typical corner, both rates; about 10 minutes on one core):

    python3 -m pip install -r requirements.txt && make model

and the tests:

    python3 -m pip install -r requirements.txt && make test

`bash .ci/run` does what CI does: it installs the packages, runs `make test`, and runs `signoff run` on every configuration in `signoff/`. `make loop CORNER=tt` runs the whole transistor loop at one corner, and `make flow` the logic's physical flow.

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
