Views of the blocks that a chip integrator takes.

| File | Contents | Checked by |
| --- | --- | --- |
| `col_disc.lef` | outline (25 um column pitch) and pins of `col_disc` | `signoff run` against the LEF that Magic's `lef write` in `layout/col_disc.tcl` writes to `build/lef/col_disc.lef` (`make layout`), and `tests/test_views.py` |
| `col_disc.sym` | xschem symbol of `col_disc`, its pins in the order of the `.subckt` line | `tests/test_symbol.py` |
| `col_disc.v` | behavioural model of `col_disc`, its supplies behind `USE_POWER_PINS` | `tests/test_behaviour.py` |
| `hitbuf_8t.lef` | outline and pins of `hitbuf_8t` | `signoff run` against the LEF that `layout/hitbuf_8t.tcl` writes to `build/lef/hitbuf_8t.lef` |

`vin` leaves by the top edge of `col_disc` on metal4, towards the pixel matrix, and `out` by the bottom edge on metal4. The supplies are metal4 straps over the whole height at both sides. The shared lines (`vref1`, `vref2`, `rd`, `calib`, `latch`, `pd`) are metal2 rails across the whole width, so columns placed side by side join them by abutment. `ibias` is a metal2 rail that stops 0.2 um short of each side edge, because every column takes a leg of its own from the bias DAC. `tests/test_views.py` checks the width against the pitch, the pins against the ports and the edges that `vin` and `out` reach.
