# col_disc datasheet

This file is written by `azocol datasheet col_disc` (`azocol/datasheet.py`) from a sign-off run and from `design/col_disc_curves.json`. Change the generator or rerun it, and do not edit the file.

`col_disc` is the column auto-zero discriminator of a monolithic pixel sensor, drawn in the SKY130 low-threshold devices for a 1.2 V supply within a 25 um column pitch. It compares the column line's signal level with its reset level and decides on the rising edge of `latch`. `out` is 1 when the column line rose between `rd` and `calib` by more than vref2 - vref1. The offsets of the preamplifier and the latch are stored on the series input capacitors during `rd`, so the residual offset is a fraction of a millivolt. The design is described in `doc/col_disc.md`.

## Sign-off run

The specification, the figures per corner, the offset histogram and the supply current are from `signoff run signoff/col_disc.toml` with signoff 1.6c on commit 173d25a, dated 2026-12-23, on the netlist extracted from the layout. Its verdict was SIGNOFF PASS. The checks lock, drc, lvs, pex, lef, spec, rebuilt, faults passed, and goals had nothing to judge.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
| --- | --- | --- | --- | --- |
| tt | tt | 1.2 | 27 | nominal |
| slow_hot | ss | 1.14 | 85 | high |
| slow_cold | ss | 1.14 | -40 | high |
| fast_cold | ff | 1.26 | -40 | low |
| fast_hot_high_supply | ff | 1.26 | 85 | low |

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 1.2 V and ground |
| vin | input | column line, on the bottom plate of `cin_p` |
| vref1, vref2 | input | threshold references, 0.25 V to 0.35 V, threshold vref2 - vref1 with a gain error (Conditions of use) |
| ibias | input | 1 uA drawn out of the block by the chip's bias DAC, a mirror leg of its own for each column |
| rd, calib, latch | input | row phases |
| pd | input | power-down |
| out | output | decision, held from one strobe to the next, 0 while `pd` is high |

## Row timing

A row lasts 160 ns (6.25 MHz). The phases swing from ground to vdd and are given here at half supply from the start of `rd`, as the benches drive them with 0.5 ns edges.

| Phase | From (ns) | To (ns) | What happens |
| --- | --- | --- | --- |
| rd | 0 | 60 | vref1 reaches `cin_n` and the auto-zero loop stores the column line's signal level with the offsets |
| calib | 65 | 155 | vref2 reaches `cin_n`, and the column line moves to its reset level |
| latch | 140 | 155 | the strobe, on whose rising edge the latch decides and `out` updates |

`pd` high powers the block down and holds `out` at 0 until the first decision after a release. The wake row's figure is the worst of releases 100, 40 and 15 ns before the first `rd`. On the extracted netlist, `azocol sim wake` releases `pd` at 32 phases spread over the whole row, from 0 to 150 ns before an `rd` and from 2 to 135 ns after one, and the wake-up takes at most 299.75 ns at the sign-off corners and the three crossings (`doc/col_disc.md`, Power-down and wake-up).

## Specification

A binding row must hold at every corner, and a stretch row is a goal that gates nothing. The worst value is the one nearest to its limit or furthest past it, and the status is signoff's.

| Row | Description | Limit | Kind | Worst | Where | Status |
| --- | --- | --- | --- | --- | --- | --- |
| offset_sigma | residual input offset after auto-zero, one sigma over mismatch | at most 1 mV | binding | 0.60974 mV | tt, sigma of 40 samples | met |
| offset_nominal | residual input offset without mismatch, at both ends of the input range | at least -1, at most 1 mV | binding | -0.308 mV | fast_hot_high_supply vcol=0.65 | met |
| noise_rms | input-referred rms noise from .noise, both samples of the double sampling | at most 0.6 mV | binding | 0.39164 mV | fast_hot_high_supply | met |
| decision_errors | wrong decisions at 2 mV overdrive both ways, with trnoise sized from .noise | at most 0 decisions | binding | 0 decisions | tt vcol=0.35 | met |
| decision_time | strobe to out at half supply, worst of both polarities, 2 mV overdrive | at most 10 ns | binding | 9.1944 ns | slow_cold vcol=0.65 | met |
| current | average supply current at a 6.25 MHz row rate, bias included | at most 20 uA | binding | 18.297 uA | fast_hot_high_supply | met |
| wake | power-down release to the first correct decision after which all are correct | at most 300 ns | binding | 249.75 ns | tt | met |
| pd_current | supply current while powered down | at most 0.1 uA | stretch | 0.46313 uA | fast_hot_high_supply | missed (stretch) |
| width | fits the 25 um column pitch | at most 25 um | binding | 25 um | the bounding box of col_disc | met |
| height | height | at most 120 um | stretch | 191.71 um | the bounding box of col_disc | missed (stretch) |

