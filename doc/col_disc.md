# col_disc, the column auto-zero discriminator

The discriminator compares the column line's signal level with its reset level and decides on the rising edge of `latch`. The offsets of the preamplifier and the latch are stored on the series input capacitors while the loop is closed during `rd`, following the static-latch discriminator of the MIMOSA thesis (section 5.2). The whole block is drawn in Magic within the 25 um column pitch, is clean in DRC and LVS, and meets every binding row of its specification on the extracted netlist with its five benches. The sign-off runs at the four locked corners and at fast_hot_high_supply, the point of the specification's ranges where the block draws the most supply current. Three columns abutted at the pitch, plain and with the middle one mirrored, are clean in DRC and LVS too.

## The block

| Port | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 1.2 V and ground |
| vin | input | column line, on the bottom plate of `cin_p` |
| vref1, vref2 | input | threshold references, 0.25 V to 0.35 V, threshold vref2 - vref1 with a gain error (Conditions of use) |
| ibias | input | 1 uA drawn out of the block by the chip's bias DAC, a mirror leg of its own for each column |
| rd, calib, latch | input | row phases |
| pd | input | power-down |
| out | output | decision, held from one strobe to the next, 0 while `pd` is high |

A row lasts 160 ns. `rd` is high from 0 to 60 ns, `calib` from 65 to 155 ns and the strobe `latch` from 140 to 155 ns. `out` is 1 when the column line rose between `rd` and `calib` by more than vref2 - vref1.

`col_disc` holds the central cells, the phase logic `col_disc_ctl`, the output stage `col_disc_out` and a few devices of its own:

| Device | Size | Job |
| --- | --- | --- |
| `mr1`, `mr2` | 8 fingers of 2 um, L 0.15 um | vref1 (gate `s1`) and vref2 (gate `s2`) onto `vr`, the bottom plate of `cin_n`. 1.0 kOhm at 0.35 V and slow_cold |
| `mc1`, `mc2` | 2 fingers of 2 um, L 0.15 um | common-mode reset of `tp` and `tn` to `vr` (gate `cmr`) |
| `mbs` | 0.5 um by 0.5 um nfet | connects the `ibias` pin to the local bias node `vbp` while `pd` is low |
| `mbu` | 0.5 um by 0.5 um pfet | pulls `vbp` to vdd while `pd` is high, which turns every tail off |
| `mkp` | 0.5 um by 1 um pfet | holds `kick`, the gate of the wake-up kick, at vdd while `pd` is high |
| `mkt` | 0.42 um by 4 um nfet | discharges `kick` after a release, which sets the kick's length |
| `mks` | 2 um by 3 um nfet | the kick, which draws charge out of the `ibias` pin while `kick` is high |

### Phase logic

`az` follows `rd` through two inverters. A chain of four inverters with 1.5 um devices delays `rd` (`rdd`). The vref1 switch is driven by `rd` or `rdd`, so it opens after `az` and injects into the low-impedance reference (bottom-plate order). The vref2 switch is driven by `calib` and not `s1`, so the two references never meet. The reset pulse `cmr` is `rd` and not `rdd`, a pulse of the chain's delay at the start of `rd`. It puts both top plates on vref1 and shorts the preamplifier outputs, so every auto-zero starts from the same state whatever the previous row left behind (a 300 mV hit moves `tp` by about 0.27 V, History of the previous row). The loop then settles the differential in a few ns and the common mode through the latch loads.

The gates of the phase logic are slow at the cold and slow corners, because most of their pfets are 1 um long. These are the edges on the extracted netlist of this commit, from the raw files of `azocol sim offset --nodes` at each corner (second row, each edge at half supply, timed from the start of the edge of `rd` that causes it):

| Corner | `az` closes | `cmr` rises | `az` opens | `s1` opens | `s2` closes |
| --- | --- | --- | --- | --- | --- |
| fast_cold | 1.4 ns | 4.9 ns | 2.1 ns | 12.5 ns | 16.1 ns |
| tt | 1.8 ns | 7.1 ns | 3.0 ns | 18.4 ns | 23.4 ns |
| slow_cold | 2.8 ns | 12.3 ns | 5.0 ns | 31.3 ns | 40.0 ns |

At slow_cold the reference therefore moves to vref2 about 35 ns into `calib`, 40 ns before the strobe.

While `pd` is high, `s1` and `cmr` are held on, so the top plates sit at vref1 and no node of the block floats. The gates next to the strobe path use pfets of 0.5 um, the rest 1 um, because a 0.35 um LVT pfet leaks about 0.26 uA per um at ff and 85 C.

### Output stage

When the strobe rises, both latch nodes first charge together from the track level until the cross pair conducts, then split. The winner only climbs to about the latch's common source, 0.55 V at ff, 85 C and 1.14 V and 0.9 V at slow_cold, while the loser falls to 0 V. The sense gates `g1 = nand(l1, lat)` and `g2 = nand(l2, lat)` therefore have strong nfets (4 um by 0.15 um) and weak pfets (0.5 um by 0.5 um). The strobe drives the nfet next to ground, and a weak pfet on the strobe (`mc1`, `mc2` in `col_disc_out`, 0.5 um by 0.5 um) holds the node between the two nfets at vdd while the strobe is low, so both sides start every strobe alike (D16). A hold latch of two NAND gates keeps the decision to the next strobe, and `out = nor(qb, pd)`. `pd` is the third input of the gate that drives `qb`, so the hold latch is cleared while powered down and `out` stays 0 after a release until the first decision.

### Power-down and wake-up

`ibias` reaches the local diode through `mbs`, and `mbu` pulls `vbp` to vdd while `pd` is high. The tails have no switch of their own, which keeps the headroom. At a release `vbp` must fall from vdd to the diode's level, and the gates of the diode and the 40 tail units hold about 0.1 pC at slow_cold, which `ibias` alone would take about 150 ns to draw. A row that auto-zeroes while `vbp` is still falling stores its offsets at tail currents that keep rising until its strobe, and at slow_cold it then decides a 2 mV hit as a miss.

The kick on the `ibias` pin draws most of that charge within 15 ns of the release. While `pd` is high, `mkp` holds the gate `kick` of the sink `mks` at vdd, and the bias DAC holds the pin near 0 V, so the sink draws nothing. After the release `mbs` closes, and `mks` draws charge out of `vbp` until the long timer `mkt` has taken `kick` under the sink's threshold, about 14 ns after the release at slow_cold and 10 ns at fast_hot_high_supply. A slow corner makes the sink weaker and the timer slower together, so the kick's charge varies less than either. It is sized for slow_cold, which needs the most charge, and it overshoots at the other corners, where the diode then pulls `vbp` back with its full current. On the extracted netlist `vbp` comes within 20 mV of its final 0.42 V 12 ns after the release at slow_cold and dips 36 mV below it. At tt it dips 136 mV below 0.67 V and is within 20 mV after 40 ns, and at fast_hot_high_supply it dips 210 mV below 0.90 V and is within 20 mV after 55 ns. With the sink at 1.5 um instead of 2 um, every release of the study below still decides right from the first row at slow_cold and slow_cold_low_rc.

`azocol sim wake` runs the wake bench on the flat netlist of `make extract` with `pd` released at 32 phases spread over the whole row, from 0 to 150 ns before an `rd` with the phases starting at that `rd`, and from 2 to 135 ns after an `rd` that rose while `pd` was high. At the five sign-off corners and the three crossings the wake-up takes at most 299.75 ns, for a release 150 ns before an `rd`, where a first row that leaves `out` at 0 counts 10 ns after its strobe. Every release before an `rd` and every release up to 30 ns into one is decided right from the first row. A release 40 or 50 ns into an `rd` leaves too little of that row's auto-zero, and that row may decide wrong, so the next row is the first right one (at most 269.75 ns). The sign-off's wake bench releases `pd` 100, 40 and 15 ns before the first `rd` and gives 249.75 ns at every corner.

These figures hold with the bench's bias DAC, whose leg adds only its own drain to the pin. The chip's `ibias` line adds capacitance that the DAC holds at 0 V while `pd` is high and that shares its charge with `vbp` at the release. With 0.3 pF on the pin every phase of the study holds at every corner (`azocol sim wake --line 0.3`). With 0.5 pF a release 10 ns before an `rd` decides the first row wrong at slow_hot (319.75 ns), and with 0.7 pF a release 0 to 2 ns into an `rd` decides that row wrong at slow_cold (309.75 ns, `--line 0.7` at slow_cold and fast_hot_high_supply only), so the line's capacitance is a condition of use.

### Conditions of use

The column line must settle the charge that `cin_p` draws during `rd` within the phase. With 2 pF of column line, the offset without mismatch stays within 1 mV after a full-range rise or fall of the previous row up to a source resistance of 3.0 kOhm, at tt and slow_cold and both ends of the input range. At 3.2 kOhm it reaches -1.00 mV (slow_cold, vcol 0.65 V, after a fall), through 5 kOhm -2.5 mV, and through 20 kOhm -64 to +62 mV with wrong decisions. A pixel source follower that settles the column within 15 ns (below) gives at most -0.38 mV. These are the figures of `azocol sim column` on the extracted netlist of this commit (Column driver). The chip's `ibias` line may put at most 0.3 pF on the pin, because the bias DAC holds it at 0 V while `pd` is high and it shares that charge with `vbp` at a release (Power-down and wake-up).

