Inputs written for the tests.

| File | Used by | Contents |
| --- | --- | --- |
| `lut_points.toml` | `tests/test_lut.py` | off-grid lengths and biases at which table lookups are compared with direct operating points |
| `offset_*.txt` | `tests/test_offset.py` | step logs of the offset bench's search: bracketed, narrowed both ways, just past the 0.1 mV width, touching the window, not monotonic, undecided, garbled and empty |
| `offset_closed_above.txt` | `tests/test_offset.py` | a real step log of the secant search, whose last step closes the 0.1 mV bracket from a hit |
| `offset_standin.spice` | `tests/test_offset.py` | a stand-in for `col_disc` whose flip point and `l1 - l2` are set by parameters, to drive the offset deck's search far out, at the window's end, with `l1 - l2` off the flip and with it falling |
| `lef_*.lef` | `tests/test_views.py` | LEF views of a column block: a good one, one 5 nm too wide, one with `vin` and `out` on the wrong edges, one garbled and one with no SIZE |
| `wake_standin.spice` | `tests/test_offset.py` | a stand-in for `col_disc` that decides as driven except in one chosen row, for the wake bench's rule |
| `decision_measure.toml` | `tests/test_noise.py` | synthetic `out` levels and delays for the decision bench's measurement part |
| `cost_cell.spice` | `tests/test_cost.py` | a two-device cell as Magic extracts one, with its parasitic capacitors |
| `split_cell.spice` | `tests/test_current.py` | a flat `col_disc` with one transistor of each part on vdd, an nfet, a resistor and wiring capacitors, for the split of the supply current |
| `raw_*.txt` | `tests/test_history.py` | ascii raw files of a transient: three good points, a value that is not a number, a point short of its values, a sweep that is not a transient, and a text that is no raw file |
| `column_decision*.txt` | `tests/test_column.py` | outputs of the decision bench through a column driver: figures printed, a row with no decision edge, a garbled figure and no error count |
| `col_disc_symbol.sch` | `tests/test_symbol.py` | a schematic that places the `col_disc` symbol once, with a port on every pin |
| `col_disc_symbol_open.sch` | `tests/test_symbol.py` | the same with `ibias` on a plain label, a net without a driver that xschem refuses |
| `symbol_*.sym` | `tests/test_symbol.py` | the `col_disc` symbol with `vref1` and `vref2` swapped, with a pin box short of a coordinate and with a pin that has no direction |
| `netlist_*.spice` | `tests/test_symbol.py` | a `.subckt` line of `col_disc` as Hdl21 writes it, an instance line as xschem writes it, both with `vref1` and `vref2` swapped, and both ending in a broken line |
| `col_disc_rows.v` | `tests/test_behaviour.py` | testbench of the behavioural model, with the rows read from a file, the power-down windows and the references from arguments and the phases timed as in `col_disc_rows.sp` |
| `col_disc_rows.sp` | `tests/test_behaviour.py` | the same rows in ngspice, on the schematic or the extracted netlist, to which the test adds the column line, `pd` and the references |
| `rows_*.txt` | `tests/test_behaviour.py` | outputs of both row runs: good ones, a row printed twice, a level that is not a number, a level between the rails and an output without rows |
| `datasheet_report_garbled.json` | `tests/test_datasheet.py` | a sign-off report cut off in the middle of its spec check |
| `datasheet_bench_no_latch.sp` | `tests/test_datasheet.py` | the row phases of a bench whose strobe is a single step, not a pulse |
| `datasheet_note_no_conditions.md` | `tests/test_datasheet.py` | a design note whose conditions of use give no source resistance, with one in a later section |
| `curves_garbled.json` | `tests/test_curves.py` | the curves file cut off inside the first list of decision times |
| `hold_sweep_*.txt` | `tests/test_snm.py` | sweeps of the hold bench as wrdata writes them: a value that is not a number, a row short of a column, and an empty file |
