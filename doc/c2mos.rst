C2MOS cells and the routed register
===================================

The C2MOS side is the reference that the ADL register is measured against. A register bit is two clocked inverters in series, c2mos_latp and then c2mos_latn, so a bit takes its data when CLK falls and its output is not inverted. The clock and its complement come from gate-drive inverters, gdrv_x4 and gdrv_x16, which are the driver's chain stages of those sizes drawn as row cells. The four cells sit on the kit's CoreSite, abut each other and the kit's cells in every flip, and are placed and routed by OpenROAD-flow-scripts into c2mos_sr, a 16-bit register with the bit count of adl_array16.

Cells
-----

c2mos_latp is a four-transistor clocked inverter. From VDD a PMOS gated by D and then a PMOS gated by CLK_N lead to Q_N, and from VSS an NMOS gated by D and then an NMOS gated by CLK. The clock devices sit next to the output, so Q_N floats while the element is closed and holds the bit on its own capacitance. c2mos_latn is the same element with CLK and CLK_N exchanged.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - transparent while
     - size (um)
     - sites
     - area (um2)
   * - c2mos_latp
     - sg13_lv_pmos D and CLK_N in series, sg13_lv_nmos CLK and D in series
     - CLK high
     - 1.92 x 3.78
     - 4
     - 7.26
   * - c2mos_latn
     - sg13_lv_pmos D and CLK in series, sg13_lv_nmos CLK_N and D in series
     - CLK low
     - 1.92 x 3.78
     - 4
     - 7.26
   * - gdrv_x4
     - 4 fingers of the unit inverter
     - (inverter)
     - 3.36 x 3.78
     - 7
     - 12.70
   * - gdrv_x16
     - 16 fingers of the unit inverter
     - (inverter)
     - 9.60 x 3.78
     - 20
     - 36.29

Sizes and areas are those that ``python -m adlgen build`` draws on the default parameters. The unit inverter is the driver's (0.5 um NMOS, 1 um PMOS, L = 0.13 um). Every latch device has the unit width of its type, so a latch is built of the same devices as the gate-drive cells and its stacks are as wide as the kit's own latch data stacks (0.74 um NMOS, 1.0 um PMOS in sg13g2_dlhq_1). The schematics are in cells/, written apart from the layout, and the Verilog models there hold Q_N while the element is closed. c2mos_latn's schematic is c2mos_latp's with the clock gates exchanged, and gdrv_x16's is gdrv_x4's with m = 16.

.. literalinclude:: ../cells/c2mos_latp.spice
   :language: spice

.. literalinclude:: ../cells/gdrv_x4.spice
   :language: spice