The offset and the 2 mV decision are specified at a threshold of 0 mV. A threshold set by vref2 - vref1 acts smaller than set at slow_cold (Threshold). There a threshold of +100 mV (vref1 0.25 V, vref2 0.35 V) decides a rise of 98 mV as a hit, which is wrong at 2 mV overdrive.

The decision time holds for phase edges of 0.5 ns from ground to vdd at the pins and 10 fF on `out`, as the benches drive and load the block. The rows deck of `tests/test_behaviour.py`, run outside CI on the extracted netlist of this commit's layout at slow_cold without noise, with plus and minus 2 mV at vcol 0.35, 0.5 and 0.65 V, gave a worst decision time of 8.80 ns with these, 9.28 ns with 2 ns edges, 10.04 ns with an inv_1 input and 50 fF on `out`, and 10.54 ns with both. An inv_1 input with 50 fF on `out` therefore fails the specification's 10 ns.

## Central cells

`col_disc_amp` holds the bias mirror, the preamplifier, the static latch and the auto-zero switches. `col_disc_cin` holds the two input capacitors, one above the other.

| Port | Cell | Description |
| --- | --- | --- |
| vdd, vss | col_disc_amp | supply and ground |
| ibias | col_disc_amp | bias current drawn out of the cell, the gate and drain of the local diode `mb` |
| tp, tn | both | top plates of `cin_p` and `cin_n`, the preamplifier inputs |
| latch, latch_b | col_disc_amp | strobe and its complement. `latch_b` closes the latch loads, `latch` enables the cross-coupled pair |
| az | col_disc_amp | auto-zero, connects `tp` to `l2` and `tn` to `l1` |
| cmr | col_disc_amp | reset pulse, shorts the preamplifier outputs `o1` and `o2` through `meq` (1 um by 0.15 um) |
| l1, l2 | col_disc_amp | latch nodes |
| vin | col_disc_cin | column line, on the bottom plate of `cin_p` |
| vr | col_disc_cin | reference side, on the bottom plate of `cin_n` |

The preamplifier is a pfet pair with its n-well tied to the common source `sp`, a pfet tail and xhigh_po loads to ground. The latch input pair has the same form with its well at `sl`. In track mode its loads go to ground through nfet switches held on by `latch_b`. When `latch` rises the loads open, the source switch `mxs` closes and the cross-coupled nfets `mx1` and `mx2` regenerate. Both stages invert from gate to drain, so the loop is closed with each top plate going to the opposite latch node. The resulting loop is negative feedback for the differential signal.

The tails mirror the diode `mb` in unit fingers, 2 for the diode, 8 for the preamplifier tail and 6 for the latch tail. Twenty-four more units (`mtb`) feed a node `sb`, which the pfet `msb` joins to the latch's common source `sl` while `latch_b` is low. Their gates stay on `vbp`, so only their drains are switched. During the strobe the latch nodes charge to the cross pair's threshold on 30 units instead of 6, and the strobe costs the supply only a tenth of the extra current, since it lasts 15 ns of each 160 ns row (design review D9, D10, D12 and D17). `ibias` is made by the chip's bias DAC across an xhigh_po resistor, so the I R drops of the loads stay the same at every corner.

## Lookup tables

`azocol lut` sweeps every device in ngspice at each process and temperature that a locked corner or a crossing needs, and stores id, gm, gds, gmbs, vth and the four capacitances per um of width. The axes are finger width, L, VSB, VGS and VDS. It also stores the white drain noise current `sth` and the flicker noise current at 1 Hz `sfl`, both in A^2/Hz per um, with the flicker slope of each table (1.20 for the nfet and 0.88 for the pfet). `azocol lut --mismatch` fits the Pelgrom coefficient of each device (`build/lut/mismatch.json`).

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

### Noise and mismatch

A single `.noise` run gives the noise of every device in the deck at one bias, because ngspice reports each device's thermal and flicker parts separately when the drain currents are mirrored into one noiseless node. A run per bias point over the whole grid would add about 80 s per table, so the noise is tabulated on a sub-grid of the table's own points: every length and finger width, every other VGS, VDS of 0 and every other step from 0.2 V, and VSB of 0, 0.2 and 0.4 V. A lookup of `sth` or `sfl` between a VDS of 0 and 0.2 V is refused. `tests/test_lut.py` compares both densities at five points (pfet and nfet, saturation, a closed switch) with a `.noise` of the single device, within 2 percent. Over 600 random points outside the tests, the error was at most 1.5 percent for `sth` and 1.1 percent for `sfl` wherever the device carries more than 1 nA.

The mismatch fit draws 400 instances of each device at six sizes from the kit's `tt_mm` section with fixed seeds, takes the spread of the threshold voltage and fits sigma = A_vt / sqrt(W L). We use the threshold rather than VGS at a fixed current, because the VGS of a pfet follows a threshold step by only 0.75 to 0.9, depending on size.

| Device | A_vt fitted (mV um) | The kit's coefficient (mV um) | Farthest size from the fit |
| --- | --- | --- | --- |
| nfet_01v8_lvt | 5.51 | 5.46 | 0.5 by 0.15 um, 9.2 percent low |
| pfet_01v8_lvt | 10.79 | 10.89 | 0.5 by 0.35 um, 7.5 percent low |

`tests/test_mismatch.py` checks the fit against a Monte Carlo of 300 matched pairs at 4 um by 2 um within 20 percent. The nfet pairs come out at 0.999 of the fit. The pfet pairs come out at 0.871, which leaves that check only about 1.6 standard errors inside its bound, and which also means the budget overstates the offset of the pfet pairs by about 13 percent.

## Sizing

`azocol size col_disc` picks gm/ID and L per device from the tables at tt and prints the budget at every locked corner and at three crossings that no locked corner holds. The crossings are fast and hot at low supply (fast_hot, ff at 85 C and 1.14 V with low passives) and passives against transistors (slow_cold_low_rc and fast_cold_high_rc). The sizing stops with an error when the loop gain T falls under 10 anywhere, or when its estimate of the phase margin at slow_cold falls under 45 degrees. It names every row whose estimate misses the specification's limit.

| Device | Size | Choice |
| --- | --- | --- |
| Preamplifier pair, each side | 5 fingers of 4 um, L 1.0 um | gm/ID 16 at tt, 2 uA |
| Latch pair, each side | 3 fingers of 4 um, L 0.75 um | gm/ID 16 at tt, 1.5 uA |
| Tails and diode | 1 um fingers, L 1.0 um | 8 (preamplifier), 6 (latch), 24 (strobe) and 2 (diode) fingers |
| Strobe switch | 4 um by 0.35 um | small drop with 24 units behind it |
| Loads | xhigh_po, 17.66 um and 23.52 um long, each in two straight pieces | I R of 0.26 V in both stages |
| Auto-zero switches | 2 fingers of 2 um, L 0.15 um | 1.05 kOhm at slow_hot, the worst corner |
| Preamplifier reset | 1 um by 0.15 um | about 4 kOhm at the outputs' level at slow_cold, against 150 kOhm of load |
| Cross-coupled pair | 3 um by 0.6 um | 1.8 um2 each |
| vref switches | 8 fingers of 2 um, L 0.15 um | 1.0 kOhm at 0.35 V and slow_cold |
| Reset switches | 2 fingers of 2 um, L 0.15 um | 4 kOhm at 0.35 V and slow_cold |
| Sense gates | nfets 4 um by 0.15 um, pfets 0.5 um by 0.5 um | threshold under the winner's top level at every corner |
| Logic | nfets 0.15 um, pfets 0.5 um (strobe path) or 1 um | low leakage at ff and 85 C |

Both pairs sit with VSD equal to VSG plus the difference of the two common modes, because the loop holds the preamplifier inputs at the latch's output level. At fast_hot the pfets need only about 0.27 V of VSG, so the pairs run close to the edge of saturation, and their output conductance sets T. We use the same I R in both stages and long pairs for that reason (design review P2). The latch tail went from 3 to 5 pairs of units for the decision time (D2). Its pair then loads the preamplifier output, the loop's second pole, with twice the gate area, and the phase margin fell to 32 to 40 degrees. The preamplifier tail therefore went from 6 to 8 pairs of units, which lowers its load resistance and moves that pole back up. After extraction the latch went back to 3 pairs of units with 10 pairs switched in during the strobe (D12), which keeps T, lowers the dominant pole and raises the phase margin to about 60 degrees. For the supply current over the whole range the preamplifier tail then went back to 4 pairs of units (D15). Its loads doubled to 130 kOhm for the same I R, so A0 and T stay, and its pair shrank to 5 fingers for the same gm/ID. The preamplifier output, the loop's second pole, moved down with the larger load, and the phase margin fell to 46 to 55 degrees after extraction (Loop gain).

### Budget

The budget below is what `azocol size col_disc` printed from the tables and sizes of this commit, at the corners that signoff runs and the three crossings. The rows after the input capacitor are hand estimates of the specification's rows, made in `azocol/col_disc/rows.py`:

