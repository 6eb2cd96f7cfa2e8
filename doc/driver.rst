Stepwise clock driver
=====================

adl_driver makes the four clock phases of the ADL register from VDD and VSS alone, without tank capacitors, as the reference paper describes it ("Charge Recycling Clocking for Adiabatic Style Logic", section Stepwise Charging). Each phase is a staircase of eight equal-height steps a period, 0, Vdd/4, Vdd/2, 3Vdd/4, Vdd and back, two slots behind the phase that peaks before it. At every slot boundary every phase steps by Vdd/4, and each step closes one switch. Where two phases cross an intermediate level from opposite sides, one switch between them brings both to it, and the charge that one gives up is the charge that the other needs. Only the steps to the rails draw on VDD or VSS. With equal phase loads C a phase then dissipates C Vdd^2/4 a period, a quarter of rail-to-rail charging.

There are eighteen switches, and every one has its own tapered inverter chain from its control input to its gate. The chains are drawn in the driver's layout and are extracted with it, because chains of different depth shift their switches' edges by different amounts. The control inputs come from a sequencer, which the benches model as ideal pulses.

.. figure:: adl_driver.png

   adl_driver at the default parameters, rendered by KLayout from ``build/gds/adl_driver.gds`` (``make pictures``). Each switch is drawn after its chain, left to right in the order of the table below. NMOS devices sit in the p+ ring at the bottom and PMOS devices in the n+ ring inside the NWell at the top. The four Metal3 phase tracks run across the top at the slice's heights.

Switches
--------

The switches, the phases they join and the slot boundaries at which they close come from the clock schedule (``adlgen/schedule.py``), the same definition that sets the slice's phase taps, the Verilog models, signoff's vectors and the chain benches. A switch is named by the level it brings a phase to (Z for 0, Q for Vdd/4, M for Vdd/2, T for 3Vdd/4, V for Vdd) and by the phases it joins. Into slot 1, for example, PH1 rises from 0 and PH4 falls from Vdd/2, so Q14 closes and both settle at Vdd/4, while T23 brings PH3 down and PH2 up to 3Vdd/4. The Vdd/2 shunts M13 and M24 close twice a period, once for each direction. Every other switch closes once.

.. include:: driver_switches.rst

All switches are at the kit's least length, 0.13 um. The Vdd/2 shunt stays at that length because a long shunt's channel charge, released as it opens, moves the Vdd/2 meeting level (DR10). It is an NMOS, which meets the crossing bound on the design load (Crossing bench), so no transmission gate is drawn.

Widths
------

Every width scales from one parameter, ``w``, the width of the Vdd/4 NMOS (Q). The paper orders the others by their drive: the 3Vdd/4 PMOS larger for its mobility, the Vdd/2 NMOS larger for its small overdrive, and the PMOS to VDD larger still for its small initial drain voltage. The ratios below make each switch settle its step in the same time as Q on equal phase loads. They were set from ``study/driver_switches.py``, which runs each kind alone on 200 fF per phase at tt and ss and finds the width at which its step settles to 10 mV in Q's time.

.. list-table::
   :header-rows: 1

   * - switch
     - ratio to Q
     - measured (10 mV settling, tt and ss)
     - what sets it
   * - Q, Vdd/4 NMOS
     - 1
     - 1
     - the baseline, full gate drive, two loads
   * - Z, NMOS to VSS
     - 1
     - 1.02 and 1.03
     - full gate drive like Q, but one load moved alone
   * - T, 3Vdd/4 PMOS
     - 2.5
     - 2.25 and 2.22
     - hole mobility; the ratio grows with finger width
   * - V, PMOS to VDD
     - 3
     - 2.66 and 2.64
     - hole mobility and a drain voltage of only Vdd/4 at the start
   * - M, Vdd/2 NMOS
     - 6.5
     - 6.79 and 6.13
     - about 0.6 V of gate drive above a source at Vdd/2, with body effect

The study's whole table, with the ratios at 1% and 5% of the step and checks of each ratio as one finger and as several, is in driver_ratios.rst (``make study`` rewrites it). The M ratio is the least exact. A wide M's own gate edge lifts both phases by a few millivolts, which takes a noticeable share of its overdrive, so its ratio depends on its finger width and on the load (4.8 to 8.4 in the study).

