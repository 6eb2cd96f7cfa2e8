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

All switches are at the kit's least length, 0.13 um. The Vdd/2 shunt stays at that length because a long shunt's channel charge, released as it opens, moves the Vdd/2 meeting level (DR10). It is an NMOS. A transmission gate can be added if the crossing bench calls for one.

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

The greatest ``w`` gives a 78 um Vdd/2 shunt in 22 fingers, a 3-stage chain (1, 4, 16) and a 184.8 um wide driver, and is the largest that ``make variants`` signs off. A string that is not a number with a unit, a value off its step or outside the range fails with a message that names the parameter, and no layout is written. ``make variants`` runs signoff's drc and lvs on the driver at the four corners of the (ring, w) range and on six further sets drawn at random inside it (tests/cases/driver_sets.toml), each with its schematic written by the netlister from the same parameters.

At the default parameters the driver is 89.76 by 15.36 um with 132 transistor fingers: 18 switches and 24 chain stages, 66 devices in the schematic, where a finger count is written as m. The widest switch is M13 and M24, 26 um each. signoff's drawn area, which includes the ring bars and the NWell past the frame, is 1474.3 um2, and the extracted wiring capacitance is 296.6 fF, in ``signoff run signoff/adl.toml`` in CI on commit e89d7f9.

Schematic and views
-------------------

cells/adl_driver.spice is written by hand for the default driver: the two chain inverters as subcircuits and each switch as one device whose fingers are its m. ``python -m adlgen driver`` writes any variant's schematic from its parameters, flat, and a test holds the two equal device for device, with the subcircuits expanded. cells/adl_driver.v gives the phases as rail values only: a phase is set while its V switch is closed, cleared while its Z switch is closed and held otherwise. No Verilog value states the intermediate levels, so the driver has no logic for signoff to judge (DR6). It takes ``bench`` and ``reason = "it has no logic"`` in signoff/adl.toml, and its own benches stand in. lef/adl_driver.lef is generated by ``python -m adlgen build``.

Ideal-switch bench
------------------

benches/driver_ideal.sp checks the 1/N law of stepwise charging on ideal elements before any device takes part. A 100 fF load is charged and discharged in N = 1, 2, 4 and 8 steps through ideal switches (100 ohm on, 1 Tohm off) to the levels k Vdd/N. Ground and the supply are the ends, and the levels between are tanks of 100 times the load, preset to their levels with .ic. Each step has a 0.5 ns slot, of which the first 0.05 ns has every switch open. The run lasts three periods, and the second period is judged. Its dissipation is the supply's energy less the change of the energy stored in the load and the tanks, against C Vdd^2/N from ``adlgen.stepwise.period_energy``. The same circuits with their tanks started at 0 V are the negative case, judged on their first period (DR8).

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

The figures come from ``python3 -m adlgen.stepwise run --bench build/benches/driver_ideal.json --vdd 1.2`` on commit e89d7f9, and with the same figures again on 59f601b, after the waveform reader was shared with the chain bench. A settled tank of r times the load sits 1/(2r + 1) off its level, which for r = 100 predicts 0.50% for N = 2, as measured. tests/test_stepwise.py runs the same deck and holds each error_pct under the bound and each cold_error_pct over it. It also compares the N = 2 dissipation with ngspice's own integral of the supply's charge. signoff cannot judge these rows. A deck must instantiate one of the configured cells and a command must read the extracted netlist, and this bench has neither, so its rows stand in signoff/pending with a 'tool:' reason. The bench runs in signoff as a command (``python3 -m adlgen.stepwise run``).

Verification
------------

``signoff run signoff/adl.toml`` holds adl_driver to drc, lvs, pex, lef, original and rebuilt at tt and ss. Two faults are listed in the configuration, each a patch in tests/faults:

.. list-table::
   :header-rows: 1

   * - fault
     - patched file
     - fails
   * - the Vdd/2 shunts' only gate contact removed (vdd2_shunt_contact)
     - adlgen/devices.py
     - lvs of adl_driver; the crossing row is to follow with the crossing bench
   * - PH1 and PH2 swapped on every switch (phases_swapped)
     - cells/adl_driver.spice
     - lvs of adl_driver

Both were caught in ``signoff run signoff/adl.toml`` in CI on commit e89d7f9. The crossings on the extracted driver, the non-overlap at the switch gates and the driven register come next. Until then they are open in signoff/pending, and so is the driver's stand-in bench for logic.
