Views of the blocks that are committed and compared with the rebuilt ones by `signoff run` (`[[rebuilt]]` in `signoff/col_disc.toml`).

| File | Written by | Contents |
| --- | --- | --- |
| `col_disc.lef` | Magic's `lef write` in `layout/col_disc.tcl` (`make layout`), copied from `build/lef/col_disc.lef` | outline (25 um column pitch) and pins of `col_disc` |

`vin` leaves by the top edge on metal4, towards the pixel matrix, and `out` by the bottom edge on metal4. The supplies are metal4 straps over the whole height at both sides, and the shared lines (`vref1`, `vref2`, `ibias`, `rd`, `calib`, `latch`, `pd`) are metal2 rails across the whole width, so columns placed side by side join them by abutment. `tests/test_views.py` checks the width against the pitch, the pins against the ports and the edges that `vin` and `out` reach. The xschem symbol and the behavioural Verilog are not written yet.
