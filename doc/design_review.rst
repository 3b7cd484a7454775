Design review
=============

The findings below come from the design review of the plan, made before any cell was drawn, in which concrete cases were worked through as schematic ngspice decks with estimated capacitances. Cases 15 to 17 come from a second reading of the plan, cases 18 to 22 from a second review after the first cell was extracted, cases 23 to 30 from a third review after the first sizing sweep, when every clocked cell was given its own clock buffer, and case 31 from a rerun of the Liberty setups. Each row keeps the failing case, its severity, the fix, and the test or run that covers it. Where that test does not exist yet, the row names the cell or step that will carry it, and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, 1.08 V, 125 C with rppd wcs, 4 um pairs and a mirrored 12/0.5 um tail, the top pair's source sits at 0.436 V, the tails get 0.144 to 0.167 V and 75 to 82 uA, and the swing falls to 206 to 266 mV.
     - blocker
     - Switching pairs sized for gm/ID of 14 or more at I0/2, the headroom budget built down from the top pair, a replica bias that holds the clock and tail devices at their real voltages, and least DC figures stated per cell.
     - Signoff bench latch_dc with rows latch_tail_vds, latch_tail_current and latch_swing at both locked corners; ``knurl.dcbench`` runs the same deck at ss with rppd bcs. The stacked cells have their own benches, dff_dc and dffand_dc, the latter with the master's swing for A·B = 1 and for each A·B = 0 state.
   * - 2
     - With 8 fF per output and one cml_buf_2 on six clock pairs the prescaler divides 5.66 and 5.13 at 2 GHz at the slow corner, and the clock swing drops to 218 mV.
     - blocker
     - Two cml_buf_2, each on three clock pairs, and Q3's outside loads behind one cml_buf_1. A slice schematic with estimated routing must divide at 2.6 GHz or more at slow before layout.
     - Not built yet: the slice schematic bench and prescaler_ratio on the extracted slice (pending rows for cml_prescaler45).
   * - 3
     - cml_to_cmos at slow: the stage's tail gets 0.048 V and 33 uA, the outputs sit at 0.70 and 1.08 V, and Y misses 10% of the rails.
     - blocker
     - Tailless middle stage with its sources on VSS.
     - Not built yet: the converter DC and transient bench into sg13g2_inv_1, with cml_to_cmos.
   * - 4
     - A divide-by-2 driven by a slow sine does not divide at 0.1 and 0.25 GHz, so a toggle-rate search that starts low stops at its first step.
     - major
     - Square drive with the buffer's waveform, a stated start state, a fixed grid then a bisection of fixed count, and the top of the dividing band as the figure.
     - ``knurl.toggle`` drives two extracted cml_latch through a CML buffer stage from a stated start state, over the grid and bisection of spec/cml.toml. tests/test_measure.py covers a grid with no dividing point, the band choice and a case just past the swing limit; tests/test_characterise.py checks one rate by fixed-frequency runs at 0.95 and 1.05 times it.
   * - 5
     - The slice has no power-up state, so its Verilog stays X and the extracted slice leaves the balanced point only through solver noise.
     - major
     - ``start`` states in signoff, the same initial values in Verilog, settling cycles skipped, and one escape-time run from the balanced point.
     - Not built yet: signoff logic of the slice and the escape-time bench.
   * - 6
     - A CML cell draws a constant current, so supply energy less leakage is near zero while signoff also subtracts the load's CV², which differs by far more than a factor of 1.35.
     - major
     - Pin energy as signoff defines it.
     - tests/test_characterise.py compares the Liberty energy of the D arc with the load term of both outputs, by hand, at both corners; signoff arcs compares each pin's energy with its own runs.
   * - 7
     - Every cell is a block, so signoff's abutment check judges none of them, and an Activ or pSD edge 0.1 um from a side breaks Act.b against the cell's own mirror.
     - major
     - A side keep-out of half the kit's spacing rule in the template, and an abutment array of every cell pair.
     - The keep-out is tested in tests/test_template.py. The abutment array waits for a second cell (pending row).
   * - 8
     - With widths fixed at the 100 uA sizes, the 200 uA column of the study starves its tail, and at 150 mV a divide-by-2 never divides.
     - major
     - Widths scale with I0, measured tail current and swing are printed at every point, and a point that never divides is recorded as such.
     - Not built yet: the study (pending row). The schematic sweep that set the first operating point held current density in the same way.
   * - 9
     - 1 mA along 80 um of 0.6 um Metal1 fed from one end raises the far VSS by about 7 mV, and the default C-only extraction does not see it.
     - major
     - The slice extracted with ``parasitics = "rc"``, rails fed at both ends, cml_bias at the centre, end-cell tail currents printed.
     - Not built yet: prescaler_ratio on the RC-extracted slice.
   * - 10
     - 5 by 5 setup and hold tables need about 14,400 runs, 36 minutes on 8 cores, which puts CI over 60 minutes.
     - major
     - One-dimensional constraint tables, and budgets written from measured run times.
     - The setup and hold tables of ``knurl.characterise`` are one-dimensional over the clock slew. ``make characterise`` and ``make toggle`` print their run counts and times, and .ci/run prints the time of every stage.
   * - 11
     - The slice current was budgeted at about 1 mA, but converters, bias, output buffer and the second clock buffer add 0.6 to 0.8 mA.
     - minor
     - Current listed cell by cell, core energy beside whole-slice energy.
     - Not built yet: the study report.
   * - 12
     - A second class of cml_dffand and an extra clock buffer bring the library to 13 or 14 cells, over the 8 to 12 allowed.
     - minor
     - One class per pin, fixed per cell, and no cell built twice.
     - The cells list of signoff/knurl.toml.
   * - 13
     - A Metal2 or Metal4 crossover jog between adjacent 0.42 um tracks is 0.142 um², under the 0.144 um² minimum area.
     - minor
     - Crossover jogs sized to the minimum area.
     - Not built yet: the router unit test and signoff drc of the slice.
   * - 14
     - In a merged-AND latch the B_N device drains into one output only, so the two outputs cannot be mirror images.
     - minor
     - A matching dummy device on the other output.
     - cml_dffand has a dummy of the B_N device's size on M_N and a second one mirroring the B device on the A pair's common source, each gate on its own source. ``python3 -m knurl.symmetry cml_dffand`` on the extracted cell puts M and M_N within 2.4% of each other to every rail.
   * - 15
     - The gm/ID rule of 14 and the 2 GHz slow-corner speed were planned at 8 um pairs and 150 to 200 uA, where an 8 um pair only reaches gm/ID of 11.4 at the slow corner (75 uA per side).
     - major
     - Pair widths follow the current density that gives gm/ID of 14 at the slow corner (about 0.107 um per uA). Width, swing and I0 were chosen together from a slow-corner divide-by-2 sweep. The hold pair of cml_latch on an ideal 100 uA tail has a small-signal loop gain of 1.96 at slow and 1.66 with rppd bcs (``make loopgain``, schematic from the CDL). The figures of 2.27 and 1.89 given here before left out the output conductance and came from runs that were not kept, so they cannot be reproduced from the repository.
     - ``make loopgain``, checked against the gm and gds of one hold device in tests/test_loopgain.py. The slice schematic sweep that must confirm the point is not built yet (pending row library:operating_point).
   * - 16
     - Nothing selected the operating point with the least energy per input cycle. The plan fixed 300 mV, left 150 uA out of the grid and let the study only report.
     - major
     - A schematic divide-by-2 sweep of 100, 150 and 200 uA at 240 and 300 mV put I0 at 100 uA and 300 mV in spec/cml.toml. It gave 3.0 GHz at slow with 5 fF per output and 109 fJ per input cycle, against 163 fJ at 150 uA, and 240 mV was slower at equal current. The decks of that sweep were not kept, so these figures cannot be reproduced from the repository.
     - None that can be rerun. The sizing bench of the loaded slice replaces the sweep, and the extracted study must confirm or move the point (pending rows library:operating_point and library:study:swing_i0).
   * - 17
     - The symmetry check compared capacitance to VDD and VSS only, so a Metal2 jog under the VBN rail on one output would pass.
     - major
     - ``knurl.symmetry`` compares each pair's extracted capacitance to VDD, VSS and VBN against the tolerance in spec/cml.toml.
     - tests/test_symmetry.py, including a case where only the VBN capacitance differs. On the first extracted cml_latch (commit d6ec245, rerun by ``git worktree add ../old d6ec245`` and ``make gds extract`` then ``python3 -m knurl.symmetry cml_latch`` in that tree) the check found Q/Q_N 17.8% apart to VDD and 7.6% to VBN, because the two cross-coupling lines ran at different heights. Each line now runs part of its length at either height, and ``make check`` runs the check on every build.
   * - 18
     - Q3's fan-out at 100 uA: with two more latch input pairs on the slave output, a divide-by-2 of extracted latches keeps 158 mV per side at 2.0 GHz at slow and fails at 2.5 GHz, and with 100 um of adjacent pair trunk it fails at 2.0 GHz.
     - blocker
     - cml_buf_1 hangs on Q2, not Q3. Input pairs are sized apart from the hold pair. I0, swing and every pair width are chosen on a sizing bench of the whole slice with each net's real fan-out.
     - ``make sizing`` (knurl/sizing.py and knurl/slicedeck.py, doc/sizing.rst) and ``make sizing-point`` in CI. No point of the search divides at 2.4 GHz at slow, nor at 2.0 GHz, so spec/cml.toml holds the nearest point (pending rows library:sizing:chosen_point and library:operating_point). prescaler_ratio on the extracted slice follows with the slice.
   * - 19
     - Channel pairs on adjacent 0.42 um tracks couple 0.209 fF/um, and Q3 spans at least one flip-flop width, so four input pairs and 100 um of adjacent trunk fail at 2.0 GHz.
     - blocker
     - One free track between true and complement, a 50 um budget for Q3 and each clock trunk, and trunk lengths printed by the floorplan.
     - ``make channel`` (spec/channel.toml: 0.0628 fF/um between true and complement one track apart, 0.209 fF/um adjacent), tests/test_floorplan.py, and ``python3 -m knurl.sizing floorplan``, which prints every trunk against its budget. At the widths of the nearest point no floorplan meets the budget of Q3 and the clock trunk, so the bench uses the floorplan's own lengths (pending row library:slice:trunk_budget). The router's unit test follows with the router.
   * - 20
     - One cml_buf_2 on three 16 um clock pairs gives 0.40 V pp differential at 2.0 GHz at slow with no trunk and 0.26 V with 100 um, and the two buffers take 237 fJ of a 551 fJ core.
     - major
     - Clock pairs narrowed to the least width that steers the tail, each buffer central to its flip-flops, buffer current counted in the energy that picks the point.
     - Superseded by finding 23: every flip-flop buffers its own clock. The sizing search's clock-pair and buffer-current axes, its clock swing at the clock pairs, and its core energy, which holds every buffer (tests/test_slicedeck.py compares it with the tail currents by hand).
   * - 21
     - The bare extracted pair reaches 230 mV per side at 2.0 GHz at slow, under the 250 mV DC least swing, so by the old definition the latch's toggle rate lies under 2.0 GHz although it divides at 2.5 GHz.
     - major
     - One definition for the operating point and the datasheet: the top of the dividing band where every output reaches the dynamic least swing, stated apart from the DC least swing.
     - ``python3 -m knurl.sizing dynamic`` states the dynamic least swing of [sizing.dynamic] in spec/cml.toml, and both the sizing search and the latch's toggle search judge against it (tests/test_measure.py and tests/test_characterise.py).
   * - 22
     - At fixed current density, with four input-pair loads and 100 um of adjacent trunk, 150 and 200 uA divide at 2.0 GHz with 0.15 and 0.19 V pp and fail at 2.5 GHz, at 157 and 209 fJ per input cycle for two latches against 105 fJ at 100 uA.
     - major
     - An input-pair width axis at each I0, the slice's own wiring, and the swing at 2.0 GHz recorded beside f_max.
     - The search table of doc/sizing.rst. The study on extracted slices follows (pending row library:study:swing_i0).
   * - 23
     - Two shared clock buffers, each on three master or three slave clock pairs over trunks of about 100 um, leave 113 mV of clock per side at the clock pairs at 2.0 GHz at slow (200 uA, 300 mV), and the slice does not divide.
     - blocker
     - Every clocked cell buffers its own clock from an L1 CK pin, and the slice's input buffer drives the three CK pins over one trunk with Q3's length budget.
     - The sizing bench's slice (knurl/slicedeck.py): a cml_buf_2 input buffer, one CK trunk, and in each flip-flop its own clock buffer on the master's and the slave's clock pairs. tests/test_slicedeck.py checks that the buffer takes CK and drives both clock pairs. With it the slice still divides to 1.94 GHz at best at slow (doc/sizing.rst). prescaler_ratio on the extracted slice follows with the slice.
   * - 24
     - A square clock with the 137 ps edge of a drawn cml_buf_1 never reaches its swing within the 208 ps half period of 2.4 GHz, so the input buffer's output keeps 133 mV per side.
     - major
     - The slice's input buffer is driven by a sine at the L1 levels; cells keep the square edge of their Liberty waveform for their toggle rate.
     - ``knurl.slicedeck.sine_lines`` and tests/test_slicedeck.py (levels and phases of the two sines). At the nearest point the input buffer keeps 291 mV per side at 2.4 GHz at slow (``python3 -m knurl.sizing stages``). The prescaler_ratio deck follows with the slice.
   * - 25
     - The cell's own buffer with an rppd common-mode resistor at wcs sets the clock high level at 0.781 V instead of the 0.840 V of an ideal source, and the drawn latch's tail falls to 0.143 V and 86.9 uA.
     - blocker
     - The replica derives the clock high level from a copy of the buffer, each buffer's tail is sized to carry its current at its own drain-source voltage, the LC shift is chosen at slow with rppd wcs and checked at bcs, and the DC figures of a point are taken through its own buffer.
     - ``knurl.slicedeck.replica_subckt`` and ``sizes`` (two DC runs size each buffer's tail; tests/test_slicedeck.py checks the sized tails within 1% and the common-mode drop against a hand calculation). The LC shift is an axis of the search, which kept 160 mV: 200 and 240 mV leave the tail under 0.15 V at slow. ``python3 -m knurl.sizing classes`` gives the latch and the merged AND through their own buffer at slow and with rppd bcs. The DC benches latch_dc and dff_dc drive CK at L1 through the cell's own buffer and judge its tail voltage and current at the clock crossing and its LC shift with the clock high and low in rows latch_buffer_tail_vds, latch_buffer_current, latch_lc_shift and their dff and dffand counterparts; dffand_dc does the same for cml_dffand. tests/test_dcbench.py compares them with a half buffer, the buffer's tail alone and the replica's copy of the buffer. cml_latch and cml_dff are drawn with their own buffer, at I0 rather than at the bench's 0.5 share, whose 4000 ohm loads the frame holds only folded (Pair cells, Sizes); benches/replica_bias.sp takes the clock high level from a copy of the drawn buffer.
   * - 26
     - cml_dff's setup and hold search takes about 1,400 worker-seconds per corner, so the sequential cells alone would need 117 minutes on 2 cores.
     - blocker
     - Budgets in worker-seconds: 2,400 for characterisation, 1,000 for the slice's benches in CI, and the sizing search, band search and sensitivity outside CI.
     - ``make sizing-point`` and ``make calibrate`` print their worker-seconds, and ``make characterise`` prints them for each cell and corner. The constraint searches start from the middle slew's results and try every other history once, and each device's parallel fingers run as one, which keeps cml_latch and cml_dff within their 200 worker-seconds per corner: on 2 cores cml_latch prints 69 and 65 and cml_dff 117 and 111 at typ and slow. cml_dffand prints 294 and 295, over its budget (pending row library:budget:cml_dffand, doc/characterisation.rst).
   * - 27
     - The hold pair at half its drawn density gives a loop gain of 1.23 to 1.26 scaled to the 250 mV least swing, under the plan's 1.5.
     - major
     - The hold density is bounded by the loop gain at ss with rppd bcs scaled to the least swing, run for every density used.
     - ``loopgain.bound`` runs for every point of the search and refuses one under the least loop gain of [sizing]; tests/test_sizing.py checks 0.1 and 0.106 um per uA on either side and the scaling by hand. The bound lies at 0.104 um per uA, not at the 0.073 that the finding gave: 0.073 gives 1.365 and the drawn 0.1068 gives 1.51 at 200 uA, so the hold pair keeps nearly its drawn density.
   * - 28
     - A lower class for the merged AND's B input does not relieve the starved tail, and an L2 class would force the same class on several other pins.
     - major
     - B stays at L1 and the A·B = 1 swing is met by sizing.
     - The search's A and B pair axes and ``python3 -m knurl.sizing classes``. The B pair sits under the A pair at the same gate level, so it works in triode and its complement leaks current into Q. Widening the A pair, not the B pair, brings A·B = 1 back to the least swing: about 0.09 um per uA is needed for 250 mV with rppd bcs. At that A pair, the drawn cml_dffand takes the least B pair density that clears the least swing by 5 mV at ss with rppd bcs, 0.06 um per uA, which gives 255.4 mV (``python3 -m knurl.sizing bpair``, schematic master with its own clock buffer).
   * - 29
     - cml_reg2's one buffer at I0 on four clock pairs leaves 183 mV on the outputs at 2.4 GHz at slow, and at 2·I0 the register draws more than two cml_dff.
     - major
     - cml_reg2's buffer current comes from the sizing bench, and its datasheet states its current beside two cml_dff.
     - Not built yet: cml_reg2 (pending row library:cell:cml_reg2).
   * - 30
     - The slice's input buffer draws 460 uA at 2.0 GHz and the core energy that picked the point left it out.
     - minor
     - The input buffer counts in the core energy.
     - ``knurl.slicedeck.judge`` puts the input buffer on the core supply; tests/test_slicedeck.py compares the core energy with six latch tails, three flip-flop buffers and the input buffer by hand.
   * - 31
     - Rerun at a 1 ps step, four Liberty setups of cml_latch and cml_dffand, searched at 50 ps, failed 2.1 to 3.0 ps beyond their tables.
     - major
     - Constraint runs at 5 ps, with running-clock histories.
     - tests/test_converged_setup.py and ``make convergence``.
