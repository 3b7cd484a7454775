Pair cells
==========

Every CML cell of the library is drawn by one generator, knurl/pairs.py. A cell source under cells/ lists its stages, and each stage lists its device pairs from the centre outward in the order and form of the CDL (name, drain, gate and source of the left device, then of its mirror image), followed by its two loads. A clock buffer stage also names its two common-mode resistors and the node between them and the loads. The generator computes every size from the operating point, places the mirrored halves of each stage, and routes the gates, the outputs and the pins. A new point in spec/cml.toml rebuilds every cell with no edit to a cell source. The hand-written CDL of a cell must then be rewritten, and ``tests/test_pairs.py`` names every device whose CDL size no longer matches.

Sizes
-----

The point is the [bias] table of spec/cml.toml: the tail current I0, the target swing, and the width of each role per uA of I0.

.. list-table::
   :header-rows: 1

   * - role
     - width at the drawn point (150 uA)
     - per uA
   * - input pair, each device
     - 4.5 um, 3 fingers
     - 0.03 um
   * - clock pair, each device
     - 6 um, 3 fingers
     - 0.04 um
   * - hold pair, each device
     - 15.6 um, 8 fingers
     - 0.104 um
   * - tail, split into two mirrored devices
     - 48 um, 24 fingers, L = 0.5 um
     - 0.32 um
   * - rppd load
     - 0.75 um wide, 5.59 um long
     - 0.005 um of width
   * - clock buffer pair, each device
     - 4.5 um, 3 fingers
     - 0.03 um per uA of the buffer's current
   * - clock buffer tail, split into two mirrored devices
     - 43.45 um, 22 fingers, L = 0.5 um
     - 0.29 um per uA of the buffer's current
   * - clock buffer rppd load
     - 0.75 um wide, 5.49 um long
     - 0.005 um of width
   * - clock buffer common-mode rppd, two in parallel
     - each 0.5 um wide, 3.52 um long
     - 0.005 um of width per uA of its half of the current
   * - merged AND's A pair, each device
     - 13.51 um, 7 fingers
     - 0.09 um
   * - merged AND's B pair and its two dummies, each device
     - 9 um, 5 fingers
     - 0.06 um

Fingers are at most 2 um wide, so every device's width divides into whole fingers on the 5 nm grid. The load width scales with I0 and never falls under the kit's least rppd width, and its length follows from R = swing / I0 by a fit of the kit's rppd model at that width at typical (two ngspice runs, ``pairs.rppd_fit``). Twice the I0 at the same densities therefore doubles every width and halves the load. A point whose fingers fall under the least contacted width, or whose load is longer than the 6.12 um that the frame holds, is refused with a message. The second case covers every point under about 93 uA at a 300 mV swing, which needs a folded load (signoff/pending, library:pairs:folded_load).

Each clocked cell has its own clock buffer, a stage that takes CK and CK_N at L1 and drives the clock pairs over CKI and CKI_N at the LC levels. Its current is buffer_share times I0, and [bias] draws it at I0. Its pair has the data pair's width per uA of that current. Its tail is sized by two DC runs at slow to carry the buffer's current at its own drain-source voltage, 0.29 um per uA (``python3 -m knurl.sizing buffers``, which prints 0.2900 at the drawn point). Its loads hang from a common-mode node, CMB, and two common-mode rppd in parallel hold CMB at the LC shift below VDD. Each of them carries half the buffer's current and is sized for twice the shift's resistance at slow with rppd wcs. The buffer's resistors end a wide-line Metal1 space (M1_e) below the VDD rail and keep EXTB_c above the ptap strip, so a load there holds at most 5.49 um, which makes a swing of 295 mV at I0 at typical ([bias] buffer_swing_mv). The 0.5 share of the sizing bench's nearest point needs 4000 ohm loads, which the frame holds only as folded rppd, so the cells draw the buffer at I0 (signoff/pending, library:pairs:folded_load).

The merged AND's B pair is sized on the DC bench of the master alone (``python3 -m knurl.sizing bpair``). With B at L1, the B_N device still conducts a little while B is high, and this current lowers the swing for A·B = 1. A wider B pair lifts the common source of the B pair and shuts the B_N device off harder. The command runs the master at ss with rppd bcs for each density of [sizing.b_pair] and takes the least density whose A·B = 1 swing clears the least swing by 5 mV.

.. list-table::
   :header-rows: 1

   * - B pair, per uA
     - width
     - A·B = 1 swing (mV)
     - A·B = 0 swing (mV)
   * - 0.045
     - 6.75 um
     - 250.7
     - 274.5
   * - 0.06 (drawn)
     - 9 um
     - 255.4
     - 276.8
   * - 0.075
     - 11.25 um
     - 257.9
     - 278.0
   * - 0.09
     - 13.5 um
     - 259.3
     - 278.8

