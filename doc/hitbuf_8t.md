# hitbuf_8t, the 8T hit-buffer bitcell

The hit buffer stores one hit bit per discriminator column until the row is read out. Its bitcell `hitbuf_8t` is a 6T core with a separate two-device read port. The core is written through `wwl`, `wbl` and `wblb`. The read port is an nfet with its gate on the storage node `q` in series with an nfet on `rwl`, so a read only loads `q` with a gate and never disturbs the core. `rbl` is precharged high and falls during a read when the cell holds a 1. Every device is an LVT device of the kit, drawn in our own Magic layout.

The cell's specification is the locked `signoff/hitbuf.limits.toml`, judged on the extracted cell at tt, slow_hot, slow_cold, fast_cold and fast_hot_high_supply.

| Port | Direction | Function |
| --- | --- | --- |
| `vdd`, `vss` | supply | 1.2 V plus or minus 5 percent, and ground |
| `wwl` | input | write word line, high to write |
| `wbl`, `wblb` | inout | write bit lines, driven to opposite rails for a write, `wbl` low writes a 0 into `q` |
| `rwl` | input | read word line, high to read |
| `rbl` | inout | read bit line, precharged high, pulled low while `rwl` is high and `q` is 1 |

## Devices

| Device | Netlist name | W (um) | L (um) | Gate |
| --- | --- | --- | --- | --- |
| Pull-down | `pd_q`, `pd_qb` | 1.0 | 0.15 | the other storage node |
| Pull-up | `pu_q`, `pu_qb` | 0.5 | 1.0 | the other storage node |
| Write access | `wa_q`, `wa_qb` | 1.0 | 0.15 | `wwl` |
| Read driver | `rd` | 0.5 | 0.15 | `q` |
| Read access | `ra` | 0.5 | 0.15 | `rwl` |

The cell ratio (pull-down over access, W/L) is 1 and the pull-up ratio (pull-up over access) is 0.075. A 6T cell needs a cell ratio near 2 because it is read through its access devices. This one is never read that way, and in the array every column of a word is driven whenever `wwl` rises, so a ratio of 1 is enough. With `wwl` high and both bit lines at the supply the table estimate still leaves 139 mV of margin at fast_hot_high_supply, 149 mV at the crossing fast_hot and more than 200 mV at the other corners.

