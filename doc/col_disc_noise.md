# col_disc noise

The discriminator sees its own noise twice in every row. When `az` opens at the end of `rd`, the loop's noise is stored on the input capacitors together with the offsets. At the strobe, the preamplifier and the latch add their noise to the signal once more. Noise that is slow compared with the 80 ns between the two samples is common to both and cancels, so the figure we sign off is the root sum of squares of the two samples above that time scale.

## The noise bench

`benches/col_disc/noise.sp` holds every phase static at the active operating point and runs two `.noise` analyses.

1. Auto-zero configuration (`pd` low, `rd` high, `calib` and `latch` low). The output is the error stored on the plates, referred to the input: (tp - tn) / alpha + vr - vin. It is formed by two bench-side controlled sources. The vr term carries the vref1 switch noise, which the plate charge keeps once `az` has opened. alpha is the differential gain from `vin` to the top plates with `az` open, about 0.7, because the preamplifier's 44 um2 input devices load each plate.
2. Compare configuration (`calib` high, `rd` and `latch` low). The output is `l1 - l2`, the latch nodes in track mode, referred to the input by the gain from `vin` to `l1 - l2` taken from the same analysis at its lowest frequency.

Both are integrated from 1.1 MHz to 10 GHz. For 1/f noise the double sampling weight 4 sin^2(pi f 80 ns) is equal to a sharp cut at 1/(2 pi e^0.577 80 ns), with both samples counted above it. For example, moving the lower limit to 0.3 MHz or 3.1 MHz changes `vn_in_mv` at tt by +0.5 and -1.3 percent, and 100 GHz instead of 10 GHz adds 0.8 percent.

With `az` open the plates float, and the operating point would put them where the switches' leakage balances, about 0.08 V at tt instead of the 0.26 V that auto-zero leaves. The bench holds each plate at its auto-zero level through a noiseless 1 GOhm. Its corner lies near 300 Hz, far below the integration range. Without the hold the figure at tt moves by only 0.4 percent, but the gains would come from the wrong operating point.

| Corner | vn_in_mv | Sampled on cin (mV) | Compare phase (mV) | alpha | Gain to l1 - l2 |
| --- | --- | --- | --- | --- | --- |
| tt | 0.317 | 0.260 | 0.181 | 0.707 | 9.79 |
| slow_hot | 0.322 | 0.257 | 0.194 | 0.726 | 9.03 |
| slow_cold | 0.233 | 0.186 | 0.140 | 0.757 | 10.7 |
| fast_cold | 0.305 | 0.260 | 0.159 | 0.687 | 11.5 |

The limit is 0.6 mV and our design target 0.4 mV, so every corner meets both. One run takes about 1.3 s, including the time signoff needs to assemble it.

## The decision bench

`benches/col_disc/decision.sp` first runs the same two analyses and then a transient of five rows. Row 0 only wakes the block up. The counted rows are +2 mV at a 5 mV threshold, -2 mV at 5 mV, a 300 mV hit and -2 mV at 20 mV, so `out` changes on every counted row. The 300 mV hit runs from 0.35 V to 0.65 V whatever `vcol` is, which keeps the column line inside its specified range. `errors` counts the rows whose `out` is wrong 15 ns after the strobe, and `t_decide_ns` is the longest time from the strobe at half supply to `out` at half supply.

A `trnoise` source in series with `vin` stands in for the circuit's noise. It reaches the decision twice, stored when `az` opens and again at the strobe, so each sample must carry vn_in / sqrt(2). A source of amplitude A and step T, linearly interpolated, has a one-sided density of 2 A^2 T at low frequency. The bench integrates the transfer from `vin` to each sample, weighted by the source's own sinc^4 shape, which gives the bands B_sampled and B_compare. Then

A = vn_in / sqrt(2) / sqrt(2 T B), with B the mean of the two bands.

At tt the bands are 85 MHz and 41 MHz, so with T = 0.5 ns the amplitude is 0.89 mV. The rule requires T B of at most 0.1, because a longer step would make the variance depend on where the samples fall between the source's points. The bench stops with an error past that point. `azocol.noise.trnoise_amplitude` applies the same rule, and a test checks that both agree within 1e-6.

ngspice stops with a timestep too small when a source corner falls on a `trnoise` breakpoint (every 0.5 ns) or on the steps the simulator takes after one (0.01, 0.03, 0.07, 0.15 ns and then every 0.1 ns). Every edge of the bench therefore starts 0.1 ns after its nominal time. A test checks every corner of the bench against that grid.

The figures below are from the CI run of `.ci/run` on a clean clone of commit 508a230. The run times were taken on eight cores.

