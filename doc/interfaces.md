# dll_ctrl interface changes

The plan first listed the logic's ports as `ctl_clk, rst_n, word[7:0], reg_we, reg_addr[2:0], reg_wdata[7:0], reg_rdata[7:0], tap_sel[9:0], fine[5:0], iref_en, trim_i[4:0], trim_tc[3:0], locked, out_of_range`. The ports added since then are below, in their place in the port list.

| Port | Direction | Follows | Reason |
|---|---|---|---|
| `harm[1:0]` | input | `word` | Harmonic check. Segment 2's sampler reads the detector's reference on both of its edges at the first walk point, so a master between T and 2T raises the flag instead of locking at 2T (design review L6, L10). |
| `slave_fine[5:0]` | output | `fine` | The slave segment's own code, to its own code register. It is loaded from `fine` where tracking begins and on force, and in tracking it steps one code towards `fine` only when the two differ by more than one, so the master's dither of up to three codes never reaches the strobe (design review C4, C9). |

Before this change the slave's code register took the master's code bus, so the slave moved with every step of the master's dither (18.6 ps on the slave's rising edge at ss, design review C4). The core must carry `slave_fine` on a bus of its own, with its own kit buffers, to the slave's code register, which until now sits on the master's bus.

The slave code is read back at a new address. The register map is otherwise unchanged.

| Address | Register | Access | Fields |
|---|---|---|---|
| 6 | SLAVE | read | bits 5:0 `slave_fine` |

## Parameters

Two parameters set the reset codes. Both default to 0, which is the product's reset, so the product is unchanged.

| Parameter | Default | Sets at reset |
|---|---|---|
| `TAP_RESET` | 0 | `tap_sel` (one-hot), the tap in use and the TAP register |
| `FINE_RESET` | 0 | `fine`, `slave_fine` and the FINE register |

The transistor loop run gives them the preset codes, so the analog lines sit on those codes from their operating point on. A force written right after reset then enters tracking with no code change (the Icarus reset test checks that on a copy with preset codes), and the segments never see the large code step that disturbed the first decisions after a force (see the dll_ctrl failure notes, section on stale decisions).

# macrostrobe core interface changes

The core's ports were `pad, strobe, ctl_clk, w[7:0], harm0, harm1, en, ti[4:0], tt[3:0], tap[9:0], code[5:0]` and one supply pair. Two changes follow the slave's own code and the loop bench's power by block.

| Port | Direction | Follows | Reason |
|---|---|---|---|
| `scode0` to `scode5` | input | `code5` | The slave's code from `dll_ctrl`'s `slave_fine`, through its own kit buffers (`sky130_fd_sc_hd__buf_2`, as on the master's code lines) to the slave's code register, so the slave no longer takes the master's code and its dither (design review C4, C9, C10). |
| `vdd_rx` to `vdd_drv` | supply | `scode5` | `macrostrobe_core` takes one supply net a block (receiver, each segment, code registers, replicas and drive copies, output buffer, detector, divider, harmonic check, reference, and the tap and code drivers), so the loop bench reads each block's power from its own source. The product top `macrostrobe` ties them all to `vdd` and keeps one supply pair (design review C12, C13). |

Inside the core, segment 1, the slave and the detector's reference path are now each driven through `segdrv`, a copy of a segment's output stage with a segment's load, in place of the receiver's clk, so every segment sees the same drive and the rising lock still cancels (design review C10). That changes no port.
