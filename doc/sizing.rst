Sizing bench
============

The sizing bench chooses the operating point of the library on a schematic of the whole 4/5 prescaler, loaded as the slice will be. ``knurl.slicedeck`` writes each ngspice deck and judges its run, and ``knurl.sizing`` runs the search, the checks of a point and its figures. A point has ten values: I0, the swing, the widths of the latch data pairs, of the merged AND's A and B pairs and of the clock pairs, the hold pair's width per uA, the flip-flop clock buffer's current as a share of I0, the LC shift that the buffer's common-mode resistor makes at slow with rppd wcs, and the cell form (one device row, or two with the tail and loads beneath the pairs). The tails keep the density of [bias] (0.32 um per uA, 0.5 um long), and each rppd has the load density of [bias] (0.005 um of width per uA, never under the kit's least width) and the length that gives its resistance from a fit of the kit's model.

Slice
-----

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - inputs
     - output
   * - BUFI
     - input buffer (cml_buf_2, 2·I0)
     - a differential sine at the L1 levels
     - CK, at L1, over one trunk to the three flip-flops
   * - FF1
     - flip-flop with merged AND and its own clock buffer
     - A = Q3, B = MC, CK
     - Q1
   * - FF2
     - flip-flop with merged AND and its own clock buffer
     - A = Q3_N, B = Q1_N, CK
     - Q2
   * - FF3
     - flip-flop with its own clock buffer
     - D = Q2, CK
     - Q3
   * - BUFO
     - cml_buf_1 (I0)
     - Q2
     - 5 fF per output

Each flip-flop buffers its own clock. Its buffer takes CK at L1 and drives the master's and the slave's clock pairs over the internal net CKI, at LC: its loads hang from VDD through an rppd common-mode resistor that carries the whole buffer current. The master is transparent while CK is low. In the merged-AND master the B pair switches the track current between the A pair and Q, and a dummy device on Q_N, its gate on VSS, matches the B_N device on Q. MC comes from a source at the L1 levels. The input buffer's pair has the hold density at 2·I0, the flip-flop buffer's pair the data-pair density at its own current, and the output buffer's pair the data pair's width.

Every buffer's tail is sized to carry its current at its own drain-source voltage: two DC runs at slow hold each buffer's input at L1 and scale its tail width by the current found. A buffer's tail sits at about 0.33 V against a latch tail's 0.17 V, so at the tail density of [bias] it would carry about 20% more than its share. The replica bias regulates VBN so that a copy of a latch's on-side input, clock and tail devices carries I0 with the input's drain at the on-side output level. The clock device's gate sits at the clock high level of a flip-flop's own buffer, taken from a copy of that buffer's common-mode resistor, one load, its on device and its tail.

Devices are written as one finger of the nmos primitive with ``m`` set to the finger count and the mean junction areas and perimeters of the fingers, with pre_layout=0, because the bench adds the drawn wiring itself. The junction charge is linear in area and perimeter and every finger has the same bias, so this form gives the same charge and current as one device per finger, which is how the extraction writes them, and it runs about seven times faster (Device form and calibration, below).

Each cell carries the wiring of the extracted cml_latch (buffers) or cml_dff (flip-flops), scaled by the cell's width in the point's form over the drawn cell's width. The drawn cells have their own clock buffer, so the flip-flop takes the drawn CK, CKI and CMB wiring as it is, and the B pins of a merged AND take that of the A pins. A cell's width comes from the pair generator's rules with the point's devices: a flip-flop is its clock buffer, its master and its slave side by side, as cml_dff is drawn, and in two rows each stage is as wide as the wider of its pair row and its tail row. Each trunk of the channel carries its length times the figures of spec/channel.toml (``make channel``). Lengths come from ``knurl.floorplan``, which tries every order and x-flip of the cells in one row and in two rows facing one channel, keeps a plan that meets the 50 um budget of Q3 and the clock trunk CK where one exists, and otherwise the plan with the least largest budgeted trunk.

Each run starts from Q1 = Q2 = Q3 = 0, waits 4 input cycles, then holds MC low, high and low again, each part long enough for two settling output periods, two counted output periods and a spare. A run passes when Q2 and Q3 both count 4, 5 and 4 input periods in every counted output period and every latch output swings at least the dynamic least swing per side. FF1 is judged only while MC is high, because it holds while MC is low. The core is the six latches, the three flip-flop clock buffers and the input buffer, on a supply of their own, and its energy per input cycle is VDD times the average supply current over the input frequency. f_max is the top of the dividing band, found by the characteriser's search over the grid of [sizing] and a bisection to 0.02 GHz.

Checks of a point
-----------------

A point is eligible where three checks without a transient run are met.

.. list-table::
   :header-rows: 1

   * - check
     - limit
   * - hold pair loop gain at ss with rppd bcs, scaled to the 250 mV least swing of cml_latch (``loopgain.bound``)
     - at least the least_loop_gain of [sizing], 1.5
   * - the latch, CK at L1 through a flip-flop clock buffer, at slow and with rppd bcs: tail voltage and current at the clock crossing, swing with the clock high
     - the DC least figures of cml_latch, the tail current scaled by I0
   * - the merged-AND master, B at L1 and CK through the buffer, at slow and with rppd bcs: tail voltage and current, swing for A·B = 1 and A·B = 0
     - the same figures

``python3 -m knurl.sizing classes`` prints them for the point of [sizing]. The loop-gain bound lies at 0.104 um per uA, close to the drawn 0.1068, which gives 1.51. The B pair of the merged AND stands under the A pair with its gate at the same level, so it works in triode and its complement leaks part of the current into Q. Widening the A pair brings the A·B = 1 swing back, widening the B pair hardly does, and about 0.09 um per uA of A pair is needed for 250 mV with rppd bcs.

Search
------

``python3 -m knurl.sizing search`` starts from the point of [sizing] and moves one axis at a time over the values of [sizing.search], with the pair widths held as densities, for at most two rounds. Each point gets its checks and a band search at slow. A qualifying point is eligible and divides at 2.4 GHz or more with every latch output at the dynamic least swing; points are ranked by core energy among qualifying points, then by falling f_max among eligible ones (``knurl.sweep.rank``). The chosen point is the qualifying point of least core energy, or the fastest within 2% of that energy. Where no point qualifies, the nearest point is the eligible point of least core energy whose f_max at slow is within 5% of the best found, among the points that divide at 2.0 GHz where any does.

No point qualifies, and none divides at 2.0 GHz at slow. The search below started from the 150 uA point and moved to 300 uA in its first step, and no other axis moved it in either round. Its best point reaches 1.938 GHz at slow with 1489 fJ of core energy at 2.0 GHz. The nearest point is the 150 uA point, at 1.844 GHz and 744 fJ, within 5% of the best (1.841 GHz), and spec/cml.toml holds it in [sizing] with ``nearest = true``. [bias] moved to its I0, swing and densities, so the drawn cells are rebuilt there.

.. list-table::
   :header-rows: 1

   * - value
     - nearest point
     - best point
   * - I0
     - 150 uA
     - 300 uA
   * - swing
     - 300 mV
     - 300 mV
   * - data, A, B and clock pairs
     - 4.5, 13.5, 6.75 and 6 um
     - 9, 27, 13.5 and 12 um
   * - hold pair
     - 0.104 um per uA
     - 0.104 um per uA
   * - flip-flop clock buffer
     - 0.5·I0
     - 0.5·I0
   * - LC shift at slow with rppd wcs
     - 160 mV
     - 160 mV
   * - cell form
     - two rows
     - two rows
   * - f_max at slow
     - 1.844 GHz
     - 1.938 GHz
   * - core energy at 2.0 GHz at slow
     - 744 fJ
     - 1489 fJ

The steps around the best point show what each axis buys at slow. I0 buys little: 150, 200 and 300 uA reach 1.844, 1.891 and 1.938 GHz at twice the energy, and 100 uA misses the loop gain by 0.002. The two-row form reaches 1.938 GHz where one row reaches 1.641, because the wiring and the trunks shrink with the cells. A clock buffer at 0.75·I0 or I0 is no faster and at 1.5·I0 slower, because its wider pair loads the clock trunk. LC shifts of 200 and 240 mV leave the tails under 0.15 V at slow, and 120 mV is no faster than 160. An A pair of 0.06 um per uA reaches 2.000 GHz but leaves 242 mV for A·B = 1 with rppd bcs. A narrower clock pair is no faster and leaves the tail at 0.143 V, and a wider data or clock pair is no faster and misses the A·B = 1 swing by 1 or 2 mV. A 350 mV swing, a wider A or B pair and the 0.12 um per uA hold pair are slower.

Figures of the point
--------------------

``python3 -m knurl.sizing figures`` gives the point of [sizing] at both corners.

.. list-table::
   :header-rows: 1

   * - corner
     - f_max (GHz)
     - least swing per side at 2.0 GHz (mV)
     - clock swing per side at the clock pairs at 2.0 GHz (mV)
     - core energy at 2.0 GHz (fJ)
     - ratios at 2.0 GHz
   * - typ_1p20V_25C
     - 2.038
     - 261
     - 146
     - 830
     - 4, 5, 4
   * - slow_1p08V_125C
     - 1.844
     - 267
     - 144
     - 744
     - none

At 2.4 GHz at slow (``python3 -m knurl.sizing stages``) the outputs still swing, but they arrive late. The half period is 208 ps, and from the clock edge that opens each latch to its output crossing m1 takes 144 ps and q1 182 ps, while m2, q2, m3 and q3 take 391, 346, 376 and 384 ps. Q3 keeps 174 mV per side, the other outputs 233 to 317 mV. The clock at the clock pairs keeps 121 mV per side from a 291 mV input buffer, and the merged-AND masters' tails keep 0.148 V at the clock crossing. The stage that fails first is therefore the delay of every latch in the loop through FF2 and FF3, not a swing, and the flip-flop clock buffer at 0.5·I0 delivers only 121 mV to its clock pairs.

``python3 -m knurl.sizing classes`` gives the point's DC figures through its own buffer.

.. list-table::
   :header-rows: 1

   * - case
     - latch swing (mV)
     - latch tail (V, uA)
     - merged AND, A·B = 1 / A·B = 0 (mV)
     - buffer tail (V, uA)
     - LC high level (V)
   * - slow_1p08V_125C
     - 313
     - 0.167, 143.0
     - 297 / -329
     - 0.334, 75.1
     - 0.907
   * - slow_rppd_bcs
     - 263
     - 0.212, 148.1
     - 251 / -274
     - 0.343, 74.4
     - 0.940

The hold pair's loop gain is 1.501 at ss with rppd bcs scaled to 250 mV.

Dynamic least swing
-------------------

At speed a latch output does not reach its DC swing. ``python3 -m knurl.sizing dynamic`` finds, by a bisection of 8 steps, the least swing per side from which the latch of the [sizing] point, holding and clocked through its own buffer, regenerates to 90% of its DC swing within half a period at 2.4 GHz at slow. It is loaded as Q3 is, by the A pairs of two merged ANDs and 50 um of spaced trunk. [sizing.dynamic] states that figure times a margin of 1.25, rounded up to 10 mV. At the nearest point the run gives 196.9 mV, so the stated figure is 250 mV, up from the 190 mV of the first sizing point, whose latch regenerated from 151.2 mV. The search above ran with 250 mV. Two earlier searches with 190 mV, on the wiring of the cells drawn at 100 uA, chose the same nearest point. The toggle searches of the cells judge against the same figure.

Sensitivity
-----------

``python3 -m knurl.sizing sensitivity`` bisects, in 6 steps, the least sine amplitude per side at which the slice of [sizing] still divides 4, 5, 4.

.. list-table::
   :header-rows: 1

   * - corner
     - 1.5 GHz (mV per side)
     - 2.0 GHz (mV per side)
   * - typ_1p20V_25C
     - 7.0
     - 77.3
   * - slow_1p08V_125C
     - 4.7
     - does not divide with 150 mV

At 1.5 GHz the slice runs close to the rate at which its flip-flops oscillate by themselves, so a few mV of sine lock it, as a divider's sensitivity curve dips at its own oscillation. At 2.0 GHz at slow the slice does not divide with the full L1 swing either.

Device form and calibration
---------------------------

``python3 -m knurl.sizing confirm`` ran the nearest point and the 15 points one search step beside it at 2.0 and 2.4 GHz at slow in both device forms (3242 worker-seconds). Every verdict agreed, and the least swings agreed within 4 mV: no point divides at either frequency at slow in either form. A slice run at these frequencies took 12.9 worker-seconds on average in the multiplier form and 87.8 with one device per finger (from the times of the run files).

``make calibrate`` runs two bench latches at the point of [bias] as the toggle search's divide-by-2 at slow, beside two extracted cml_latch cells wired the same way, and compares the top dividing frequency and the least swing per side at 2.0 GHz within 10%. Each bench latch has its own clock buffer at the buffer share of [bias], as cml_latch is drawn. On the cells with their clock buffer, before their inner pairs were twisted, both gave 2.234 GHz, and 282.3 and 282.8 mV. The bench latch carries the drawn latch's own wiring, so this checks the device form and the replica, not the wiring scale of a cell form.

The drawn cells
---------------

The cells are drawn in one row with their clock buffer at I0 (Pair cells), not in the two rows with the buffer at 0.5·I0 of the nearest point, so their wiring is larger than the bench gives them there. ``python3 -m knurl.sizing wiring`` gives the drawn cml_latch 2.9 times and the drawn cml_dff 1.71 times the bench's wiring on every net: for instance 25.0 against 8.6 fF on CKI of cml_latch, and 36.4 against 21.3 fF on CKI and 23.1 against 13.5 fF on M of cml_dff. ``python3 -m knurl.sizing figures --drawn`` runs the slice at the point of [bias], with the drawn cells' wiring unscaled (305 worker-seconds on 3 workers). Its FF1 and FF2 take the drawn cml_dff's wiring, with B wired as A, and the merged AND with the 9 um B pair and the two dummies of the drawn cml_dffand; the drawn cml_dffand's own wiring is not used yet.

.. list-table::
   :header-rows: 1

   * - point
     - f_max at typ (GHz)
     - f_max at slow (GHz)
     - core energy at 2.0 GHz, typ / slow (fJ)
   * - nearest point of [sizing], two rows, buffer at 0.5·I0
     - 2.038
     - 1.844
     - 744 at slow
   * - point of [bias] as drawn, one row, buffer at I0
     - 1.813
     - 1.641
     - 960 / 864

The drawn form divides 0.23 GHz lower at typ and 0.20 GHz lower at slow, and takes 16% more core energy at slow (864 against 744 fJ), about what its three flip-flop buffers draw more at I0 than at 0.5·I0 (225 uA, 122 fJ per input cycle at 1.08 V and 2.0 GHz). Both figures stand in the pending list (library:sizing:drawn_wiring).

Budget
------

CI runs ``make sizing-point`` and ``make calibrate``: 8 and 57 ngspice runs, 23 and 59 worker-seconds on 8 workers, against the 1,000 worker-seconds of the slice's part of CI. The search, the band searches of ``figures`` (266 worker-seconds), the sensitivity (251) and ``confirm`` run outside CI.

Search results
--------------

The tables of every point come from ``python3 -m knurl.sizing report`` after ``python3 -m knurl.sizing search`` on 7 workers (4361 worker-seconds), run with the specification and the extracted cells of the commit that added this text. That search ran before the bench's merged AND took the drawn cml_dffand's two dummies, each gate on its own source, in place of one dummy with its gate on VSS. ``python3 -m knurl.sizing figures`` at the nearest point gives the same f_max (2.038 and 1.844 GHz) and core energy (744 fJ at slow) with the new dummies, and the search was not run again.

.. include:: sizing_search.rst
