Characterisation
================

Every timing, power and capacitance figure of the Liberty libraries comes from ngspice runs on the netlist that ``signoff extract`` writes (build/extracted/CELL.spice), with the kit's .spiceinit, the corner libraries of spec/cml.toml, and the bias fixture and level table of the cell's entry in signoff/knurl.toml. ``make characterise`` runs ``python3 -m knurl.characterise``, which writes build/char/CELL/CORNER.json. ``knurl.liberty`` turns those files into one library per corner (build/lib/knurl_CORNER.lib), ``knurl.verilog`` writes the Verilog models from the typical library, and ``knurl.datasheet`` writes doc/datasheet.md.

Runs
----

Each run is one ngspice analysis held to one thread, in a folder of its own under build/char/CELL/CORNER. The jobs of every corner go to one pool of ``nproc`` workers: per cell and corner one job of constraint searches, one of clock arc runs (and one of data arc runs for the latch) over every slew, one of static states and one of the VBN capacitance. A run that prints an ngspice error, exits non-zero or writes no waveform stops the characterisation with a message; no table entry is ever left at zero.

The runs of one job whose decks hold the same circuit, so that they differ only in their title, the values of their PWL sources and the stop time, run in one ngspice process in pipe mode that keeps the circuit loaded. Each later run sets the sources that changed with ``alter`` and runs the control block again in its own folder, where run.sp holds the whole deck and run.log what ngspice printed for it. The kit's model library and each subcircuit instance are then parsed once. Every transient analysis starts from a fresh operating point, and a run in a kept circuit writes the same waveforms to the last digit as the same deck run alone. A job keeps at most 16 circuits and closes them when it ends.

Every run includes a copy of the extracted netlist in which the parallel fingers of each device (the same gate, bulk, width, length and diffusion nets) are written once, with m set to their count and the mean of their junction areas and perimeters, each finger turned to the first one's drain and source (build/char/CELL/CORNER/CELL.spice). The junction charge and current are linear in area and perimeter and the fingers share their bias, so the circuit is the same: the extracted cml_dff with its clock buffer has 24 devices to evaluate instead of 140 fingers. One flip-flop run at typ with a 2 ps largest step put Q's crossing 1 fs apart on the two netlists, and took 1.61 s against 7.38 s; at the 50 ps largest step of the arc runs the crossings differ by 0.25 ps, the time steps' own noise. Characterising with only identical finger lines merged, and with whole devices merged, gave delays and slews within 2.3 ps (1.6%) and constraints within 1.6 ps of each other. ``make characterise`` prints, for each cell and corner, its ngspice runs and their worker-seconds by kind of run. The budget is 200 worker-seconds for each latch or flip-flop and corner, on the 2 cores that CI may have.

.. list-table:: Worker-seconds printed by ``taskset -c 0,1 python3 -m knurl.characterise cml_latch cml_dff cml_dffand --workers 2`` (cores 0 and 1, while pytest and signoff used the other six cores), and by ``make characterise WORKERS=8`` within ``make library`` on the 8 cores of the same machine
   :header-rows: 1

   * - cell
     - typ_1p20V_25C, 2 cores
     - slow_1p08V_125C, 2 cores
     - typ_1p20V_25C, 8 workers
     - slow_1p08V_125C, 8 workers
   * - cml_latch
     - 69
     - 65
     - 72
     - 71
   * - cml_dff
     - 117
     - 111
     - 118
     - 122
   * - cml_dffand
     - 294
     - 295
     - 309
     - 314

Each figure is the wall time of the cell's ngspice runs at that corner, so it moves with the machine's load. cml_dffand takes about half as much again as the budget of 200 (library:budget:cml_dffand in the pending list). On 2 cores it spent 68 and 67 s in its clock runs and 222 and 224 s in its constraint searches, in 253 and 272 ngspice runs, and the three cells took 491 s of wall time; on 8 workers they took 282 s, most of it in the constraint job of cml_dffand. The constraint searches take most of the time because they run at the 5 ps step and each running copy runs its last clock cycle (Tables).

A deck holds one or more copies of the cell, each with its own supply source and its own loads, and one bias fixture that they share. The fixture's output is filtered far below the time scale of a run, so each copy sees the bias of a copy alone. The operating point starts from the fixture's own solution and from the stored state of each copy, so that the bistable latch starts where the run means it to.

A flip-flop copy has a fixture of its own, and its outputs are held at the stored state while the operating point is found. The nodes inside each copy start from the operating point of one copy alone at the same input levels and held outputs, found once in a run of its own and kept under build/char/CELL/CORNER/points. ngspice then needs no gmin stepping: a constraint run of four copies of cml_dffand took 1.07 s against 2.12 s, and no node had moved by more than 2 nV at its end. The tables of cml_dff came out the same to 0.3 fs.

