# col_disc at the crossings of its ranges

The sign-off judges `col_disc` at the four locked corners and at fast_hot_high_supply, where the supply current peaks. The specification's ranges (ss and ff devices, 1.14 V to 1.26 V, -40 C to 85 C, low and high passives) hold more points than those five, and three of them pair extremes that no sign-off corner pairs. We run them outside CI with `azocol sim crossings`, every bench as signoff runs it, on the flat netlist that `signoff extract` writes from the layout (`make extract`). The cheapest benches also run over the whole grid of the ranges, and the offset over 40 mismatch samples at every sign-off corner.

Every figure below comes from runs on 2026-12-23 on the extracted netlist of commit ddbf073 (sha256 2cce2a0b2201), the layout with the wake-up kick. The layout, the sizing and the benches are the same in this commit, and `make extract` on it gives the same netlist byte for byte.

## The crossings

| Crossing | Devices | Supply (V) | Temperature (C) | Passives | Nearest sign-off corner |
| --- | --- | --- | --- | --- | --- |
| fast_hot | ff | 1.14 | 85 | low | fast_hot_high_supply, at 1.26 V |
| slow_cold_low_rc | ss | 1.14 | -40 | low | slow_cold, with high passives |
| fast_cold_high_rc | ff | 1.26 | -40 | high | fast_cold, with low passives |

A row is judged as the specification judges it, at every column level that the row names, and each cell gives the worst of those levels. The sign-off figures beside each crossing are those of the sign-off run of commit 173d25a (signoff 1.6c, SIGNOFF PASS) on the same netlist, which the datasheet shows.

| Row | Limit | fast_hot | fast_hot_high_supply | slow_cold_low_rc | slow_cold | fast_cold_high_rc | fast_cold |
| --- | --- | --- | --- | --- | --- | --- | --- |
| offset_nominal (mV) | -1 to 1 | -0.311 at 0.35 V | -0.308 | +0.005 at 0.35 V | -0.242 | -0.136 at 0.35 V | -0.145 |
| noise_rms (mV) | at most 0.6 | 0.388 | 0.392 | 0.275 | 0.233 | 0.257 | 0.305 |
| decision_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| decision_time (ns) | at most 10 | 5.38 | 4.74 | 8.09 | 9.19 | 4.39 | 4.00 |
| current (uA) | at most 20 | 17.12 | 18.30 | 13.03 | 10.85 | 13.10 | 15.75 |
| wake (ns) | at most 300 | 249.75 | 249.75 | 249.75 | 249.75 | 249.75 | 249.75 |
| pd_current (uA, stretch) | at most 0.1 | 0.456, missed | 0.463, missed | 0.00005 | 0.00005 | 0.0003 | 0.0003 |

Every binding row is met at every crossing, and no crossing is worse than its nearest sign-off corner by more than the margins the sign-off leaves. The decision times move by a few tenths of a ns from run to run, because the decision bench's `trnoise` never repeats, and the study ran once on this netlist.

A few things are worth noting. With 0.12 V less supply, fast_hot decides more slowly than fast_hot_high_supply (5.38 ns against 4.74 ns) and draws 1.2 uA less. slow_cold_low_rc decides faster than slow_cold, because the bias DAC makes `ibias` across an xhigh_po resistor, so with low resistors every tail carries about a third more current (1.18 uA of `ibias` against 0.87 uA in the budget), and the budget predicts the same order (3.40 ns against 3.89 ns). Its loop gain is about that of slow_cold (T of 14.0 against 14.8 in the budget), and its offset without mismatch is almost nil (+0.005 and 0.000 mV). fast_cold_high_rc, at -40 C with the largest input capacitors (340 fF in the budget), has the lowest noise of the three. The pd_current stretch row is missed at fast_hot as at fast_hot_high_supply, since the LVT devices leak most at ff and 85 C whatever the supply, and it stays listed as `azocol:col_disc:pd_current` in `signoff/pending`.

These are all the runs of the study, as `azocol sim crossings` printed them.