Placement
---------

Each stage is an even number of sites wide and is its own mirror image about its centre. From the centre outward it holds a 0.9 um centre gap, the device pairs in the order given with 0.5 um between islands, and the two loads at its edges. A clock buffer stage has a common-mode resistor outside each load, 0.85 um from it so that their SalBlocks keep Sal_b apart. The upper heads of its loads and common-mode resistors are joined on Metal1 under the VDD rail into CMB, and the lower head of each common-mode resistor rises to the VDD rail on Metal2 over its body. Devices stand with their Activ top at 4.75 um and their gate bars above it. The right device of a pair is the mirror image of the left one, its terminals included, so that with an odd finger count both devices have their drain at the same end as seen from the centre. Below the devices, Metal2 tracks carry the stage's outputs (2.25 um) and its inner nets (1.75, 1.25 and 0.75 um). The inner tracks reach equally far on both sides of the centre. A lower track would bring its Metal1 via pads within M1_b of the VSS rail. A stage with a fourth inner net, such as the merged-AND master, shares a track between two nets. The fourth net takes the track of a net whose pairs all lie nearer the centre, with one piece on each side beyond that net's track, and the two pieces are joined across the centre on Metal3, where no other Metal3 runs below the devices. A dummy device whose gate is its own source has its gate strip joined on Metal1 to the source stripe at one end of the device, the outer one where that is a source. Tails take their sources to VSS on Metal1 and their gates to the VBN rail on a Metal2 drop. Stages abut side by side in the order given. The cell sources list the hold pair first, at the centre, because an input or clock pair of three fingers there leaves no Metal2 track over its gates beside the output risers.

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
     - two heights over one span that is even about the twist; at the twist (the stage's centre, or the cell's for a pair that spans stages) the first net turns on Metal4 and the second bridges over it on Metal5. A pin pair off its stage's centre has a second pair of pin columns at its mirror image
   * - stage-twisted
     - an inner pair whose gates and risers lie in more than one stage, such as CKI/CKI_N and M/M_N
     - two heights over the whole of each stage from the first to the last that the pair reaches; the nets swap heights at each of those stages' centres, so that every stage, itself a mirror image, sees both nets alike
   * - apart
     - any other inner pair
     - two heights, each net over its own extent, made even about the centre of each stage's pin pairs, as far as their gates reach and 2 um more, and about the middle of each pin pair whose gates span stages

The Metal3 heights are 5.55, 6.55, 7.05 and 6.05 um above the gate bars and 4.55 and 3.0 um beside the VBN rail, in that order of use. The landing height of the crossed pairs, 5.05 um, also carries lines, but only where no choice of the other six heights is left and never where a crossed pair lands. Cross-coupled pairs take their heights first, then centred split pairs, clock pairs, other pin pairs and inner pairs. Each pair takes its first choice that leaves every later pair a choice too. Where a later pair is left none, the earlier pairs take their next choices, up to 20,000 choices in all. Two heights under 1 um apart are tried only where no plan without them is found, and a latch's outputs try the heights above the VBN rail before those beside it. The master of cml_dffand needs all of this, because it holds the A pins' line and the twists of the B pins, of M and of CKI, seven heights near its centre. The B pair takes 5.05 and 6.55 um and twists 1.92 um left of the centre, clear of the Metal4 turns of M (6.05 and 7.05 um) and CKI (3.0 and 4.55 um) there. Earlier plans of the same cell show what this is worth. With M on 6.55 and 7.05 um, 0.5 um apart, M and M_N had 17.6 fF between them against 6.3 fF, and with M beside the VBN rail 18.9 fF to VBN. The extracted cell then toggled at 1.23 to 1.45 GHz at typ, against 1.59 GHz as drawn (``python3 -m knurl.toggle cml_dffand`` on each plan). The price is the symmetry of the B pins, whose lines are even about the twist and not about the master's centre (library:symmetry:cml_dffand in the pending list). The result of these rules is a cell that is a mirror image of itself for each pair of pins, apart from the crossing of a hold pair, the inner nets of the clock pair and the twists themselves. The symmetry check (``python3 -m knurl.symmetry``) compares the extracted capacitance of each pin pair, and of each inner pair that the extraction names NET and NET_N (the buffer's outputs CKI/CKI_N, the master's outputs M/M_N), to VDD, VSS and VBN. Routed apart, the inner pairs missed by up to 95%: the net of a pair on the height beside the VBN rail had up to 11.1 fF to VBN against 0.6 fF for the other. Twisted at each stage's centre, every inner pair is within 5%, and the cml_dff toggled to 1.92 GHz at slow, against 2.02 GHz with the inner pairs apart, because their lines now run over each stage whole (1.938 GHz with the mirrored device terminals, ``make toggle``). Eight pin rows stay over the tolerance, each of a D, B or CK pin pair beside an inner pair's twist at its stage's centre or, for B, twisted off it, the largest 0.07 fF apart (library:symmetry in the pending list). The twist is not a mirror image of itself, and moving it 1.92 um off the centre turned the CK pins' difference over instead of removing it.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - stages
     - size (um)
     - area (um²)
   * - cml_latch
     - clock buffer, then one latch, transparent while CK is high
     - 80.64 by 7.56
     - 609.6
   * - cml_dff
     - clock buffer, master (M, M_N, transparent while CK is low), then slave (Q, Q_N)
     - 127.68 by 7.56
     - 965.3
   * - cml_dffand
     - clock buffer, merged-AND master (M = A·B, transparent while CK is low), then slave (Q, Q_N)
     - 144.96 by 7.56
     - 1095.9
   * - sg13g2_dfrbp_1 (kit, for comparison)
     - static CMOS flip-flop with reset
     - 13.92 by 3.78
     - 52.6

