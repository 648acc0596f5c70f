# col_disc, the column auto-zero discriminator

The discriminator compares the column line's signal level with its reset level and decides on the rising edge of `latch`. The offsets of the preamplifier and the latch are stored on the series input capacitors while the loop is closed during `rd`, following the static-latch discriminator of the MIMOSA thesis (section 5.2). The first release is built in stages. This note covers the central cells, which are sized, generated, drawn and clean in DRC, LVS and extraction. The output stage, the reference switches, the common-mode reset, power-down and the benches come next.

## Central cells

`col_disc_amp` holds the bias mirror, the preamplifier, the static latch and the auto-zero switches. `col_disc_cin` holds the two input capacitors, one above the other.

| Port | Cell | Description |
| --- | --- | --- |
| vdd, vss | col_disc_amp | supply and ground |
| ibias | col_disc_amp | bias current drawn out of the cell, the gate and drain of the local diode `mb` |
| tp, tn | both | top plates of `cin_p` and `cin_n`, the preamplifier inputs |
| latch, latch_b | col_disc_amp | strobe and its complement. `latch_b` closes the latch loads, `latch` enables the cross-coupled pair |
| az | col_disc_amp | auto-zero, connects `tp` to `l2` and `tn` to `l1` |
| l1, l2 | col_disc_amp | latch nodes |
| vin | col_disc_cin | column line, on the bottom plate of `cin_p` |
| vr | col_disc_cin | reference side, on the bottom plate of `cin_n` |

The preamplifier is a pfet pair with its n-well tied to the common source `sp`, a pfet tail and xhigh_po loads to ground. The latch input pair has the same form with its well at `sl`. In track mode its loads go to ground through nfet switches held on by `latch_b`. When `latch` rises the loads open, the source switch `mxs` closes and the cross-coupled nfets `mx1` and `mx2` regenerate. Both stages invert from gate to drain, so the loop is closed with each top plate going to the opposite latch node. The resulting loop is negative feedback for the differential signal.

The tails mirror the diode `mb` in unit fingers, 2 for the diode, 12 for the preamplifier tail and 6 for the latch tail. `ibias` is made by the chip's bias DAC across an xhigh_po resistor, so the I R drops of the loads stay the same at every corner.

## Lookup tables

`azocol lut` sweeps every device in ngspice at each process and temperature that a locked corner or a crossing needs, and stores id, gm, gds, gmbs, vth and the four capacitances per um of width. The axes are finger width, L, VSB, VGS and VDS.

The kit's models are binned in W and in L, and the model parameters step at each bin edge. An operating point of a 2 um nfet in the ss models at 27 C, VGS of 0.5 V and VDS of 0.6 V gives 8.5 percent more current at L of 0.1815 um than at 0.181 um, and the same step at 0.25 um. ngspice also keeps a length up to about 1 nm above an edge in the shorter bin. The tables therefore hold six columns in each L bin, evenly spaced in 1/L because the short end of a bin bends most. The first column of each bin after the first lies 2 nm above its edge. A lookup is a not-a-knot cubic spline in 1/L over the columns of its own bin, and never crosses an edge. VSB, VDS and VGS are then taken by cubic splines as well, with id, gm, gds and gmbs on a log scale. VDS runs in 25 mV steps up to 0.175 V, where the triode knee bends gds, and in 50 mV steps above.

| Device | L bin edges (um) | Columns |
| --- | --- | --- |
| nfet_01v8_lvt | 0.15, 0.18, 0.25, 0.5, 1.0, 2.0 | 30 |
| pfet_01v8_lvt | 0.35, 0.5, 1.0, 1.5, 2.0 | 24 |

A lookup refuses what the table cannot serve, with an error that names the reason. That covers an L outside the range, an L less than 2 nm above a bin edge, a finger width that is not one of 0.5, 1, 2 and 4 um, and a VDS between 0 and 25 mV. At a VDS of exactly 0 V only gds and the capacitances are served, and id, gm and gmbs are 0 (a closed switch).

The build checks that the drain current of every sweep rises at least a hundredfold from VGS of 0 to 1.275 V. A single `save` line of 1080 vectors (30 lengths by four widths by nine quantities) was dropped by ngspice without a message, where 900 had worked, and every row of the sweep then repeated the last operating point. We therefore write one `save` line per device.

### Accuracy

`azocol sim lookup --count 300 --seed S` draws lookups at random finger width, L over the whole range of each device, VGS from 0 to 1.2 V, VDS from 25 mV to 1.2 V and VSB from 0 to 0.4 V, 300 per device and table, and compares each with a direct ngspice operating point. The tables were those of this commit, and the runs used seeds 1, 2 and 3 (9000 points in all).

