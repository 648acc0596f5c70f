# azocol

azocol sizes analog and memory blocks in the SKY130 low-threshold devices (`nfet_01v8_lvt`, and `pfet_01v8_lvt` at L of 0.35 um or more) for a 1.2 V supply. It builds its own gm/ID lookup tables in ngspice, sizes a block from them, writes the block through Hdl21 generators and draws it with Magic Tcl.

| Block | What it is | Design note | State |
| --- | --- | --- | --- |
| `col_disc` | the column auto-zero discriminator of a monolithic pixel sensor, 25 um wide | `doc/col_disc.md`, datasheet `doc/col_disc_datasheet.md`, crossings `doc/col_disc_crossings.md` | every binding row met on the extracted layout at the five sign-off corners, alone and as three abutted columns; views (LEF, xschem symbol, behavioural Verilog) in `views/` |
| `hitbuf_8t` | the 8T hit-buffer bitcell, a 6T core with a separate read port | `doc/hitbuf_8t.md` | hold, read and write met on the extracted cell at the five corners, alone and as three stacked rows; the 8x8 pattern test is not built yet |

The open rows of both blocks, the array and the SAR ADC are on the open list in `signoff/pending`.

## Setting up a fresh machine

The machine needs `ngspice`, `magic`, `netgen`, `klayout`, `xschem`, Icarus Verilog (`iverilog`, `vvp`), Python 3.11 and the SKY130A kit under `$PDK_ROOT`, which the project's machine image provides, and the sign-off command `signoff`. Everything else (two virtual environments, the tables, the sizing, the netlists and the layouts) is built by `make`.

Run the main job (tables, sizing, netlists, layouts, `signoff run signoff/col_disc.toml` and `signoff run signoff/hitbuf.toml`):

```
make signoff
```

Pass the tests (the same build up to the layouts, the flat netlists that `signoff extract` writes, then pytest):

```
make test
```

`.ci/run` builds the environments, the tables, the sizing and netlists and the layouts, runs `make test`, then the sign-off of `col_disc` and of `hitbuf`, each even when the other fails, and writes the discriminator's datasheet again from its run into `build/datasheet/`. It fails when either sign-off fails. It prints the time of each stage, the bench time table of each sign-off run (`azocol times`) and `signoff/pending`.

## Sign-off

`signoff` is a tool this project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed with its reason in `signoff/pending`. Open items that no check of signoff judges (a missed stretch row, the crossings, a view not yet written) stand in the same list under the project's own key `azocol:BLOCK:ITEM`, with the figure and the reason. A row whose reason starts with 'tool:' is kept for a fault of signoff itself, and there is none at present. The corners and limits are the locked copies in `signoff/` (`col_disc.limits.toml`, `hitbuf.limits.toml` and those of the later blocks), and `signoff run` compares them with the locked originals itself.

## Netlist path

The netlist path in use is **hdl21**, set in `azocol.toml`. The generators in `generators/` run in their own environment `.venv-hdl21` (hdl21 and sky130-hdl21 7.0.0). If that environment is missing or cannot import its packages, `azocol netlist` stops with an error and never falls back to another path by itself. The second path, **plain**, writes the same cells as plain ngspice subcircuits from the sizing result in azocol itself (`azocol/plain.py`), without Hdl21. `tests/test_plain.py` compares every cell of both paths with netgen, finger by finger and with device sizes, and runs an operating point of `col_disc` from each.

## Commands

