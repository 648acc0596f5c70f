Inputs written for the tests.

| File | Used by | Contents |
| --- | --- | --- |
| `lut_points.toml` | `tests/test_lut.py` | off-grid lengths and biases at which table lookups are compared with direct operating points |
| `offset_*.txt` | `tests/test_offset.py` | step logs of the offset bench's search: bracketed, narrowed both ways, just past the 0.1 mV width, touching the window, not monotonic, undecided, garbled and empty |
| `wake_standin.spice` | `tests/test_offset.py` | a stand-in for `col_disc` that decides as driven except in one chosen row, for the wake bench's rule |
| `decision_measure.toml` | `tests/test_noise.py` | synthetic `out` levels and delays for the decision bench's measurement part |
