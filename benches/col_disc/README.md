ngspice benches of `col_disc`, one deck per bench, each with a title line and a `.control` block that prints its figures as `name = value`. Every deck includes `setup.sp` (supply, bias DAC, block under test), and signoff supplies the models, the corner and the cells. `doc/col_disc.md` gives the method of each.

| Deck | Figures |
| --- | --- |
| `offset.sp` | `residual_mv` |
| `noise.sp` | `vn_in_mv` |
| `decision.sp` | `errors`, `t_decide_ns` |
| `power.sp` | `i_avg_ua`, `i_pd_ua` |
| `wake.sp` | `t_wake_ns` |
