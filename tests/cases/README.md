Inputs written for the tests. `lut_points.toml` holds the off-grid lengths and biases at which `tests/test_lut.py` compares table lookups with direct operating points.