| Quantity | Median error (%) | 90th percentile (%) | Largest error (%) | Where the largest lies |
| --- | --- | --- | --- | --- |
| id | 0.00 | 0.02 | 1.52 | nfet at VDS of 33 mV, L 0.98 um (fast_cold) and L 1.99 um (slow_cold) |
| gm | 0.00 | 0.02 | 1.52 | the same points |
| gds | 0.00 | 0.02 | 1.19 | nfet 4 um finger at L 0.262 um, VGS 0.02 V (fast_cold) |

The largest id and gm errors sit between the first two drain steps. Issue 8 reported errors of up to 22 percent in id for the earlier tables, which interpolated linearly in L across bin edges. `tests/test_lut.py` holds the fixed set of `tests/cases/lut_points.toml`, 14 nfet and 11 pfet lengths between columns (5 nm above every bin edge among them) at five biases and at all five table corners, with a bound of 2 percent on id, gm and gds.

A table build takes about 45 s on eight cores and 1 min 36 s on two, for the five tables of each device (ten ngspice runs) and the passives, and the files take about 24 MB (nfet) and 19 MB (pfet) each.

## Sizing

`azocol size col_disc` picks gm/ID and L per device from the tables at tt, and prints the budget at every locked corner and at three crossings that no locked corner holds. The crossings are fast and hot at low supply (fast_hot, ff at 85 C and 1.14 V with low passives) and passives against transistors (slow_cold_low_rc and fast_cold_high_rc). The sizing stops with an error when the loop gain T falls under 10 at any of them.

| Device | Size | Choice |
| --- | --- | --- |
| Preamplifier pair, each side | 8 fingers of 4 um, L 1.0 um | gm/ID 16 at tt, 3 uA |
| Latch pair, each side | 3 fingers of 4 um, L 0.75 um | gm/ID 16 at tt, 1.5 uA |
| Tails and diode | 1 um fingers, L 1.0 um | 12 (preamplifier), 6 (latch) and 2 (diode) fingers |
| Loads | xhigh_po, 11.78 um and 23.52 um long | I R of 0.26 V in both stages |
| Auto-zero switches | 2 fingers of 2 um, L 0.15 um | 1.05 kOhm at slow_hot, the worst corner |
| Cross-coupled pair | 2 um by 1 um | 2 um2 each |

Both pairs sit with VSD equal to VSG plus the difference of the two common modes, because the loop holds the preamplifier inputs at the latch's output level. At fast_hot the pfets need only about 0.27 V of VSG, so the pairs run close to the edge of saturation, and their output conductance sets T. The first sizing put the latch common mode 65 mV above the preamplifier output, with L of 0.5 um in both pairs, and T fell to 5.4 at fast_hot (9.4 at slow_hot). We now use the same I R in both stages and longer pairs. The preamplifier pair only loads the top plates, where the input capacitors already sit, so its length costs no phase margin. The latch pair loads the preamplifier output, the loop's second pole, so it is kept at 0.75 um. Six units in the preamplifier tail instead of five lower its load resistance and move that pole up.

The budget below is what `azocol size col_disc` printed from the tables of this commit.

| Quantity | tt | slow_hot | slow_cold | fast_cold | fast_hot | slow_cold_low_rc | fast_cold_high_rc |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ibias (uA) | 1.00 | 0.87 | 0.87 | 1.18 | 1.18 | 1.18 | 0.87 |
| Preamplifier tail (uA) | 5.96 | 5.17 | 4.56 | 6.96 | 7.47 | 6.11 | 5.19 |
| Latch tail (uA) | 2.99 | 2.59 | 2.29 | 3.49 | 3.74 | 3.08 | 2.60 |
| Supply current of these cells (uA) | 9.94 | 8.63 | 7.72 | 11.63 | 12.39 | 10.37 | 8.66 |
| Preamplifier load (kOhm) | 86.7 | 99.7 | 99.7 | 73.7 | 73.7 | 73.7 | 99.7 |
| Latch load (kOhm) | 173.3 | 199.2 | 199.2 | 147.3 | 147.3 | 147.3 | 199.2 |
| Preamplifier output common mode (V) | 0.258 | 0.257 | 0.227 | 0.257 | 0.275 | 0.225 | 0.259 |
| Latch common mode and input common mode (V) | 0.259 | 0.258 | 0.229 | 0.257 | 0.276 | 0.227 | 0.259 |
| Preamplifier gm/ID (1/V) | 16.0 | 15.2 | 18.9 | 17.8 | 13.9 | 18.4 | 18.4 |
| Latch gm/ID (1/V) | 15.8 | 15.0 | 18.5 | 17.5 | 13.8 | 18.0 | 18.1 |
| A0 | 3.81 | 3.61 | 3.96 | 4.19 | 3.35 | 3.85 | 4.34 |
| A_latch | 3.61 | 3.43 | 3.75 | 3.95 | 3.13 | 3.66 | 4.07 |
| Loop gain T | 13.7 | 12.4 | 14.9 | 16.5 | 10.5 | 14.1 | 17.7 |
| Preamplifier VSG (V) | 0.446 | 0.418 | 0.647 | 0.499 | 0.272 | 0.663 | 0.483 |
| Preamplifier tail headroom (V) | 0.495 | 0.464 | 0.264 | 0.504 | 0.592 | 0.250 | 0.518 |
| Latch tail headroom (V) | 0.509 | 0.477 | 0.278 | 0.519 | 0.607 | 0.264 | 0.533 |
| ibias pin voltage (V) | 0.672 | 0.631 | 0.418 | 0.694 | 0.781 | 0.395 | 0.719 |
| Auto-zero switch (kOhm) | 0.54 | 1.05 | 0.76 | 0.29 | 0.63 | 0.75 | 0.29 |
| Input capacitor (fF) | 300 | 340 | 340 | 263 | 263 | 263 | 340 |