As each flip-flop copy has a fixture of its own, its clock arc run takes the first load alone through the whole plan, and the other loads in a deck that stops with the last capture's window, since the steps after it are taken at the first load only. The other loads' deck takes its time steps from their own edges alone: the tables of cml_dff and cml_dffand so made differ from those of one deck of every load by at most 1.0 ps in delay, 1.1 ps in slew and 0.8 fJ in energy, the last where two captures within 0.1 ps of each other swapped which was the slowest. The latch's copies share their fixture, so its clock arc keeps every load in one deck.

Inputs are driven at the levels of their pin class by the edge of a CML buffer stage: a stage with the latch's input pair, tail and loads, driven by another such stage and loaded by one cml_latch data pair. ``make waveform`` measures that edge at the typical corner and prints it in units of its 20 to 80% slew. The same shape stands in the ``[models]`` table of signoff/knurl.toml, so that signoff drives the cell as the characteriser does. The edge is scaled to each slew of the tables.

Thresholds
----------

An input crosses its threshold at 50% of its stated swing, that is half way between the two levels of its class. An output is measured against the swing that it actually makes in the run, from its value before the input edge to its value at the end of the window: the delay ends at 50% of that swing, and the slew runs from 20 to 80%. Each window must end with the output moving by less than 1% of its swing, or the run fails.

Tables
------

Delay and slew tables are five input slews (20, 60, 120, 220 and 400 ps) by five loads on each output of the pair (1, 6, 16, 35 and 70 fF). Where the second difference along either axis shows that a straight line between two points misses the curve by more than 3%, the midpoint joins the table, at most two on each axis.

Setup and hold are tables over the clock slew (20, 120 and 400 ps), with the data slew equal to the clock slew and 1 fF on each output. A data edge near the closing edge of the clock either is taken (setup works where the output ends on the new data) or is not (hold works where no output moves by more than half its swing). Each constraint is the worst of the recipe's histories before the clock edge. In a rested history the clock rests at its idle level from the start. In a running history it has run at its shortest phases, 0.6 ns plus the clock edge each way (0.66 ns at 20 ps slews, 1.8 ns at 400 ps), for at least 20 ns before a last cycle that ends at the clock edge. The setup and hold tables of the latch and of both flip-flops hold only for clock phases this long or longer, and the Liberty states no min_pulse_width. A flip-flop's histories also set the stored bit equal or opposite to the old data, and its hold is the worst of the two with the bit opposite. With the bit equal, the slave passes the bit that it already holds as the master closes, whereas a slave that flips pulls the master's outputs together through the gate-drain charge of its data pair just as the master regenerates. The latch has the rested and the running history with the bit equal.

A running copy starts from the state of its running clock. One run for each data level, stored bit and slew lets the clock run for 20 ns from the operating point and keeps every node voltage of the copy at the moment that the trial starts (``running_point``). The trial holds those voltages while ngspice finds its operating point (an ``.ic`` line), so it runs the last cycle alone. The common source of the A pair of cml_dffand floats while B is low and follows the clock for nanoseconds, so the running history sets the setup of B (37.0 ps at slow and 20 ps slews).

Constraint runs take a largest step of 5 ps, and the arc, static and bias runs take 50 ps. A setup or hold boundary is a point of regeneration, where the outputs part from a difference too small for the truncation error to see, so the boundary moves with the step. ``make convergence`` (``python3 -m knurl.convergence``) searches every constraint of the built library again to 0.25 ps, in the history that set it, at 5 ps and at 1 ps, and for a running history with the clock running for 40 ns. It also tries every flip-flop hold with the bit equal two resolution steps short of its table. On the tables of this library it moved no boundary by more than 0.19 ps with the finer step and 0.37 ps with the longer clock (the setup of B rising at typ and 20 ps), put every table value on the passing side of its boundary within the study's resolution, and found every equal-bit hold working. It made 1598 ngspice runs in 3141 worker-seconds on 7 workers.