.. list-table::
   :header-rows: 1

   * - port
     - cells
     - direction
     - layer
   * - D
     - latches
     - input
     - Metal1
   * - CLK, CLK_N
     - latches
     - input (complementary; signoff's logic check drives them as ``CLK ^ CLK_N``)
     - Metal1
   * - Q_N
     - latches
     - output, floating while closed
     - Metal1
   * - A
     - gate-drive cells
     - input
     - Metal1 and Metal2
   * - Y
     - gate-drive cells
     - output
     - Metal1 and Metal2
   * - VDD, VSS
     - all
     - supply rails
     - Metal1, 0.44 um, centred on the cell's top and bottom edges

.. image:: c2mos_latp.png
   :width: 30%

.. image:: gdrv_x4.png
   :width: 45%

Row
---

The rails, the ties and the well follow the kit's cells. A substrate tie lies under the VSS rail and a well tie under the VDD rail, each with its contacts at x = 0.16 + 0.48 k um, so abutted ties meet contact for contact and no tap cell is needed. NWell starts at y = 1.75 um as in the kit's cells, NMOS strips lie below 1.44 um and PMOS strips above 2.06 um. Apart from the rails, ties, well and implants, nothing comes nearer than 0.11 um to a cell's side. The gdrv cells are drawn by the driver's inverter code unchanged, with Metal1 added for A and for the join of Y, so gdrv_x4 takes 7 sites where the kit's sg13g2_inv_4 takes 6 (its input contact has a column of its own).

Parameters
----------

Each cell is a PCell of the ADL library with two string parameters, ``wn`` and ``wp``: the width of every NMOS and every PMOS of a latch, or the unit finger widths of a gate-drive cell. Both gate bars lie in the gap between the strips, so the two widths share the height left between the ties, split one third to the NMOS.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - least
     - greatest
     - step
   * - wn
     - 0.5u
     - 0.3u (one contact with its Activ enclosure)
     - 0.56u
     - 0.005 um
   * - wp
     - 1u
     - 0.3u
     - 1.12u
     - 0.005 um

A value off the grid, outside its range or without a unit is refused with a message that names the parameter, and no layout is written. The cell's width in sites is the same for every accepted value. ``make variants`` runs signoff's drc and lvs on the four cells at the least and greatest values, each width alone at each end, and on the sets of tests/cases/row_sets.toml (signoff/row_variants.toml).

Liberty
-------

lib/c2mos_typ_1p20V_25C.lib (tt, 1.20 V, 25 C) and lib/c2mos_slow_1p08V_125C.lib (ss, 1.08 V, 125 C) are at the kit's own Liberty conditions, so every figure compares with the kit's cells. ``make lib`` extracts the four cells with ``signoff extract`` and characterises that netlist with the project's own code (``python -m char build``) into build/lib. The files in lib/ are copies of that build, and signoff holds them equal to a fresh one. lctime was to be tried first, but the package index refused it, so every figure comes from char.

Each latch is a ``latch`` group (enable CLK for c2mos_latp and !CLK for c2mos_latn, data_in D) with Q_N as the inverted state, so that OpenSTA times a register of them as level-sensitive latches and not as one combinational path through three-state inverters. CLK_N is an input with its capacitance and no arcs of its own, and signoff drives it as the complement of CLK.

.. list-table::
   :header-rows: 1

   * - figure
     - how char measures it
   * - delay and slew
     - ngspice (gear, reltol 1e-4) on a straight input ramp, delay at 50% and slew from 20% to 80% as in the kit's Liberty, on 7 slews (the kit's, 18.6 ps to 2.51 ns) by 7 loads that scale with the drive (up to 75 fF for a latch, 1.2 pF for gdrv_x4 and 4.8 pF for gdrv_x16); each entry is the slower of two side states, from the operating point and after the opposite edge has settled
   * - setup and hold
     - of D against the closing edge of CLK, on 4 by 4 slews: the least time at which Q_N still ends within 10% of the supply of the level that a far-off D edge leaves, bisected in a fixed count of steps, failing when the search cannot bracket it, with 1 fF on Q_N (``PIN_LOAD`` in char/cells.py). Q_N floats while the latch holds, and in use it drives at least the next latch's D and a wire. A heavier load on Q_N needs a longer setup than the tables give, which have no load axis: at 0.174 ns on D and CLK at tt, c2mos_latp's setup for a rising D is 179 ps at 1 fF, 242 ps at 5 fF and 437 ps at 20 fF (char's setup search with ``PIN_LOAD`` changed, outside ``make lib``, on the tree of commit 941e389)
   * - minimum pulse width
     - of the enabling level of CLK, on 4 slews, between the pulse's 50% points: the least width after which Q_N ends within 10% of the supply of the level that a wide pulse writes, by the same search from the least width that has a 50% point at all (below), with the same 1 fF on Q_N
   * - pin capacitance
     - charge over swing at a 50 ps edge; Q_N's is taken with the element closed, driving Q_N from a source, because Q_N floats while it holds
   * - internal energy
     - the energy from VDD less the standing current, with C V^2 taken off the rising output edge; CLK and CLK_N share the clock's energy equally
   * - leakage
     - the operating point in every input state, and for a closed latch with each stored level; where the operating point would let that level drift, a source holds it and the source's own power is left out, so a held high that leaks away at tt counts 14.3 pW on the schematic where all sources together give 26.1 pW

Both edges of a clock pulse have the grid's slew, so each is a ramp of length L = slew / 0.6, and a pulse narrower than L has overlapping edges. char's ``ramp()`` sums them: the pulse rises as one ramp and falls as the other, peaks at vdd w / L and still crosses 50% exactly at its two given times while its width w is at least L / 2. Under L / 2 it never reaches 50% and has no width, and ``ramp()`` refuses such a pair, and any overlap of edges of different slews; edges that do not overlap give the same points as before, so no other figure moved. The search therefore runs from L / 2 + 1 ps (the least width whose pulse passes 50%, its peak 1 ps / L of the supply over it) to L + 1 ns, in the setup's rounds, and each entry is the worse of Q_N written high and written low. Where even that least width writes Q_N, no narrower pulse can be defined, and the entry is that least definable width, not a crossing found: the search says so (``floored``) and ``python -m char build`` prints a line for each such point. A search without a floor that passes at its low end still fails. The search used to start at L + 1 ps, and at 0.174, 0.6408 and 2.5074 ns returned that start (0.291, 1.069 and 4.18 ns at both corners) without a crossing.

.. list-table::
   :header-rows: 1

   * - min_pulse_width on CLK, ns (both latches)
     - 0.0186 ns slew
     - 0.174 ns
     - 0.6408 ns
     - 2.5074 ns
   * - tt
     - 0.06196
     - 0.1824
     - 0.535 (least definable)
     - 2.0905 (least definable)
   * - ss
     - 0.09369
     - 0.2207
     - 0.5842 (written low; high writes at the least definable 0.535)
     - 2.0905 (least definable)

These widths are from ``make lib`` in CI's run of commit 0a0c1c3 on a clean clone (2 cores), whose Liberty was byte-equal to the committed files; every other figure of those files is as before. ``python3 tests/cases/pulse_sweep.py build/extracted/c2mos_latp.spice`` checks the slowest slew apart from char's search: a plain ngspice deck (tests/cases/c2mos_pulse_sweep.sp) on the extracted c2mos_latp at tt closes the latch, turns D and opens it with a clock pulse of 2.5074 ns ramps drawn in the deck as the summed trapezoid, for a fixed list of spacings w of its 50% points, and reads whether Q_N ends within 10% of the supply of the written rail, high and low. In its run on the extracted netlist of that CI run, every listed width from the least definable one writes both levels (Q_N at 1.235 V and 0.025 V from w = 2.0905 ns up to 4.18 ns), so the least width that writes lies between 2.0895 ns (L / 2, under which no pulse has a width) and 2.0905 ns. char's 2.0905 ns lies in that bracket, and the former 4.18 ns lies a factor of 2 above it. Below L / 2 the same deck finds the latch still written at w = 1.7 ns, a pulse that peaks at 0.41 of the supply, and not at 1.6 ns (0.38, Q_N written low only to 0.27 V). At this slew Liberty's pulse width, measured between 50% points, cannot express that. tests/test_char.py holds the same comparison on the schematic at four widths. In the same CI run signoff's arcs check, which re-simulates the pulse width at one grid point (18.6 ps), passed on these files.

At one grid point (0.0966 ns input slew; 5.85 fF on a latch, 93.6 fF on gdrv_x4 and 374.4 fF on gdrv_x16 for the delays; 0.174 ns on D and CLK for setup and hold; 18.6 ps for the pulse width), the committed files give the figures below. They were built by ``make lib`` on the tree of commit 3776ad7, and CI's run of that commit built them again and found them equal within signoff's 1% (its rebuilt check). Rise and fall name the output's edge for delays and D's edge for setup and hold. c2mos_latn gives the same figures with the capacitances of CLK and CLK_N exchanged. The pulse widths were built again with the new search (above); at 18.6 ps they moved by under 0.01 ps (61.957 to 61.963 ps at tt, 93.698 to 93.695 ps at ss), so the table's figures stand.

.. list-table::
   :header-rows: 1

   * - c2mos_latp
     - tt
     - ss
   * - D to Q_N, rise and fall (ps)
     - 99.6, 103.4
     - 141.6, 151.4
   * - CLK to Q_N, rise and fall (ps)
     - 90.8, 92.4
     - 124.5, 131.2
   * - setup, D rise and fall (ps)
     - 179.0, 157.6
     - 237.2, 211.5
   * - hold, D rise and fall (ps)
     - -86.8, -57.5
     - -133.1, -100.2
   * - minimum pulse width on CLK (ps)
     - 62.0
     - 93.7
   * - capacitance of D, CLK, CLK_N (fF)
     - 2.26, 1.20, 1.51
     - 2.17, 1.18, 1.48
   * - capacitance of Q_N, closed (fF)
     - 1.94
     - 2.01
   * - leakage (pW)
     - 39.8
     - 229.6

.. list-table::
   :header-rows: 1

   * - gate-drive cell
     - tt
     - ss
   * - gdrv_x4, A to Y rise and fall (ps)
     - 122.2, 131.2
     - 169.7, 192.3
   * - gdrv_x4, capacitance of A (fF)
     - 10.07
     - 9.70
   * - gdrv_x16, A to Y rise and fall (ps)
     - 122.1, 131.1
     - 169.5, 192.1
   * - gdrv_x16, capacitance of A (fF)
     - 39.14
     - 37.64

signoff's arcs check simulates each table again at one grid point and at its sharp bends on the same extracted netlist, the constraints at their values and 30% short of them, and pin capacitance, leakage and energy within a factor of 1.35. In a scratch signoff run on the same files, its own runs found the sampled delays within about 0.5% of the tables. It does not compare leakage in the closed-latch states that its operating point loses, and says so in a note. tests/test_char.py compares one delay (gdrv_x4, Y falling, 132.1 ps both ways) with a deck of ngspice's own measures, one setup time with a second deck that writes at 1.2 times and fails at 0.8 times the setup, and the capacitance of D with an AC analysis (2.31 fF against 2.21 fF), all on the schematic. It also compares the two figures that signoff does not: Q_N's capacitance with c2mos_latp closed against an AC analysis at 0, 0.6 and 1.2 V (1.213 fF against 1.224 fF on the schematic at tt, where the open element gives 4.33 fF), and the closed latch's leakage at ss in its four stored states against a deck that holds Q_N from a source in every state (426.9, 24.9, 217.8 and 73.5 pW against 426.9, 24.9, 217.8 and 76.5 pW). Characterising all four cells at both corners took 316 s on 2 cores and 83 s on 8 workers while the Liberty was developed, and 83 s in ``make lib`` of CI's run of commit 3776ad7 on 8 cores (extraction included).

The Verilog models take their specify delays from the tt file at the grid point above. They carry no timing checks, because Icarus Verilog does not support them and warns on every compile.

Retention
---------

While an element is closed, its Q_N holds the bit on about 4 fF, and the off stack leaks it away, hardest at ss 125 C. The retention bench (``c2mos_retention`` in signoff/c2mos.toml, benches/retention.py) runs chains of the extracted latches, each element loaded by the next, holds the first or the second element with data 0 and 1, and bisects the hold in a fixed count of steps until the next element no longer reads the bit within 10% of vdd of its rail when it closes in turn. The least retention over both latches, both places and both data values gives the register's lowest clock rate at 50% duty. The kick is the held node's step as its element closes, with the data still, and the charge is that step times the node's capacitance. The figures below are from CI's run of commit 3776ad7 (the bench's own log for the tt retention and rate, which the rows report at ss only).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - retention (us)
     - 76.4
     - 7.64
   * - lowest clock rate (kHz)
     - 6.55
     - 65.5
   * - kick at closing (mV)
     - 43.6
     - 42.5
   * - kick charge (fC)
     - 0.172
     - 0.168
   * - worst case
     - c2mos_latn second in the chain, holding 0
     - the same

A held 1 never fails, because it settles near 1.01 V at ss. c2mos_latp and c2mos_latn give the same figures, since their extracted cells mirror each other. The signoff rows report the retention and the lowest clock rate at ss only, where the specification states them. A hand figure, C dV / I with the node's capacitance from a charge probe and the off stack's leakage from a DC sweep of the held node, comes out 14% to 20% short of the bench, because the node's capacitance grows near the next element's threshold and the held element's inner node starts at the rail and not at its DC level. tests/test_retention.py holds the ratio between 0.67 and 1.5 on the schematic at ss (0.80 there). Liberty's minimum pulse width on CLK cannot express this bound, so the lowest clock rate is stated here.

Routed register
---------------

c2mos_sr holds 16 bits in 32 latches, the bit count of adl_array16, with ports D, Q, CLK, VDD and VSS. Bit i is c2mos_latp then c2mos_latn, and each latch's Q_N drives the next latch's D. CLK enters a gdrv_x4, whose output drives a gdrv_x16 that gives the latches' CLK net, and that net drives a second gdrv_x16 for the CLK_N net. flow/c2mos_sr/ holds the structural Verilog, the SDC (a 10 ns clock on CLK) and config.mk for OpenROAD-flow-scripts on the kit's ihp-sg13g2 platform with the project's LEF, Liberty and GDS added. ``make block`` runs the flow into build/c2mos_sr and then the final-netlist check.

The flow must place exactly the structural netlist, because the energy comparison simulates that circuit. As installed it buffers the ports with kit buffers, clones the clock inverters next to their loads, builds clock trees of kit buffers and resizes cells to repair timing. config.mk turns each of these off.

.. list-table::
   :header-rows: 1

   * - setting
     - what it prevents
   * - SYNTH_NETLIST_FILES
     - synthesis: the structural netlist goes to the floorplan as written
   * - PRE_FLOORPLAN_TCL (keep.tcl)
     - every change to an instance or a signal net: each is marked dont_touch in the database, after VDD and VSS are connected, because global_connect skips dont_touch instances
   * - DONT_BUFFER_PORTS
     - a kit buffer on every port in global placement
   * - REMOVE_ABC_BUFFERS
     - repair_timing in the floorplan step (it then runs remove_buffers, which finds none)
   * - GPL_TIMING_DRIVEN = 0
     - buffer removal and resizing inside timing-driven placement
   * - SKIP_REPAIR_TIE_FANOUT, SKIP_CTS_REPAIR_TIMING, SKIP_INCREMENTAL_REPAIR
     - tie repair and the repairs after CTS and global routing
   * - SKIP_ANTENNA_REPAIR, SKIP_ANTENNA_REPAIR_POST_DRT
     - kit diode cells from antenna repair
   * - PRE_CTS_TCL (cts.tcl)
     - clock trees of kit buffers on the latches' clock nets (``set_cts_config -skip_nets``), which CTS would otherwise build and, with the latches dont_touch, stop on
   * - FILL_CELLS
     - decap cells, which break rule M1.b: only sg13g2_fill_1, 2, 4 and 8 are placed; the platform places no tap cells

With these switched back to the platform's defaults, port buffering added two sg13g2_buf_1, the clock inverters were cloned beside the latches, CTS added 18 buffers and detailed placement then failed. ``python -m adlgen.block check`` holds the final netlist equal to the structural one, instance for instance and pin for pin, plus unconnected kit fill cells, and fails on any other cell. tests/test_block.py plants a kit buffer, a decap cell, a connected fill cell, a missing, renamed or exchanged instance, a changed connection and a changed port, and each must fail.

.. image:: c2mos_sr.png
   :width: 60%

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 89.28 x 94.50 um (8437 um2)
   * - core
     - 53.76 x 56.70 um, 112 sites by 15 rows (3048 um2)
   * - cells
     - 16 c2mos_latp, 16 c2mos_latn, 1 gdrv_x4, 2 gdrv_x16 (317.5 um2, 10.4% of the core), and 217 kit fill cells
   * - routed signal wire
     - 442 um
   * - timing at tt (SDC, 10 ns)
     - no setup, hold, slew or capacitance violation; least hold slack 0.10 ns (latp_9 to latn_9)
   * - clock slews
     - 60 ps after gdrv_x4, 40 ps on the latches' CLK net (100 fF), 27 ps on their CLK_N net

The figures above are from ``make block`` in CI's run of commit 3776ad7 and its reports (build/c2mos_sr/reports). OpenSTA times every latch on its CLK pin, through the latch groups, and borrows time through an open latch; CLK_N arrives one gdrv_x16 later and has no timing arc, and the race between the two was set aside in the review of the C2MOS plan because each overlap leaves only the pull-ups or only the pull-downs enabled. The core is larger than the cells need because the platform's power grid places TopMetal straps 13.6 um in from the core's edge with a 40 um pitch, and 112 sites by 15 rows is the least core on which it succeeds. signoff's routed check judges the final database and GDS (DRC and LVS of the whole block). c2mos_sr is also a block cell of signoff/c2mos.toml with the routed GDS as its layout and cells/c2mos_sr.spice as its schematic, which ``python -m adlgen.block schematic`` writes from the structural netlist, so ``signoff extract signoff/c2mos.toml c2mos_sr`` gives the whole register with its routed wires for the energy comparison. Its logic is judged against cells/c2mos_sr.v, the structural netlist over the cells' models, with vectors from ``python -m adlgen.block vectors`` that shift data in and judge Q once 16 bits have passed.