Each switch is drawn as equal fingers of at most 3.57 um (NMOS) or 6.13 um (PMOS), the widest that fit inside the frame at the widest ring, so the split does not depend on the ring. A finger's width is rounded down to the 0.005 um grid, so a switch can come out a few nanometres narrower than its ratio gives, and the schematic carries the drawn width.

Gate chains
-----------

Each chain is sized backwards from its switch's gate at a fan-out of about four. Its stages are inverters of 1, 4 and 16 unit widths, each unit being a 0.5 um NMOS and a 1 um PMOS in one finger, so a stage of size s is s fingers. The effort is the switch's gate width over the unit's 1.5 um, and a chain has round(log4 effort) stages, at least one. A switch narrower than 12 um therefore gets one unit inverter, one narrower than 48 um the stages 1 and 4, and a wider one 1, 4 and 16. The gate-drive row cells gdrv_x4 and gdrv_x16 are to be drawn by the same device code (``adlgen/devices.py``) as these stages.

An odd chain inverts, so a control input closes an NMOS switch while low after one inverter and while high after two, and the reverse for a PMOS. The sense of each input is in the switch table and in the output of ``python -m adlgen driver``. It follows the chain's depth, so it can change with ``w``. The bench stimulus must take it from the same sizing code.

Ports
-----

Ports are in this order in the schematic, the LEF and the labels.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - layer
     - place
   * - C_Z1 to C_V4 (18)
     - input
     - Metal2
     - the chain's input strap, from the cell's bottom edge up to the first stage's PMOS gate, one for each switch in the table's order
   * - PH1, PH2, PH3, PH4
     - output (clock)
     - Metal3
     - the phase tracks, whole across the cell at y = 14.96, 14.16, 13.36 and 12.56, as in the slice
   * - VDD
     - supply
     - Metal1
     - PMOS ring, top bar on the frame's upper edge
   * - VSS
     - ground
     - Metal1
     - NMOS ring, bottom bar on the frame's lower edge

Each switch's gate net, G_<switch>, is labelled on Metal2 in the top cell, where the last chain stage's output reaches the gate strap, so that a bench can probe it by name under a layout fault (DR15). The nets between chain stages are named <switch>_1. Unlike the stages' VDD and VSS, the driver's rails carry its current: all the energy that the phases dissipate is drawn from VDD through the V switches, and the chains draw from both rails.

Layout
------

The driver is drawn in the template's frame (doc/template.rst), 15.36 um high, with the p+ ring from y = 0 to 5.6, the NWell from 6.4 and the n+ ring from 7.2 to 15.36. Its width is rounded up to a whole number of stage pitches (5.28 um), so the ring contacts along the top and bottom bars keep the slice's grid, and the side bars are whole and centred on the edges as in the slice (DR7). The driver's right edge is the same as a slice's right edge in its ring, taps and NWell, so an array abuts it with no wiring, and the tracks continue into the array. ``make variants`` checks this with signoff's drc and lvs on adl_driver_array1, the driver with adl_array1 at its right edge.

Each unit, a chain and then its switch, is laid out on columns at the contact pitch of 0.51 um. A chain stage has its NMOS strip in the lower ring with its gate bar above it, its PMOS strip in the upper ring with its gate bar below it, its source columns strapped on Metal1 into the ring bars, and its output columns joined on Metal2 from one strip to the other. A Metal2 joiner at the NWell edge (y = 6.4) takes each stage's output to the next stage's input strap and the last one to the switch's gate strap. A switch's columns that join a phase are strapped on Metal2 up to that phase's track, with one Via2 each, and its columns on a rail are strapped on Metal1 into the rail's ring bar.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - default
     - least
     - greatest
     - step
   * - ring
     - guard-ring Activ width, as in the stages
     - 0.6u
     - 0.30
     - 1.0
     - 0.01
   * - w
     - width of the Vdd/4 NMOS switch; every other switch scales with it
     - 4u
     - 0.30 (a contact column)
     - 12
     - 0.005

The greatest ``w`` gives a 78 um Vdd/2 shunt in 22 fingers, a 3-stage chain (1, 4, 16) and a 184.8 um wide driver, and is the largest that ``make variants`` signs off. A string that is not a number with a unit, a value off its step or outside the range fails with a message that names the parameter, and no layout is written. ``make variants`` runs signoff's drc and lvs on the driver at the four corners of the (ring, w) range and on six further sets drawn at random inside it (tests/cases/driver_sets.toml), each with its schematic written by the netlister from the same parameters, all ten in one run of signoff/driver_variants.toml, where each is named for its set (adl_driver_drawn3).

