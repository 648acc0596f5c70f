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

The tails mirror the diode `mb` in unit fingers, 2 for the diode, 10 for the preamplifier tail and 6 for the latch tail. `ibias` is made by the chip's bias DAC across an xhigh_po resistor, so the I R drops of the loads stay the same at every corner.

## Sizing

`azocol size col_disc` picks gm/ID and L per device from the tables at tt and checks every corner. The input pairs run at gm/ID of 16 with L of 0.5 um, the tails at about 10 with L of 1 um. The auto-zero switches are sized for 1.5 kOhm at slow_cold and the load switches for 1 percent of the latch load. The cross-coupled devices are 2 um by 1 um, so each one is 2 um2.

The sizing only uses finger widths that the tables hold (0.5, 1, 2 and 4 um). The kit's models are binned in W. In the tt table a pfet at L of 0.5 um, VSG of 0.41 V and VSD of 0.6 V carries 26 percent less current per um in a 4 um finger than in a 2 um finger, and `tests/test_lut.py` checks both widths against a direct operating point. A table at one width would mis-size every device by that much.

The budget below is what `azocol size col_disc` printed from the tables of `azocol lut` (ngspice 45, sky130A combined models) for the sizes in this commit. It covers the central cells only.

| Quantity | tt | slow_hot | slow_cold | fast_cold |
| --- | --- | --- | --- | --- |
| ibias (uA) | 1.00 | 0.87 | 0.87 | 1.18 |
| Preamplifier tail (uA) | 5.01 | 4.34 | 3.86 | 5.86 |
| Latch tail (uA) | 3.05 | 2.64 | 2.38 | 3.57 |
| Supply current of these cells (uA) | 9.06 | 7.85 | 7.11 | 10.61 |
| Preamplifier load (kOhm) | 88.0 | 101.2 | 101.2 | 74.8 |
| Latch load (kOhm) | 186.8 | 214.8 | 214.8 | 158.8 |
| Preamplifier output common mode (V) | 0.220 | 0.220 | 0.195 | 0.219 |
| Latch common mode and input common mode (V) | 0.285 | 0.284 | 0.255 | 0.283 |
| Preamplifier gm/ID (1/V) | 15.8 | 15.0 | 18.4 | 17.4 |
| Latch gm/ID (1/V) | 16.3 | 15.4 | 18.7 | 17.9 |
| A0 | 2.93 | 2.80 | 3.09 | 3.17 |
| A_latch | 3.54 | 3.35 | 3.86 | 3.85 |
| Loop gain T | 10.4 | 9.4 | 11.9 | 12.2 |
| Preamplifier VSG (V) | 0.378 | 0.354 | 0.589 | 0.427 |
| Preamplifier tail headroom (V) | 0.537 | 0.503 | 0.296 | 0.550 |
| Latch tail headroom (V) | 0.606 | 0.572 | 0.361 | 0.618 |
| ibias pin voltage (V) | 0.672 | 0.631 | 0.418 | 0.694 |
| Auto-zero switch (kOhm) | 0.61 | 1.24 | 0.97 | 0.32 |
| Input capacitor (fF) | 300 | 340 | 340 | 263 |

The tails sit at a lower VSD than the diode, so at slow_cold they copy about 11 percent less than the unit ratio, and the budget accounts for that. The loop gain of 10 to 12 is below the planning figure of about 15, because the L of 0.5 um pairs lose a quarter of their gain to their own output conductance. It will be revisited with the offset budget once the offset bench exists.

## How the predictions are checked

`tests/test_sizing.py` simulates the generated netlist of `col_disc_amp` at slow_cold. With the loop closed, the operating point gives the common modes, both tail voltages and the supply current, which the test compares with the budget within 5 percent or 20 mV. With the loop open and 1 mV across the inputs, a DC run gives A0 and A_latch, compared within 10 percent together with their sign. In the run of this commit the simulated figures were within 1 percent of the budget. `tests/test_lut.py` compares table lookups with a direct operating point of one device within 2 percent, and the xhigh_po and MIM values with a direct simulation within 1 percent.

## CI time

`.ci/run` on a clean clone of commit 52be9ad, limited to two cores with `taskset -c 0,1` and an empty HOME, took 2 min 37 s on 2026-12-21 (an earlier commit with the same build took 1 min 59 s). Of that, pytest took 47 s, the two venvs and the tables most of the rest, and `signoff run` about 10 s. The benches and the 40-sample offset rows are not in it yet.