- The phase margin comes from three poles: the latch node with `cin` behind the az switch, the preamplifier output with the latch pair's gate and Miller capacitance, and the az switch against `cin`.
- The residual offset adds the stored stages divided by 1 + T, the cross-coupled pair divided by A0 A_latch and 5 percent of the az switches' channel charge on `cin`.
- The noise adds the loop's input density over a noise bandwidth of pi/2 times its unity-gain frequency, kT/C of the vref1 switch, and the same density up to the strobe through the preamplifier's and the latch's output poles, all divided by the attenuation of `cin` against the preamplifier's input. Flicker noise is left out, since the two samples lie 80 ns apart.
- The decision time adds the charge of both latch nodes from the track level to the cross pair's VGS, the regeneration from A0 A_latch times 2 mV, the winner's climb to the sense gate's threshold and four logic stages. The latch node's capacitance counts the drain junctions, which the tables do not hold.
- The supply current adds the gate charge of every switch that toggles once per row.
- The wake-up adds the kick, while the timer takes the sink's gate from vdd to its threshold and the sink draws its current averaged over that ramp, the rest of the bias node's charge drawn by ibias alone, and the first row's decision. The kick's devices are longer than the tables, so their current and capacitance are scaled from the tables' 2 um column as 1/L and L.

| Quantity | tt | slow_hot | slow_cold | fast_cold | fast_hot_high_supply | fast_hot | slow_cold_low_rc | fast_cold_high_rc |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ibias (uA) | 1.00 | 0.87 | 0.87 | 1.18 | 1.18 | 1.18 | 1.18 | 0.87 |
| Preamplifier tail (uA) | 3.97 | 3.44 | 3.03 | 4.64 | 5.07 | 4.98 | 4.07 | 3.46 |
| Latch tail (uA) | 2.99 | 2.59 | 2.30 | 3.49 | 3.81 | 3.74 | 3.08 | 2.60 |
| Latch tail added during the strobe (uA) | 11.95 | 10.36 | 9.19 | 13.98 | 15.25 | 14.98 | 12.35 | 10.42 |
| Supply current of these cells (uA) | 7.96 | 6.90 | 6.20 | 9.31 | 10.06 | 9.90 | 8.33 | 6.93 |
| Preamplifier load (kOhm) | 130.0 | 149.5 | 149.5 | 110.5 | 110.5 | 110.5 | 110.5 | 149.5 |
| Latch load (kOhm) | 173.3 | 199.2 | 199.2 | 147.3 | 147.3 | 147.3 | 147.3 | 199.2 |
| Preamplifier output common mode (V) | 0.258 | 0.257 | 0.227 | 0.256 | 0.280 | 0.275 | 0.225 | 0.258 |
| Latch common mode and input common mode (V) | 0.259 | 0.258 | 0.229 | 0.257 | 0.281 | 0.276 | 0.227 | 0.259 |
| Preamplifier gm/ID (1/V) | 15.9 | 15.1 | 18.8 | 17.6 | 13.7 | 13.8 | 18.3 | 18.3 |
| Latch gm/ID (1/V) | 15.8 | 15.0 | 18.5 | 17.5 | 13.7 | 13.8 | 18.0 | 18.1 |
| A0 | 3.78 | 3.59 | 3.94 | 4.16 | 3.37 | 3.32 | 3.83 | 4.31 |
| A_latch | 3.61 | 3.43 | 3.75 | 3.95 | 3.17 | 3.13 | 3.66 | 4.07 |
| Loop gain T | 13.6 | 12.3 | 14.8 | 16.4 | 10.7 | 10.4 | 14.0 | 17.6 |
| Preamplifier VSG (V) | 0.450 | 0.422 | 0.651 | 0.502 | 0.278 | 0.277 | 0.666 | 0.486 |
| Preamplifier tail headroom (V) | 0.491 | 0.460 | 0.261 | 0.500 | 0.701 | 0.588 | 0.247 | 0.514 |
| Latch tail headroom (V) | 0.509 | 0.477 | 0.278 | 0.519 | 0.721 | 0.607 | 0.264 | 0.533 |
| ibias pin voltage (V) | 0.672 | 0.631 | 0.418 | 0.694 | 0.901 | 0.781 | 0.395 | 0.719 |
| Auto-zero switch (kOhm) | 0.54 | 1.05 | 0.76 | 0.29 | 0.44 | 0.63 | 0.75 | 0.29 |
| Input capacitor (fF) | 300 | 340 | 340 | 263 | 263 | 263 | 263 | 340 |
| Loop unity-gain frequency, estimate (MHz) | 36.4 | 26.3 | 31.9 | 54.9 | 39.4 | 38.6 | 49.1 | 36.5 |
| Loop phase margin, estimate (degrees) | 60.3 | 64.3 | 63.5 | 54.3 | 60.0 | 60.7 | 59.6 | 58.0 |
| Offset left by the auto-zero, sigma (mV) | 0.251 | 0.278 | 0.231 | 0.208 | 0.319 | 0.328 | 0.244 | 0.195 |
| Offset of the cross-coupled pair, sigma (mV) | 0.426 | 0.472 | 0.393 | 0.354 | 0.543 | 0.558 | 0.415 | 0.330 |
| Offset of az injection mismatch, sigma (mV) | 0.087 | 0.062 | 0.039 | 0.115 | 0.155 | 0.112 | 0.051 | 0.088 |
| Residual offset, sigma (mV) | 0.502 | 0.551 | 0.457 | 0.426 | 0.649 | 0.657 | 0.484 | 0.394 |
| Noise stored by the loop (mV rms) | 0.283 | 0.291 | 0.222 | 0.267 | 0.336 | 0.336 | 0.259 | 0.230 |
| Noise of the vref1 switch (mV rms) | 0.138 | 0.140 | 0.110 | 0.132 | 0.168 | 0.168 | 0.130 | 0.111 |
| Noise up to the strobe (mV rms) | 0.242 | 0.267 | 0.202 | 0.208 | 0.285 | 0.288 | 0.218 | 0.191 |
| Input noise (mV rms) | 0.397 | 0.419 | 0.320 | 0.363 | 0.472 | 0.473 | 0.362 | 0.319 |
| Latch node capacitance (fF) | 19.4 | 20.1 | 17.3 | 18.3 | 21.5 | 21.4 | 17.3 | 18.3 |
| Decision time (ns) | 2.68 | 3.37 | 3.89 | 2.05 | 2.05 | 2.24 | 3.40 | 2.41 |
| Switch gates charged each row (fF) | 48 | 47 | 48 | 49 | 48 | 48 | 48 | 49 |
| Supply current with switching (uA) | 9.44 | 8.21 | 7.40 | 11.00 | 11.86 | 11.64 | 9.83 | 8.29 |
| Wake-up kick after pd (ns) | 4.8 | 7.3 | 4.7 | 3.0 | 4.7 | 5.3 | 4.7 | 3.0 |
| Charge drawn by the kick (fC) | 68 | 70 | 60 | 66 | 73 | 62 | 60 | 66 |
| Bias node settling after pd (ns) | 4.8 | 7.3 | 30.5 | 6.4 | 4.7 | 5.3 | 30.7 | 3.0 |
| Wake-up to the first decision (ns) | 243 | 243 | 244 | 242 | 242 | 242 | 243 | 242 |

The estimates count the devices only, and the benches on the schematic agree with them at one point each. The bias node's settling at slow_cold, 30.5 ns in the budget, comes to within 20 mV of its final level 31.1 ns after the release on the schematic, although there the kick overshoots by 100 mV and the budget's kick falls short and leaves the rest to `ibias`. At tt the decision time is 2.68 ns against 3.15 ns from the decision bench and the noise 0.397 mV against 0.318 mV, and at slow_cold the phase margin is 63.5 degrees against 57.7 degrees from `azocol sim loop_gain`. The noise estimate is 25 percent over the bench, within the 40 percent that `tests/test_noise.py` allows. With the preamplifier tail at 8 pairs of units it had been 41 percent over (0.387 mV against 0.275 mV), mostly in the loop's term. The residual offset was 0.46 mV against 0.65 mV from 40 samples on the schematic before D12. After extraction the latch nodes carry about 20 fF of wiring more than the estimate counts, and the decision time at slow_cold is 9.09 ns against the estimate's 3.89 ns. The supply current at tt is 9.44 uA in the estimate, 10.95 uA from the power bench on the schematic and 13.92 uA on the extracted netlist. The estimate charges the switch gates once per row but no other gate and no wiring, and the logic nets alone carry 192 fF of wiring (Supply current).

## Loop gain

`azocol sim loop_gain` simulates the auto-zero loop on the generated netlists, `azocol sim loop_gain --extracted` on the cells that `signoff run` extracted. The deck holds the cell's own `az` low and closes the loop through copies of the auto-zero switches outside the cell, with Middlebrook's voltage and current injection between each copy and its top plate. The two runs are combined as T = (Tv Ti - 1)/(Tv + Ti + 2), and the phase margin is read where |T| falls through 1. The off-state capacitance of the cell's own switches stays on the nodes, and the sense gates of the output stage, which load the latch nodes in the complete block, are not in the deck.

These are the figures of both commands on the sizes and the layout of this commit.

| Corner | T from the budget | T simulated | Unity-gain frequency (MHz) | Phase margin (degrees) | T extracted | Unity-gain frequency extracted (MHz) | Phase margin extracted (degrees) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 13.62 | 13.67 | 29.1 | 53.5 | 13.67 | 24.1 | 50.0 |
| slow_hot | 12.29 | 12.39 | 21.2 | 57.1 | 12.39 | 17.9 | 53.5 |
| slow_cold | 14.78 | 14.84 | 25.8 | 57.2 | 14.84 | 21.4 | 52.4 |
| fast_cold | 16.42 | 16.43 | 43.5 | 48.2 | 16.43 | 35.2 | 44.8 |
| fast_hot_high_supply | 10.68 | 11.16 | 33.5 | 50.9 | 11.17 | 27.8 | 48.5 |
| fast_hot | 10.40 | 10.85 | 32.6 | 51.9 | 10.86 | 27.1 | 49.4 |
| slow_cold_low_rc | 14.00 | 14.09 | 38.4 | 53.5 | 14.09 | 31.2 | 49.6 |
| fast_cold_high_rc | 17.56 | 17.55 | 29.9 | 51.9 | 17.56 | 24.6 | 47.5 |

