ngspice benches of `hitbuf_8t`, one deck per bench, each with a title line and a `.control` block that prints its figures as `name = value`. Every deck includes `setup.sp` (supply and the cell under test), and signoff supplies the models, the corner and the cells. `doc/hitbuf_8t.md` gives the method of each.

| Deck | Figures |
| --- | --- |
| `hold.sp` | `snm_mv`, `snm_q_low_mv` and `snm_q_high_mv` from its two sweeps, by `python -m azocol.hitbuf.snm` |
| `read.sp` | `iread_ua` |
| `write.sp` | `trip_mv` |