The pull-ups are long for two reasons. An L of 0.5 um or more keeps an off pull-up at 0.021 uA at fast, hot and high supply, where 0.35 um leaks 0.26 uA (the array's 64 cells would then draw most of its 20 uA). At L of 1.0 um the off current falls to 2.5 nA, and the weak pull-up lifts the write trip by about 30 mV at slow_cold.

## Sizing

`azocol size hitbuf_8t` works from the same gm/ID tables as the discriminator, with every width on a tabulated finger width (0.5 or 1 um), since the kit's models are binned in W. Its steps are short.

1. The pull-ups are fixed at 0.5 um by 1.0 um.
2. The access devices get the narrowest tabulated width whose write trip at slow_cold reaches 360 mV. That is the 300 mV of the row plus three times the 14 to 17 mV by which mismatch spreads the trip at slow_cold over 30 samples. A 0.5 um access device gives 342 mV, so the choice is 1.0 um. The pull-downs take the access width times the cell ratio.
3. The read stack gets the narrowest tabulated width that carries 25 uA at both slow corners. This is 0.5 um at L of 0.15 um (29.4 uA at slow_hot). Its leakage with 8 cells on a bit line is under 1 nA at every corner, so the shortest length is taken.

The hold margin comes from the transfer curves of the two halves of the core, each found in the tables by balancing the pull-down against the pull-up at every output level. The same SNM code as the hold bench then gives the two lobes. Its spread is the change of the lobe when each core device's threshold moves by 10 mV, weighted with that device's sigma from the fitted Pelgrom coefficient. The write trip is the highest `wbl` level at which the butterfly of the written cell (each half tied to its bit line through its access device) has lost the lobe of `q` high. The read current solves the stack's middle node so that both devices carry the same current.

The budget at every locked corner and crossing, against the extracted cell, is given below. The budget is from `design/hitbuf_8t.json`. The extracted figures for read and write are from the sign-off run of f5a58da (`signoff run signoff/hitbuf.toml` on eight cores), and the nominal hold SNM at corners other than tt is from `azocol sim hitbuf` on the netlist of `make extract` of the same tree.

| Corner | SNM, budget (mV) | SNM, extracted (mV) | SNM at 3 sigma, budget (mV) | Write trip, budget (mV) | Write trip, extracted (mV) | Read, budget (uA) | Read, extracted (uA) | Leakage of 8 cells, budget (nA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 493.1 | 495.8 | 466.1 | 523 | 510.6 | 54.9 | 54.87 | 0.01 |
| slow_hot | 474.4 | 474.9 | 449.9 | 456 | 446.6 | 29.4 | 29.36 | 0.02 |
| slow_cold | 500.1 | 508.5 | 473.3 | 398 | 393.5 | 33.2 | 33.24 | 0.00 |
| fast_cold | 506.1 | 512.3 | 476.5 | 586 | 572.6 | 94.7 | 94.73 | 0.00 |
| fast_hot_high_supply | 452.7 | 454.1 | 421.7 | 655 | 637.6 | 79.1 | 79.09 | 0.65 |

The budget is within 2 percent of the extracted hold SNM and within 3 percent of the write trip at every corner. The read current of the extracted cell equals the tables' figure to the third digit, and the schematic gives about 7 percent less (27.92 uA at slow_hot), because the schematic carries the generators' diffusion resistance squares (`nrd`, `nrs`) and the extracted devices carry none. The schematic with those two parameters removed gives 29.36 uA there, as the extracted cell does. `tests/test_hitbuf.py` compares the write trip and the read current at slow_cold and the hold SNM at tt with one ngspice run each of the benches on the schematic, within 10, 15 and 5 percent.

## Benches

Each bench is a deck in `benches/hitbuf/` that includes `setup.sp` and prints `name = value`.

| Bench | Figure | Method |
| --- | --- | --- |
| `hold.sp` | `hold.snm_mv` | both word lines low and every bit line at the supply. The loop is broken the same way on both sides, so one storage node is forced through 1 Ohm while the other hangs on 1 GOhm, and then the other way round. Two DC sweeps in 2 mV steps write the curves, and `python -m azocol.hitbuf.snm` takes the smaller lobe by the rotated-axes method |
| `read.sp` | `read.iread_ua` | a 1 is written through the write port first, then `rwl` rises with `rbl` at the supply, and the current is averaged from 10 to 12 ns. A cell that did not keep its 1 prints no figure |
| `write.sp` | `write.trip_mv` | `wwl` and `wblb` at the supply, the cell set to 1 by a nodeset, `wbl` swept down in 1 mV steps. The trip is the `wbl` level at which `q` falls through half the supply. A sweep that did not start from a 1 prints no figure |

A DC operating point without a nodeset puts both storage nodes at about 0.63 V at tt, the metastable point, so no bench relies on the state that the cell starts in. The hold bench's two sweeps change only the two forcing resistors with `alter`, which keeps the mismatch sample. A test runs the forward sweep again after the backward one on a sample and finds the same curve to the last digit. A second test compares the SNM of the extracted cell at tt with a direct search for the largest square on the simulated points, which must agree within 5 mV. The two differ by under 0.1 mV.

A lobe is only counted between two equilibria of the cell. A written cell whose `q` can no longer rise has a butterfly with one crossing, and its curves part again beyond it towards the sweep's end, which is no lobe. The SNM code finds the lobes as runs of one sign of the curves' distance along the 45 degree lines, and takes a run as a lobe only when the curves meet at both of its ends.

## Layout

The cell is painted shape by shape in `layout/hitbuf_8t.tcl` from the sizes of the sizing step. It is 3.290 um wide and 5.035 um tall (16.565 um2), one row of a bit column. From the bottom, the read stack shares one diffusion with the substrate tap on its vss end, the two access and two pull-down devices share a second diffusion with one vss contact in the middle, and the two pull-ups share a third diffusion in the n-well with one vdd contact. `q` and `qb` cross-couple in local interconnect.

| Layer | Runs | Nets |
| --- | --- | --- |
| metal1 | across the cell, from side edge to side edge | `vss` (bottom edge), `rwl`, `wwl`, `vdd` (top edge) |
| metal2 | through the cell, from bottom edge to top edge | `wbl`, `wblb`, `rbl` |

Rows are mirrored about their horizontal edges, so two rows share the rail on the edge between them, 0.30 um of it in each cell, and the n-well of two mirrored rows merges across the vdd edge. `hitbuf_8t_x3` stacks three cells with the middle one upside down, as the array stacks them. Rows 0 and 1 then share a vdd rail and rows 1 and 2 a vss rail, and two metal3 straps with via stacks join the remaining rails. The array's periphery must join them the same way. Both cells pass signoff's DRC (the kit's KLayout deck and Magic's rules) and LVS.

The area misses the 12 um2 stretch row by 38 percent. The width is set by the two 1 um pull-ups side by side with the n-well tap between them. The height is set by the n-well tap's tongue above the pull-ups (their gates keep 0.27 um from n-diffusion), two levels of poly contacts for the cross-coupling, a 0.40 um gap between the read and write diffusions for their gate ends, and the rail halves that keep mirrored contacts apart. Reaching 12 um2 needs another floor plan, for example taps in strap rows every few cells and the read stack beside the core.

## Crossings, grid and mismatch

These runs were made outside CI with `azocol sim hitbuf` on the netlist of `make extract` of the tree of f5a58da. Its mismatch samples are drawn by ngspice from seeds 1 to 30 with the kit's mismatch sections, and they are not signoff's samples of the same numbers.

| Point | Hold SNM (mV) | Read current (uA) | Write trip (mV) |
| --- | --- | --- | --- |
| fast_hot (ff, 85 C, 1.14 V) | 425.9 | 58.61 | 536.6 |
| slow_cold_low_rc (ss, -40 C, 1.14 V, low passives) | 508.5 | 33.23 | 394.5 |
| fast_cold_high_rc (ff, -40 C, 1.26 V, high passives) | 512.3 | 94.73 | 570.6 |

The whole grid (tt and all 16 combinations of ss and ff, 1.14 and 1.26 V, -40 and 85 C, low and high passives, `azocol sim hitbuf --grid`) gives the least hold SNM at ff, 85 C, 1.14 V (425.9 mV), the least read current at ss, 85 C, 1.14 V (29.36 uA) and the least write trip at ss, -40 C, 1.14 V (394.5 mV). The cell has no resistor or capacitor of the kit, so the passives change nothing. No point misses a row.

| Corner | Bench | Samples | Least | Mean | Sigma |
| --- | --- | --- | --- | --- | --- |
| tt | hold SNM (mV) | 30 | 480.5 | 490.2 | 5.1 |
| slow_hot | hold SNM (mV) | 30 | 461.3 | 469.6 | 4.4 |
| slow_cold | hold SNM (mV) | 30 | 493.3 | 502.9 | 4.7 |
| fast_cold | hold SNM (mV) | 30 | 494.8 | 506.7 | 6.0 |
| fast_hot_high_supply | hold SNM (mV) | 30 | 436.2 | 448.4 | 6.2 |
| tt | write trip (mV) | 30 | 473.6 | 510.1 | 13.8 |
| slow_hot | write trip (mV) | 30 | 411.6 | 448.2 | 13.9 |
| slow_cold | write trip (mV) | 30 | 356.5 | 394.4 | 14.3 |
| fast_cold | write trip (mV) | 30 | 533.6 | 570.6 | 13.8 |
| fast_hot_high_supply | write trip (mV) | 30 | 599.6 | 635.0 | 13.8 |

In the sign-off run the 30 samples at tt give a hold SNM from 474.18 to 495.85 mV. The budget's spread (9.0 mV at tt) is that of one lobe, and `signoff sim` on the schematic gives 8.2 and 9.35 mV for the two lobes. The smaller lobe spreads less (about 5 mV), because the two lobes move apart and the smaller one only loses the part that makes them unequal. The budget's figure at 3 sigma (466.1 mV at tt) therefore lies below every sample.

## Open items

The 8x8 pattern bench and the bitcell's planted fault are the next issue, and the area stretch row is missed. All three stand in `signoff/pending`.
