# col_disc at the crossings of its ranges

The sign-off judges `col_disc` at the four locked corners and at fast_hot_high_supply, where the supply current peaks. The specification's ranges (ss and ff devices, 1.14 V to 1.26 V, -40 C to 85 C, low and high passives) hold more points than those five, and three of them pair extremes that no sign-off corner pairs. We run them outside CI with `azocol sim crossings`, every bench as signoff runs it, on the flat netlist that `signoff extract` writes from the layout (`make extract`). The cheapest benches also run over the whole grid of the ranges, and the offset over 40 mismatch samples at every sign-off corner.

Every figure below comes from runs on 2026-12-22 on the extracted netlist of commit 93defa2 (sha256 c77b1eee3f74). The layout, the sizing and the benches are the same in this commit, and `make extract` on it gives the same netlist byte for byte.

## The crossings

| Crossing | Devices | Supply (V) | Temperature (C) | Passives | Nearest sign-off corner |
| --- | --- | --- | --- | --- | --- |
| fast_hot | ff | 1.14 | 85 | low | fast_hot_high_supply, at 1.26 V |
| slow_cold_low_rc | ss | 1.14 | -40 | low | slow_cold, with high passives |
| fast_cold_high_rc | ff | 1.26 | -40 | high | fast_cold, with low passives |

A row is judged as the specification judges it, at every column level that the row names, and each cell gives the worst of those levels. The sign-off figures beside each crossing are those of the sign-off run of commit 93defa2 (signoff 1.6c, SIGNOFF PASS), which the datasheet shows.

| Row | Limit | fast_hot | fast_hot_high_supply | slow_cold_low_rc | slow_cold | fast_cold_high_rc | fast_cold |
| --- | --- | --- | --- | --- | --- | --- | --- |
| offset_nominal (mV) | -1 to 1 | -0.317 at 0.65 V | -0.322 | -0.041 at 0.65 V | -0.258 | -0.151 at 0.65 V | -0.161 |
| noise_rms (mV) | at most 0.6 | 0.388 | 0.392 | 0.275 | 0.233 | 0.257 | 0.305 |
| decision_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| decision_time (ns) | at most 10 | 5.37 | 4.54 | 8.52 | 9.05 | 4.47 | 3.98 |
| current (uA) | at most 20 | 17.12 | 18.30 | 13.04 | 10.85 | 13.10 | 15.76 |
| wake (ns) | at most 300 | 249.75 | 249.75 | 249.75 | 249.75 | 249.75 | 249.75 |
| pd_current (uA, stretch) | at most 0.1 | 0.456, missed | 0.463, missed | 0.00005 | 0.00005 | 0.0003 | 0.0003 |

Every binding row is met at every crossing, and no crossing is worse than its nearest sign-off corner by more than the margins the sign-off leaves. The study ran three times, and the decision times moved by up to 0.31 ns between the runs because the decision bench's `trnoise` never repeats. The table gives the worst of the three runs (5.34, 5.33 and 5.37 ns at fast_hot, 8.52, 8.44 and 8.21 ns at slow_cold_low_rc, 4.44, 4.47 and 4.46 ns at fast_cold_high_rc). Every other figure was the same in all three to the digits printed.

A few things are worth noting. With 0.12 V less supply, fast_hot decides more slowly than fast_hot_high_supply (5.37 ns against 4.54 ns) and draws 1.2 uA less. slow_cold_low_rc decides faster than slow_cold, because the bias DAC makes `ibias` across an xhigh_po resistor, so with low resistors every tail carries about a third more current (1.18 uA of `ibias` against 0.87 uA in the budget), and the budget predicts the same order (3.40 ns against 3.89 ns). Its loop gain is about that of slow_cold (T of 14.0 against 14.8 in the budget), and its offset without mismatch is almost nil (-0.034 and -0.041 mV). fast_cold_high_rc, at -40 C with the largest input capacitors (340 fF in the budget), has the lowest noise of the three. The pd_current stretch row is missed at fast_hot as at fast_hot_high_supply, since the LVT devices leak most at ff and 85 C whatever the supply, and it stays listed as `azocol:col_disc:pd_current` in `signoff/pending`.