The loop gain stays at 10 or more at every corner and crossing, and the phase margin at slow_cold, where the compensation is set, is 57 degrees on the schematic and 52 degrees on the extracted cells. It is lowest at fast_cold (48.2 and 44.8 degrees), where the loop is fastest. The preamplifier reset of D16 took 0.4 degrees on the schematic and 0.9 degrees after extraction at fast_cold, where the extracted margin is now under the 45 degrees we keep (`azocol:col_disc:phase_margin` in `signoff/pending`). The offset rows at fast_cold, which need the loop settled when `az` opens, are met there with 0.8 mV of margin, and the history study finds the offset at fast_cold within 0.07 mV over every kind of previous row. With the preamplifier tail at 8 pairs of units the margins had been 59 to 67 degrees on the schematic and 57 to 65 degrees extracted. `tests/test_loop.py` repeats the simulation at slow_cold and fast_hot and checks T against the budget within 10 percent, T of at least 10 and a phase margin of at least 45 degrees. It also checks that the deck refuses a loop closed with the wrong polarity, whose phase is 180 degrees at low frequency although |T| is the same.

With the latch tail at 5 pairs of units and the preamplifier tail still at 6, the same deck gave phase margins of 43.1 (tt), 46.3 (slow_hot), 46.9 (slow_cold), 38.4 (fast_cold) and 43.9 degrees (fast_hot). With 6 latch pairs they fell to 32 to 40 degrees. With 5 latch pairs and the preamplifier at 8, the extracted cells of the first layout gave 41.8 degrees at fast_cold and 49.3 degrees at slow_cold.

## Layout

Each cell is drawn by a Magic Tcl script in `layout/` from the sizes, with the kit's device generators, one guard ring per device. The cells are stacked in the 25 um column pitch, symmetric about the centre line of the signal path:

| From the top | Cell | Height (um) |
| --- | --- | --- |
| input capacitors, `cin_p` over `cin_n` | `col_disc_cin` | 26.2 |
| switch rows: reset switches, bias power-down, wake-up kick, vref1 and vref2 switches | drawn in `col_disc` | 22.4 |
| bias mirror, preamplifier, latch pair, cross-coupled pair, switches, loads | `col_disc_amp` | 75.0 |
| sense gates, hold latch, output gate | `col_disc_out` | 26.7 |
| phase logic | `col_disc_ctl` | 37.5 |

`col_disc` is 25 um by 191.7 um. In every cell, devices sit in rows, gate nets leave a row upwards and diffusion nets downwards into a channel of metal2 tracks, and a net in more than one channel gets a metal3 riser (`layout/channels.tcl` for the logic and the switch rows, `layout/common.tcl` for the central cell). The cells are joined on vertical metal4 lines, each in a lane of its own, which land by via3 on a riser of the net in each cell (`layout/floorplan.tcl`). Supply straps run on metal4 over the whole height at both sides, vdd in the outer lane and vss one lane inside it.

The floor plan keeps the two halves of the signal path alike, because a switched line that couples more into one half than into the other becomes offset (design review D11). `cin_n` is mirrored, so the top plates leave their capacitors sideways and run down either side of `cin_n`, and the reset switches are mirrored in the first switch row, whose channel holds no switched net. The kick's sink and timer sit between them, and `kick`, which moves only at a release, lies on the track of `tp` and `tn` between the two. The strobe `lat` runs on the centre line, `az` and `lat_b` far out on either side, and `s1` and `s2` in the outermost lanes. The output stage sits right under the central cell, so the latch nodes stay short, with its sense gates mirrored about the centre line. `vin` leaves by the top edge towards the pixel matrix and `out` by the bottom edge, both on metal4.

### Columns side by side

The chip places the columns side by side at the pitch, and every column shares the supplies, the references and the row phases. Their metal2 rails (`vdd`, `vss`, `vref1`, `vref2`, `rd`, `calib`, `latch`, `pd`) run from edge to edge, so neighbours join them by abutment. Every other rail stops 0.2 um short of each side edge (`rail_span` in `layout/common.tcl`). That keeps each column's own `ibias` pin, which the bias DAC feeds from a leg of its own, and the column's local bias node, strobes and auto-zero line apart from the neighbour's. One row of the phase logic is nearly as wide as the pitch, and its vdd well came to 0.52 um from the side edges, so the wells of two columns lay 1.04 um apart against the 1.27 um of nwell.2a. The next nearest wells, in the phase logic and the output stage, keep 0.94 um and more. A vdd well that comes within 0.635 um of a side edge is now drawn out to the edge, where it merges with the neighbour's. A well of any other net stops the layout script with an error.

`col_disc_x3` places three copies at the pitch and `col_disc_x3m` the same with the middle one mirrored about its vertical centre line, so both kinds of junction appear, a right edge against a left edge and each edge against its own mirror image. Both are built from the generator (`generators/col_disc_x3.py`) and the layout (`layout/columns.tcl`), and `signoff/col_disc.toml` lists them, so signoff's DRC and LVS run on them in every run. Their ports are the shared ones once and `vin`, `ibias` and `out` of each column (`vin_0` to `out_2`). Two planted faults guard the edges. `rails_to_edges.patch` draws every rail to the edges, and LVS of `col_disc_x3` finds `ibias_0`, `ibias_1` and `ibias_2` shorted. `well_short_of_edge.patch` leaves every well as its devices draw it, and DRC finds nwell.2a at both junctions of `col_disc_x3`.

The extracted latch nodes carry about 20 fF of wiring each, as much as their devices. Most of it lies inside the kit devices and beside the tracks of the latch pair. The height misses the 120 um stretch row, because every device has its own guard ring and every row its channel.

## Benches

Each bench is a plain ngspice deck in `benches/col_disc/` that includes `setup.sp`, where the supply, the block and the bias DAC are placed. The DAC is a voltage of 0.1473 V across a 20 um xhigh_po resistor, mirrored by an nfet leg into `ibias`, so it sinks 1 uA at tt and follows 1/R at the other corners. Every transient deck starts with `pd` high and releases it 100 ns before the first `rd`. Rows follow the timing of the block with 0.5 ns edges and `vref1` at 0.3 V.

| Bench | Method | Figures |
| --- | --- | --- |
| offset | Each step is one transient of a wake-up and two rows. In the first row the column line falls from 0.65 V at `rd` to 0.35 V at `calib`, the previous row after which the offset is largest at most corners (History of the previous row), and the decision of the second, which carries the step, is the outcome. After steps of -2 and +2 mV, the next step goes where a secant through the last two steps crosses zero in `l1 - l2`, read at 419 ns and every ns from 421 ns to 438 ns. The latest read at which both steps stay within 200 mV is used, because `l1 - l2` follows the final decision more closely as the latch regenerates, while steps far from the flip saturate early. Once the estimate lies a fifth of the 0.1 mV resolution or more inside a step of 0.1 mV from a simulated miss or hit, that step is taken, and it usually closes the bracket. Steps from an end that keep landing on the end's own side double their distance from the second one on, and where the secant gives no usable step the deck bisects. The search ends at a simulated miss and hit at most 0.1 mV apart. A bracket that still touches plus or minus 100 mV, an outcome that is not monotonic or an undecided `out` prints no figure. The transients run at reltol 1e-4 with steps of at most 0.5 ns. | `residual_mv` |
| noise | `.noise` in the auto-zero configuration gives the error stored on the plates, and `.noise` in the compare configuration the noise at `l1 - l2`, both referred to the input and integrated from 1.1 MHz to 10 GHz (`doc/col_disc_noise.md`) | `vn_in_mv` |
| decision | its own `.noise`, then a `trnoise` source on `vin` sized so that the noise at the decision equals `vn_in_mv`, and rows of +2 mV and -2 mV at a 5 mV threshold, a 300 mV hit and -2 mV at a 20 mV threshold | `errors`, `t_decide_ns` |
| power | six rows of alternating decisions at plus and minus 10 mV after two warm-up rows, and the powered-down state before the release | `i_avg_ua`, `i_pd_ua` |
| wake | 100 ns with `pd` high, then six rows of alternating plus and minus 2 mV from a first `rd` 100, 40 or 15 ns after the release, with the idle column 0.15 V above and then 0.15 V below the first signal level and with either polarity first. A row that leaves `out` unchanged counts as decided 10 ns after its strobe | `t_wake_ns`, the worst of the twelve cases |

`azocol/offset.py` recomputes the offset bench's figure from the steps that the deck echoes and refuses a log that is empty, garbled, unbracketed, not monotonic or wider than 0.1 mV. `azocol/noise.py` holds the same `trnoise` scaling as the decision bench. `tests/test_offset.py` and `tests/test_noise.py` run each deck once at tt and check that the deck and the Python rule agree.

### Bench settings

