Pair cells
==========

Every CML cell of the library is drawn by one generator, knurl/pairs.py. A cell source under cells/ lists its stages, and each stage lists its device pairs from the centre outward in the order and form of the CDL (name, drain, gate and source of the left device, then of its mirror image), followed by its two loads. The generator computes every size from the operating point, places the mirrored halves of each stage, and routes the gates, the outputs and the pins. A new point in spec/cml.toml rebuilds every cell with no edit to a cell source. The hand-written CDL of a cell must then be rewritten, and ``tests/test_pairs.py`` names every device whose CDL size no longer matches.

Sizes
-----

The point is the [bias] table of spec/cml.toml: the tail current I0, the target swing, and the width of each role per uA of I0.

.. list-table::
   :header-rows: 1

   * - role
     - width at the drawn point (100 uA)
     - per uA
   * - input pair, each device
     - 10.68 um, 6 fingers
     - 0.1068 um
   * - clock pair, each device
     - 16 um, 8 fingers
     - 0.16 um
   * - hold pair, each device
     - 10.68 um, 6 fingers
     - 0.1068 um
   * - tail, split into two mirrored devices
     - 32 um, 16 fingers, L = 0.5 um
     - 0.32 um
   * - rppd load
     - 0.5 um wide, 5.63 um long
     - 0.005 um of width

Fingers are at most 2 um wide, so every device's width divides into whole fingers on the 5 nm grid. The load width scales with I0 and never falls under the kit's least rppd width, and its length follows from R = swing / I0 by a fit of the kit's rppd model at that width at typical (two ngspice runs, ``pairs.rppd_fit``). Twice the I0 at the same densities therefore doubles every width and halves the load. A point whose fingers fall under the least contacted width, or whose load is longer than the 6.12 um that the frame holds, is refused with a message. The second case covers every point under about 93 uA at a 300 mV swing, which needs a folded load (signoff/pending, library:pairs:folded_load).

Placement
---------

Each stage is an even number of sites wide and is its own mirror image about its centre. From the centre outward it holds a 0.9 um centre gap, the device pairs in the order given with 0.5 um between islands, and the two loads at its edges. Devices stand with their Activ top at 4.75 um and their gate bars above it. Below them, Metal2 tracks carry the stage's outputs (2.25 um) and its inner nets (1.75, 1.25, 0.75 and 0.25 um); the inner tracks reach equally far on both sides of the centre. Tails take their sources to VSS on Metal1 and their gates to the VBN rail on a Metal2 drop. Stages abut side by side in the order given.

Routing
-------

Gates reach Metal3 lines on Metal2 stubs that stand on the 0.48 um track grid, each stub and its mirror image placed as a pair. Every signal pin is a vertical Metal2 column that reaches the top edge of the cell, the two pins of a pair on adjacent tracks. The outputs of a stage rise from their track at the stage's centre: on its two centre tracks when they are pins, one track further out when they are inner nets. Each net pair is routed in one of four ways.

.. list-table::
   :header-rows: 1

   * - kind
     - used for
     - routing
   * - crossed
     - a hold pair, whose gates each sit on the far side of the other net's riser
     - both nets on one height, one of them hops over the other on Metal4 and lands on its riser at 5.05 um, between two line heights
   * - split
     - a pair whose nets lie on either side of their pins, with the pins on the stage's centre tracks
     - both nets on one height, as mirror images
   * - twisted
     - any other pin pair
     - two heights over one span that is even about the twist; at the twist (the stage's centre, or the cell's for a pair that spans stages) the first net turns on Metal4 and the second bridges over it on Metal5, and the first net's lines stop half a bridge short of either end to make up for the bridge. A pin pair off its stage's centre has a second pair of pin columns at its mirror image
   * - apart
     - any other inner pair
     - two heights, each net over its own extent, made even about the centre of each stage's pin pairs, as far as their gates reach and 2 um more, and about the middle of each pin pair whose gates span stages

The Metal3 heights are 5.55, 6.55, 7.05 and 6.05 um above the gate bars and 4.55 and 3.0 um beside the VBN rail, in that order of use. Cross-coupled pairs take the first height, then centred split pairs, clock pairs, other pin pairs and inner pairs. The result of these rules is a cell that is a mirror image of itself for each pair of pins, apart from the crossing of a hold pair, and the symmetry check compares the extracted capacitance of each pin pair to VDD, VSS and VBN.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - stages
     - size (um)
     - area (um²)
   * - cml_latch
     - one latch, transparent while CK is high
     - 45.12 by 7.56
     - 341.1
   * - cml_dff
     - master (M, M_N, transparent while CK is low), then slave (Q, Q_N)
     - 90.24 by 7.56
     - 682.2
   * - sg13g2_dfrbp_1 (kit, for comparison)
     - static CMOS flip-flop with reset
     - 13.92 by 3.78
     - 52.6

The pin classes are those of the sizing table: D, D_N, Q and Q_N are L1 and CK and CK_N are LC. cml_dff has one clock pair, so its master and slave clock pairs share one driver. The sizing bench and the slice floorplan drive them from two buffers (pins CKM and CKS), which stands open in signoff/pending (library:slice:flip_flop_clocks).

Wiring
------

``python3 -m knurl.sizing wiring --assumed NETLIST`` prints, for each net of the drawn cells, its extracted wiring capacitance beside what the sizing bench gives that net. The bench gives each latch the wiring of the extracted cml_latch, and cml_dff that of two latches with no wire between them. The figures below compare the drawn cells with the latch that the sweep of the sizing bench read, which was extracted at commit 5a205e7.

.. list-table::
   :header-rows: 1

   * - cell
     - net
     - sweep's assumption (fF)
     - drawn (fF)
   * - cml_latch
     - D / D_N
     - 1.72 / 1.73
     - 6.29 / 6.35
   * - cml_latch
     - CK / CK_N
     - 4.00 / 4.01
     - 6.19 / 6.22
   * - cml_latch
     - Q / Q_N
     - 11.44 / 12.10
     - 13.65 / 13.84
   * - cml_dff
     - D / D_N
     - 1.72 / 1.73
     - 2.65 / 2.65
   * - cml_dff
     - CK / CK_N
     - 8.02 / 8.02
     - 18.91 / 17.45
   * - cml_dff
     - M / M_N
     - 13.16 / 13.83
     - 31.26 / 27.32
   * - cml_dff
     - Q / Q_N
     - 11.44 / 12.10
     - 13.78 / 13.63

Every output and clock net carries more wiring than the sweep assumed. The pins now reach the top edge, and the master-to-slave net of cml_dff crosses the whole cell, a wire that the bench's model of a flip-flop as two latches left out. The sizing bench now reads the drawn latch, so ``make sizing-point`` and ``make calibrate`` run with it. The sweep itself was not rerun. No point of it divided at 2.4 GHz at slow with the smaller wiring, and more capacitance on every net cannot raise a point's f_max, so no point can qualify on the drawn cells either (signoff/pending, library:sizing:drawn_wiring).