These are all the runs of the last study, as `azocol sim crossings` printed them.

| Crossing | Bench | vcol (V) | Figures |
| --- | --- | --- | --- |
| fast_hot | offset | 0.35 | residual_mv -0.279 |
| fast_hot | offset | 0.65 | residual_mv -0.317 |
| fast_hot | noise | | vn_in_mv 0.38775 |
| fast_hot | decision | 0.35 | errors 0, t_decide_ns 5.3248 |
| fast_hot | decision | 0.5 | errors 0, t_decide_ns 5.0898 |
| fast_hot | decision | 0.6 | errors 0, t_decide_ns 4.8552 |
| fast_hot | decision | 0.65 | errors 0, t_decide_ns 5.3715 |
| fast_hot | power | | i_avg_ua 17.12, i_pd_ua 0.45624 |
| fast_hot | wake | | t_wake_ns 249.75 |
| slow_cold_low_rc | offset | 0.35 | residual_mv -0.034 |
| slow_cold_low_rc | offset | 0.65 | residual_mv -0.041 |
| slow_cold_low_rc | noise | | vn_in_mv 0.27544 |
| slow_cold_low_rc | decision | 0.35 | errors 0, t_decide_ns 8.1356 |
| slow_cold_low_rc | decision | 0.5 | errors 0, t_decide_ns 8.0224 |
| slow_cold_low_rc | decision | 0.6 | errors 0, t_decide_ns 8.2082 |
| slow_cold_low_rc | decision | 0.65 | errors 0, t_decide_ns 8.1134 |
| slow_cold_low_rc | power | | i_avg_ua 13.037, i_pd_ua 5.0689e-05 |
| slow_cold_low_rc | wake | | t_wake_ns 249.75 |
| fast_cold_high_rc | offset | 0.35 | residual_mv -0.143 |
| fast_cold_high_rc | offset | 0.65 | residual_mv -0.151 |
| fast_cold_high_rc | noise | | vn_in_mv 0.25728 |
| fast_cold_high_rc | decision | 0.35 | errors 0, t_decide_ns 4.4629 |
| fast_cold_high_rc | decision | 0.5 | errors 0, t_decide_ns 4.4416 |
| fast_cold_high_rc | decision | 0.6 | errors 0, t_decide_ns 4.4424 |
| fast_cold_high_rc | decision | 0.65 | errors 0, t_decide_ns 4.3763 |
| fast_cold_high_rc | power | | i_avg_ua 13.099, i_pd_ua 0.00026744 |
| fast_cold_high_rc | wake | | t_wake_ns 249.75 |

## The whole grid

`azocol sim crossings --grid` runs the three cheapest benches (noise, power and wake) at tt and at every combination of ss and ff devices, 1.14 V and 1.26 V, -40 C and 85 C, and low and high passives, 17 points in all. Each point is named by its devices, temperature, supply and passives.