The sign-off had taken 37 minutes on two cores, most of it in transients with steps of at most 0.1 ns, those of the offset bench at reltol 1e-5. The benches now take the loosest settings that leave their figures unchanged within the bounds below, and the offset bench's first row is a clear decision (design review D13), a full-range fall since D16.

| Bench | Settings before | Settings now |
| --- | --- | --- |
| offset | reltol 1e-5, steps of at most 0.1 ns, the step in both rows | reltol 1e-4, steps of at most 0.5 ns, a first row of -10 mV (a full-range fall since D16) |
| decision | reltol 1e-3, steps of at most 0.1 ns | reltol 1e-3, steps of at most 0.5 ns, the `trnoise` step |
| power | reltol 1e-3, steps of at most 0.1 ns | reltol 1e-3, steps of at most 0.5 ns |
| wake | 2 us with `pd` high, steps of at most 0.1 ns | 100 ns with `pd` high, steps of at most 0.5 ns |
| noise | `.noise` only | unchanged |

The power-down of the wake bench could be cut because the deck starts from the powered-down operating point, in which no node of the block floats (`s1` and `cmr` hold the top plates on `vref1`). Every node is then at its final powered-down level from the start, and a longer power-down changes nothing.

`azocol sim settings` runs every changed bench twice on the extracted netlist, once as committed and once with the settings it replaced, and compares each figure against a bound: 0.05 mV for the residual offset, 0.1 ns for the decision time, 1 percent for both currents, and no change in the errors, the wake figure or any single decision. Both offset runs search down to a bracket of 0.02 mV, because the bench's 0.1 mV would let two equal flip points differ by up to 0.1 mV. Both decision runs leave out `trnoise`, which never repeats, so the two decision times differ only by the settings. The cases are the 8 nominal offset points of the specification, 8 mismatch samples at tt and vcol 0.5 V (seeds 1 to 8 of the study's own draw), the 16 decision points, and the power and wake benches at the four corners.

On the extracted netlist of commit 8789c87 every one of the 84 comparisons was within its bound:

| Bench | Figure | Largest difference | Where | Bound |
| --- | --- | --- | --- | --- |
| offset | `residual_mv`, 8 nominal points | -0.025 mV | fast_cold, vcol 0.35 V | 0.05 mV |
| offset | `residual_mv`, 8 samples | -0.021 mV | sample 8 | 0.05 mV |
| decision | `t_decide_ns` | -0.010 ns | slow_hot | 0.1 ns |
| decision | `errors` and the decision of every row | none | | none |
| power | `i_avg_ua` | +0.075 percent | fast_cold | 1 percent |
| power | `i_pd_ua` and the decision of every row | none | | none |
| wake | `t_wake_ns` (249.75 ns) and all 24 decisions of each corner | none | | none |

An offset transient now costs 2.3 s of one core against 7.5 s before, and the search closes in 4.5 transients on average against 5.5 (tables under CI time).

### History of the previous row

The offset must not depend on what the previous row carried. `azocol sim offset --history` runs the offset bench without mismatch on the flat netlist of `make extract`, with four kinds of first row in place of the bench's own: a 10 mV miss and a 10 mV hit at the level of the second row, a full-range rise (0.35 V at `rd`, 0.65 V at `calib`) and a full-range fall (0.65 V to 0.35 V). It runs at the five sign-off corners and the three crossings, at both ends of the input range, and searches the flip point down to 0.02 mV, because the bench's 0.1 mV would leave a shift between two histories 0.1 mV uncertain. The shift is the greatest offset less the least over the four histories, and we hold it to 0.2 mV. These are its figures before the mend, on the extracted netlist of commit 3128bb5, and after it, on that of this commit.