At the default parameters the driver is 89.76 by 15.36 um with 132 transistor fingers: 18 switches and 24 chain stages, 66 devices in the schematic, where a finger count is written as m. The widest switch is M13 and M24, 26 um each. signoff's drawn area, which includes the ring bars and the NWell past the frame, is 1474.3 um2, and the extracted wiring capacitance is 296.6 fF, in ``signoff run signoff/adl.toml`` in CI on commit e89d7f9.

Schematic and views
-------------------

cells/adl_driver.spice is written by hand for the default driver: the two chain inverters as subcircuits and each switch as one device whose fingers are its m. ``python -m adlgen driver`` writes any variant's schematic from its parameters, flat, and a test holds the two equal device for device, with the subcircuits expanded. cells/adl_driver.v gives the phases as rail values only: a phase is set while its V switch is closed, cleared while its Z switch is closed and held otherwise. No Verilog value states the intermediate levels, so the driver has no logic for signoff to judge (DR6). It takes ``bench`` and ``reason = "it has no logic"`` in signoff/adl.toml, and its own benches stand in. lef/adl_driver.lef is generated by ``python -m adlgen build``.

Ideal-switch bench
------------------

benches/driver_ideal.sp checks the 1/N law of stepwise charging on ideal elements before any device takes part. A 100 fF load is charged and discharged in N = 1, 2, 4 and 8 steps through ideal switches (100 ohm on, 1 Tohm off) to the levels k Vdd/N. Ground and the supply are the ends, and the levels between are tanks of 100 times the load, preset to their levels with .ic. Each step has a 0.5 ns slot, of which the first 0.05 ns has every switch open. The run lasts three periods, and the second period is judged. Its dissipation is the supply's energy less the change of the energy stored in the load and the tanks, against C Vdd^2/N from ``benches.stepwise.period_energy``. The same circuits with their tanks started at 0 V are the negative case, judged on their first period (DR8).

.. list-table::
   :header-rows: 1

   * - N
     - C Vdd^2/N (fJ)
     - dissipated (fJ)
     - error_pct (at most 5)
     - tanks at 0 V: cold_error_pct (must exceed 5)
   * - 1
     - 144.0
     - 144.01
     - 0.004
     - no tanks
   * - 2
     - 72.0
     - 72.36
     - 0.50
     - 99.0
   * - 4
     - 36.0
     - 36.27
     - 0.75
     - 298
   * - 8
     - 18.0
     - 18.16
     - 0.88
     - 696

The figures come from ``python3 -m adlgen.stepwise run --bench build/benches/driver_ideal.json --vdd 1.2`` on commit e89d7f9 (``benches.stepwise`` since the code was split), and with the same figures again on 59f601b, after the waveform reader was shared with the chain bench. A settled tank of r times the load sits 1/(2r + 1) off its level, which for r = 100 predicts 0.50% for N = 2, as measured. tests/test_stepwise.py runs the same deck and holds each error_pct under the bound and each cold_error_pct over it. It also compares the N = 2 dissipation with ngspice's own integral of the supply's charge. signoff cannot judge these rows. A deck must instantiate one of the configured cells and a command must read the extracted netlist, and this bench has neither, so its rows stand in signoff/pending with a 'tool:' reason. The bench runs in signoff as a command (``python3 -m benches.stepwise run``).

Design load
-----------

The phase load of one adl_array16 is measured by benches/array16_load.sp: the extracted array with D held at Vdd (all-ones data), on the schedule's ideal staircase at the design rate. The post script integrates each phase source's current over each slot of the last two of four periods. A step's charge over its Vdd/4 is that step's capacitance, and the charge over the rising half period over Vdd is the phase capacitance, which equals the falling half's. The figures below and in this section come from ``signoff run signoff/adl.toml`` in CI on commit 18bb56c, at a 0.02 ns time step. The bench now runs at 0.1 ns, at which the greatest phase's capacitance is 300.4 fF at tt and 297.3 fF at ss, 0.15% above the figures at 0.02 ns (ADL stage on the staircase, section Time step).

.. list-table::
   :header-rows: 1

   * - phase
     - tt (fF)
     - ss (fF)
   * - PH1
     - 261.5
     - 261.5
   * - PH2
     - 299.9
     - 294.0
   * - PH3
     - 296.9
     - 296.8
   * - PH4
     - 257.9
     - 252.1

