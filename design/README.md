Committed sizing results, compared with the rebuilt ones by `signoff run` (`[[rebuilt]]` in `signoff/col_disc.toml` and `signoff/hitbuf.toml`), and the curves of the datasheet.

| File | Written by | Contents |
| --- | --- | --- |
| `col_disc.json` | `azocol size col_disc`, copied from `build/sizing/col_disc.json` | device sizes of every cell, the budget at the locked corners and the crossings, and the predicted misses |
| `hitbuf_8t.json` | `azocol size hitbuf_8t`, copied from `build/sizing/hitbuf_8t.json` | device sizes of the bitcell and its budget at the locked corners and the crossings |
| `col_disc_curves.json` | `azocol sim curves` | decision time against overdrive at tt and slow_cold and the wake-up waveform at tt on the extracted netlist, with the netlist's hash, commit and date, which `azocol datasheet col_disc` plots |

After a change that moves the sizing, copy the rebuilt file here and commit it with the change.
