Committed sizing results, compared with the rebuilt ones by `signoff run` (`[[rebuilt]]` in `signoff/col_disc.toml`).

| File | Written by | Contents |
| --- | --- | --- |
| `col_disc.json` | `azocol size col_disc`, copied from `build/sizing/col_disc.json` | device sizes of every cell, the budget at the locked corners and the crossings, and the predicted misses |

After a change that moves the sizing, copy the rebuilt file here and commit it with the change.