A copy among others in one deck takes the time steps of all their edges, so each trial runs as a deck of one copy, in the kept circuit of its data pin, data edge and history. The trials of one step of the searches with one sense of data edge and the clock at rest share the moment of the clock edge and the end of the run, set by the trial farthest from the edge, and so do those whose clock is running, so that the resting copies do not run through the last cycle (at 400 ps slews a run lasts 6.6 ns with the cycle and 2.9 ns without it). The three slews are searched one after another in one job. At 120 ps the rising data edge is bisected from a bracket of 75 ps plus a tenth of the driver edge on either side of the clock edge until 2 ps are left, in the history that the cell's recipe names first for each constraint (the running one for setup). The rising edge at 20 and 400 ps starts from a bracket about the 120 ps result, 6 ps plus 2% of the change in driver edge on either side, in the history that was worst at 120 ps. Each falling edge starts from 6 ps on either side of the rising edge's result at its slew. A search whose middles all give one verdict tries the end beyond them, and where that end gives the same verdict its bracket is moved by its own width, at most four times. Each result is then tried once in every other history of its constraint, in one step for each data edge. A history that fails there is searched upward from it, and the table takes the largest result, so every history works at the table value and the worst fails within 2 ps below it.

cml_dffand takes A AND B in its master. The constraints of each of A and B are taken with the other pin held high, in the flip-flop's histories. The setup and hold of B lie far apart for its two data edges: a rising B reaches M through the A pair, a falling B through its own drain. At typ and 120 ps slews the setup of B is 26 ps with B rising and 2 ps with it falling, and 41 and -33 ps at 400 ps, so each falling edge is searched as the rising edge is, from the whole bracket at 120 ps and from its own result there at the other slews. The constraints of both pins also move by up to 28 ps from 120 to 20 ps slews and 37 ps to 400 ps, so the brackets at 20 and 400 ps are 6 ps plus 8% of the change in driver edge on either side.

Pin capacitance is the charge that the input source delivers over an edge, divided by the step of its level, averaged over the edges with the latch open and closed. The capacitance of VBN is the charge over a 20 mV step from the fixture's level.

The latch's timing arcs are D to Q and Q_N (combinational, while CK is high) and CK to Q and Q_N (rising edge). The state of a pair is one bit, so D_N and CK_N carry capacitance but no arc.

The flip-flops have the CK arcs alone. The output of cml_dffand falls on CK in three states of A and B (A low, B low, or both), and its clock run captures each of them once, between three rising captures with both pins high. Every table point takes the delay of the slowest capture of that output edge, with its slew and energy, so that the table holds for any state of the other pins. The three states of a falling output differed by up to 2.2 ps at typ, with A high and B low the slowest. Every capture follows a clock that rested low for at least 2.6 ns beyond its two edges.

Power
-----

Leakage is the power of every source in four static states, the bias fixture's supply included, as signoff counts it; so the fixture's reference of I0 shows in every state. The datasheet gives the cell's own supply current apart from it, and splits that current between the clock buffer and the latch tails from the DC bench (build/dc/CELL/CORNER.json).

The energy of an edge is the energy from the supplies over its window beyond the static power at the start of the window, less the C·VDD² of the load on the output that rises, as signoff defines pin energy. A CML cell draws its tail current whatever it does, so the supplies give nearly the same energy in every state, and what is left is close to the load term with its sign turned. The energy of the pair is carried by the true output alone, so that a tool that sums the pins counts it once. Energies of the data pin with the latch closed and of the clock pin with the output standing are written as input pin power.

The input power of cml_dffand is written in these states.

.. list-table::
   :header-rows: 1

   * - pin
     - when
     - edges
   * - A
     - ``!CK&B``
     - A moves M while the master is transparent
   * - B
     - ``!CK&A``
     - B moves M while the master is transparent
   * - CK
     - ``(A&B&IQ)|(!A&!IQ)|(!B&!IQ)``
     - the output stands
   * - A, B
     - ``CK``
     - the master holds

Its leakage is taken in six states, four with B high as those of cml_dff and two with B low.

Toggle rate
-----------

``make toggle`` runs ``python3 -m knurl.toggle``. For cml_latch two extracted cells form a divide-by-2: the master is open while the clock is low and takes the slave's complement output. For cml_dff one extracted flip-flop takes its own complement output (Q_N to D and Q to D_N); D and Q are both of class L1, so no level shift is needed. The clock comes from a CML buffer stage driven by a square wave with 20 ps edges at the L1 levels. The stage shifts its output by the CK pins' shift below VDD in signoff/knurl.toml, which is 0 mV now that CK is an L1 pin, so it drives the cells' own clock buffers at the L1 levels. The run starts from a stated state (Q low, and the master passing its complement), skips the settling cycles of the ``[toggle]`` table of spec/cml.toml and judges the measured cycles.

