# col_disc, the column auto-zero discriminator

## The block

| Port | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 1.2 V and ground |
| out | output | decision |

### Conditions of use

The column line must settle the charge that `cin_p` draws during `rd` within the phase.

## Central cells

With 2 pF of column line, the offset stays within 1 mV up to a source resistance of 3.0 kOhm.