Each stage's output, with its drawn 15 fF load, its diode and its wiring, follows the phase while the stage precharges, so one array presents about six times the 46 fF a phase that DR4 assumed. The steps are far from linear. At tt PH1 takes 75 fF over its second rising step and 537 fF over its last, because the stages are cut off from the phase over part of its swing (DR13). The bench's figures per step are printed beside the phase capacitance.

The design load is four arrays on one driver, a 64-bit register, and the crossing and non-overlap benches put the greatest array's phase capacitance, rounded to 300 fF, four times on each phase: 1200 fF (``DESIGN_ARRAYS`` and ``DESIGN_LOAD_FF`` in adlgen/template.py). That is 5.5 times the break-even load below, and the default driver (w = 4u) settles every step on it within the crossing bound at tt and ss. On eight arrays the zero still propagates at tt, but the phases reach only 1.18 V in their top slots and adjacent phases are still 20 to 34 mV apart at the end of a slot, so a driver for eight arrays needs wider switches. That run was made with ``signoff sim signoff/adl.toml register --corner tt`` at eight arrays, while the design load was chosen on the working tree that became commit 5551b90.

Control pulses
--------------

The benches drive the eighteen control inputs from ideal pulses made from the schedule. A control is asserted from 0.1 ns after the start of each slot into which its switch closes until 0.1 ns before the slot ends, with 50 ps edges, so that two switches of one phase are never asserted together at the pins and 0.2 ns lies between them. The level that asserts a control is the one that closes its switch through its chain (the table above). The sequencer's energy, the charge that each source gives its control input, is counted in the gate drive.

Crossing bench
--------------

benches/driver_crossing.sp runs the extracted adl_driver with 1200 fF on each phase for three periods and judges the last two. Each phase's level after each step is read 0.1 ns after the slot ends, as the next step's controls are asserted at the pins. The switch that made the step has opened by then, and the next one has not closed, because its chain delays it. The time matters, because a switch's channel charge, released as it opens, moves both phases. In a run of this bench on a 368 fF load at tt (``signoff sim``, while the design load was chosen), PH2 and PH4 sat at 0.634 V just before M24 opened and at 0.600 V after it. crossing_error_mv is the worst distance of a meeting level from Vdd/4, Vdd/2 or 3Vdd/4 over both phases of every meeting. The worst of each level and of the rails (rail_error_mv) are printed with it, and so is the driver's whole energy a period, from VDD and from the control sources.

The Vdd/2 shunts are least-length NMOS devices, and they meet the bound at tt and ss, so no transmission gate is drawn. The negative case, benches/driver_crossing_long.sp, holds the drawn shunts open and joins PH1 to PH3 and PH2 to PH4 through 4/0.5 um NMOS devices whose gates are driven straight from the shunts' pulses. It must miss the bound, and it does. On this load the long shunt is too slow as well, and in a ``signoff sim`` run of the case at tt, on the working tree that became commit 5551b90, it had not brought PH2 and PH4 together within 16 mV by the end of its 4 ns slot. The errors of one step carry into the next, so the case misses at every level. A 100/0.5 um shunt, which has the drawn shunt's on-resistance at the longer length, was tried once with ``signoff sim`` on a 368 fF load at tt (not a row). It missed by 68 mV at Vdd/4 and 3Vdd/4, where the charge of its large gate reaches the phases, while its Vdd/2 level stayed within 12 mV.

The fault vdd2_shunt_contact, which leaves out the Vdd/2 shunts' gate contact, must fail the crossing row as well as LVS. The bench reads only the phases, which are ports, so its run under the fault completes (DR15).

Non-overlap
-----------

benches/driver_nonoverlap.sp runs the same drive and load and reads the eighteen gate nets G_<switch>, which are labelled on Metal2 in the driver's top cell. A switch conducts while its gate is past its threshold from its source, which for an NMOS is the lower of its two terminals and for a PMOS the higher, read from the phases at each time point. The threshold is taken at this corner from probe devices in the same deck, a 1/0.13 um NMOS at source levels 0, Vdd/4 and Vdd/2 and a PMOS at Vdd and 3Vdd/4, whose gates ramp from their sources over the run with 50 mV across them. The threshold is the gate's distance from the source when the drain current reaches 100 nA times W/L, and it is interpolated between the source levels. At each judged slot boundary and on each phase, the gap runs from the switch that held the phase in the slot before leaving its threshold to the switch that takes it into the next slot reaching its own. nonoverlap_ps is the least gap, and it is bounded at 0 ps at tt and ss: no two switches of one phase may conduct at once, because a phase that two switches join to two levels passes charge from one level to the other.