| Point | Devices | Temperature (C) | Supply (V) | Passives | noise_rms (mV) | current (uA) | wake (ns) | pd_current (uA, stretch) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | tt | 27 | 1.2 | nominal | 0.31152 | 13.918 | 249.75 | 0.0023625 |
| ss_m40c_1.14v_low (slow_cold_low_rc) | ss | -40 | 1.14 | low | 0.27544 | 13.037 | 249.75 | 5.0689e-05 |
| ss_m40c_1.14v_high (slow_cold) | ss | -40 | 1.14 | high | 0.2331 | 10.862 | 249.75 | 5.0689e-05 |
| ss_85c_1.14v_low | ss | 85 | 1.14 | low | 0.36972 | 14.921 | 249.75 | 0.0068213 |
| ss_85c_1.14v_high (slow_hot) | ss | 85 | 1.14 | high | 0.31502 | 12.382 | 249.75 | 0.0068213 |
| ss_m40c_1.26v_low | ss | -40 | 1.26 | low | 0.28186 | 14.4 | 249.75 | 5.641e-05 |
| ss_m40c_1.26v_high | ss | -40 | 1.26 | high | 0.23791 | 11.986 | 249.75 | 5.641e-05 |
| ss_85c_1.26v_low | ss | 85 | 1.26 | low | 0.37341 | 15.996 | 249.75 | 0.0072019 |
| ss_85c_1.26v_high | ss | 85 | 1.26 | high | 0.31817 | 13.324 | 249.75 | 0.0072019 |
| ff_m40c_1.14v_low | ff | -40 | 1.14 | low | 0.2993 | 14.602 | 249.75 | 0.00024757 |
| ff_m40c_1.14v_high | ff | -40 | 1.14 | high | 0.25263 | 12.078 | 249.75 | 0.00024757 |
| ff_85c_1.14v_low (fast_hot) | ff | 85 | 1.14 | low | 0.38775 | 17.12 | 249.75 | 0.45624, missed |
| ff_85c_1.14v_high | ff | 85 | 1.14 | high | 0.33476 | 14.365 | 249.75 | 0.45621, missed |
| ff_m40c_1.26v_low (fast_cold) | ff | -40 | 1.26 | low | 0.30483 | 15.758 | 249.75 | 0.00026744 |
| ff_m40c_1.26v_high (fast_cold_high_rc) | ff | -40 | 1.26 | high | 0.25728 | 13.099 | 249.75 | 0.00026744 |
| ff_85c_1.26v_low (fast_hot_high_supply) | ff | 85 | 1.26 | low | 0.39204 | 18.324 | 249.75 | 0.48019, missed |
| ff_85c_1.26v_high | ff | 85 | 1.26 | high | 0.33892 | 15.484 | 249.75 | 0.48018, missed |

The supply current is highest at ff, 85 C, 1.26 V and low passives, the point that the sign-off holds as fast_hot_high_supply, and the grid repeats the sign-off's figure there (18.32 uA against 18.30 uA). With `pd` high the same point gives 0.480 uA against the sign-off's 0.463 uA. The 4 percent between our deck and signoff's at that point has not been traced, and both miss the 0.1 uA stretch row. The noise peaks at the same point (0.392 mV). The wake-up is 249.75 ns everywhere, since every point decides right from the first row after the release and the bench's rule then gives the first row's strobe plus 10 ns. The pd_current stretch row is missed at the four points at ff and 85 C and met at the other thirteen.

## Mismatch at every sign-off corner

The specification judges the offset sigma at tt, where the sign-off draws 40 samples. `azocol sim crossings --samples 40` runs the offset bench at vcol 0.5 V with 40 samples at each other sign-off corner, drawn by ngspice from the kit's mismatch sections (`ss_mm` and `ff_mm`) with seeds 1 to 40. These are not signoff's draws, so we ran the same 40 seeds at tt as well, to compare the two draws where both exist.

| Corner | Samples | Mean (mV) | Sigma (mV) | Largest (mV) |
| --- | --- | --- | --- | --- |
| tt, the sign-off's draws | 40 | -0.080 | 0.719 | -1.556 |
| tt | 40 | -0.010 | 0.664 | +1.699 |
| slow_hot | 40 | -0.142 | 0.753 | +1.662 |
| slow_cold | 40 | -0.187 | 0.667 | -1.428 |
| fast_cold | 40 | -0.069 | 0.573 | +1.386 |
| fast_hot_high_supply | 40 | -0.121 | 0.821 | +1.950 |

The two draws at tt differ by 8 percent in sigma, within the spread of a sigma taken from 40 samples (about 11 percent, one over root 78). The sigma is highest at fast_hot_high_supply, where the budget also puts its largest residual offset of the sign-off corners (0.649 mV against 0.502 mV at tt), with the lowest loop gain (T of 10.7) and the largest term of the cross-coupled pair. Scaled by the ratio of the two draws at tt it would be about 0.89 mV, within the 1.0 mV that the specification sets at tt. Every corner keeps its sigma under 1.0 mV.