A point passes where every output, the master's included, divides by exactly 2, crossing once after every clock edge, and swings per side by at least the dynamic least swing of spec/cml.toml (250 mV). The search runs every point of the grid, takes the dividing band that holds the design frequency (or the nearest band below it), and bisects the grid interval above that band to the stated resolution. A search in which no point divides fails. ``python3 -m knurl.toggle CELL --at GHZ`` runs one point at that frequency instead of the search and exits 1 where a run does not pass; at 2.4 GHz at slow the extracted cml_dff with its own clock buffer no longer divides, with 63.8 mV per side against 250 mV (library:toggle:cml_dff in the pending list). The energy per input cycle at the design frequency is VDD times the average supply current of the cells over the measured cycles, divided by the frequency.

cml_dffand is searched twice at each corner, since either data pair of its merged AND can be the one that switches. In one run Q_N drives A and Q drives A_N while B is held high at its L1 levels (B at VDD, B_N 300 mV below it), so that the master passes A. In the other run the roles of A and B are swapped. The pin class check is made on the fed pin of each run. Both searches are written to build/toggle/cml_dffand/CORNER.json, each under its fed pin in the ``runs`` table, and ``--at GHZ`` runs both. The extracted cell toggles to the rates below, against 1.922 GHz (typ) and 1.938 GHz (slow) for cml_dff, and takes 264 fJ per input cycle at 2 GHz at typ and 236 fJ at slow in either run, as cml_dff does. Neither run divides with the dynamic least swing at the design frequency (library:toggle:cml_dffand in the pending list).

.. list-table::
   :header-rows: 1

   * - corner
     - Q_N on A, B high (GHz)
     - Q_N on B, A high (GHz)
   * - typ_1p20V_25C
     - 1.594
     - 1.469
   * - slow_1p08V_125C
     - 1.641
     - 1.500

Each search runs on the merged netlist of the characterisation (Runs). In two runs of cml_dffand at slow, at 1.0 and 1.6 GHz, it moved the least swing by 0.06 mV and the energy by under 1 aJ against the extracted netlist, in a quarter of the time. ``python3 -m knurl.toggle cml_latch cml_dff cml_dffand --workers 2`` on 2 cores (``taskset -c 2,3``) made 210 ngspice runs in 187 worker-seconds, and ``python3 -m knurl.kitflop --workers 2`` took 20 s of wall time there, against the 300 worker-seconds that the plan (Budgets) gives both.

``make kitflop`` runs ``python3 -m knurl.kitflop``, the same search on the kit's sg13g2_dfrbp_1 as a divide-by-2 (Q_N to D, RESET_B high), extracted by ``signoff extract``, with a rail-to-rail clock of 20 ps 20 to 80% slew. A point passes where Q divides by 2, crossing VDD/2 once after every clock edge, and comes within 10% of VDD of each rail in every output period.

Checks
------

signoff's liberty and arcs checks simulate the Liberty again. The tests of tests/test_characterise.py compare one delay of each arc with a second simulation on the schematic netlist written from the CDL, the data arc's energy with the load term worked out by hand at both corners, the VBN capacitance with an AC analysis, the swing with the tail current times the load resistance, a clock edge of cml_dff on the merged netlist with the same edge on the extracted one, the setup of B in cml_dffand at both corners with a deck of its own on an ideal VBN whose clock runs as in the running history (taken 3 ps before the table's value and not taken 5 ps after it), a running copy of cml_dffand at slow started from its running clock with one deck that runs every cycle from the operating point (the outputs must agree within 2 mV), and the typical toggle rate with fixed-frequency runs at 0.95 and 1.05 times it. Every setup and hold of cml_dff and cml_dffand at the middle slew is run again on the merged netlist at its value, which must pass, and one resolution step short of it, which must fail. They also run a constraint trial of the schematic cml_dff in a kept circuit against the same deck run alone (the waveforms must match to the last digit), the hold of each flip-flop with the stored bit equal to the old data two steps short of its table's value (it must work there), and a clock arc run of two loads, whose second load must agree with a run of that load alone through the whole plan within 0.5 ps in delay and 1.5 ps in slew. tests/test_converged_setup.py runs four setups at 20 ps slews again at a 1 ps largest step, each from a history of its own: cml_latch with D falling at typ and with D rising and falling at slow, open for 1.5 ns before its closing edge, and cml_dffand with B rising at slow, A high and the clock running eight cycles of 0.76 ns phases. Each must be taken 2 ps beyond its table and not 10 ps short of it. tests/test_toggle.py runs each toggle rate of cml_dffand again at the rate found and one resolution step above it, and compares its energy per input cycle with the supply charge over the measured cycles, counted on the clock, and with the three tails at I0.