The crossing bench is what the bound rests on. ``make study`` runs both benches on the design load at control gaps of 0.2, 0.1 and 0.06 ns at the pins (the table under Break-even load and clock window). The least gap at the gates is the gap at the pins less about 58 ps at tt and 76 ps at ss, which the chains' differing delays take. The crossing error grows as the gap narrows, by 13 mV at tt between a 0.2 ns gap and one of 0.06 ns. So the crossing bound alone would still pass a driver whose switches overlap by 15 ps at ss, and the non-overlap row catches it. The benches run at 0.2 ns, with at least 123.8 ps left at the gates (CI on commit 18bb56c).

Driven register
---------------

benches/register.sp runs the extracted adl_array16 clocked by the extracted adl_driver at the design load and the design rate (50 MHz, the schedule's slots). Four ones, the single 0 and then ones enter through D as static CMOS logic (Bit slice and arrays, section The D input), which the kit's sg13g2_inv_1 gives on a supply of its own from an ideal source of the inverted data. The run lasts 22 periods, until the first 1 after the 0 has left the last of the 64 stages, and the items judged are the two 1s before the 0, the 0 and that 1, the item that an unfinished precharge after an evaluated 0 loses first. The three further arrays of the design load carry the same data, so the deck gives them as one instance with m = 3. Between the driver and the arrays, each phase passes an ammeter. A second adl_driver, with every switch held open, has its phases driven by the ideal staircase, and the charge that its sources give at each step is the driver's own phase capacitance there. The post script is the chain bench's measurement on the 64 stages, so errors and false_lift_mv mean what they mean there. The run is refused if the control sources do not peak at the vdd asked for, but the driver's own phases are not held to vdd there, because a faulty driver that never reaches it must read as a miss. The register runs at a 0.1 ns time step (``STEP_NS`` in benches/register.py), in a third of the time that the chain benches' 0.02 ns takes. At tt a run at 0.02 ns (``signoff sim`` on the working tree that became commit 5551b90, before the step was chosen) gave the same false lift and levels to 0.02 mV and energies within 0.8%, and at tt and ss CI's runs at 0.05 ns on commit 37c29a4 agree with 0.1 ns to 0.06 mV and 0.2%. The driver's own benches run at 0.02 ns, which moves their figures from a 0.005 ns run by at most 0.85 ps of non-overlap and 0.1 mV of crossing error (``signoff sim`` of each at both steps, on commit 37c29a4's CI and on the working tree of commit 133d1c3 with the step changed).

The register is specified at 1.2 V at tt (25 C) and ss (125 C), the corners at which signoff runs it. At 1.2 V and 50 MHz it loses data at ss at 25 C and at -40 C, and at ff at 125 C. With the chain benches' pattern after the single 0 and D from the kit's inverter (the study's window bench, data ``pattern``), 61 of the 64 observed stages read wrong at ss at 25 C, from the first 1 after the single 0 on, and 62 at ss at -40 C, where the 1s before the 0 are lost too. At ff at 125 C the held levels leak across Vdd/2 along the array (a false lift of 918 mV) and the 0s are lost in 36 stages. These three runs were made outside the study and signoff, with benches/register.py's ``simulate`` on the cells of commit 941e389.

register_levels_mv is the worst meeting level on the register load, read as on the crossing bench, over the two settled all-ones periods before the 0 enters. It is about 145 mV, as DR13 found with ideal switches, because the stages load a rising phase and a falling phase differently. Charge sharing between the two phases of each meeting, each with its capacitance at its step (the arrays' from the load bench and the driver's own from its open twin), predicts the 24 levels of a settled period at tt to 44 mV on the mean and 116 mV at worst. With the rising and falling capacitances swapped it misses by 170 mV on the mean (tests/test_register.py, on the levels recorded in tests/cases/register_levels_tt.toml). The calculation takes each step as linear, which the load bench shows it is not.

Energy
------

The phases take charge from VDD only in their top slots, through their V switches. phase_energy_fj is Vdd times that charge a period, the arrays' part through the ammeters and the driver's own part from its open twin. gate_energy_fj is the rest of the driver's energy from VDD with the control sources' energy, a period. Both are the mean of the two settled all-ones periods before the 0 enters. The register's energy a bit and a stage, with the phase energy split into the cells' part and the phase drive, its activity, its swing and the whole integrated again by ngspice, form the energy table in doc/energy.rst.

The gate drive is checked against a hand calculation in every run, and the row gate_energy_by_hand holds their ratio between 0.67 and 1.5 at tt and ss, so that a factor of 2 either way fails. Each pulse charges and discharges its switch's control input, the nets between its chain stages and its gate once, so it costs C Vdd^2, and the Vdd/2 shunts pulse twice a period. C is the wiring capacitance on those nets in the run's extracted netlist with 1.69 fF (NMOS) or 1.44 fF (PMOS) a micron of gate width at the least length, figures that tests/test_register.py measures again in ngspice. The hand figure is 886 fJ a period. The measured gate drive is 0.87 to 0.88 of it (gate_energy_ratio). The hand figure takes each gate's capacitance as measured with its source and drain on a rail, while a switch's source and drain sit at phase levels.

On the design load the phases take 3.30 pJ a period at tt (CI on commit 18bb56c). Rail-to-rail charging of the same four arrays, 4 C Vdd^2 with C the load bench's 1200 fF, would take 6.91 pJ, and ideal stepwise charging a quarter of that, 1.73 pJ, with the driver's own capacitance besides. The register load's unequal charge sharing, which moves the meeting levels, costs the rest. The gate drive, 0.78 pJ, is a quarter of the phase part.

Break-even load and clock window
--------------------------------

``make study`` runs study/driver_load.py on adl_driver and adl_array16 as signoff extracts them. The break-even load is where the driver's whole energy a period on a linear load equals rail-to-rail charging of that load, 4 C Vdd^2 for four phases. The driver's energy is a straight line in the load, fitted over crossing runs at 150, 600 and 1200 fF. Its slope is Vdd^2, the stepwise law's C Vdd^2/4 for each of four phases, and its value at no load is the gate drive with the driver's own phase energy. The clock window is the unbroken run of the grid's rates, around the design rate, at which the driven register on the design load has no errors and its false lift within 100 mV. Its runs carry the chain benches' pattern after the single 0, with D from the kit's inverter (data ``pattern`` in benches/register.py, 40 periods), so that the 1s after the 0 and after each run of 0s are judged. The study also runs the register once with its three further arrays as separate instances, against the one instance with m, and once at the design rate with D alternating 1 and 0 each period, for the energy table (doc/energy.rst).

In the study's run on commit 941e389, with the two runs at 60 MHz on abd4c51, the break-even load is 220 fF at tt and 218 fF at ss, 0.73 of one adl_array16's phase load at both corners, and the design load of four arrays lies 5.5 times above it. The break-even load is found on a linear load, on which the phases take the stepwise law's energy. On the register load they take about 1.7 times what the law gives for the same 1200 fF with the driver's own capacitance (Energy), so there stepping pays only from a larger load, which the energy comparison is to measure. The line's value at no load, 955 fJ a period at tt, holds the gate drive and the driver's own phase energy. The driven register passes at every rate of the study's grid from 0.5 to 70 MHz at tt and from 0.5 to 60 MHz at ss. Above the window the precharge that follows an evaluated 0 is unfinished, and the first 1 after the single 0 and after the pattern's run of two 0s are lost: 61 of the 64 stages read wrong at 85 MHz at tt, and 60 at 70 MHz at ss. Below it the held levels creep towards the rails over the long slots, and the false lift grows past the bound at 0.3 MHz, to 103 mV at tt and 123 mV at ss; at 0.1 MHz at tt 63 stages read wrong. The runs at 0.2 MHz at both corners, at 0.1 MHz at ss and at 150 MHz at tt stopped with ngspice's "timestep too small". At the low rates it names D's node, which the kit's inverter drives; in the run at 0.2 MHz at tt the solution there alternates by about 3 uV from one 4 ns step to the next before it stops. Those runs lie beyond rates that fail, so neither end of the window rests on them. Inside the window the energy a bit stays between 61 and 67 fJ at tt and between 60 and 67 fJ at ss. The design rate, 50 MHz, lies inside both windows, with 10 MHz to spare at ss. The further arrays as one instance with m and as three separate instances give the same figures, to 1e-6 fJ in energy and to every printed digit of the levels, errors and false lift, because the separate arrays carry the same data on the same nets.

.. include:: driver_study.rst

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - bound
     - run
   * - phase load of one adl_array16 (array16_load.phase_ff)
     - 299.9 fF
     - 296.8 fF
     - reported
     - ``signoff run signoff/adl.toml`` in CI on commit 18bb56c
   * - design load a phase
     - 1200 fF
     - 1200 fF
     - above the break-even load
     - chosen (Design load)
   * - worst meeting level, linear load (driver_crossing.crossing_error_mv)
     - 22.5 mV
     - 21.9 mV
     - at most 60 mV
     - ``signoff run signoff/adl.toml`` in CI on commit 18bb56c
   * - the same with 4/0.5 um Vdd/2 shunts (driver_crossing_long.crossing_error_mv)
     - 70.0 mV
     - 109.2 mV
     - at least 60 mV (negative case)
     - ``signoff run signoff/adl.toml`` in CI on commit 18bb56c
   * - least non-overlap at the switch gates (driver_nonoverlap.nonoverlap_ps)
     - 140.7 ps
     - 123.8 ps
     - at least 0 ps
     - ``signoff run signoff/adl.toml`` in CI on commit 18bb56c
   * - driven register, stages wrong (register.errors)
     - 0
     - 0
     - 0
     - ``signoff run signoff/adl.toml --only spec`` on a clean clone of commit 941e389
   * - driven register, false lift (register.false_lift_mv)
     - 45.9 mV
     - 50.6 mV
     - at most 100 mV
     - ``signoff run signoff/adl.toml --only spec`` on a clean clone of commit 941e389
   * - driven register, lowest held high and highest held low
     - 0.700 V, 0.441 V
     - 0.687 V, 0.474 V
     - reported
     - ``signoff run signoff/adl.toml --only spec`` on a clean clone of commit 941e389
   * - worst meeting level on the register load (register.register_levels_mv)
     - 145.3 mV
     - 144.5 mV
     - reported
     - ``signoff run signoff/adl.toml --only spec`` on a clean clone of commit 941e389
   * - phase energy a period (register.phase_energy_fj)
     - 3301 fJ
     - 3197 fJ
     - reported
     - ``signoff run signoff/adl.toml --only spec`` on a clean clone of commit 941e389
   * - gate energy a period, with the sequencer's (register.gate_energy_fj)
     - 782 fJ
     - 775 fJ
     - reported
     - ``signoff run signoff/adl.toml --only spec`` on a clean clone of commit 941e389
   * - gate energy over the hand figure of 886 fJ (register.gate_energy_ratio)
     - 0.883
     - 0.874
     - 0.67 to 1.5
     - ``signoff run signoff/adl.toml --only spec`` on a clean clone of commit 941e389
   * - break-even load
     - 220 fF (0.73 arrays)
     - 218 fF (0.73 arrays)
     - below the design load
     - ``make study`` on commit 941e389
   * - clock window of the driven register
     - 0.5 to 70 MHz
     - 0.5 to 60 MHz
     - contains 50 MHz
     - ``make study`` on commits 941e389 and abd4c51
   * - driven register at 85 MHz, stages wrong (register_85mhz.errors)
     - 61
     - not run
     - 0 (a row that stays, pending)
     - ``signoff run signoff/adl.toml --only spec`` on a clean clone of commit 941e389

The difference that the further arrays make as one instance with m, against three separate instances, is in the study's table above.

Verification
------------

``signoff run signoff/adl.toml`` holds adl_driver to drc, lvs, pex, lef, original and rebuilt at tt and ss, and its logic check takes the crossing bench, whose row binds, in place of vectors. Three faults are listed in the configuration, two of them on one patch in tests/faults:

.. list-table::
   :header-rows: 1

   * - fault
     - patched file
     - fails
   * - the Vdd/2 shunts' only gate contact removed (vdd2_shunt_contact)
     - adlgen/devices.py
     - lvs of adl_driver (vdd2_shunt_contact), and the crossing row (vdd2_shunt_contact_crossings)
   * - PH1 and PH2 swapped on every switch (phases_swapped)
     - cells/adl_driver.spice
     - lvs of adl_driver

The two lvs entries were caught in ``signoff run signoff/adl.toml`` in CI on commit e89d7f9, and all three in CI on commit 18bb56c. Under the contact fault the shunts' gates float and the crossing bench's phases never reach their levels, which reads as a crossing error far past the bound, not as a failed run.