| Crossing | Bench | vcol (V) | Figures |
| --- | --- | --- | --- |
| fast_hot | offset | 0.35 | residual_mv -0.311 |
| fast_hot | offset | 0.65 | residual_mv -0.31 |
| fast_hot | noise | | vn_in_mv 0.3878 |
| fast_hot | decision | 0.35 | errors 0, t_decide_ns 5.2493 |
| fast_hot | decision | 0.5 | errors 0, t_decide_ns 5.2203 |
| fast_hot | decision | 0.6 | errors 0, t_decide_ns 5.309 |
| fast_hot | decision | 0.65 | errors 0, t_decide_ns 5.3828 |
| fast_hot | power | | i_avg_ua 17.121, i_pd_ua 0.45624 |
| fast_hot | wake | | t_wake_ns 249.75 |
| slow_cold_low_rc | offset | 0.35 | residual_mv 0.005 |
| slow_cold_low_rc | offset | 0.65 | residual_mv 0 |
| slow_cold_low_rc | noise | | vn_in_mv 0.27546 |
| slow_cold_low_rc | decision | 0.35 | errors 0, t_decide_ns 7.8443 |
| slow_cold_low_rc | decision | 0.5 | errors 0, t_decide_ns 8.091 |
| slow_cold_low_rc | decision | 0.6 | errors 0, t_decide_ns 8.0172 |
| slow_cold_low_rc | decision | 0.65 | errors 0, t_decide_ns 8.0793 |
| slow_cold_low_rc | power | | i_avg_ua 13.03, i_pd_ua 5.1826e-05 |
| slow_cold_low_rc | wake | | t_wake_ns 249.75 |
| fast_cold_high_rc | offset | 0.35 | residual_mv -0.136 |
| fast_cold_high_rc | offset | 0.65 | residual_mv -0.128 |
| fast_cold_high_rc | noise | | vn_in_mv 0.25729 |
| fast_cold_high_rc | decision | 0.35 | errors 0, t_decide_ns 4.3809 |
| fast_cold_high_rc | decision | 0.5 | errors 0, t_decide_ns 4.3918 |
| fast_cold_high_rc | decision | 0.6 | errors 0, t_decide_ns 4.3927 |
| fast_cold_high_rc | decision | 0.65 | errors 0, t_decide_ns 4.3684 |
| fast_cold_high_rc | power | | i_avg_ua 13.1, i_pd_ua 0.0002687 |
| fast_cold_high_rc | wake | | t_wake_ns 249.75 |

## The whole grid

`azocol sim crossings --grid` runs the three cheapest benches (noise, power and wake) at tt and at every combination of ss and ff devices, 1.14 V and 1.26 V, -40 C and 85 C, and low and high passives, 17 points in all. Each point is named by its devices, temperature, supply and passives.

| Point | Devices | Temperature (C) | Supply (V) | Passives | noise_rms (mV) | current (uA) | wake (ns) | pd_current (uA, stretch) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | tt | 27 | 1.2 | nominal | 0.31154 | 13.915 | 249.75 | 0.0023637 |
| ss_m40c_1.14v_low (slow_cold_low_rc) | ss | -40 | 1.14 | low | 0.27546 | 13.03 | 249.75 | 5.1826e-05 |
| ss_m40c_1.14v_high (slow_cold) | ss | -40 | 1.14 | high | 0.23312 | 10.858 | 249.75 | 5.1826e-05 |
| ss_85c_1.14v_low | ss | 85 | 1.14 | low | 0.36974 | 14.917 | 249.75 | 0.0068233 |
| ss_85c_1.14v_high (slow_hot) | ss | 85 | 1.14 | high | 0.31505 | 12.378 | 249.75 | 0.0068233 |
| ss_m40c_1.26v_low | ss | -40 | 1.26 | low | 0.28187 | 14.39 | 249.75 | 5.7666e-05 |
| ss_m40c_1.26v_high | ss | -40 | 1.26 | high | 0.23793 | 11.982 | 249.75 | 5.7667e-05 |
| ss_85c_1.26v_low | ss | 85 | 1.26 | low | 0.37343 | 15.992 | 249.75 | 0.0072041 |
| ss_85c_1.26v_high | ss | 85 | 1.26 | high | 0.31819 | 13.32 | 249.75 | 0.0072041 |
| ff_m40c_1.14v_low | ff | -40 | 1.14 | low | 0.29931 | 14.592 | 249.75 | 0.00024871 |
| ff_m40c_1.14v_high | ff | -40 | 1.14 | high | 0.25265 | 12.075 | 249.75 | 0.00024871 |
| ff_85c_1.14v_low (fast_hot) | ff | 85 | 1.14 | low | 0.3878 | 17.121 | 249.75 | 0.45624, missed |
| ff_85c_1.14v_high | ff | 85 | 1.14 | high | 0.33479 | 14.365 | 249.75 | 0.45622, missed |
| ff_m40c_1.26v_low (fast_cold) | ff | -40 | 1.26 | low | 0.30484 | 15.751 | 249.75 | 0.0002687 |
| ff_m40c_1.26v_high (fast_cold_high_rc) | ff | -40 | 1.26 | high | 0.25729 | 13.1 | 249.75 | 0.0002687 |
| ff_85c_1.26v_low (fast_hot_high_supply) | ff | 85 | 1.26 | low | 0.39206 | 18.328 | 249.75 | 0.4802, missed |
| ff_85c_1.26v_high | ff | 85 | 1.26 | high | 0.33895 | 15.484 | 249.75 | 0.48018, missed |

