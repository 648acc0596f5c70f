Design review of col_disc
=========================

The plan of the column discriminator was reviewed before design work began, and a second set of cases was added later. P1 and P2 came from probing the landed tool and sizing from outside its own tests (issue 8). Each finding is kept here with its failing case, its fix and what covers it now. "Not built yet" means the part or bench that would show the case does not exist, and the matching row stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Transmission gates on the column line hardly conduct near 0.6 V at slow_cold, so a 12 mV hit reaches the capacitor as under 2 mV.
     - serious
     - No switch on the column line side. The column line is wired to the bottom plate of ``cin_p`` (port ``vin`` of ``col_disc_cin``), and the references reach ``cin_n`` through nfet switches at 0.25 to 0.35 V.
     - The wiring is in ``generators/col_disc_cin.py``. The reference switches, the decision rows at vcol 0.35 to 0.65 V and the switch conductance study are not built yet.
   * - R2
     - The input switches opened at the strobe onto floating bottom plates, injecting 1.3 to 2 mV.
     - serious
     - No column line switch, and ``calib`` holds the vref2 switch closed through the decision.
     - Not built yet (offset_nominal and the strobe-timing study).
   * - R3
     - A bias line shared by 1000 columns recovers in 1.3 to 4 us after power-down, against 300 ns.
     - serious
     - Each column has its own ``ibias`` into a local diode (``mb`` in ``col_disc_amp``), and the tails have no series switch.
     - The local diode and mirrors are in ``col_disc_amp``. Power-down and the wake row are not built yet.
   * - R4
     - The noise budget was low, and errors at 2 mV overdrive could land at random.
     - serious
     - A 0.4 mV design target, ``trnoise`` scaled for the two sampling instants, few decision rows and ``.noise`` at the active operating point.
     - Not built yet (noise_rms, decision_errors, and the noise studies).
   * - R5
     - A minimum cross-coupled pair has about 31 mV sigma and is never auto-zeroed, giving 1.1 to 2 mV at the input.
     - serious
     - Each cross-coupled device is larger. The sizing gives 2 um by 1 um (2 um2), and the term goes into the offset budget.
     - Size in ``build/sizing/col_disc.json``. offset_sigma and the 10 mV shift study are not built yet.
   * - R6
     - Resistor spread and the cold corner raised the common mode and cut the tail headroom to about 0.15 V and the phase margin below 45 degrees.
     - moderate
     - ``ibias`` scales as 1/R, the pair n-wells are tied to their sources, no tail switch, and the tables hold the xhigh_po and MIM values per corner.
     - ``tests/test_sizing.py`` compares the predicted common modes and tail voltages at slow_cold with an operating point of the generated netlist. ``tests/test_lut.py`` checks the resistor and capacitor per corner against a direct simulation. ``azocol sim loop_gain`` gives T and the phase margin at every corner and crossing (at least 54 degrees, ``doc/col_disc.md``), and ``tests/test_loop.py`` checks at least 45 degrees at slow_cold and fast_hot.
   * - R7
     - After a large hit the top plates' common mode settles only through R_latch times cin.
     - moderate
     - A common-mode reset of the top plates at the start of ``rd``.
     - Not built yet (the reset and the decision bench's 300 mV row).
   * - R8
     - The planted fault could end as a void run, because the bisection window was too narrow and transient decks started from the active operating point.
     - moderate
     - The offset bench searches plus and minus 100 mV, and transient decks start with ``pd`` high.
     - Not built yet (offset bench and ``tests/faults/az_switch_open.patch``).
   * - R9
     - A failed Hdl21 install would switch the netlist path silently.
     - moderate
     - The path is the committed setting in ``azocol.toml``, and the netlist step stops when that path cannot run.
     - ``tests/test_netlist.py``, with the Hdl21 environment missing and with a broken one.
   * - R10
     - CI time was not budgeted.
     - moderate
     - The first full run is timed on two cores.
     - The CI time of ``.ci/run`` on two cores (4 min 47 s with the denser tables and the loop-gain tests) is recorded in ``doc/col_disc.md``. The offset rows, the heaviest part, are not built yet.
   * - S1
     - The wake row can pass although the first auto-zero after power-down has not worked. At slow_cold the bias node takes about 55 ns, so the first ``rd`` hardly runs the loop, and matched devices hide a column with real offset.
     - serious
     - The wake bench releases ``pd`` 100 ns before the first ``rd``, starts with the idle column well above and then well below the first signal level, runs each polarity, and reports the worst time.
     - Not built yet, and not simulated, since power-down does not exist yet. Our sizing gives 0.87 uA of ``ibias`` at slow_cold, close to the case's figure. The rule is written in the wake row of ``signoff/pending``.
   * - P1
     - Table lookups at an L between columns were off by up to 22 percent in id, gm and gds, because log(id) bows in L at short lengths and the models step by 4 to 15 percent at the nfet bin edges of 0.18 and 0.25 um at ss and ff. A column at exactly 0.18 um belongs to the shorter bin.
     - moderate
     - Six columns in each model bin, the first 2 nm above its edge, a cubic spline in 1/L that stays within one bin, and cubic splines in VSB, VDS and VGS. Lookups refuse an L outside the range or less than 2 nm above a bin edge, a finger width that is not tabulated and a VDS between 0 and 25 mV.
     - ``tests/test_lut.py`` compares a fixed set of off-grid lengths (``tests/cases/lut_points.toml``, 5 nm above every bin edge among them) at five biases and every table corner with direct operating points within 2 percent, and refuses an L just past each end of the range and just above a bin edge. ``azocol sim lookup`` over 9000 random points gave at most 1.5 percent (``doc/col_disc.md``).
   * - P2
     - The auto-zero loop gain fell from 10.4 at tt to 5.3 at ff, 85 C and low passives, a crossing that no locked corner holds. The latch common mode sat 65 mV above its input, so the latch pair's VSD was its VSG less 65 mV, about 0.13 V there.
     - moderate
     - The same I R of 0.26 V in both stages, the preamplifier pair at L of 1 um, the latch pair at 0.75 um and one more unit in the preamplifier tail. The sizing prints three crossings next to the locked corners and stops when T is under 10 at any of them. T is now at least 10.5 everywhere, with at least 54 degrees of phase margin.
     - ``tests/test_sizing.py`` refuses a T of 9.99 at fast_hot in either order of the corners, and ``tests/test_loop.py`` compares the budget's T with a double-injection loop-gain simulation at slow_cold and fast_hot within 10 percent.
