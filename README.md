# knurl-divide

knurl-divide is a MOS current-mode logic (CML) cell library for IHP SG13G2 and the 4/5 dual-modulus prescaler slice built from it. Every cell runs from 1.2 V on sg13_lv_nmos devices with rppd loads and has no NWell. The layout of each cell is generated in Python with the project's own device primitives, and each cell is signed off by the `signoff` command.

## Setting up and running

On a fresh machine of the project's kind, two commands build the library and run the tests:

```
make library
make check
```

`make library` installs the Python packages of requirements.txt and writes everything it builds under build/. It writes the GDS of every cell and its LEF abstract, extracts every cell with `signoff extract`, and runs the DC bench of each cell at both corners and the extra DC case of spec/cml.toml, writing its figures to build/dc/CELL/CASE.json. It then characterises the extracted netlists with ngspice at both corners, searches the toggle rate of the latch pair and of both flip-flops (cml_dffand once with A fed back and once with B), measures the kit's sg13g2_dfrbp_1 as a divide-by-2 for comparison, and writes one Liberty library per corner, the Verilog models with their specify delays and the datasheet. `make check` runs pytest, the mirror-symmetry check of the extracted netlists, the sizing bench at the point of [sizing] with its calibration, and then `signoff run signoff/knurl.toml`. It fails when the verdict is SIGNOFF FAIL or SIGNOFF ERROR.

The committed views (lef/, lib/, verilog/ and doc/datasheet.md) are copies of what `make library` builds. `make views` refreshes them after a change, and CI never runs it, so signoff's rebuilt check compares each committed view with the one just built. `make waveform` measures the edge of a CML buffer stage and prints the driver waveform of the `[models]` table in signoff/knurl.toml. `make loopgain` prints the small-signal loop gain of the latch's hold pair at the slow corner and at slow with rppd bcs, and each scaled to the least swing of cml_latch.

`make convergence` searches every setup and hold of the built library again at a finer time step and with a longer running clock, and tries each flip-flop hold with the stored bit equal to the old data (doc/characterisation.rst, Tables). It takes longer than CI allows, so CI never runs it.

`make sizing` runs the sizing search of the prescaler slice, writes its report and measures the sensitivity of its point (doc/sizing.rst). It takes far longer than CI allows, so CI never runs it. `make sizing-point` runs the point of [sizing] in spec/cml.toml at 2.4 GHz at both corners and `make calibrate` compares the sizing bench's latch with the extracted cml_latch; `make check` runs both, and each prints its worker-seconds. `make channel` extracts the channel test structures with Magic and rewrites spec/channel.toml. `python3 -m knurl.sizing buffers` prints the tail of each buffer stage sized to carry its current at slow, which sets buffer_tail_um_per_ua in [bias]. `python3 -m knurl.sizing bpair` runs the merged-AND master at ss with rppd bcs for each B pair density of [sizing.b_pair] and prints the least one whose A·B = 1 swing clears the least swing by the margin, which sets b_um_per_ua in [bias]. `python3 -m knurl.sizing figures --drawn` runs the slice at the point of [bias] with the drawn cells' own wiring.

The project needs these tools on the machine: `signoff`, ngspice 45, Magic, Netgen and KLayout, with the ihp-sg13g2 kit under `$PDK_ROOT` (default /opt/pdk). Only a last line of SIGNOFF PASS from `signoff run` counts as signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

CI runs `.ci/run`, which installs the packages that the flow uses and then calls the two commands above, printing the time of each stage.

## Source tree

| path | contents |
|---|---|
| spec/cml.toml | supply corners, I0, target swing, level shifts, least DC figures, symmetry tolerance |
| cells/NAME.cdl | hand-written schematic of each cell |
| cells/NAME.py | layout source of each cell: its stages of device pairs, for the pair generator |
| knurl/pairs.py | pair-cell generator: sizes from the point of spec/cml.toml, mirrored stages with each clocked cell's own clock buffer stage, routing and pins (doc/cells.rst) |
| knurl/rules.py | rule table read from the kit's DRC values |
| knurl/devices.py | layer table and device primitives (sg13_lv_nmos, rppd, ptap1, vias) |
| knurl/template.py | rails, VBN rail, site grid, pin tracks, side keep-out |
| knurl/lef.py | LEF abstract written from the GDS |
| knurl/dcbench.py | DC bench runs at the corners and the extra DC cases, or at those named with --case, and their figures |
| knurl/symmetry.py | capacitance of each pair to the rails, from the extracted netlist |
| knurl/characterise.py, knurl/benchdeck.py, knurl/measure.py, knurl/ngspice.py | characterisation runs on the extracted netlist, deck writer, waveform measurements, ngspice runner |
| knurl/convergence.py | constraints of the built library searched again at a finer step and a longer running clock |
| knurl/toggle.py, knurl/driver.py, knurl/kitflop.py | toggle-rate search of a divide-by-2, CML buffer stage and its driver waveform, the kit flip-flop's toggle rate |
| knurl/liberty.py, knurl/verilog.py, knurl/datasheet.py | Liberty per corner, Verilog with specify delays from the typical Liberty, datasheet with cell sizes beside the kit flip-flop's |
| knurl/schematic.py | ngspice netlist of a cell's CDL, for the second simulation in the tests |
| knurl/loopgain.py | loop gain of a cell's cross-coupled hold pair, from its CDL |
| knurl/slicedeck.py | sizing bench's slice: sizes of a point, subcircuits, the slice deck and the judgement of its run |
| knurl/sizing.py, knurl/sweep.py | search of the operating point on the slice, its checks and figures, and the choice of the point |
| knurl/floorplan.py, knurl/channel.py, spec/channel.toml | slice floorplan with trunk lengths, channel test structure and its extracted capacitance per um |
| benches/ | ngspice decks that signoff runs as benches |
| lef/, lib/, verilog/, doc/datasheet.md | committed views, refreshed by `make views` |
| signoff/knurl.toml, signoff/pending | sign-off configuration and the open items |
| doc/design_review.rst | review table of the plan |
| doc/cells.rst, doc/sizing.rst, doc/characterisation.rst | pair cells, sizing bench, characterisation |
| tests/ | pytest, own inputs in tests/cases, planted faults in tests/faults |

Python packages are pinned in requirements.txt. Python 3.11 is used as installed on the machine.
