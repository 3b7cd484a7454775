Sizing bench
============

The sizing bench chooses I0, the swing and every pair width together, on a schematic of the whole 4/5 prescaler loaded as the slice will be. ``knurl.sizing`` writes and runs each ngspice deck. Every cell of the deck is a subcircuit whose sizes follow from one point of five values: I0, the swing, the input-pair width (D, A and B), the clock-pair width and the drive of the clock buffers. The hold pair and the tail keep the current densities of the drawn cml_latch (0.1068 and 0.32 um per uA), and the rppd loads give swing over I0 at typical. A 0.5 um rppd is taken as 140.3 ohm plus 507.6 ohm per um, fitted by ``rppd_fit`` from two kit-model runs at typical. The replica bias is sized from the same point.

Slice
-----

The deck holds the slice of the Prescaler section of the architecture.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - inputs
     - output
   * - FF1
     - merged-AND master and a latch
     - A = Q3, B = MC
     - Q1
   * - FF2
     - merged-AND master and a latch
     - A = Q3_N, B = Q1_N
     - Q2
   * - FF3
     - two latches
     - D = Q2
     - Q3
   * - BUFM, BUFS
     - clock buffers (cml_buf_1 or cml_buf_2)
     - the clock input
     - the master clocks and the slave clocks, three clock pairs each
   * - BUFO
     - cml_buf_1
     - Q2
     - 5 fF per output

In the merged-AND master the B pair switches the track current between the A pair and Q, and a dummy device on Q_N, with its gate on VSS, matches the B_N device on Q. A master is transparent while the clock is low. Each device is written as the extraction writes it: one sg13_lv_nmos per finger of the nmos primitive (fingers of at most 2 um), each with the junction areas and perimeters of its own two diffusions and with pre_layout=0, because the bench adds the drawn wiring itself. A tail is two mirrored devices of half the width, as drawn. A device written as one instance with ng fingers simulates differently, because the model then treats its fingers as one device.

Every net carries its real fan-out of input pairs. Each cell net carries the wiring capacitance of the extracted cml_latch (build/extracted/cml_latch.spice), scaled by the cell's width over the drawn latch's width. The B pins take the wiring of the A pins, and the buffers take that of the latch's data and output nets. Cell widths come from the cml_latch frame, with the point's devices placed as cml_latch places its own. The merged-AND master holds two more islands.

Each trunk of the channel carries its length times the figures of spec/channel.toml. That file comes from ``make channel``, which extracts with Magic a test structure of three pairs of 0.2 um Metal3 trunks, true and complement one free track apart. Each trunk gets ground plus neighbour coupling to ground on each side (0.0713 fF/um) and the pair coupling between true and complement (0.0628 fF/um). Lengths come from the floorplan of ``knurl.floorplan``. It tries every order and x-flip of the six cells in one row and in two rows facing one channel. Among the plans that meet the 50 um budget of Q3, CKM and CKS it keeps one row before two, then the least total length. Where none meets it, it keeps the plan with the least largest budgeted trunk. ``python3 -m knurl.sizing floorplan`` prints the plan at the point of spec/cml.toml. A flip-flop's pins sit over its master half (inputs, master clock) and its slave half (slave clock, Q). This is a model until the cells are drawn.

The clock source is a square wave at the L1 levels whose every edge is the cml_buf_1 edge of the ``[models]`` table at its measured 20 to 80% slew, 113.6 ps for the sweep and 136.7 ps since cml_latch was redrawn with its pins at the top edge (make waveform). An edge that the next one cuts off starts the next from where it stood. MC comes from a source at L1 levels. Each run starts from Q1 = Q2 = Q3 = 0 with the masters at their inputs, waits 4 input cycles, then holds MC low, high and low again. Each part lasts long enough for two settling output periods, two counted output periods and one spare period.

Measurement
-----------

A run passes when Q2 and Q3 both count 4, 5 and 4 input periods in every counted output period of the three parts, and every latch output swings at least the dynamic least swing per side over each counted output period. FF1's outputs count only while MC is high, because FF1 holds while MC is low. The bench also prints the clock swing per side at the clock pairs, the core energy per input cycle and the output buffer's energy beside it. The core is the six latches and the two clock buffers, on a supply of their own, and its energy is VDD times the average supply current over the input frequency.

f_max is the top of the band that divides, found by the characteriser's search (``measure.toggle_rate``) over the grid of [sizing] and then a bisection of fixed count down to 0.05 GHz. A point with no passing grid point is recorded as never dividing.

Dynamic least swing
-------------------

At speed a latch output does not reach its DC swing. ``python3 -m knurl.sizing dynamic`` finds, by a bisection of 8 steps, the least swing per side from which the latch of the [sizing] point regenerates to 90% of its DC swing within half a period at 2.4 GHz at slow. The latch starts holding, with its outputs about the middle of their levels and loaded as Q3 is, by two input pairs and 50 um of spaced trunk. [sizing.dynamic] states that figure times a margin of 1.25, rounded up. The DC least swing of the DC benches stays as it is. The toggle search of cml_latch judges against the same figure.

