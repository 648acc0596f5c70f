Planted-fault patches. `signoff run` applies each `[[fault]]` patch of `signoff/col_disc.toml` to a copy of the project, rebuilds what it touches and expects the named check to fail there. Every patch starts with the words 'deliberate test bug'.

| Patch | What it breaks | Must fail |
| --- | --- | --- |
| `az_switch_open.patch` | `az` of the central cell is tied to vss in the generator and in the layout, so the auto-zero switches never close and LVS still passes | `spec:offset_sigma` |
| `rails_to_edges.patch` | every metal2 rail runs to the side edges, so abutted columns join their `ibias` pins, local bias nodes, strobes and `az` | `lvs:col_disc_x3` |
| `well_short_of_edge.patch` | no vdd well is drawn out to the side edges, so the wells of the phase logic in two abutted columns lie 1.04 um apart | `drc:col_disc_x3` |

`tests/test_faults.py` checks that each patch still applies, without fuzz, to the files as they are, and that `signoff/col_disc.toml` names every patch here.