Headroom is tightest at slow_cold_low_rc, where a low resistor corner raises `ibias` by 15 percent at the slow, cold devices. The tails copy about 11 percent less than the unit ratio at slow_cold, because they sit at a lower VSD than the diode, and the budget accounts for that. The new pairs make `col_disc_amp` 25.0 um by 66.0 um (58.8 um before).

## Loop gain

`azocol sim loop_gain` simulates the auto-zero loop on the generated netlists, `azocol sim loop_gain --extracted` on the cells that `signoff run` extracted. The deck holds the cell's own `az` low and closes the loop through copies of the auto-zero switches outside the cell, with Middlebrook's voltage and current injection between each copy and its top plate. The two runs are combined as T = (Tv Ti - 1)/(Tv + Ti + 2), and the phase margin is read where |T| falls through 1. The off-state capacitance of the cell's own switches stays on the nodes. On the earlier sizes at slow_cold, one more pair of switch copies lowered the unity-gain frequency by 1.5 percent and left T unchanged.

These are the figures of both commands on the sizes of this commit.

| Corner | T from the budget | T simulated | Unity-gain frequency (MHz) | Phase margin (degrees) | T extracted | Phase margin extracted (degrees) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 13.73 | 13.79 | 29.5 | 59.7 | 13.79 | 59.7 |
| slow_hot | 12.38 | 12.48 | 21.3 | 63.1 | 12.48 | 63.2 |
| slow_cold | 14.86 | 14.94 | 26.2 | 63.1 | 14.94 | 62.3 |
| fast_cold | 16.54 | 16.58 | 44.6 | 54.6 | 16.58 | 54.5 |
| fast_hot | 10.48 | 10.53 | 30.6 | 61.2 | 10.54 | 61.9 |
| slow_cold_low_rc | 14.10 | 14.21 | 38.9 | 59.7 | 14.21 | 59.5 |
| fast_cold_high_rc | 17.66 | 17.68 | 30.7 | 58.0 | 17.69 | 57.2 |

The loop gain stays at 10 or more at every corner and crossing, and the phase margin at 54 degrees or more, well above the 45 degrees that the compensation must keep at slow_cold. `tests/test_loop.py` repeats the simulation at slow_cold and fast_hot and checks T against the budget within 10 percent, T of at least 10 and a phase margin of at least 45 degrees. It also checks that the deck refuses a loop closed with the wrong polarity, whose phase is 180 degrees at low frequency although |T| is the same.

On the sizes of commit b114c1a the same deck, then without its `.nodeset` line, gave T of 10.4 (tt), 9.4 (slow_hot), 11.9 (slow_cold), 12.2 (fast_cold) and 5.3 (fast_hot), with phase margins from 71 to 81 degrees.

## How the predictions are checked

`tests/test_sizing.py` simulates the generated netlist of `col_disc_amp` at slow_cold. With the loop closed, the operating point gives the common modes, both tail voltages and the supply current, which the test compares with the budget within 5 percent or 20 mV. With the loop open and 1 mV across the inputs, a DC run gives A0 and A_latch, compared within 10 percent together with their sign. `tests/test_lut.py` compares table lookups with direct operating points of single devices within 2 percent, and the xhigh_po and MIM values with a direct simulation within 1 percent.

## CI time

`.ci/run` on a clean clone of commit 1f29dd8, limited to two cores with `taskset -c 0,1` and an empty HOME, took 4 min 47 s on 2026-12-21. Of that, pytest took 1 min 54 s (92 tests), the tables about 1 min 36 s (timed alone on the same two cores), and `signoff run` about 10 s. The benches and the 40-sample offset rows are not in it yet.