The kit's KLayout LVS deck, run by hand on the GDS of each cell against its CDL (``python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/gds/CELL.gds --netlist=cells/CELL.cdl --topcell=CELL``), reports that the netlists match for all three cells as drawn; CI runs signoff's LVS, not this deck.

Every signal pin is L1. The clock buffer stage is 33.6 um wide, 42% of cml_latch and 26% of cml_dff, mostly its tail: 22 fingers of 0.5 um length at most 2 um wide. In cml_dff it stands first, because between the master and the slave it lengthens M and M_N: with it in the middle, the extracted cml_dff kept 223 mV per side at 2.0 GHz at slow, against 253 mV with it first (one run each of ``knurl.toggle.point`` at 2.0 GHz, inner pairs routed apart).

Merged-AND flip-flop
--------------------

cml_dffand is cml_dff with the AND of the prescaler's FF1 and FF2 merged into its master. The master stacks the A pair on the B pair on the clock pair on the tail. While the master tracks, the B device (MBM) passes the tail current to the A pair, and the B_N device (MBNM) draws it from M directly, so M = A·B. The B_N device drains one output only, so a dummy of its size (MBDM) drains the other, and a second dummy (MBEM) mirrors the B device on the A pair's common source. Each dummy's gate is tied to its source, the B pair's common source SCM, so neither conducts and neither adds capacitance to a rail. The two outputs M and M_N of the master, which the dummies balance, are within 2.4% of each other to every rail (``python3 -m knurl.symmetry cml_dffand``). The master's four inner nets (SBM, SAM, SCM and TM) need the bridged fourth track described above: TM shares the track of SAM and crosses the centre on Metal3.

Wiring
------

The sizing bench gives each cell of the slice the wiring of the extracted cml_latch or cml_dff, scaled by the width of the cell in the point's form over the width of the drawn cell. ``python3 -m knurl.sizing wiring`` prints, for each net of the drawn cells, the wiring that the bench gives it at the point of [sizing] beside its own. At the nearest point the bench's cells are drawn in two rows with the clock buffer at 0.5·I0, so it gives the latch stage 0.345 and the flip-flop 0.585 times the wiring of the one-row cells drawn with their clock buffer at I0.

.. list-table::
   :header-rows: 1

   * - cell
     - net
     - bench at the nearest point (fF)
     - drawn (fF)
   * - cml_latch
     - D / D_N
     - 1.44 / 1.43
     - 4.18 / 4.14
   * - cml_latch
     - CK / CK_N
     - 0.47 / 0.47
     - 1.37 / 1.37
   * - cml_latch
     - CKI / CKI_N
     - 8.64 / 8.58
     - 25.03 / 24.86
   * - cml_latch
     - Q / Q_N
     - 4.34 / 4.39
     - 12.56 / 12.72
   * - cml_dff
     - D / D_N
     - 1.73 / 1.71
     - 2.95 / 2.92
   * - cml_dff
     - CK / CK_N
     - 0.80 / 0.80
     - 1.37 / 1.37
   * - cml_dff
     - CKI / CKI_N
     - 21.32 / 21.38
     - 36.36 / 36.46
   * - cml_dff
     - M / M_N
     - 13.52 / 13.54
     - 23.05 / 23.09
   * - cml_dff
     - Q / Q_N
     - 7.25 / 7.34
     - 12.36 / 12.52

These figures come from ``python3 -m knurl.sizing wiring`` on the cells drawn with their clock buffer, the stage-twisted inner pairs and mirrored device terminals. The drawn wiring is larger than the bench assumed, so ``python3 -m knurl.sizing figures --drawn`` reruns the slice with it; the Sizing bench document (The drawn cells) gives the difference, 0.20 GHz lower f_max at slow.