The supply current is highest at ff, 85 C, 1.26 V and low passives, the point that the sign-off holds as fast_hot_high_supply, and the grid repeats the sign-off's figure there (18.33 uA against 18.30 uA). With `pd` high the same point gives 0.480 uA against the sign-off's 0.463 uA. The 4 percent between our deck and signoff's at that point has not been traced, and both miss the 0.1 uA stretch row. The noise peaks at the same point (0.392 mV). The wake-up is 249.75 ns everywhere, since every point decides right from the first row after each of the bench's three releases, and the earliest of them, 100 ns before `rd`, gives that row's strobe plus 10 ns. The pd_current stretch row is missed at the four points at ff and 85 C and met at the other thirteen.

## Mismatch at every sign-off corner

The specification judges the offset sigma at tt, where the sign-off draws 40 samples. `azocol sim crossings --samples 40` runs the offset bench at vcol 0.5 V with 40 samples at each other sign-off corner, drawn by ngspice from the kit's mismatch sections (`ss_mm` and `ff_mm`) with seeds 1 to 40. These are not signoff's draws, so we ran the same 40 seeds at tt as well (`--corner tt`), to compare the two draws where both exist.

| Corner | Samples | Mean (mV) | Sigma (mV) | Largest (mV) |
| --- | --- | --- | --- | --- |
| tt, the sign-off's draws | 40 | +0.083 | 0.610 | -1.655 |
| tt | 40 | -0.196 | 0.698 | -1.501 |
| slow_hot | 40 | -0.320 | 0.892 | -1.950 |
| slow_cold | 40 | -0.315 | 0.741 | -1.820 |
| fast_cold | 40 | -0.208 | 0.587 | -1.231 |
| fast_hot_high_supply | 40 | -0.418 | 0.929 | -2.050 |

The sample that a seed gives depends on the order in which the netlist lists its devices, and the extracted netlist of the layout with the kick lists them in another order than the one before. The sigmas above are 2 to 18 percent higher than on the layout before the kick (0.664, 0.753, 0.667, 0.573 and 0.821 mV at tt, slow_hot, slow_cold, fast_cold and fast_hot_high_supply). To tell the draw from the circuit, we ran the same seeds at slow_hot and fast_hot_high_supply on two netlists outside the committed studies: the earlier extracted netlist with the three kick devices added at its end, and this netlist with its devices put back in the earlier order and the kick devices at its end. The first gave 0.760 and 0.783 mV and the second 0.764 and 0.776 mV, against 0.753 and 0.821 mV on the earlier netlist alone. With the same draws the kick and this layout leave the sigma within 0.05 mV, and the spread of a sigma from 40 samples is about 11 percent (one over root 78). At tt the sign-off's draws and ngspice's differ by 13 percent (0.610 against 0.698 mV), a little more than that spread.

The sigma is highest at fast_hot_high_supply, where the budget also puts its largest residual offset of the sign-off corners (0.649 mV against 0.502 mV at tt), with the lowest loop gain (T of 10.7) and the largest term of the cross-coupled pair. Every corner keeps its sigma under 1.0 mV, the limit that the specification sets at tt.