| Corner | vcol (V) | Before: miss, hit, rise, fall (mV) | Shift before (mV) | After: miss, hit, rise, fall (mV) | Shift after (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.35 | -0.161, +0.069, +0.303, -0.730 | 1.033 | -0.110, -0.078, -0.086, -0.108 | 0.032 |
| tt | 0.65 | -0.155, +0.056, +0.751, -0.382 | 1.133 | -0.106, -0.075, -0.082, -0.117 | 0.042 |
| slow_hot | 0.35 | -0.434, +0.339, +0.683, -0.219 | 1.117 | -0.202, -0.197, -0.180, -0.207 | 0.027 |
| slow_hot | 0.65 | -0.434, +0.339, -0.283, -0.976 | 1.315 | -0.202, -0.197, -0.163, -0.199 | 0.039 |
| slow_cold | 0.35 | -0.312, +0.103, +0.309, -0.460 | 0.769 | -0.196, -0.190, -0.189, -0.200 | 0.011 |
| slow_cold | 0.65 | -0.311, +0.104, +0.126, -0.608 | 0.734 | -0.215, -0.190, -0.210, -0.217 | 0.027 |
| fast_cold | 0.35 | -0.308, +0.237, +0.361, -0.464 | 0.825 | -0.132, -0.094, -0.079, -0.122 | 0.053 |
| fast_cold | 0.65 | -0.321, +0.237, +0.312, -0.545 | 0.857 | -0.130, -0.089, -0.090, -0.134 | 0.045 |
| fast_hot_high_supply | 0.35 | -0.284, +0.056, +0.132, -0.325 | 0.457 | -0.306, -0.148, -0.148, -0.304 | 0.158 |
| fast_hot_high_supply | 0.65 | -0.293, +0.067, -0.118, -0.574 | 0.641 | -0.292, -0.152, -0.137, -0.294 | 0.157 |
| fast_hot | 0.35 | -0.275, +0.029, +0.220, -0.458 | 0.678 | -0.299, -0.156, -0.145, -0.297 | 0.154 |
| fast_hot | 0.65 | -0.275, +0.045, +0.107, -0.603 | 0.710 | -0.293, -0.156, -0.162, -0.296 | 0.140 |
| slow_cold_low_rc | 0.35 | -0.158, +0.185, +0.301, -0.324 | 0.625 | -0.029, -0.037, -0.040, -0.035 | 0.011 |
| slow_cold_low_rc | 0.65 | -0.158, +0.187, +0.379, -0.275 | 0.654 | -0.038, -0.037, -0.044, -0.040 | 0.007 |
| fast_cold_high_rc | 0.35 | -0.231, +0.181, +0.551, -0.791 | 1.342 | -0.127, -0.075, -0.081, -0.116 | 0.052 |
| fast_cold_high_rc | 0.65 | -0.219, +0.174, +0.796, -0.629 | 1.425 | -0.120, -0.092, -0.093, -0.108 | 0.028 |

Two nodes kept the memory. `azocol sim offset --nodes miss hit` runs three transients at each end of the input range, the second row at zero step after each of the two histories and once more with a 1 mV step, and lists the difference of every net between the histories at the start of the second `rd` and at the strobe. At the strobe it divides each difference by the net's own change per volt of input step, so that it is referred to the input. Before the mend, at tt and vcol 0.35 V:

- The node between the two nfets of each sense gate (`ng1_x`, `ng2_x`) differed by 0.14 V at the strobe. It floated while the strobe was low. The winner's side charged through its upper nfet while its latch node was still high after the strobe, and the loser's did not, so the next strobe's discharge kicked the latch nodes apart by the last decision.
- The preamplifier outputs differed by 0.7 mV at the strobe (0.27 mV at the input), and the top plates by 0.19 mV. When `az` closes, the latch nodes still carry the last decision about 0.5 V apart, which drives `o1` and `o2` far apart (74 mV between the histories at the start of `rd`). Their pole is slow, because the loads are 130 to 150 kOhm, and the loop had not forgotten it when `az` opened. In a probe with the precharge alone at slow_hot, where `cmr` only rises 9 ns after `rd`, `o1 - o2` still differed by 46 mV between a miss and a hit when the pulse ended.

Both are mended. The sense node is held at vdd while the strobe is low (Output stage), and `meq` shorts `o1` and `o2` during `cmr`. In netlist probes outside CI on the sizes before D17, the precharge alone still left shifts of up to 0.85 mV (slow_hot) and the reset alone up to 1.02 mV (fast_hot_high_supply). After the mend the same listing at tt gives `tp - tn`, `o1 - o2` and `l1 - l2` within 0.002 mV of each other at the strobe, referred to the input, and the sense nodes alike. The top plates and the preamplifier's common source move together by about 0.15 mV. The remaining shift of up to 0.16 mV at fast_hot_high_supply and fast_hot lies between the flat miss and the flat hit, with the stored state the same after both. We take it to be the held output, which loads the sense gates differently while the latch regenerates, and have not shown it apart.

The precharge made every strobe discharge the sense node from vdd, which added 0.37 ns to the decision at slow_cold without noise (9.12 ns to 9.49 ns). The strobe boost therefore went from 20 to 24 units, which gives 8.97 ns and costs about 0.2 uA at fast_hot_high_supply (D17). The preamplifier reset puts about 1.7 fF of wiring and a switch junction on each output, and the loop's phase margin on the extracted cells at fast_cold fell from 45.7 to 44.8 degrees (Loop gain).

The bench's first row is now the fall, the history after which the offset is largest at most points of the study, so `offset_nominal` and `offset_sigma` cover it in every sign-off run. With the fall first, `offset_sigma` rose from 0.666 mV to 0.719 mV.

The issue that asked for this study had found +0.64 mV after a flat row at ss, -40 C, 1.14 V and low passives, on the netlist of commit 5938e28 and at a threshold of 5 mV. The same scan on that netlist gives +0.54 mV at 5 mV and -0.22 mV at 0 mV, so the history was not the cause (Threshold).

### Threshold

The threshold is vref2 - vref1, which moves the bottom plate of `cin_n` when `s2` closes. It does not act exactly as set, and how it errs depends on when the column line moves against the opening of `az`, 2.1 to 5.0 ns after `rd` falls (Phase logic).

The benches move the column line 2.5 ns after `rd` falls, before `az` has opened at the slow corners, so the loop takes in part of the step and the threshold acts larger than set. A scan at thresholds of 0 and 20 mV on the extracted netlist of commit 79fd7ef, the layout before the wake-up kick, outside CI, gave flip points 3.36 mV above the threshold at slow_cold_low_rc, 1.80 mV at slow_cold and 0.60 mV at tt, relative to the offset at 0 mV.

In the row timing of the datasheet the column line moves at the rise of `calib`, after `az` has opened, and the threshold then acts smaller than set. With the step 7.5 ns after `rd` falls, the same scan gave -0.50, -0.85 and -0.00 mV. The rows deck of `tests/test_behaviour.py` with the column line moved at the rise of `calib`, vref1 at 0.25 V and vref2 at 0.35 V, run outside CI on the extracted netlist of this commit's layout, decides rises of 98 and 102 mV at vcol 0.35, 0.45 and 0.55 V. At slow_cold it decides every 98 mV rise as a hit, and the flip lies between rises of 97 and 98 mV at vcol 0.35 and 0.55 V. At the other four sign-off corners every row is decided right. We have not traced the cause of the smaller threshold.

The offset rows judge a threshold of 0 mV, where the step at the flip point is near 0 and its timing does not matter. The decision bench's rows at 5 and 20 mV keep their 2 mV overdrive the right way round, but with the benches' early step and not with the row timing. The 2 mV decision is therefore specified at a threshold of 0 mV only (Conditions of use). Neither the `az` path nor the bench timing is mended (`azocol:col_disc:threshold_gain` in `signoff/pending`).

## Sign-off after extraction

`signoff run signoff/col_disc.toml` judges every row on the netlist that Magic extracts from the layout of `col_disc`, at the four locked corners and at fast_hot_high_supply (ff, 85 C, 1.26 V, low passives), which `signoff/col_disc.toml` adds because the supply current peaks there (Supply current). These are its figures from a run on eight cores on 2026-12-23 of the sizes and layout of commit 173d25a, which this commit keeps, with 40 mismatch samples at tt for `offset_sigma`. The run ended SIGNOFF PASS. Where a row has several vcol values, the table gives the worst at each corner.

| Row | Limit | Worst | Where | tt | slow_hot | slow_cold | fast_cold | fast_hot_high_supply |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| offset_sigma (mV) | at most 1.0 | 0.610 | tt, 40 samples | 0.610 | | | | |
| offset_nominal (mV) | -1.0 to 1.0 | -0.308 | fast_hot_high_supply, vcol 0.65 V | -0.143 | -0.229 | -0.242 | -0.145 | -0.308 |
| noise_rms (mV) | at most 0.6 | 0.392 | fast_hot_high_supply | 0.312 | 0.315 | 0.233 | 0.305 | 0.392 |
| decision_errors | 0 | 0 | every corner and vcol | 0 | 0 | 0 | 0 | 0 |
| decision_time (ns) | at most 10 | 9.19 | slow_cold, vcol 0.65 V | 5.51 | 7.50 | 9.19 | 4.00 | 4.74 |
| current (uA) | at most 20 | 18.30 | fast_hot_high_supply | 13.92 | 12.38 | 10.85 | 15.75 | 18.30 |
| wake (ns) | at most 300 | 249.75 | every corner | 249.75 | 249.75 | 249.75 | 249.75 | 249.75 |
| pd_current (uA, stretch) | at most 0.1 | 0.463 | fast_hot_high_supply, missed | 0.0024 | 0.0070 | 0.00005 | 0.0003 | 0.463 |
| width (um) | at most 25 | 25 | | | | | | |
| height (um, stretch) | at most 120 | 191.7 | missed | | | | | |

Every binding row is met. The decision time at slow_cold keeps 0.8 ns of margin and the supply current 1.7 uA. The wake-up kick added three devices that are off while the rows run. Against the run of commit 384f505, before the kick, the supply current and the noise are the same within 0.01 uA and 0.001 mV, the offset without mismatch moved by at most 0.05 mV, and `offset_sigma` fell from 0.719 to 0.610 mV. The extracted netlist now lists its devices in another order, and the crossings study shows that with ngspice's own draws this alone gives other samples for the same seeds (`doc/col_disc_crossings.md`). We take the change of the sigma to be one of the draw, which we have not traced in signoff's own draws. The CI run of commit 79fd7ef on two cores gave every figure of the table again except the decision times (worst 9.08 ns at slow_cold, vcol 0.65 V), and caught the three planted faults, `az_switch_open` at 5.30 mV. The mend of D16 and D17 raised the supply current by about 0.5 uA at every corner (17.71 uA to 18.30 uA at fast_hot_high_supply), and it moved the offset without mismatch towards zero at tt, slow_hot and fast_cold. Before it, a sign-off run of commit 04d05f1 on eight cores gave 0.666 mV for `offset_sigma`, -0.191 to -0.452 mV without mismatch (worst at slow_hot), 9.25 ns of decision time at slow_cold and 13.41 to 17.71 uA of supply current. The CI run of commit 04d05f1 on two cores gave every figure of that run again, except the decision times, which differ by up to 0.6 ns from run to run because `trnoise` never repeats (worst 9.23 ns at slow_cold, vcol 0.35 V). The three planted faults were caught: `az_switch_open` by `offset_sigma` at 4.56 mV, `rails_to_edges` by LVS of `col_disc_x3` and `well_short_of_edge` by its DRC. Before the mend of D15, the CI run of commit 8789c87 on two cores gave 0.724 mV for `offset_sigma`, -0.473 mV for `offset_nominal` at fast_cold, 0.198 to 0.273 mV of noise, 9.01 ns of decision time at slow_cold and 13.38 to 19.91 uA of supply current at the four locked corners. The noise rose by about a sixth with half the preamplifier current. The offset without mismatch fell at tt (from -0.386 mV to -0.191 mV) and at fast_cold (from -0.473 mV to -0.291 mV), and rose at slow_hot (from -0.333 mV to -0.452 mV). The pd_current stretch row is missed at fast_hot_high_supply, where the LVT devices leak, and stays in `signoff/pending`.

The other crossings are not in the sign-off. `azocol sim crossings` runs every bench at fast_hot (ff, 85 C, 1.14 V, low passives), slow_cold_low_rc and fast_cold_high_rc on the extracted netlist, the noise, power and wake benches over the whole grid of the ranges, and the offset over 40 mismatch samples at every sign-off corner. Every binding row holds at each of them, and the largest offset sigma, 0.929 mV, is at fast_hot_high_supply (`doc/col_disc_crossings.md`).

The systematic offset moves with the source impedance of the column line (design review D8, Column driver).

## Column driver

In use the column line is driven by the pixel's source follower through a row-select switch, with a current source at the bottom of the column and about 2 pF of line. The MIMOSA thesis (section 2.5.2) has its column settled within 15 ns. `benches/col_disc/column.sp` holds a model of that driver for the benches only, and a plain series resistor with the same 2 pF. `azocol sim column` moves the ideal source of the offset and decision benches to a pixel node, places the driver between it and `vin`, and runs both benches at tt and slow_cold, at both ends of the input range and after a full-range rise and fall. A DC sweep of the follower at each corner gives the pixel level for each column level and the follower's gain, and a step at the pixel node is divided by that gain, so that every offset is referred to the column line. It then bisects the series resistance for the largest at which the offset stays within 1 mV in every case.

| Device | Size |
| --- | --- |
| source follower | 2 x nfet_01v8_lvt 4 um by 0.15 um |
| row-select switch | 4 x nfet_01v8_lvt 4 um by 0.15 um, gate at 1.8 V |
| column current source and its mirror diode | 8 x nfet_01v8_lvt 4 um by 0.5 um each, 100 uA into the diode |
| column line | 2 pF |

The row-select gate sits at 1.8 V, because with its gate at vdd the switch passes at most 0.50 V at tt and 0.36 V at slow_cold, its threshold rising with the column level. The column draws 93 to 101 uA, since the falling step slews 2 pF over 300 mV. The pixel node sits 0.71 to 0.85 V above the column, and the follower's gain is 0.85. The column settles to 1 mV in 6.8 ns (rise) and 11.3 ns (fall) at tt and in 6.2 and 10.6 ns at slow_cold.

These are the figures of `azocol sim column` on the extracted netlist of this commit's layout, on 2026-12-23. Each offset cell gives the figure after a rise and after a fall. The decision time is the bench's worst over its rows, with `trnoise`, and since the rows alternate, a row decided wrong leaves `out` without an edge and that run gives no decision time.

| Corner | Driver | Offset at 0.35 V (mV) | Offset at 0.65 V (mV) | Decision errors at 0.35 V, 0.65 V | Decision time at 0.35 V, 0.65 V (ns) |
| --- | --- | --- | --- | --- | --- |
| tt | ideal source | -0.126, -0.148 | -0.042, -0.157 | 0, 0 | 5.30, 5.20 |
| tt | source follower | -0.213, -0.199 | -0.232, -0.238 | 0, 0 | 5.40, 5.22 |
| tt | 1 kOhm | -0.237, -0.207 | -0.270, -0.255 | 0, 0 | 5.25, 5.19 |
| tt | 5 kOhm | +1.239, -0.136 | -1.024, -2.454 | 0, 0 | 5.08, 5.30 |
| tt | 20 kOhm | +61.8, +16.4 | -18.5, -64.1 | 0, 1 | 5.88, no edge |
| slow_cold | ideal source | -0.207, -0.224 | -0.237, -0.241 | 0, 0 | 8.82, 8.99 |
| slow_cold | source follower | -0.303, -0.317 | -0.383, -0.358 | 0, 0 | 8.79, 8.79 |
| slow_cold | 1 kOhm | -0.346, -0.393 | -0.488, -0.445 | 0, 0 | 8.83, 8.72 |
| slow_cold | 5 kOhm | -0.218, -0.920 | -1.673, -2.257 | 0, 1 | 8.48, no edge |
| slow_cold | 20 kOhm | +58.4, +17.7 | -21.6, -62.2 | 0, 1 | no edge, no edge |

The bisection tried 2.24, 2.74, 3.03, 3.19 and 3.35 kOhm. 3.03 kOhm held (worst -0.960 mV) and 3.19 kOhm did not (-1.004 mV at slow_cold, vcol 0.65 V, after a fall), so the largest source resistance is 3.0 kOhm. The bench's 0.1 mV bracket leaves that figure uncertain by about 0.3 kOhm. On the extracted netlist of commit 3128bb5, before the mend of D16, the same study gave 2.0 kOhm.

## Supply current

The supply current is the average current of `vdd` over six whole rows of the power bench, and it includes the 1 uA that the bias DAC draws out of `ibias`. `azocol sim current` splits it into its parts on the extracted netlist. Each transistor with a terminal on `vdd` is put on a supply net of its own part, which a 0 V source joins to `vdd`, and the part is the one that owns the net on the transistor's other side: the local bias node, the common source of the preamplifier, of the latch or of the strobe units, the gates of the switches, the nets of the phase logic or those of the output stage. The extracted netlist names every net, so every branch can be told apart there, and no part needs the schematic. What stays on `vdd` is the current of the wiring capacitance between `vdd` and other nets, which averages out over whole rows. The same run also gives each part with `pd` high, in the bench's window before the release. `azocol sim current --grid` runs tt and every combination of ss and ff devices, 1.14 V and 1.26 V, -40 C and 85 C, and low and high passives, 17 points in all, with the power bench as signoff runs it and the split beside it.

These are the figures of `azocol sim current --grid`, before the mend on the extracted netlist of commit bfe1c76 and after it on that of commit 04d05f1 (2026-12-22), and with the memory mend of D16 and D17 and the wake-up kick on the netlist that `signoff extract` writes from the layout of this commit (`make extract`, 2026-12-23), which `azocol sim current` reads.

| Devices | Temperature (C) | Supply (V) | Passives | Before (uA) | After (uA) | After, pd high (uA) | With D16, D17 and the kick (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 27 | 1.2 | nom | 17.44 | 13.41 | 0.002 | 13.91 |
| ss | -40 | 1.14 | low | 16.56 | 12.62 | 0.000 | 13.03 |
| ss | -40 | 1.14 | high | 13.40 | 10.45 | 0.000 | 10.86 |
| ss | 85 | 1.14 | low | 19.09 | 14.44 | 0.007 | 14.92 |
| ss | 85 | 1.14 | high | 15.41 | 11.92 | 0.007 | 12.38 |
| ss | -40 | 1.26 | low | 18.14 | 13.89 | 0.000 | 14.39 |
| ss | -40 | 1.26 | high | 14.67 | 11.50 | 0.000 | 11.98 |
| ss | 85 | 1.26 | low | 20.24 | 15.43 | 0.007 | 15.99 |
| ss | 85 | 1.26 | high | 16.42 | 12.80 | 0.007 | 13.32 |
| ff | -40 | 1.14 | low | 18.63 | 14.12 | 0.000 | 14.59 |
| ff | -40 | 1.14 | high | 15.01 | 11.64 | 0.000 | 12.07 |
| ff | 85 | 1.14 | low | 21.64 | 16.59 | 0.445 | 17.12 |
| ff | 85 | 1.14 | high | 17.71 | 13.88 | 0.445 | 14.37 |
| ff | -40 | 1.26 | low | 19.91 | 15.20 | 0.000 | 15.75 |
| ff | -40 | 1.26 | high | 16.13 | 12.60 | 0.000 | 13.10 |
| ff | 85 | 1.26 | low | 22.94 | 17.74 | 0.468 | 18.33 |
| ff | 85 | 1.26 | high | 18.90 | 14.95 | 0.468 | 15.48 |

Before the mend, 8 of the 17 points were above the 18 uA that we aim for, a tenth under the specification's 20 uA, and three above 20 uA. The current rises with 1/R of the xhigh_po resistors, because the bias DAC makes `ibias` across one, with the supply and with the leakage at ff and 85 C, so it peaks where all of them meet. No locked corner holds that point, so `signoff/col_disc.toml` adds it as the corner fast_hot_high_supply, where every row must hold in every sign-off run. The memory mend of D16 and D17 adds about 0.5 uA everywhere, and fast_hot_high_supply, at 18.33 uA with the kick, is again the one point above 18 uA. The kick draws nothing while the rows run, and with `pd` high its sink's drain sits on the pin, which the bias DAC holds near 0 V. At tt the strobe units draw 0.18 uA more (24 units instead of 20), the output stage 0.18 uA more (the sense nodes are charged to vdd after every strobe), and the switch drivers and the phase logic 0.16 uA more (the reset pulse also drives `meq` and a rail across the central cell).

| Part | tt before (uA) | tt after (uA) | ff, 85 C, 1.26 V, low before (uA) | ff, 85 C, 1.26 V, low after (uA) | ff, 85 C, 1.26 V, low after, pd high (uA) |
| --- | --- | --- | --- | --- | --- |
| bias diode and its power-down pull-up | 1.001 | 1.001 | 1.199 | 1.199 | 0.0000 |
| preamplifier tail | 7.928 | 3.960 | 10.206 | 5.099 | 0.0365 |
| latch tail | 2.974 | 2.973 | 3.823 | 3.822 | 0.0297 |
| latch tail units of the strobe | 1.030 | 1.020 | 1.764 | 1.763 | 0.0552 |
| drivers of the reference, reset and auto-zero switches | 1.557 | 1.531 | 1.773 | 1.746 | 0.0072 |
| phase logic | 2.357 | 2.335 | 2.789 | 2.767 | 0.1155 |
| output stage | 0.594 | 0.589 | 1.383 | 1.336 | 0.2242 |
| wiring on vdd and the rest | 0.002 | 0.002 | 0.003 | 0.003 | 0.0000 |
| total, power bench | 17.443 | 13.409 | 22.939 | 17.735 | 0.4682 |

The parts add up to the power bench's total within 0.03 percent at every point. The preamplifier tail was the largest part, 8 uA at tt. Its gain A0 depends on its gm/ID and its I R, not on its current, so with 4 pairs of units instead of 8 and loads of twice the resistance A0 and T stay the same (D15), and the tail carries 3.96 uA at tt and 5.10 uA at the worst point. The latch tail and the strobe units set the decision time at slow_cold, which keeps 0.75 ns of margin, so they stay. The phase logic and the switch drivers draw 3.9 uA at tt, and two thirds of the logic's charge goes into wiring (below). The output stage draws 0.6 uA at tt and 1.34 uA at the worst point, 0.22 uA of which flows with `pd` high as well. We take most of the rest to be the weak pfets of the sense gates conducting against their nfets while the winning latch node sits near the latch's common source through the strobe, which has not been measured apart. Sense pfets of 1 um length would halve that, but with them the row of the output stage is 24.76 um wide and does not fit the pitch. A shorter floor plan would shorten the logic lines.

The phase logic's part at tt is compared with a hand calculation, C V f with each net charged once per row. `logic_estimate` in `azocol/current.py` takes the nets that the logic's pfets charge from `vdd`, adds the extracted wiring on them (192 fF), the gate capacitance of every transistor they drive from the tables (78 fF) and the drain junctions (14 fF), and gives 2.13 uA against 2.42 uA from the split, 12 percent low. C V f leaves out the short-circuit current of every edge. `tests/test_current.py` repeats both comparisons at tt on every run, the sum of the parts against the power bench within 2 percent and the hand calculation within 25 percent, and `tests/test_sizing.py` compares the budget's current (9.44 uA) with the power bench on the schematic (10.95 uA) within 20 percent.

## Studies

`azocol sim ref_switch` gives the on-resistance of the vref and reset switches at slow_cold over the levels they pass, simulated and from the tables. The vref switch is 1.0 kOhm at 0.35 V and 3.5 kOhm at 0.4 V, so references above 0.35 V would slow the bottom plate and raise the offset that a common-mode drift leaves (D1).

| Switch | 0.20 V | 0.25 V | 0.30 V | 0.35 V | 0.40 V |
| --- | --- | --- | --- | --- | --- |
| vref switch, simulated (kOhm) | 0.17 | 0.25 | 0.43 | 1.01 | 3.46 |
| vref switch, from the table (kOhm) | 0.15 | 0.23 | 0.41 | 0.99 | 3.41 |
| reset switch, simulated (kOhm) | 0.69 | 0.99 | 1.72 | 4.05 | 13.85 |
| reset switch, from the table (kOhm) | 0.62 | 0.92 | 1.64 | 3.95 | 13.64 |

The figures are from `azocol sim ref_switch` on the sizes of commit 508a230.

`azocol sim current` splits the supply current into its parts at the corners given (`--corner`, tt by default) or at all 17 points of the ranges (`--grid`), on the extracted netlist (Supply current).

`azocol sim crossings` runs the benches at the crossings, over the grid and with mismatch at every sign-off corner (`doc/col_disc_crossings.md`). `azocol sim curves` gives the decision time against overdrive and the wake-up waveform that the datasheet plots (`design/col_disc_curves.json`).

`azocol sim offset` runs the offset bench outside signoff at the corners given (`--corner`) and vcol of 0.35, 0.5 and 0.65 V, with a mismatch sample drawn by `--sample`. `azocol sim offset --history` gives the offset after each kind of previous row and `azocol sim offset --nodes HISTORY HISTORY` the difference of every net between two of them (History of the previous row). `azocol sim column` runs the offset and decision benches through the column drivers (Column driver). `azocol sim noise` runs the noise study (`doc/col_disc_noise.md`).

## Views and netlists

The views that a chip integrator takes with the block are in `views/`: the LEF, an xschem symbol and a behavioural Verilog model. The symbol lists the pins in the order of the `.subckt` line, and `tests/test_symbol.py` netlists a schematic that places it with xschem in batch mode and compares the instance line with the built netlist and the LEF. The model stores the column line at the fall of `rd`, decides on the rise of `latch` and drives `out` after `T_DECIDE_NS`, the datasheet's worst decision time rounded up to 0.1 ns. After a release of `pd`, `out` stays 0 to the first strobe, and the model decides only from the first strobe `T_WAKE_NS` (300 ns, the wake row's limit) or more after the release. An earlier strobe, or a release while `latch` is high, makes `out` unknown (x) until then, because the block does not guarantee that decision: with `pd` released 62 ns into a row, after its `rd`, the row has no auto-zero, and the extracted block at slow_cold decides a rise of 15 mV against a 10 mV threshold as a miss. `tests/test_behaviour.py` runs thirteen rows (plus and minus 2 mV at 0.35, 0.5 and 0.65 V, a 300 mV hit, a power-down and a release) through the model in Icarus Verilog and through the schematic in ngspice at tt, and ten rows with that late release and a short power-down inside an `rd` through the model and the flat netlist of `make extract` at slow_cold. In both, every row that the model decides is the block's decision. The model takes no notice of `calib` or `ibias` and knows nothing of the offset, the noise or the threshold's gain error (Threshold). The schematic deck moves the column line 7.5 ns after `rd` falls, after `az` has opened (Threshold).

The netlist step writes the cells along one of two paths, set in `azocol.toml`. The committed path runs the Hdl21 generators in `.venv-hdl21`. The plain path writes the same subcircuits from the sizing result in `azocol/plain.py`, without Hdl21. `tests/test_plain.py` compares each of the seven cells of both paths with netgen, one device per finger, with merging turned off and no tolerance on W, L or the resistor and capacitor sizes, because the kit's netgen setup merges parallel fingers and allows 1 percent in W and L. netgen pairs pins by name, so the test compares the `.subckt` port orders as well. It also runs an operating point of `col_disc` at tt from both paths, which gives the same 591 values.

The datasheet `doc/col_disc_datasheet.md` is written by `azocol datasheet col_disc` from a sign-off run and from the committed curves, and CI writes it again from its own run into `build/datasheet/`.

## How the predictions are checked

`tests/test_sizing.py` simulates the generated netlist of `col_disc_amp` at slow_cold. With the loop closed, the operating point gives the common modes, both tail voltages and the supply current, which the test compares with the budget within 5 percent or 20 mV. With the loop open and 1 mV across the inputs, a DC run gives A0 and A_latch, compared within 10 percent together with their sign. `tests/test_lut.py` compares table lookups with direct operating points of single devices within 2 percent, the noise densities with `.noise` of single devices within 2 percent, and the xhigh_po and MIM values with a direct simulation within 1 percent. `tests/test_switches.py` compares the vref switch's on-resistance with the table at 0.35 V within 10 percent. `tests/test_rows.py` checks the phase-margin estimate against hand results for one and two poles, and the junction capacitance against a hand sum. `tests/test_sizing.py` also compares the budget's supply current at tt with the power bench on the schematic within 20 percent, and the budget's bias node settling at slow_cold with the schematic's within a factor of 2, after checking that the kick's gate is held at vdd while `pd` is high and has fallen before the first row, and `tests/test_current.py` checks the split of the supply current and the phase logic's C V f at tt (Supply current). `tests/test_history.py` checks the history study's picks of the least, greatest and worst offset with unequal values in both orders, a shift and an offset just past their bounds, the node ranking's reference to the input, and refuses a missing run or a garbled raw file. `tests/test_column.py` compares the follower's pixel level at tt with the column level plus the VGS that the tables give at its drain current, within 15 mV, checks its settling within 15 ns from one short transient, and checks the bisection of the source resistance and the rewrite of both decks.

## CI time

`.ci/run` prints the time of each stage, and after the sign-off the table of `azocol times`, which reads the run folders of `signoff run`: the runs of each bench, the transient analyses in their logs, and the run time from each run's command line to the end of its log. All runs below used a clean clone limited to two cores with `taskset -c 0,1`, an empty HOME and a read-only copy of shared beside it, on 2026-12-22, with other work on the remaining cores of the machine.

| Stage | 5938e28 (s) | 8789c87 (s) | 04d05f1 (s) | 79fd7ef (s) |
| --- | --- | --- | --- | --- |
| environments, tables, sizing, netlists and layout | 318 | 304 | 300 | 317 |
| tests | 166 | 147 | 169 | 188 |
| `signoff run` | 2255 | 647 | 953 | 1005 |
| of which the spec check | 1491 | 398 | 455 | 494 |
| of which the planted faults | 749 | 249 | 497 | 510 |
| whole `.ci/run` | 2739 | 1099 | 1422 | 1510 |

Commit 79fd7ef ran 228 offset transients in the spec check against 215, and the whole run took 25 minutes. Commit 04d05f1 added the corner fast_hot_high_supply, the three-column cells and two layout faults. The spec check ran 85 bench runs instead of 76. The faults check spent most of its time in the 40 offset runs of `az_switch_open`, whose transients took 4.3 s each against 2.2 s in the run of 8789c87, and the cause of that has not been looked into.

The CI script of 5938e28 printed no stage times. Its test time is pytest's own, its sign-off time the sum of the checks' seconds in `report.json`, and the first row the rest of the whole run.

| Bench | Runs | Transients before | Run time before (s) | Per transient before (s) | Transients now | Run time now (s) | Per transient now (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| offset | 48 | 264 | 1976 | 7.5 | 215 | 494 | 2.3 |
| wake | 4 | 16 | 564 | 35.2 | 16 | 64 | 4.0 |
| decision | 16 | 16 | 348 | 21.7 | 16 | 203 | 12.7 |
| power | 4 | 4 | 79 | 19.6 | 4 | 22 | 5.6 |
| noise | 4 | 0 | 3 | | 0 | 3 | |
| planted fault, offset | 40 | 197 | 1434 | 7.3 | 199 | 442 | 2.2 |

The offset rows are still the largest part, 48 runs in the spec check and 40 more under the planted fault, at 4.5 transients per run. pytest runs as two processes side by side, the bench tests in one.

### Cost per simulated nanosecond

`azocol sim cost` runs each extracted cell alone for 1400 ns at tt and reads the processor time of the transient from ngspice. The phase logic gets the row phases, the output stage latch nodes that split one way in one row and the other way in the next, and the whole block runs the power bench's rows. These are its figures on commit 8789c87, with three runs side by side on six cores. A second run on the same cells gave figures up to 25 percent higher for the cheapest settings and within 10 percent for the others.

| Cell | Devices | Parasitic capacitors | reltol 1e-5, steps of 0.1 ns (ms/ns) | reltol 1e-4, steps of 0.5 ns (ms/ns) | reltol 1e-3, steps of 1 ns (ms/ns) |
| --- | --- | --- | --- | --- | --- |
| col_disc_ctl | 46 | 217 | 3.09 | 0.84 | 0.38 |
| col_disc_out | 29 | 107 | 1.40 | 0.34 | 0.17 |
| col_disc | 189 | 609 | 16.74 | 5.44 | 2.53 |

At the logic settings the cost is 6 to 13 us per device and simulated ns, highest for the whole block with its analog nodes. The hit buffer's 8x8 pattern bench holds 64 cells of 8 devices and a periphery of about 100 devices, so about 600 devices. At 13 us per device that is about 8 ms per simulated ns. Four patterns of eight written and eight read rows and the read-disturb pattern take about 6.4 us at one write and one read per 160 ns row, so about 50 s of one core per corner and 200 s for the four corners, and as much again for its planted fault. With the hold, read and write benches of the single cell, which are DC sweeps, the hit buffer should need well under half of its 12 minutes on two cores. The figure is an estimate from the discriminator's cells and is to be measured again on one extracted transient of the array before its benches are written.
