Design review of col_disc
=========================

The plan of the column discriminator was reviewed before design work began, and a second set of cases was added later. P1 and P2 came from probing the landed tool and sizing from outside its own tests (issue 8). D1 to D8 come from a review of the plan of the complete circuit (reference switches, common-mode reset, phase logic, output stage and power-down), worked through on a transistor-level model of the block with sizes of its own for the parts not yet sized, and from probes of the schematic that followed (issue 3). D9 to D12 come from the first sign-off runs on the extracted layout and from a review of the plan of the strobe boost, worked through on the extracted netlist (issue 4). D13 came from comparing bench settings on the extracted netlist while the sign-off was made cheaper (issue 16). D14 and D15 came from the three-column cells and from the power bench over every extreme of the specification's ranges (issue 17). D16 to D19 came from the study of the offset after each kind of previous row, from a review of the plan of its mend worked through on the schematic, and from the column driver model (issue 18). D20 came from the wake-up study (issue 31) and D21 from the datasheet's conditions of use (issue 33). Each finding is kept here with its failing case, its fix and what covers it now. "Not built yet" means the part or bench that would show the case does not exist, and the matching row stays in ``signoff/pending``.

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
     - The wiring is in ``generators/col_disc_cin.py`` and the reference switches in ``generators/col_disc.py``. ``decision_errors`` and ``decision_time`` at vcol 0.35, 0.5, 0.6 and 0.65 V are met on the extracted layout at the four corners (``benches/col_disc/decision.sp``). ``azocol sim ref_switch`` gives 1.0 kOhm at 0.35 V and slow_cold (``doc/col_disc.md``).
   * - R2
     - The input switches opened at the strobe onto floating bottom plates, injecting 1.3 to 2 mV.
     - serious
     - No column line switch, and ``calib`` holds the vref2 switch closed through the decision.
     - ``offset_nominal`` at vcol 0.35 and 0.65 V is met on the extracted layout (-0.452 to -0.181 mV at the five sign-off corners). The strobe-timing study is not built yet.
   * - R3
     - A bias line shared by 1000 columns recovers in 1.3 to 4 us after power-down, against 300 ns.
     - serious
     - Each column has its own ``ibias`` into a local diode (``mb`` in ``col_disc_amp``), and the tails have no series switch.
     - The local diode and mirrors are in ``col_disc_amp``, and power-down (``mbs``, ``mbu``) in ``col_disc``. ``wake`` is met on the extracted layout at 249.75 ns with the bench's DAC as a real mirror leg. A single-column bench cannot show the shared-line case, which this fix removes. Columns placed side by side joined their ``ibias`` pins and local bias nodes by abutment until D14.
   * - R4
     - The noise budget was low, and errors at 2 mV overdrive could land at random.
     - serious
     - A 0.4 mV design target, ``trnoise`` scaled for the two sampling instants, few decision rows and ``.noise`` at the active operating point.
     - ``noise_rms`` (0.23 to 0.39 mV) and ``decision_errors`` (0) are met on the extracted layout. ``azocol sim noise`` compares a noise-only transient and the flip rates with the ``.noise`` figure (``doc/col_disc_noise.md``).
   * - R5
     - A minimum cross-coupled pair has about 31 mV sigma and is never auto-zeroed, giving 1.1 to 2 mV at the input.
     - serious
     - Each cross-coupled device is larger. The sizing gives 2 um by 1 um (2 um2), and the term goes into the offset budget.
     - The pair is now 3 um by 0.6 um (1.8 um2) for the decision time (D2). ``offset_sigma`` over 40 samples at tt is 0.67 mV on the extracted layout (0.65 mV on the schematic before D12), where the budget estimates 0.50 mV with 0.42 mV from this pair. The 10 mV shift study is not built yet.
   * - R6
     - Resistor spread and the cold corner raised the common mode and cut the tail headroom to about 0.15 V and the phase margin below 45 degrees.
     - moderate
     - ``ibias`` scales as 1/R, the pair n-wells are tied to their sources, no tail switch, and the tables hold the xhigh_po and MIM values per corner.
     - ``tests/test_sizing.py`` compares the predicted common modes and tail voltages at slow_cold with an operating point of the generated netlist. ``tests/test_lut.py`` checks the resistor and capacitor per corner against a direct simulation. ``azocol sim loop_gain`` gives T and the phase margin at every corner and crossing (67 degrees at slow_cold and at least 59 degrees elsewhere on the schematic, 64 and 57 degrees on the extracted cells, ``doc/col_disc.md``), and ``tests/test_loop.py`` checks at least 45 degrees at slow_cold and fast_hot. The sizing stops when its own estimate of the phase margin at slow_cold is under 45 degrees.
   * - R7
     - After a large hit the top plates' common mode settles only through R_latch times cin.
     - moderate
     - A common-mode reset of the top plates at the start of ``rd``.
     - The reset pulse ``cmr`` in ``generators/col_disc_ctl.py``. The decision bench's 300 mV hit followed by -2 mV at a 20 mV threshold decides right at every corner and vcol on the extracted layout. D1 shows what the reset level costs.
   * - R8
     - The planted fault could end as a void run, because the bisection window was too narrow and transient decks started from the active operating point.
     - moderate
     - The offset bench searches plus and minus 100 mV, and transient decks start with ``pd`` high.
     - The offset bench searches plus and minus 100 mV (``benches/col_disc/offset.sp``), and every transient deck starts with ``pd`` high. The planted fault ``tests/faults/az_switch_open.patch`` ties ``az`` of the central cell to vss in the generator and in the layout, and the ``[[fault]]`` of ``signoff/col_disc.toml`` rebuilds the netlists and the layout and expects ``spec:offset_sigma`` to fail. In the sign-off run of the extracted layout on 2026-12-22 (eight cores) it was caught at 5.59 mV sigma over the 40 samples, every one of them found inside the window. ``tests/test_faults.py`` checks that the patch still applies without fuzz.
   * - R9
     - A failed Hdl21 install would switch the netlist path silently.
     - moderate
     - The path is the committed setting in ``azocol.toml``, and the netlist step stops when that path cannot run.
     - ``tests/test_netlist.py``, with the Hdl21 environment missing and with a broken one.
   * - R10
     - CI time was not budgeted.
     - moderate
     - The first full run is timed on two cores, ``.ci/run`` prints the time of each stage and ``azocol times`` the runs, transients and run time of each bench.
     - ``.ci/run`` on a clean clone of 8789c87 took 18 min 19 s on two cores, with the sign-off in 10 min 47 s: the spec check 6 min 38 s and the planted fault 4 min 9 s (``doc/col_disc.md``). On 5938e28 it had taken 45 min 39 s, with the spec check at 24 min 51 s and the fault at 12 min 29 s. The offset bench searches by secant on ``l1 - l2`` read around the strobe and closes a 0.1 mV bracket in 4.5 transients per run, and the benches run at the loosest settings that ``azocol sim settings`` shows to leave their figures within 0.05 mV, 0.1 ns and 1 percent of the settings before (D13). ``tests/test_offset.py`` drives the search on a stand-in circuit far out, at the window's end, with ``l1 - l2`` off the flip and falling, and checks the no-figure cases.
   * - S1
     - The wake row can pass although the first auto-zero after power-down has not worked. At slow_cold the bias node takes about 55 ns, so the first ``rd`` hardly runs the loop, and matched devices hide a column with real offset.
     - serious
     - The wake bench releases ``pd`` 100 ns before the first ``rd``, starts with the idle column well above and then well below the first signal level, runs each polarity, and reports the worst time.
     - ``benches/col_disc/wake.sp`` follows the rule with four cases. The first row decides right in every case at every corner, and at slow_cold ``l1 - l2`` one ns before the first strobe is within 0.06 mV of its value in later rows.
   * - P1
     - Table lookups at an L between columns were off by up to 22 percent in id, gm and gds, because log(id) bows in L at short lengths and the models step by 4 to 15 percent at the nfet bin edges of 0.18 and 0.25 um at ss and ff. A column at exactly 0.18 um belongs to the shorter bin.
     - moderate
     - Six columns in each model bin, the first 2 nm above its edge, a cubic spline in 1/L that stays within one bin, and cubic splines in VSB, VDS and VGS. Lookups refuse an L outside the range or less than 2 nm above a bin edge, a finger width that is not tabulated and a VDS between 0 and 25 mV.
     - ``tests/test_lut.py`` compares a fixed set of off-grid lengths (``tests/cases/lut_points.toml``, 5 nm above every bin edge among them) at five biases and every table corner with direct operating points within 2 percent, and refuses an L just past each end of the range and just above a bin edge. ``azocol sim lookup`` over 9000 random points gave at most 1.5 percent (``doc/col_disc.md``).
   * - P2
     - The auto-zero loop gain fell from 10.4 at tt to 5.3 at ff, 85 C and low passives, a crossing that no locked corner holds. The latch common mode sat 65 mV above its input, so the latch pair's VSD was its VSG less 65 mV, about 0.13 V there.
     - moderate
     - The same I R of 0.26 V in both stages, the preamplifier pair at L of 1 um, the latch pair at 0.75 um and one more unit in the preamplifier tail. The sizing prints three crossings next to the locked corners and stops when T is under 10 at any of them. T is now at least 10.5 everywhere. With the larger latch tail of D2, the preamplifier tail went to 16 units to keep 51 degrees of phase margin at slow_cold.
     - ``tests/test_sizing.py`` refuses a T of 9.99 at fast_hot in either order of the corners, and ``tests/test_loop.py`` compares the budget's T with a double-injection loop-gain simulation at slow_cold and fast_hot within 10 percent.
   * - D1
     - The common-mode reset took the top plates to vref1, up to 0.12 V above the latch track level, so their common mode was still moving when ``az`` opened. The current that this drift draws through the vref1 switch (8 kOhm at 0.35 V and slow_cold in the review's model) left a step on ``vr`` that was stored as an offset of about -1.5 mV at slow_cold. With a column line driven through 20 kOhm and 2 pF the same mechanism gave +1.8 mV.
     - serious
     - The vref1 and vref2 switches are sized for 1 kOhm at 0.35 V and slow_cold (8 fingers of 2 um), and ``vref2`` is switched only after ``vref1`` opens (D7). The reset to ``vr`` stays, because it makes every row start from the same top-plate level whatever the previous row did (R7). A probe of the schematic with a 300 mV hit in the row before gave -0.66 to +0.04 mV at the four corners with vref1 of 0.25 and 0.35 V, and the reset changed the result by under 0.1 mV at slow_cold.
     - ``offset_nominal`` on the extracted layout (``benches/col_disc/offset.sp``). A column line with its own source impedance is not in any bench, since the specification drives ``vin`` from an ideal source. The probe with 20 kOhm and 2 pF gave -16 to -20 mV with and without the reset, so the block needs a column line that settles its own kickback within ``rd``. This is written in ``doc/col_disc.md`` as a condition of use.
   * - D2
     - The decision time at slow_cold had almost no margin with the review's output stage (9.8 ns), because both latch nodes must first charge from about 0.23 V to the cross pair's threshold.
     - serious
     - The latch tail has 10 units (5 uA at tt), the cross pair is 3 um by 0.6 um (1.8 um2), and the sense gates have 4 um nfets. The preamplifier tail went to 16 units to keep the phase margin (P2).
     - ``decision_time`` was met on the schematic (8.11 ns at slow_cold), but not after extraction (D9). With the strobe boost of D9 and D12 it is met on the extracted layout: 9.25 ns at slow_cold, 7.40 ns at slow_hot, 5.48 ns at tt, 4.05 ns at fast_cold and 4.46 ns at fast_hot_high_supply, the worst over vcol. ``tests/test_noise.py`` compares the budget's figure at tt with the decision bench on the schematic within 30 percent (2.89 ns against 3.13 ns). The path to ``out`` is one gate longer for a hit than for a miss, which costs about 0.5 ns.
   * - D3
     - Both sense gates fire while the two latch nodes rise together at ff, 85 C and 1.14 V, where the winner only reaches about 0.55 V, so the hold latch sat with q and qb both high.
     - serious
     - Not seen with our sizes. The sense gates' nfets are 4 um by 0.15 um and their pfets 0.5 um by 0.5 um.
     - A probe of the schematic with two equal decisions in a row: the losing sense gate's output fell only to 0.77 V at ff, 85 C and 1.14 V (1.0 V at slow_cold), and ``out`` stayed above 1.138 V between the two strobes. No CI bench repeats a decision, so this is not covered in CI.
   * - D4
     - The hold latch powered up metastable, with q and qb at about 0.65 V and 7.5 uA of supply current at the powered-down operating point.
     - serious
     - ``pd`` clears the hold latch (``pdb`` is the third input of the gate that drives ``qb``), so ``out`` is 0 after a release until the first decision.
     - ``pd_current`` on the extracted layout (``benches/col_disc/power.sp``), at most 0.0068 uA at the locked corners.
   * - D5
     - LVT pfets of 0.35 um leak about 0.26 uA per um at ff and 85 C, so the logic drew over 1 uA with ``pd`` high at that crossing.
     - moderate
     - Logic away from the strobe path has pfets of 1 um length, and the strobe path 0.5 um. The operating point with ``pd`` high drew 0.46 uA at ff, 85 C and 1.14 V, 7 nA at slow_hot and 2.4 nA at tt.
     - ``pd_current`` (a stretch row) at the locked corners. The crossing is left to the crossings study of issue 9.
   * - D6
     - A switch written as one device with nf=2 made ngspice stop at every ff corner, and a 12-unit tail written as one wide device copied 4.1 uA instead of 6 uA.
     - moderate
     - The generators write one kit device per finger (nf=1), as the layout draws them.
     - ``tests/test_sizing.py`` checks the tail currents of the generated netlist against the budget at slow_cold, and every bench runs at fast_cold.
   * - D7
     - ``s1`` and ``s2`` overlapped for a few ns at slow corners, which on a chip of 1000 columns shorts the two reference lines.
     - minor
     - Break before make: ``s2`` is ``calib`` and not ``s1``.
     - The generator (``generators/col_disc_ctl.py``). Only a chip-level check of the reference lines would show the short, so no bench covers it.
   * - D8
     - The residual offset on the schematic is +0.53 to +0.84 mV at the four corners with no mismatch, close to the 1 mV limit of ``offset_nominal``. It comes from the latch's common-mode kick at the strobe, which reaches the top plates through the pairs' gate-drain capacitance and is absorbed unequally by the ideal column source and by ``vr`` behind its switch. A 400 Ohm source resistance on ``vin`` took it to 0.16 to 0.41 mV and 800 Ohm to -0.22 to +0.22 mV.
     - moderate
     - Not mended. The figure depends on the impedance of the column line, which the specification's ideal source does not model.
     - ``offset_nominal``, now on the extracted layout (D11). The dependence on the source impedance is from a probe of the schematic, and is given in ``doc/col_disc.md``.
   * - D9
     - After extraction each latch node carries about 21 fF of wiring on top of about 22 fF of devices, so both nodes take twice as long to charge to the cross pair's threshold. The first sign-off run of the extracted layout gave 3 wrong decisions at slow_cold (the decision was read 15 ns after the strobe and came at 15.2 to 16.3 ns), and the review of D10 measured 10.9 to 14.5 ns at tt and 13.9 to 14.6 ns at slow_hot. The offset bench saw an undecided ``out`` at slow_hot, and the wake bench gave no figure there.
     - serious
     - Two changes. In ``col_disc_amp`` the cross pair now sits right under the latch pair and the loads at the bottom, which shortened the latch nodes' risers from 31 um to 16 um, and the output stage moved right under the central cell. The wiring on ``l1`` fell only from 30.7 fF to 22.9 fF, most of it inside the kit devices and next to the tracks of the latch pair. A strobe boost was then added (D10): extra tail units (``mtb``), always biased from ``vbp``, whose drains a pfet switch (``msb``, 4 um by 0.35 um) joins to ``sl`` while ``lat_b`` is low. Extra permanent tail units were tried first on the extracted netlist at slow_cold and vcol 0.5 V: 2 more units gave 13.4 to 13.8 ns and 4 more 10.5 to 12.2 ns, and smaller sense nfets (2 um) lost the output edge.
     - ``decision_time`` and ``decision_errors`` on the extracted layout at the four corners (D2 gives the figures). ``tests/test_noise.py`` compares the budget's decision time, which now counts the boost and rises through the pfets of the logic, with the decision bench at tt.
   * - D10
     - Review of the strobe boost (16 extra units, a 2 um switch) on the extracted netlist of the first layout. The boost met 10 ns at every corner (8.53 to 8.65 ns at slow_cold) but raised the supply current at fast_cold from 20.86 uA to 21.69 uA. At ff and 85 C the off switch leaks 0.28 to 0.31 uA in track mode. At slow_cold the units work in the knee (0.13 V across them) and deliver 83 percent of their current. The switch closing kicks ``sl`` by 48 to 90 mV and ``vbp`` by 5 to 8 mV, which moved the offset by +0.2 to +0.4 mV, and ``vbp`` settles more slowly after a release (70 mV from its final value at the first ``rd`` at slow_cold instead of 15 mV).
     - serious
     - The current is mended in D12. The switch is 4 um wide to keep its drop small with 20 units. The offset shift is part of what the offset rows judge, and the wake row is met at 249.75 ns at every corner with the boost. The leak at ff and 85 C stays at that crossing (D12).
     - ``current``, ``offset_sigma``, ``offset_nominal`` and ``wake`` on the extracted layout at the sign-off corners, which hold the hottest and fastest point since D15.
   * - D11
     - After extraction the residual offset without mismatch was -1.91 mV at tt (+0.22 mV on the schematic), because switched lines coupled unequally into the two halves of the signal path. The strobe line ran beside the ``tp`` riser and the latch node ``l1`` (``tp`` to ``lat`` 0.43 fF against 0.06 fF for ``tn``), ``lat_b`` and ``az`` ran on one side, and ``s1`` and ``s2`` ran beside the top plates' lines. On the extracted netlist, dropping every parasitic capacitor gave back +0.22 mV, dropping those on ``l1`` and ``l2`` gave -0.78 mV and those on ``tp`` and ``tn`` -1.03 mV.
     - serious
     - A floor plan symmetric about the signal path. ``cin_n`` is mirrored so that both top plates leave sideways and run down either side of it at plus and minus 7.7 um. The reset switches are mirrored in the first switch row, whose channel holds no switched net. The strobe runs on the centre line, ``az`` and ``lat_b`` at plus and minus 10 um, and ``s1`` and ``s2`` at plus and minus 10.7 um. The sense gates are mirrored about the centre line, and the channel router keeps each mirror pair of nets on one track. Of the nets that switch between ``az`` opening and the strobe, or at the strobe, none now differs by more than 0.07 fF between the halves (``lat`` on ``l1`` and ``l2``).
     - ``offset_nominal`` on the extracted layout: -0.452 to -0.181 mV at the five sign-off corners and both ends of the input range. The coupling table that found the cause came from a one-off script on the extracted netlist, which is not in the repository, and no test repeats it.
   * - D12
     - After extraction the supply current at fast_cold was 20.86 uA (18.2 uA on the schematic) and 21.97 uA with the boost of D10. The logic nets carry about 440 fF of wiring, most of it on the metal4 lines from the phase logic to the switch rows (``cmr``, ``s1`` and ``s2`` about 36 to 40 fF each) and on the strobe lines.
     - serious
     - The latch tail was cut from 10 to 6 units, so its loads grew to 173 kOhm for the same I R, and the boost went to 20 units, so the strobe still has 26 units. The budget then keeps T (10.5 at fast_hot), and its phase-margin estimate rises from 57 to 75 degrees at slow_cold. The run on the extracted layout gave 19.90 uA at fast_cold, 0.1 uA under the limit.
     - ``current`` on the extracted layout at the four locked corners gave 13.38 to 19.90 uA, and the power bench over the whole range gave up to 22.94 uA, which D15 mends. A floor plan that puts the switch drivers next to the switch rows would shorten the longest logic lines. The budget's noise estimate at tt was 41 percent over the bench with these sizes (0.387 mV against 0.275 mV) and is 25 percent over since D15, within the 40 percent of ``tests/test_noise.py``.
   * - D13
     - The offset bench gave both rows of a step the same input step. The last decision moves the next flip point by about 0.6 mV after extraction, so between the flip point after a miss and the one after a hit the second row's outcome was not monotonic in the step. In a probe of the deck of 5938e28 at tt and vcol 0.35 V, a step of -0.112 mV gave a miss in the first row and a hit in the second, and +0.1 mV a hit and then a miss. The search reported whichever flip point its steps happened to bracket: -0.414 mV at the old settings and +0.156 mV at reltol 1e-4 and 0.5 ns steps, and the same two values turned up at fast_cold. Two settings of the bench could therefore not be compared, and ``offset_sigma`` mixed the two flip points over its samples.
     - moderate
     - The first row is a clear miss (-10 mV), so the second row's outcome rises with the step and the figure is the flip point after a miss. At the five sign-off corners that is the larger of the two in magnitude (``doc/col_disc.md``). With a monotonic outcome the search also closes in about 4 transients instead of 5 or 6.
     - ``offset_nominal`` and ``offset_sigma`` on the extracted layout, and ``azocol sim settings``, which compares the bench's settings on it. The memory itself is mended in D16, and the bench's first row has been a full-range fall since then, which is just as clear a decision.
   * - D14
     - Issue 17 reported nwell.2a errors at every junction of three copies of the built ``col_disc.gds`` of 5938e28 placed side by side at the 25 um pitch, plain and mirrored, although each single column was clean. The vdd well of one row of the phase logic ended 0.52 um inside both side edges, 1.04 um from the neighbour's against 1.27 um. DRC of ``col_disc_x3`` finds the same error at both junctions (x of 25 and 50 um, y of 24.07 um) when the well is left as drawn. The metal2 rails of ``ibias``, of the local bias node and of the strobes and ``az`` of the central cell also ran from edge to edge, so abutted columns would have joined their ``ibias`` pins, which the chip feeds from a mirror leg each, and their bias nodes (R3).
     - serious
     - Rails of the nets that every column shares (the supplies, ``vref1``, ``vref2``, ``rd``, ``calib``, ``latch`` and ``pd``) run to the side edges, and every other rail stops 0.2 um short of them (``rail_span`` in ``layout/common.tcl``). A vdd well that comes within 0.635 um of a side edge is drawn out to the edge, where it joins the neighbour's, and a well of any other net that comes that close stops the layout script.
     - ``col_disc_x3`` and ``col_disc_x3m`` (three columns, plain and with the middle one mirrored) pass signoff's DRC and LVS in every run. The planted faults ``rails_to_edges.patch`` (LVS of ``col_disc_x3`` finds the ``ibias`` pins shorted) and ``well_short_of_edge.patch`` (DRC finds nwell.2a at both junctions) show that the cells see the edges.
   * - D15
     - The power bench on the extracted netlist of bfe1c76, run outside CI at tt and at every combination of ss and ff devices, 1.14 and 1.26 V, -40 and 85 C and low and high passives, gave more than 18 uA at 8 of the 17 points and more than the 20 uA limit at three, up to 22.94 uA at ff, 85 C, 1.26 V with low passives. The locked corners hold none of those three points. ``azocol sim current`` put 10.2 uA of that point in the preamplifier tail.
     - serious
     - The preamplifier tail went from 8 to 4 pairs of units, with loads of twice the resistance (17.66 um) for the same I R and a pair of 5 fingers for the same gm/ID, which keeps A0 and T. The worst point is now 17.74 uA, and ``signoff/col_disc.toml`` adds it as the corner fast_hot_high_supply. The phase margin of the loop fell to 46 to 55 degrees after extraction (48.6 to 57.7 degrees on the schematic), lowest at fast_cold.
     - ``current`` and every other row at fast_hot_high_supply in every sign-off run. ``azocol sim current --grid`` gives all 17 points (``doc/col_disc.md``), and ``tests/test_current.py`` checks the split and the phase logic's C V f at tt. ``tests/test_loop.py`` checks the phase margin at slow_cold and fast_hot against 45 degrees on the schematic.
   * - D16
     - The offset without mismatch depended on the previous row. On the extracted netlist of 3128bb5 (``azocol sim offset --history``, bracket of 0.02 mV) it moved by 0.46 to 1.43 mV between a 10 mV miss, a 10 mV hit, a full-range rise and a full-range fall of the previous row, against the 0.2 mV we hold it to, at every sign-off corner and crossing (at tt and vcol 0.35 V: -0.161, +0.069, +0.303 and -0.730 mV). After a fall it reached -0.976 mV at slow_hot. The bench measured only after a 10 mV miss, so CI saw none of it. ``azocol sim offset --nodes`` found two nodes that kept the memory: the node between the nfets of each sense gate, which floated while the strobe was low and differed by 0.14 V between a miss and a hit at the strobe, and the preamplifier outputs, which the last decision drives apart when ``az`` closes and whose slow pole the loop had not forgotten when ``az`` opened.
     - serious
     - A weak pfet on the strobe holds each sense node at vdd while the strobe is low (``mc1``, ``mc2`` in ``col_disc_out``), and ``meq`` (1 um by 0.15 um, gate ``cmr``) shorts ``o1`` and ``o2`` during the reset pulse. In probes each alone left up to 0.85 and 1.02 mV. Together they give at most 0.173 mV (fast_hot_high_supply), and the offset after any history lies within -0.331 to -0.074 mV. The offset bench's first row is now the full-range fall, the history after which the offset is largest at most points.
     - ``offset_nominal`` and ``offset_sigma`` after the fall in every sign-off run. ``azocol sim offset --history`` outside CI at the five sign-off corners and three crossings (``doc/col_disc.md``, History of the previous row). ``tests/test_history.py`` checks the study's picks and the node ranking.
   * - D17
     - Review of the mend on the schematic. The bench's 0.1 mV bracket leaves a shift between two histories 0.1 mV uncertain, half its bound (a case at slow_cold gave 0.173 mV at 0.1 mV and 0.093 mV at 0.02 mV). ``meq`` costs 0.3 to 0.5 degrees of phase margin, and about 0.5 degrees for each fF of wiring on each preamplifier output. The precharge makes every strobe discharge the sense node from vdd, which added 0.25 to 0.29 ns to the decision at slow_cold on the schematic, and 0.37 ns on the extracted netlist without noise (9.12 to 9.49 ns, 9.53 to 9.68 ns with ``trnoise``), against 10 ns. The reset completes within the shortest ``cmr`` pulse (3.2 ns at fast_cold, 4 kOhm at slow_cold against 150 kOhm of load), its charge injection is corrected before ``az`` opens, the wake-up stays at 249.75 ns and the supply current rises by about 0.1 uA on the schematic.
     - serious
     - The history study searches down to 0.02 mV. The strobe boost went from 20 to 24 units, which gives 8.97 ns without noise at slow_cold and 9.09 ns in the sign-off run, and costs about 0.2 uA at fast_hot_high_supply (18.30 uA against 20). After extraction ``meq`` and the tracks of ``o1`` and ``o2`` in its row added about 1.7 fF to each output, and the extracted phase margin at fast_cold fell from 45.7 to 44.8 degrees, under the 45 degrees we keep. A smaller ``meq`` (0.42 um) gave 44.9 degrees, so the margin was not bought back.
     - ``decision_time`` and ``current`` in every sign-off run. ``azocol sim loop_gain --extracted`` outside CI, and ``tests/test_loop.py`` at slow_cold and fast_hot on the schematic. The phase margin at fast_cold stays in ``signoff/pending`` (``azocol:col_disc:phase_margin``).
   * - D18
     - The issue that asked for the history study had found +0.64 mV after a flat row at ss, -40 C, 1.14 V and low passives, on the netlist of 5938e28 with a 5 mV threshold. The same scan on that netlist gave +0.54 mV at 5 mV and -0.22 mV at 0 mV, so the threshold moved it and the history did not. On this commit's netlist a 20 mV threshold flips 3.36 mV high at slow_cold_low_rc, 1.80 mV at slow_cold and 0.60 mV at tt. The benches move the column line 2.5 ns after ``rd`` falls, and ``az`` opens 2.2 to 5.0 ns after it, so the closed loop takes in part of the step. With the step 7.5 ns after ``rd`` falls the same scan gave -0.50, -0.85 and -0.00 mV.
     - moderate
     - Not mended. The offset rows judge a threshold of 0 mV, where the step at the flip point is near zero, and the decision bench's rows at 5 and 20 mV keep their 2 mV overdrive the right way round with the benches' early step. A faster ``az`` path (the inverter before it has a 1 um pfet) would remove the part of the early step. A column line that moves once ``az`` has opened leaves the threshold acting smaller than set (D21).
     - ``azocol:col_disc:threshold_gain`` in ``signoff/pending``. No row judges a threshold other than 0 mV in the row timing.
   * - D19
     - The benches drive ``vin`` from an ideal source. Through 20 kOhm and 2 pF the offset reaches -64 to +62 mV after a full-range row at tt and slow_cold, with a wrong decision at vcol 0.65 V, and through 5 kOhm up to -2.5 mV.
     - serious
     - A condition of use: ``azocol sim column`` finds the largest source resistance with 2 pF at which the offset stays within 1 mV after a full-range rise or fall at tt and slow_cold, 3.0 kOhm (2.0 kOhm before D16). A pixel source follower sized to settle the column within 15 ns (100 uA of column current, row select at 1.8 V) keeps it within -0.39 mV with no decision error.
     - The conditions of use of the design note and the datasheet, and the design note's Column driver section. ``tests/test_column.py`` checks the deck rewrite, the follower's level against the tables, its settling and the bisection.
   * - D20
     - A ``pd`` release 15 to 60 ns before ``rd`` decided the first row wrong at slow_cold.
     - serious
     - A kick on the ``ibias`` pin draws the gate charge of ``vbp`` within 15 ns.
     - The wake bench's three leads and ``azocol sim wake``.
   * - D21
     - At slow_cold a +100 mV threshold decides a 98 mV rise as a hit, and an inv_1 input with 50 fF on ``out`` delays the decision past 10 ns.
     - moderate
     - Conditions of use: 0 mV threshold, 0.5 ns edges, 10 fF.
     - ``azocol:col_disc:threshold_gain``


Design review of hitbuf_8t
==========================

The plan of the hit-buffer bitcell was reviewed before its design work began (issue 10), by one reviewer who saw only the requirements, the plan and the locked limits. The reviewer worked with hand calculations and with DC sweeps, operating points and mismatch runs of the kit's models on a bitcell with sizes of its own (pull-downs and access devices 0.42 um by 0.15 um, pull-ups 0.42 um by 0.5 um, read stack 0.42 um by 0.15 um). Each finding is kept here with its failing case, its fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - A minimum access device does not write well above 300 mV. With access 0.42/0.15 and pull-ups 0.42/0.5 the trip at slow_cold is 320 mV nominal, and 30 mismatch samples give 267 mV at the least (sigma 21 mV). The narrow LVT nfet needs 0.73 V of VGS for 1 uA at that corner. Our own sizes (pull-downs 1.0 um, access 0.5 um, pull-ups 0.5/0.5) gave 309 mV on the schematic.
     - moderate
     - The pull-ups went to L of 1.0 um and the access devices to 1.0 um, which the sizing picks as the narrowest tabulated width that reaches 360 mV at slow_cold (300 mV and three sigma of the trip's spread). The trip is 393.5 mV on the extracted cell at slow_cold, and 30 samples of ngspice's own draw give 356.5 mV at the least.
     - ``write_trip`` at every corner in every sign-off run. ``azocol sim hitbuf --samples 30`` outside CI (``doc/hitbuf_8t.md``). ``tests/test_hitbuf.py`` checks the pick of the access width just either side of the target and the budget's trip against the bench at slow_cold.
   * - H2
     - In plain ngspice with the mismatch sections, ``alterparam`` with ``reset`` draws a new sample and ``set rndseed`` in the control block comes too late. Two instances, one per butterfly curve, would also measure two different cells.
     - moderate
     - The hold bench has one instance and changes only its two forcing resistors with ``alter`` between the sweeps. Our own runs seed the sample with ``.option seed``.
     - ``tests/test_hitbuf.py`` runs the forward sweep again after the backward one on a mismatch sample and requires the same curve, and requires unequal lobes. ``hold_snm`` over 30 samples in every sign-off run (474.18 to 495.85 mV on the extracted cell).
   * - H3
     - A DC operating point without a nodeset lands on the metastable point at every corner (0.631 V on both nodes at tt, 0.606 V at slow_cold), where a cell draws 1.9 uA at tt and 8.5 uA at fast_hot_high_supply. A read bench that trusted the power-up state gave 0.015 uA instead of 26 uA, and a write sweep without a nodeset 495 mV instead of about 390 mV.
     - moderate
     - The read bench writes a 1 through the write port before it reads and prints no figure if the cell does not hold it. The write bench sets the 1 by a nodeset and prints no figure if the sweep did not start from it. The pattern bench of the next issue must write every word before it reads it.
     - ``tests/test_hitbuf.py`` runs the read bench on a cell written with a 0 and the write bench started from a 0, and both must give no figure. The pattern bench is not built yet (``hitbuf:spec:pattern``).
   * - H4
     - The locked limits hold five corners, fast_hot_high_supply among them, where the plan's text and the issue name four.
     - moderate
     - Every bench runs at all five, and the budget covers them and the three crossings.
     - Every sign-off run (five corners for ``read_current`` and ``write_trip``).
   * - H5
     - Tables without a width axis would put a 0.42 um nfet's current at 1.5 times its own, 125 against 188 uA/um at slow_cold.
     - moderate
     - Our tables hold finger widths of 0.5, 1, 2 and 4 um, and the sizing takes only those widths, so every lookup is at the device's own width.
     - ``tests/test_hitbuf.py`` compares the read current of the budget with the read bench at slow_cold within 15 percent. The extracted cell's read current equals the budget's to the third digit at every corner (``doc/hitbuf_8t.md``).
   * - H6
     - The read current is least at slow_hot (23.1 uA for 0.42/0.15), not at slow_cold, where the issue's test compares it.
     - minor
     - The sizing takes the least of both slow corners, and picks a 0.5 um stack (29.36 uA at slow_hot after extraction).
     - ``read_current`` at every corner in every sign-off run. The test stays at slow_cold as the issue asks, and the budget table shows slow_hot as the worst corner.
   * - H7
     - 12 um2 is tight with taps in every cell, the pull-ups' poly pitch and LVT's implant rules. Mirrored rows must share the rails, the n-well across the vdd edge, the taps and the bit line positions, and the benches need stable names for ``q`` and ``qb``.
     - minor
     - The cell is drawn with its rails on the top and bottom edges, a merged well across the vdd edge, bit lines at fixed x and labels on ``q`` and ``qb``. It is 16.565 um2, and the area row is missed.
     - ``hitbuf_8t_x3`` (three rows, the middle one mirrored) passes DRC and LVS in every sign-off run. The miss stands in ``signoff/pending`` (``azocol:hitbuf_8t:area``).
   * - H8
     - The SNM is overstated by up to 65 mV by taking the larger lobe or the mean of both across 30 samples. A second curve plotted against the wrong axis or a rotated-axes figure not divided by root 2 gives a wrong margin.
     - minor
     - The SNM code takes the smaller lobe, computes both lobes from the same pair of curves with the axes fixed by name (``hold_forward.txt`` holds qb against q), and reads the side of the square directly as a difference of q.
     - ``tests/test_snm.py`` checks steep inverters against the hand figures of 0.5 and 0.7 V, unequal lobes in both orders, the direct square search against the rotated axes, and a cell that lost one state. ``tests/test_hitbuf.py`` compares both methods on the extracted cell within 5 mV.

The reviewer also found the following to hold. The hold SNM is 466 to 534 mV nominal over the corners and at least 404 mV over 30 samples at ff, 85 C, 1.14 V. The off pull-up at L of 0.5 um leaks 0.021 uA at fast_hot_high_supply and the read stack's leakage with 8 cells on a bit line is 0.53 nA against at least 64.7 uA of read current. A read moves ``q`` by at most 20 mV, and ``rbl`` falls to half the supply 0.1 to 0.2 ns after ``rwl`` rises.