At the point of [sizing] (200 uA, 300 mV, 6 um input pairs, 12 um clock pairs) the run gave 151.2 mV, so the stated figure is 190 mV. At other points of the sweep the same run gave 142.6 to 213.3 mV, and 249.6 mV at the drawn point, whose latch needs almost its whole swing to regenerate in 208 ps. The sweep below ran with the figure at 180 mV, before the point of [sizing] was known. A higher figure can only lower f_max, so no point that failed at 180 mV can qualify at 190 mV.

Pin classes
-----------

[sizing.classes] holds one class per pin. Data, A, B and Q pins are L1 and clock pins LC, so no pin is L2 and no L2 shift is stated. FF1's Q1_N drives FF2's B and FF2's Q2 drives FF3's D, so cml_dffand's Q and B and cml_dff's D share L1. Both buffers take an L1 input and give an LC output, because they drive clock pairs. ``python3 -m knurl.sizing classes`` runs the merged-AND master at the [sizing] point at slow and at slow with rppd bcs. It shifts B from L1 down by up to 250 mV and checks the tail voltage with the clock at its crossing, the tail current, and the output for A·B = 1 and A·B = 0 against the DC least figures. At the drawn point (100 uA, every input pair 10.68 um) B at L1 gives 0.197 V and 93.6 uA at the tail, and 310 and 332 mV of output at slow (257 and 274 mV with rppd bcs). Every shift up to 250 mV meets the figures there. At the nearest point of [sizing] (200 uA with 6 um input pairs) no shift meets them. The tail keeps only 0.129 to 0.137 V, and the 6 um B pair leaves 197 to 268 mV of output. A point chosen later must pass this check too.

Calibration
-----------

``make calibrate`` runs two bench latches at the drawn point (100 uA, 300 mV, data and hold pairs of 10.68 um, clock pair of 16 um) as the toggle search's divide-by-2 at slow. It runs two extracted cml_latch cells wired the same way and compares the top dividing frequency and the least swing per side at 2.0 GHz, within 10%. CI runs it on every build.

.. list-table::
   :header-rows: 1

   * - divide-by-2 at slow_1p08V_125C
     - top dividing frequency (GHz)
     - least swing per side at 2.0 GHz (mV)
   * - two extracted cml_latch cells
     - 2.078
     - 207.9
   * - two bench latches at the drawn point
     - 2.172 (+4.5%)
     - 221.8 (+6.7%)

These figures come from ``python3 -m knurl.sizing calibrate``, run on the tree of the commit that added this file, with the dynamic least swing at 190 mV. The bench then wrote each device as one instance with ng fingers and the model's pre-layout estimates, and was a little faster than the extracted cell.

Once cml_latch was redrawn with its pins at the top edge, the same bench came out 14.1% high on the least swing (169.1 mV against 148.2 mV), because the redrawn latch runs at 2.0 GHz close to the top of its dividing band, where the swing falls steeply. The devices are now written finger by finger with pre_layout=0, as above. With the same wiring, the bench latch then gave 1.828 GHz and 148.1 mV against the extracted cells' 1.828 GHz and 148.2 mV, and 148.8 mV for both once the twisted lines were trimmed (commit 821d892, in CI). One instance with ng fingers and pre_layout=0 gave 234.9 mV. Every figure of the sweep below was run with the earlier device form, which is optimistic, so its conclusion that no point divides at 2.4 GHz at slow stands. Slice runs with one device per finger take about nine times as long, which puts the whole sweep out of reach of one session.

Sweep
-----

``make sizing`` runs every point of [sizing.sweep] at slow: I0 of 50, 75, 100 and 150 uA, swings of 250, 300 and 350 mV, three input-pair widths and two clock-pair widths per I0 (as densities in um per uA), and both buffer drives. A point qualifies when its f_max at slow is at least 2.4 GHz and its own latch meets the DC least swing at slow and at slow with rppd bcs. The chosen point is the qualifying point with the least core current, and among points within 2% of that current, the one with the highest f_max (``knurl.sweep.choose``). Where no point qualifies, ``make sizing`` goes on to the grid of [sizing.extended] (``python3 -m knurl.sizing sweep --extended`` runs it alone).

No point qualifies. None of the 144 points divides at 2.4 GHz at slow, and none reaches even 2.0 GHz. Every point divides somewhere between 1.22 and 1.94 GHz. The extended grid (150 and 200 uA, 250 and 300 mV, input pairs of 0.02 to 0.04 um per uA, clock pairs of 0.04 and 0.06 um per uA) reaches 2.0 GHz at five points, all with a 250 mV swing whose own latch misses the DC least swing at slow with rppd bcs. The nearest points that meet the DC least swing are these.