| Command | Output |
| --- | --- |
| `azocol lut` | `build/lut/DEVICE_PROCESS_TEMP.npz` for each locked corner and crossing, and `build/lut/passives_CORNER.json` |
| `azocol lut --mismatch` | `build/lut/mismatch.json`, the Pelgrom coefficient of each device from a fixed-seed Monte Carlo at tt |
| `azocol size col_disc` | `build/sizing/col_disc.json`, `col_disc_sizes.tcl` for the layout and `col_disc_budget.md` |
| `azocol size hitbuf_8t` | `build/sizing/hitbuf_8t.json`, `hitbuf_8t_sizes.tcl` and `hitbuf_8t_budget.md`, the bitcell's budget at every corner and crossing |
| `azocol netlist col_disc` | along the path of `azocol.toml`, `build/netlist/CELL.spice` for `col_disc`, its cells `col_disc_amp`, `col_disc_cin`, `col_disc_ctl` and `col_disc_out`, and the three-column cells `col_disc_x3` and `col_disc_x3m` |
| `azocol netlist hitbuf_8t` | `build/netlist/hitbuf_8t.spice` and the three-row cell `hitbuf_8t_x3.spice` |
| `make layout` | `build/gds/CELL.gds`, `build/lef/CELL.lef` and `build/mag/CELL.taps` (the risers and tracks that the cell above lands on) from `layout/CELL.tcl`, for the four cells, then `col_disc`, then three columns abutted plain (`col_disc_x3`) and with the middle one mirrored (`col_disc_x3m`) |
| `make extract` | `build/extracted/col_disc.spice` and `build/extracted/hitbuf_8t.spice`, the flat netlists of the layouts from `signoff extract` |
| `azocol sim loop_gain` | T, unity-gain frequency and phase margin of the auto-zero loop at every corner and crossing, `--extracted` on the cells that signoff extracted |
| `azocol sim lookup` | table lookups at random points against direct operating points (`--count`, `--seed`) |
| `azocol sim ref_switch` | on-resistance of the vref and reset switches from 0.2 V to 0.4 V at slow_cold, simulated and from the tables |
| `azocol sim noise` | the noise study: a noise-only transient and flip rates against the `.noise` figure (`--corner`) |
| `azocol sim offset` | the offset bench outside signoff at vcol 0.35, 0.5 and 0.65 V (`--corner`, and `--sample` for a mismatch sample) |
| `azocol sim offset --history` | the offset without mismatch after a 10 mV miss, a 10 mV hit, a full-range rise and a full-range fall of the previous row, at both ends of the input range and every sign-off corner and crossing (`--corner`), on the flat netlist of `make extract` |
| `azocol sim offset --nodes H1 H2` | every net's difference between two of those histories at the start of the second `rd` and at the strobe, referred to the input (`--corner`) |
| `azocol sim column` | the offset and decision benches through a model of the pixel's column driver and through series resistors with 2 pF, at tt and slow_cold, and the largest source resistance that keeps the offset within 1 mV |
| `azocol sim settings` | the benches at their committed settings against the settings they replaced, on the extracted netlist, with the difference of every figure against its bound |
| `azocol sim current` | the supply current split into its parts on the extracted netlist, at `--corner` (tt by default) or at tt and every extreme of devices, supply, temperature and passives (`--grid`) |
| `azocol sim cost` | processor time per simulated ns of the extracted `col_disc_ctl`, `col_disc_out` and `col_disc` at three settings, with their devices and parasitic capacitors |
| `azocol sim crossings` | every figure of the benches at the three crossings on the flat netlist of `make extract`, `--grid` the noise, power and wake benches at tt and every extreme of devices, supply, temperature and passives, `--samples N` the offset of N mismatch samples at each sign-off corner but tt |
| `azocol sim wake` | the wake bench with `pd` released at 32 phases of the row at every sign-off corner and crossing, on the flat netlist of `make extract` (`--corner`, and `--line` for pF of the chip's `ibias` line on the pin) |
| `azocol sim curves` | `design/col_disc_curves.json`, the decision time against overdrive at tt and slow_cold and the wake-up waveform at tt, on the netlist of the last `signoff run` |
| `azocol sim hitbuf` | the bitcell's hold SNM, read current and write trip at every sign-off corner and crossing on the flat netlist of `make extract`, `--grid` at tt and every extreme of the ranges, `--samples N` the hold SNM and write trip of N mismatch samples at every sign-off corner |
| `azocol datasheet col_disc` | `doc/col_disc_datasheet.md` and its plots from a sign-off run (`--run`, default `build/signoff/col_disc`) and `design/col_disc_curves.json` (`--out` for another file) |
| `azocol times [FOLDER]` | runs, transient analyses and run time per bench of a `signoff run` (default `build/signoff/col_disc`), and the seconds of each check |

Run them as `.venv/bin/python -m azocol ...`. Table builds and simulations use one ngspice thread per run, each in its own folder, spread over `AZOCOL_JOBS` workers (all cores by default).

The tables hold id, gm, gds, gmbs, vth, cgg, cgs, cgd and cdd per um of width, over finger width, L, VSB, VGS and VDS, and the thermal and flicker noise densities on a sub-grid of the same points. The kit's models are binned in W and L. A pfet at L of 0.5 um carries about a quarter less current per um in a 4 um finger than in a 2 um finger at the same bias, so a lookup only serves the finger widths that the tables hold (0.5, 1, 2 and 4 um). In L the tables hold six columns in each model bin and interpolate within that bin only, so a lookup at any L in the range is within 2 percent of a direct simulation, except less than 2 nm above a bin edge, which is refused (`doc/col_disc.md`). Besides the corners that signoff runs, the four locked ones and fast_hot_high_supply from `signoff/col_disc.toml`, the tables and the sizing cover three crossings that no corner of the sign-off holds (`kit.CROSSINGS`).

## Layout

| Folder | Contents |
| --- | --- |
| `azocol/` | the Python package: tables, shared sizing helpers, both netlist paths and the netgen comparison at the top, the discriminator's sizing, estimates and release-phase study in `azocol/col_disc/`, the bitcell's sizing, SNM and study in `azocol/hitbuf/`. The discriminator's studies and datasheet still sit at the top |
| `generators/` | Hdl21 generators, run in `.venv-hdl21` |
| `layout/` | Magic Tcl that draws each cell from the sizes, the three-column cells and the three-row bitcell stack |
| `benches/col_disc/` | ngspice benches: offset, noise, decision, power and wake, and the column drivers of `azocol sim column` |
| `benches/hitbuf/` | ngspice benches of the bitcell: hold, read and write |
| `signoff/` | `col_disc.toml`, `hitbuf.toml`, the locked limits, `pending` |
| `views/` | the committed LEF, the xschem symbol and the behavioural Verilog of `col_disc`, and the LEF of `hitbuf_8t` |
| `design/` | the committed sizing result and the datasheet's curves |
| `doc/` | `design_review.rst`, the design notes, the crossings study and the datasheet with its plots |
| `tests/` | pytest, with `cases/`, `fixtures/` and `faults/` |
