Template
========

Every ADL block is drawn in one frame so that stages, slices, taps, end caps and balance capacitors abut along a row. A stage is a column of that frame. The NMOS devices sit in a p+ guard ring in the lower part, the PMOS devices in an n+ guard ring inside the NWell in the upper part, and the four phase tracks run across the top on Metal3. Each stage's output load, a MOS capacitor, sits above its input stack in the input's region. Data enters each stage on Metal2 at its left edge and leaves at its right edge, so stages chain by abutment. The numbers below are held in ``adlgen/template.py`` and nowhere else. Rule values are read from the kit at run time.

Frame
-----

All values are in um, with the origin at the lower left corner of the prBoundary.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - set by
   * - stage pitch
     - 5.28
     - the widest variant (ring 1.0, spacing 1.2, two fingers, diode length 1.0) needs 5.21, rounded up to a multiple of 0.12, so that a slice of four is a whole number of the kit's 0.48 Metal2 pitches (the pitch of its tech LEF)
   * - slice pitch
     - 21.12
     - four stages, N P N P, abutted (doc/slice.rst): 44 Metal2 pitches
   * - height
     - 15.36
     - the tallest variant, adl_invp with ring 1.0, spacing 1.2, both widths 0.8 and the greatest load, has its load's Y contact pad up to 10.66, and spacing (1.2) below the lowest phase track's edge asks a height of 14.91, rounded up to a whole number of Metal2 pitches (32). The load made the frame taller: before it was drawn in the stage, the frame was 12.8 high
   * - VSS rail
     - y = 0
     - bottom bar of the NMOS ring, Metal1 over the ring's Activ, as wide as the ring
   * - NMOS ring top bar
     - y = 5.6
     - room for the NMOS region of the tallest variant, on the tap grid: in adl_invn with every parameter at its greatest the load's gate ends need 4.82 inside a 0.5 half ring
   * - NWell lower edge
     - y = 6.4
     - NW.f: 0.24 above the widest p+ ring bar (6.1)
   * - PMOS ring bottom bar
     - y = 7.2
     - NW.e: the widest n+ ring bar (from 6.7) lies 0.24 inside the NWell, on the tap grid
   * - VDD rail
     - y = 15.36
     - top bar of the PMOS ring
   * - ring bars
     - centred on the frame's edges
     - each side bar is drawn whole, so abutted cells overlap identical bars, and a lone cell is still closed
   * - tap pitch
     - 0.44 along the top and bottom bars; 0.4 up the NMOS ring's side bars and 0.48 up the PMOS ring's
     - ring contacts lie on one grid in every cell, so abutted bars overlap contact for contact (Cnt.b 0.18 with 0.16 contacts needs 0.34); 0.44 divides the stage pitch (12 a stage), and each side pitch divides its ring's height (5.6 and 8.16)
   * - strap width
     - 0.3
     - Via1 (0.19) with its 0.05 Metal1 and Metal2 end caps
   * - data track
     - Metal2, y = 0.5
     - A stub from the left edge and Y stub to the right edge
   * - phase tracks
     - Metal3, 0.5 wide, pitch 0.8, PH1 to PH4 at y = 14.96, 14.16, 13.36, 12.56
     - low resistance along a 64-stage row, with a 0.3 space above Mn.e (0.24 between wide lines); drawn whole across every slice, so that abutted slices continue them
   * - phase taps
     - a Via2 (0.19) at the top of each stage's PH strap
     - each stage's PH strap ends on its own track, 0.15 above the track's centre line (the Via2's 0.05 Metal2 end cap); stage k of a slice takes PH k, the schedule's order

Each stage is cut into columns of 0.3 Metal2 straps: the A strap next to the left ring bar, then PH and Y straps alternating, with Y rightmost. Every PH strap is at least ``spacing`` from every A and Y strap, and the device strips are lengthened where the gates alone would bring a PH contact closer than that to a Y contact. With more than one finger the Y columns are joined on the data track, which runs at least ``spacing`` below the lowest PH metal. A and Y metal ends at least ``spacing`` below the lowest phase track. The least distance from PH metal to A or Y metal is measured on the drawn shapes and printed by ``python -m adlgen build``.

Parameters
----------

Each parameter is a string with a unit. The least value is the kit's rule for the shape it sets, and the greatest is the template's room, which holds all greatest values at once. A length must also lie on its step.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - default
     - least
     - greatest
     - step
   * - ring
     - guard-ring Activ width
     - 0.6u
     - 0.30 (Cnt.a + 2 Cnt.c)
     - 1.0
     - 0.01
   * - spacing
     - least distance from PH metal to A or Y metal
     - 1.2u
     - 0.21 (M2.b)
     - 1.2
     - 0.005
   * - w
     - input width, given as the NMOS width (a PMOS is twice it)
     - 0.3u
     - 0.30 (a contact column)
     - 0.8
     - 0.005
   * - fingers
     - input fingers
     - 1
     - 1
     - 2
     - 1
   * - stack
     - input devices in series in each finger
     - 3
     - 1
     - 3
     - 1
   * - diode_w
     - precharge diode width, given as the NMOS width
     - 0.3u
     - 0.30 (a contact column)
     - 0.8
     - 0.005
   * - diode_l
     - precharge diode length
     - 0.5u
     - 0.13 (Gat.a)
     - 1.0
     - 0.005
   * - load
     - output load capacitance, drawn as a MOS capacitor; 0f draws none
     - 15f
     - 1.56 (one gate of 0.13 um, Gat.a)
     - 15
     - any value; its gate length is rounded to the 0.005 um grid

The input devices are drawn at the kit's least length, 0.13 um. At the least spacing the stack's own length sets the column distance, so the measured distance exceeds the parameter (0.277 um in adl_invn, whose A strap ends below the NMOS strip).

The ring takes a 0.01 um step because each ring bar is centred on the frame's edge, and half of an odd multiple of 0.005 um would put both of its edges off the kit's 0.005 um grid. The other lengths take the grid itself. Where a derived coordinate falls between grid points it is snapped in the direction that keeps its rule: device strips and columns move away from the ring, and the Via1 in a contact column of odd width moves down by half a grid step, which its Metal1 and Metal2 end caps allow. The canvas refuses any shape off the grid, so a drawing error stops the build instead of being rounded by the writer, which would take a nanometre off a width or an enclosure.

The output load
---------------

The output load of the staircase window (doc/stage.rst) is drawn in the stage and written in its schematic, so that no bench adds a capacitor to an inner output. It is a thin-oxide MOS capacitor with its gate on Y and its source, drain and body on the rail of the input device's type: an sg13_lv_nmos to VSS in adl_invn and an sg13_lv_pmos to VDD in adl_invp. Each is in inversion while its output holds the precharged level that must not move (an N output high, a P output low). It is one gate across an Activ strip 1.0 um wide, whose length is the load over 12 fF per um2, rounded to the grid: 1.25 um for the default 15f. That figure is the gate capacitance per area of a 1 by 1 um device in inversion at tt (12.6 fF/um2 for the NMOS with its gate at 0.8 V, 12.3 for the PMOS with its gate at 0.3 V), and tests/test_load.py checks the schematic's load of the default stage by a second simulation at the held level (0.75 V and 0.35 V) to within 10%. In the layout it lies above the input strip: its gate bar, with the Y contact under the diode's Y column and a Via1 to it, then its strip, whose two contact columns are strapped on Metal1 into the ring bar of their rail. In adl_invp its pSD is joined to the input strip's, which would otherwise lie closer than pSD.b. The device is compared by LVS with its width and length.

Rules near the rings
--------------------

The clearances that set the regions follow from the kit's rules. CI holds them over the parameter range: ``make variants`` builds both stages, the slice and adl_array16 with every parameter at its least value, with every parameter at its greatest, with two fingers of a stack of three, with the defaults but no load (0f), with the ring at its least and at its widest and with the least spacing (each alone, the rest at the defaults, for DR7), and with each accepted set of tests/cases/stage_sets.toml, writes their schematics with the netlister, and runs signoff's drc and lvs on all of them in one run (signoff/variants.toml, where each cell's name ends in its set's, as in adl_array16_ring_least). It then builds the arrays of the least and greatest ``bits``, 1 and 64, and runs drc and lvs on them (signoff/bits.toml). That file holds eight sets drawn at random inside the range, seven of which failed the kit's DRC before the ring step and the via snap, and each of the six with a ring off its step again with the ring taken up to it. A set off a step is checked to be refused with its message.

.. list-table::
   :header-rows: 1

   * - clearance
     - value
     - rules
   * - ring Activ to the gate end of a strip
     - 0.33
     - pSD.j (0.30) plus pSD.c1 (0.03) for NMOS, pSD.i (0.30) plus pSD.d1 (0.03) for PMOS
   * - ring Activ to a strip with a gate bar on that side
     - 0.70
     - Gat.c (0.18), the 0.30 bar that holds a contact, and M1.e (0.22) from its pad to the ring's Metal1
   * - last contact column to the ring Activ
     - 0.37
     - half the strip end (0.15) and M1.e (0.22)
   * - A strap to the ring Activ
     - 0.33
     - M1.b (0.18) from the A pad to the ring's Metal1, and half the pad

Row cells
---------

Row cells use the kit's CoreSite (0.48 by 3.78), whose size is read from the kit's cell LEF. Their Metal1 rails are 0.44 wide and centred on the row edges, and they keep to the kit's well line so that they abut the kit's cells: NWell and pSD from y = 1.75, NMOS Activ top at most 1.44 and PMOS Activ bottom at least 2.06. The well line was read from sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_dfrbp_1 (NWell from 1.74 to 1.75, NMOS Activ up to 1.415, PMOS Activ from 2.06).