.. list-table::
   :header-rows: 1

   * - point (I0 uA, swing mV, input um, clock um, buffer)
     - f_max at slow (GHz)
     - core current (uA)
     - least swing per side at 2.0 GHz (mV)
     - clock swing per side at 2.0 GHz (mV)
   * - 200, 300, 6, 12, cml_buf_1
     - 1.906
     - 1445
     - 241
     - 147
   * - 200, 300, 6, 12, cml_buf_2
     - 1.906
     - 1913
     - 235
     - 247
   * - 150, 300, 6, 12, cml_buf_1
     - 1.844
     - 1109
     - 237
     - 133
   * - 100, 300, 4, 8, cml_buf_1
     - 1.719
     - 738
     - 227
     - 127

spec/cml.toml holds the first of them in [sizing] as the nearest point, not a chosen one. ``make sizing-point`` runs it in CI at 2.4 GHz at both corners, and its miss stands in signoff/pending (library:sizing:chosen_point). The 2.4 GHz margin is not lowered.

The clock is what fails first. At 2.0 GHz the clock at the clock pairs keeps only 90 to 250 mV of its 300 mV per side, and at 2.4 GHz even the 150 uA point with no trunk at all fails, keeping 121 mV of clock. With the floorplan's trunks the same point fails at 2.0 GHz (by ``point_run`` at 150 uA, 300 mV, 6 and 12 um, cml_buf_1, with the trunks of its floorplan, with none, and with each capped at 50 um). No floorplan meets the 50 um budget at these widths: at that point CKM and CKS run 102 and 107 um, Q3 52 um and Q2 195 um, so the bench uses the floorplan's own lengths. The plan's clock distribution and slice floorplan must change before a point can be chosen.

``python3 -m knurl.sizing figures`` gives the point of [sizing] beside the drawn point at both corners, with the 190 mV figure.

.. list-table::
   :header-rows: 1

   * - point
     - corner
     - f_max (GHz)
     - least swing per side at 2.0 GHz (mV)
     - core energy at 2.0 GHz (fJ)
     - clock swing per side at 2.0 GHz (mV)
   * - 200 uA, 300 mV, 6 and 12 um, cml_buf_1
     - typ_1p20V_25C
     - 2.150
     - 264
     - 934
     - 149
   * - 200 uA, 300 mV, 6 and 12 um, cml_buf_1
     - slow_1p08V_125C
     - 1.906
     - 241
     - 785
     - 147
   * - drawn, 100 uA, 300 mV, 10.68 and 16 um, cml_buf_2
     - typ_1p20V_25C
     - 1.562
     - 227
     - 597
     - 163
   * - drawn, 100 uA, 300 mV, 10.68 and 16 um, cml_buf_2
     - slow_1p08V_125C
     - 1.438
     - 180
     - 530
     - 164

``python3 -m knurl.sizing confirm`` checks the f_max of the [sizing] point at slow by fixed-frequency runs. At 0.95 times it (1.811 GHz) the slice divides by 4, 5 and 4 with 260 mV per side, and at 1.05 times it (2.002 GHz) it does not divide.

These figures were run on the latch that the sweep read (commit 5a205e7), with the earlier device form. Once cml_latch was redrawn on the pair generator, with its pins reaching the top edge, its extracted wiring grew on every output and clock net (doc/cells.rst, Wiring). The same command on the drawn latch, with devices written finger by finger, gave the figures below (run at commit c9c2894; the twisted lines of the latch were trimmed by 0.24 um at each end afterwards, which moved no net's wiring by more than 0.11 fF). Every f_max fell, so the conclusion that no point divides at 2.4 GHz at slow stands.

.. list-table::
   :header-rows: 1

   * - point
     - corner
     - f_max (GHz)
     - least swing per side at 2.0 GHz (mV)
     - core energy at 2.0 GHz (fJ)
     - clock swing per side at 2.0 GHz (mV)
   * - 200 uA, 300 mV, 6 and 12 um, cml_buf_1
     - typ_1p20V_25C
     - 1.844
     - 232
     - 932
     - 116
   * - 200 uA, 300 mV, 6 and 12 um, cml_buf_1
     - slow_1p08V_125C
     - 1.594
     - 211
     - 781
     - 113
   * - drawn, 100 uA, 300 mV, 10.68 and 16 um, cml_buf_2
     - typ_1p20V_25C
     - 1.344
     - 116
     - 595
     - 132
   * - drawn, 100 uA, 300 mV, 10.68 and 16 um, cml_buf_2
     - slow_1p08V_125C
     - 1.219
     - 74
     - 528
     - 131

The tables below were written by ``python3 -m knurl.sizing report`` from the results of ``make sizing`` on 8 workers. The main grid took 4192 s and the extended grid 1406 s.

.. include:: sizing_sweep.rst