| Corner | errors at vcol 0.35, 0.5, 0.6, 0.65 V | t_decide_ns at 0.35, 0.5, 0.6, 0.65 V | Run time (s) |
| --- | --- | --- | --- |
| tt | 0, 0, 0, 0 | 5.57, 5.49, 5.37, 5.41 | 6.8 |
| slow_hot | 0, 0, 0, 0 | 6.83, 6.99, 6.85, 6.87 | 6.7 |
| slow_cold | 0, 0, 0, 0 | 8.04, 8.04, 7.96, 8.11 | 6.8 |
| fast_cold | 0, 0, 0, 0 | 3.93, 3.90, 3.93, 4.20 | 7.3 |

The decision times change by a few tenths of a ns from run to run, because `trnoise` does not repeat. On the netlist of commit 5910476, with the earlier sense gates, two or three runs of every corner and `vcol` gave at most 9.06 ns at slow_cold and 0.35 V. The sense gates of commit 508a230 are about 0.5 ns faster there, which leaves about 1.9 ns to the 10 ns limit on the schematic. With the noise source set to zero, a step of 0.05 ns instead of 0.1 ns moved `t_decide_ns` at slow_cold and 0.35 V from 8.678 ns to 8.681 ns and made the run 50 percent longer.

## Expected errors

2 mV against vn_in is 6.2 sigma or more at every corner. The decision still remembers the previous one by about 0.2 mV (see the study below), and the bench's alternating rows work against that, which still leaves at least 6 sigma (under 1e-9 per decision) at tt, slow_cold and fast_cold. At the 0.6 mV limit and without memory, a single decision would fail with a probability of 4e-4.

## The noise study

`azocol.noise.study` runs three more transients at each corner it is given. Each is checked against the `.noise` figures of the same corner.

1. The compare configuration held static, with `trnoise` on `vin` sized to give the compare-phase figure through B_compare and no other signal. The rms of `l1 - l2` over 4 us, divided by the gain, should equal the compare-phase figure.
2. A bisection of the noiseless flip point after a clear miss (-10 mV) and after a clear hit (+10 mV).
3. 100 test rows with the decision bench's `trnoise` source, each after a clear miss. Half sit at the flip point after a miss, so half of them should be hits. The other half sit one vn_in above it, where 84 percent should be hits. The spread of `l1 - l2` at the strobe, referred to the input, should equal vn_in.

`azocol sim noise` ran `noise.study(("tt", "slow_cold"), rows=100, compare_ns=4000)` on the schematic netlist `build/netlist/col_disc.spice` of commit 508a230. It takes about 5 minutes with two corners in parallel.

| Corner | vn_in (mV) | Compare phase, .noise (mV) | Compare phase, transient (mV) | Spread at the strobe (mV) | Flip after a miss (mV) | Flip after a hit (mV) | Hits at zero overdrive | Hits at vn_in |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.317 | 0.182 | 0.170 | 0.320 | +0.05 | +0.24 | 26 of 50 (25 expected) | 40 of 50 (42 expected) |
| slow_cold | 0.233 | 0.141 | 0.141 | 0.236 | +0.11 | +0.32 | 27 of 50 (25 expected) | 42 of 50 (42 expected) |

The compare phase agrees within 7 percent at both corners, and the spread at the strobe within 2 percent of vn_in. The flip rates agree with the prediction within their statistical spread (about 3.5 rows at zero overdrive and 2.6 rows at vn_in). On the netlist of commit 5910476, before the sense gates were changed, the spread at the strobe came out at 0.80 to 0.95 of vn_in over four runs of 100 rows, so the shortfall seen there came from the memory below rather than from the noise analysis.

These checks test the transfer functions, the referral to the input and the `trnoise` scaling. They do not test the device noise densities themselves, because ngspice 45 has no transient noise of devices, only noise sources. The compare-phase check runs in `tests/test_noise.py` at tt (3 us, about 17 s) with a tolerance of 25 percent. The rows take about 4 minutes per corner, so they are in this report only.

### Memory of the last decision

The flip points show that the decision still depends on the previous one, by about 0.2 mV. On the netlist of commit 5910476 it was +0.83 mV after a miss and -0.63 mV after a hit at tt (+0.69 and -0.28 mV at slow_cold). Before the strobe `l1 - l2` was the same after a hit and after a miss, within 0.01 mV at the input. Within 1 ns of the strobe it moved by about 7 mV at the latch nodes, towards the previous decision. The charge came from the nodes between the two nfets of the sense gates, which then had the latch node next to ground. The node on the side that lost the last decision stayed at about 0.5 V, the other one at 0 V, and the strobe connected them to the gates' outputs next to the 4 um devices whose gates are `l1` and `l2`. The sense gates now have the strobe's nfet next to ground, so both middle nodes are pulled to 0 V during every strobe.

## Not done yet

The benches and the study ran on the schematic only, without mismatch samples. The study ran at tt and slow_cold. The crossings and the extracted netlist are not covered.
