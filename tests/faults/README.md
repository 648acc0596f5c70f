Planted-fault patches. `signoff run` applies each `[[fault]]` patch of `signoff/col_disc.toml` to a copy of the project, rebuilds what it touches and expects the named check to fail there. Every patch starts with the words 'deliberate test bug'.

| Patch | What it breaks | Must fail |
| --- | --- | --- |
| `az_switch_open.patch` | `az` of the central cell is tied to vss in the generator and in the layout, so the auto-zero switches never close and LVS still passes | `spec:offset_sigma` |

`tests/test_faults.py` checks that each patch still applies, without fuzz, to the files as they are.