The offset_nominal row is simulated with an ideal source on the column line, and the source resistance of the column line moves it (Conditions of use). The offset rows and the 2 mV decision are specified at a threshold of 0 mV, and decision_time holds for the phase edges and the load on `out` of the conditions of use.

## Figures per corner

Each cell holds the worst value of the row at that corner, over the column levels where the row is judged at several.

| Row | Unit | tt | slow_hot | slow_cold | fast_cold | fast_hot_high_supply |
| --- | --- | --- | --- | --- | --- | --- |
| offset_nominal | mV | -0.143 | -0.229 | -0.242 | -0.145 | -0.308 |
| noise_rms | mV | 0.31154 | 0.31522 | 0.23295 | 0.30478 | 0.39164 |
| decision_errors | decisions | 0 | 0 | 0 | 0 | 0 |
| decision_time | ns | 5.5079 | 7.4986 | 9.1944 | 3.9966 | 4.735 |
| current | uA | 13.915 | 12.382 | 10.847 | 15.754 | 18.297 |
| wake | ns | 249.75 | 249.75 | 249.75 | 249.75 | 249.75 |
| pd_current | uA | 0.0023637 | 0.00704 | 5.1823e-05 | 0.00026081 | 0.46313 |

The rows offset_sigma (tt, sigma of 40 samples), width (the bounding box of col_disc), height (the bounding box of col_disc) have one value each, given above.

## Conditions of use

The block is specified under these conditions.

| Condition | Range |
| --- | --- |
| Supply vdd | 1.14 V to 1.26 V |
| Temperature | -40 C to 85 C |
| Column line vin | 0.35 V to 0.65 V |
| Source resistance of the column line | at most 3.0 kOhm with 2 pF of column line |
| References vref1 and vref2 | 0.25 V to 0.35 V, threshold vref2 - vref1 |
| Edges of `rd`, `calib` and `latch` at the pins | 0.5 ns from ground to vdd |
| Load on `out` | 10 fF |
| ibias | 1 uA drawn out of the block by a bias DAC that tracks the xhigh_po resistor (1/R), a leg of its own for each column |
| Capacitance of the ibias line | at most 0.3 pF, held at 0 V by the bias DAC while `pd` is high |

The column line must settle the charge that `cin_p` draws during `rd`. Up to 3.0 kOhm the offset without mismatch stays within 1 mV after a full-range step of the previous row (`azocol sim column`, `doc/col_disc.md`). The bias DAC makes `ibias` across an xhigh_po resistor, so I R of the block's loads, which sets the gains of the preamplifier and the latch, is the same at every corner.

A threshold set by vref2 - vref1 acts smaller than set at slow_cold, by 0.85 mV at 20 mV (`doc/col_disc.md`, Threshold). There a threshold of +100 mV (vref1 0.25 V, vref2 0.35 V) decides a rise of 98 mV as a hit, which is wrong at 2 mV overdrive.

At slow_cold an inv_1 input with 50 fF on `out` takes the decision past 10 ns (`doc/col_disc.md`, Conditions of use).

## Plots

The offset histogram and the supply current are the sign-off run's. The offset of each of the 40 mismatch samples is read from its run's log, and their sigma equals the run's offset_sigma.

![Offset over 40 mismatch samples at tt](col_disc_offset.png)

![Supply current per corner](col_disc_current.png)

The decision time and the wake-up waveform are from `azocol sim curves` on commit ddbf073, dated 2026-12-23, on the extracted netlist `build/signoff/col_disc/netlists/col_disc.spice` (sha256 2cce2a0b2201). The decision time is the offset bench run as one transient with the column line stepped by the overdrive at vcol 0.5 V and equal references, after a row with the opposite decision. It is taken from the strobe to `out` at half supply. The overdrive is applied at the input, so the offset without mismatch (-0.14 mV at tt, -0.24 mV at slow_cold) gives a hit a little more overdrive than a miss.

![Decision time against overdrive at tt and slow_cold](col_disc_decision.png)

The wake-up waveform is the wake bench's first case, with the column line idle 0.15 V above vcol through the power-down. The local bias node `vbp` falls from vdd once `pd` is released. The rows alternate from a hit at +2 mV, so `out` must rise at the first strobe and change at every strobe after it.

![Wake-up at tt](col_disc_wake.png)
