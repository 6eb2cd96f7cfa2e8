Bit slice and arrays
====================

adl_slice is one bit of the ADL register: four stages abutted left to right, adl_invn on PH1, adl_invp on PH2, adl_invn on PH3 and adl_invp on PH4. Data enters at D on the left, passes the four stages and leaves at Q on the right, where it meets the next slice's D, so identical slices abut with no phase variants and each phase drives one stage a slice. The order is the schedule's (``adlgen/schedule.py``): each stage's phase leads the one before it by two slots, so the phases peak in the order PH1, PH4, PH3, PH2 (DR1).

adl_array4, the 16-stage register of the first use case, and adl_array16, the abutted 16-bit array (64 stages), are one array PCell with a ``bits`` parameter.

.. figure:: adl_slice.png

   adl_slice at the default parameters, rendered by KLayout with the kit's layer colours from ``build/gds/adl_slice.gds`` (``make pictures``, which runs ``python -m adlgen picture adl_slice``). The NMOS half, in its p+ ring, is at the bottom, and the PMOS half, in its n+ ring inside the NWell, at the top. The four Metal3 phase tracks run across the top; each stage's PH strap ends on its own track with one Via2.

Drawing
-------

The slice is drawn flat into one cell by the same stage code that draws adl_invn and adl_invp, each stage at its own x offset with its nets renamed to the slice's. On the template's frame (Template, section Frame):

.. list-table::
   :header-rows: 1

   * - item
     - value (um)
   * - pitch
     - 21.12, four stage pitches of 5.28; 44 Metal2 pitches of 0.48
   * - height
     - 15.36, 32 Metal2 pitches
   * - VSS and VDD
     - Metal1 over the bottom bar of the NMOS ring (y = 0) and the top bar of the PMOS ring (y = 15.36)
   * - phase tracks
     - Metal3, 0.5 wide, whole across the slice: PH1 at y = 14.96, PH2 at 14.16, PH3 at 13.36, PH4 at 12.56
   * - phase taps
     - one Via2 a stage, at the top of its PH strap on its own track: stage 1 on PH1, stage 2 on PH2, stage 3 on PH3, stage 4 on PH4
   * - D and Q
     - Metal2 on the data track (y = 0.5), D from the left edge into stage 1's input strap, Q from stage 4's output to the right edge
   * - inner nets
     - n1, n2 and n3 between the stages, on the data track at each stage edge

Every ring side bar is drawn whole and centred on its stage's edge, with its contacts on the edge line, and the NWell and the rings' pSD are carried past the edge by NW.e and pSD.c1. Abutted stages, in a slice or across a seam of two slices, therefore overlap identical bars, contact for contact, and a lone slice or an array's open end is closed (DR7). Where two stages of a slice draw the same bar or contact at their shared edge, one copy is kept.

Ports, in this order in the schematic, the LEF and the labels: D, Q, PH1, PH2, PH3, PH4, VDD, VSS. The phase pins are the Metal3 tracks, labelled in the middle of the slice. VDD and VSS carry no logic current.

The slice has 20 devices at the default parameters (five a stage: the stack of three, the diode and the load).

Arrays
------

The array PCell places ``bits`` copies of the slice as one regular instance array at the slice pitch, with no wiring of its own: the tracks, the rails and the data path join by abutment. Its own cell holds only the labels of its ports, D on the first slice's input, Q on the last slice's output and the phase tracks in the middle of the row, and its boundary, ``bits`` slice pitches wide. The slices' inner nets are named in the array's schematic: b1, b2, ... between slices and x1.n1 and so on inside each.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - default
     - least
     - greatest
   * - bits
     - slices in the array
     - 16
     - 1
     - 64 (256 stages)

A ``bits`` that is not a whole number, or lies outside that range, fails with a message that names it, and the PCell draws nothing. The other parameters are the stage's and pass through to every slice. ``python -m adlgen build`` writes adl_array4 and adl_array16; the KLayout library places the array PCell with the slice PCell as its child, and a test holds the two drawings equal, layer for layer.

.. list-table::
   :header-rows: 1

   * - cell
     - frame (um)
     - devices
     - drawn area (um2)
     - wiring (fF)
   * - adl_slice
     - 21.12 by 15.36
     - 20
     - 360.3
     - 30.3
   * - adl_array4
     - 84.48 by 15.36
     - 80
     - 1388.6
     - 118.1
   * - adl_array16
     - 337.92 by 15.36
     - 320
     - 5502.0
     - 469.3

The drawn area and the wiring capacitance are signoff's figures (CELL.area_um2, the bounding box of all layers, and CELL.wiring_fF). The frame of adl_array16 is exactly sixteen slice frames (5190.5 um2). Its drawn area is 95.4% of sixteen times the slice's (5764.9 um2), because the half ring bars and the NWell that reach past a slice's left and right edges are counted once at each seam in the array and once at each of its ends. Its wiring is 96.8% of sixteen slices' (485.0 fF). Summed from the two extracted netlists, the 15.7 fF difference is 10.0 fF less between VDD and VSS, where each seam has one pair of side bars instead of two, 7.8 fF less from the signal and phase nets to the rails, and 2.2 fF more between signal and phase nets, which now have neighbours across each seam.

Views
-----

- Schematics: cells/adl_slice.spice (the four stages, whose subcircuits are cells/adl_invn.spice and cells/adl_invp.spice) and cells/adl_array4.spice and adl_array16.spice (the slices). ``adlgen/netlist.py`` writes the same text, and a test holds them equal.
- Verilog: cells/adl_slice.v, adl_array4.v and adl_array16.v, each one instance of the chain model in cells/adl_chain.vh with its number of stages. Every stage of that model is the model of its lone cell: an N stage sets its output while its phase is high and clears it while the phase is low and its input is high, otherwise holding; a P stage is the mirror. A test runs the schedule's vectors through the three models in Icarus Verilog and finds each data item at Q ``bits`` minus one periods after it entered, in the period's last vector, as counted by hand (each stage evaluates two slots after the one before it). The models behave as the layout does when D is given as a P stage's model gives it; with static CMOS logic on D the array models lose the single 0, which the layout keeps (Cells, section ADL stages).
- LEF: lef/adl_slice.lef, adl_array4.lef and adl_array16.lef, generated by ``python -m adlgen build``, with each port's metal merged into rectangles and every other metal under OBS.

Logic
-----

signoff judges the slice and both arrays against their Verilog models, with D driven at 0.40 and 1.2 V (as adl_invn's input) and Q judged at 0.40 V and 1.1 V (as adl_invp's output). The vectors are the schedule's, four a period, one at each even slot, where every phase sits at a rail or half way. A phase at a rail takes that rail's value; half way, it keeps the value of the rail that it left, so that a stage precharges or evaluates from the slot in which its phase reaches a rail until the one in which it reaches the other. D carries one data item a period while PH4, the phase of the P stage before stage 1, is high, and 0 otherwise. Ones fill the chain for ``bits`` plus one periods, which are not judged; then come 0 1 1 0 0 1 and ones until the last of them has reached Q. ``python -m adlgen vectors NAME`` writes them, and a test holds the configuration's copy equal.

The logic check steps each phase from rail to rail in one vector. It is not the staircase that the stages are designed on; the chain benches below run the staircase.

The D input
-----------

D drives the gate of stage 1's input stack, adl_invn on PH1. Stage 1 precharges while PH1 rises and sits at its top (slots 1 to 4 of the schedule), evaluates while PH1 steps down (slots 5 to 7) and sits at its bottom (slot 0), and its value is read at the end of slot 0. With the design's slots at 50 MHz (4, 2, 2, 2, 4, 2, 2, 2 ns from slot 0) a period is 20 ns, PH1 leaves its top at 14 ns and leaves its bottom at 4 ns of the next period. Two sources feed a register in use.

Static CMOS logic. D must hold Vdd for a 1 and 0 V for a 0 over one data item's window, which runs from the middle of PH4's bottom slot (slot 2, 7 ns into a period) to the same point a period later, one period (20 ns at 50 MHz) in all, and may change only there, with an edge of 0.2 ns. D is therefore steady from 7 ns before PH1 leaves its top, through PH1's fall and its bottom slot, to 3 ns after it, and any change falls in the time in which PH1 rises and stage 1 precharges. Every chain bench drives D this way (ADL stage on the staircase, section The chain bench), and those rows pass at tt and ss (figures below). The driven register's benches give D from the kit's sg13g2_inv_1, fed the same waveform inverted, so that D has a CMOS gate's edge and drive (Stepwise clock driver, section Driven register). The benches judge only this window and these levels: a D that changes elsewhere in the period, or that stops short of the rails, is not judged.

The Q of another array. Q is the output of the last slice's adl_invp on PH4, which precharges at PH4's bottom (slot 2) and evaluates while PH4 rises to its top (slots 3 to 6, read at the end of slot 6). Unlike the CMOS source it is not steady over the window: a 1 rises with PH4 while stage 1 of the next array precharges and starts to evaluate, and stage 1 reads it at the end of slot 0, two slots after Q's own reading. A 1 is the P stage's evaluated output, which rises with PH4 to Vdd and is still high when PH4 has come down to Vdd/2 at the end of slot 0; a 0 is the P stage's held low, its precharged level with the lift of its hold. Every slice inside an array already takes its D from the slice before it in this way, and the chain benches report the levels as input_high_v, the lowest 1, and input_low_v, the highest 0, that a P stage gives the N stage after it at that stage's sampling time, over all judged items:

.. list-table::
   :header-rows: 1

   * - figure
     - eight stages, tt / ss
     - adl_array4, tt / ss
     - adl_array16, tt / ss
   * - input_high_v, lowest 1 (V)
     - 0.864 / 0.867
     - 0.862 / 0.865
     - 0.862 / 0.865
   * - input_low_v, highest 0 (V)
     - 0.397 / 0.426
     - 0.394 / 0.422
     - 0.394 / 0.422

These are the figures of ``signoff run signoff/adl.toml`` in the CI run of ef94b58 on a clean clone, on the extracted cells at 1.2 V with the static CMOS input to stage 1, which the figures leave out.

A 1 of an ideal P output that follows PH4 with no diode drop, which is what the chain benches' input was before this page stated D, is 0.60 V at the end of slot 0, well under those levels. The stress case (ADL stage on the staircase, section The stress case) drives the chain of eight stages so, and it loses values at ss (signoff/pending).

signoff's logic check (section Logic, above) drives D in digital steps as the P stage's model: its value while PH4 sits high, 0 otherwise, at 0.40 V for a low and 1.2 V for a high.

The chain on the arrays
-----------------------

benches/adl_array4_chain.sp and adl_array16_chain.sp are the stage chain bench (ADL stage on the staircase, section The chain bench) on the extracted arrays: the same schedule, static CMOS input, data and measurement, a single 0 in a stream of 1s and then the 19 bits of the pattern, with the last of them passing every stage inside the run (16 stages in 27 items and 64 stages in 39), at 50 MHz on the staircase with the design's slots. Each stage's output is probed by its schematic name (xarr.x1.n1 and so on), which signoff maps to the extracted netlist's. The figures and rows are the stage chain's, named by array: zero_propagates_array4 and _array16 (errors, 0), no_false_trigger_array4 and _array16 (at most 100 mV), and the drops, held levels and given levels reported.

Figures of ``signoff run signoff/adl.toml`` in the CI run of ef94b58 on a clean clone (on extracted cells, 1.2 V), with the stage chain's beside them:

.. list-table::
   :header-rows: 1

   * - figure
     - eight stages, tt / ss
     - adl_array4, tt / ss
     - adl_array16, tt / ss
     - bound
   * - errors
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0
   * - false lift (mV)
     - 55.2 / 61.7
     - 55.6 / 61.9
     - 55.6 / 61.9
     - at most 100
   * - diode drop N (mV)
     - 429.7 / 430.0
     - 428.5 / 428.4
     - 428.5 / 428.4
     - reported
   * - diode drop P (mV)
     - 361.6 / 384.9
     - 361.4 / 384.8
     - 361.4 / 384.8
     - reported
   * - held high (V)
     - 0.725 / 0.717
     - 0.725 / 0.718
     - 0.725 / 0.718
     - reported
   * - held low (V)
     - 0.417 / 0.446
     - 0.417 / 0.446
     - 0.417 / 0.446
     - reported

The arrays lift the floating outputs 0.2 to 0.4 mV more than the chain of lone stages. In a slice a stage's output lies next to its neighbours' metal across the shared ring bar and runs under the phase tracks of the other stages, which the lone stages lack; the measured difference is that small. adl_array16 gives adl_array4's figures to 0.1 mV: the sixteen slices see the same phases from ideal sources, so nothing along the row differs yet. The driver's own phases, with their resistance and the array's load, are the driven register's (Stepwise clock driver, section Driven register).

The adl_array16 bench runs 40 periods of 20 ns, against 25 on the former bench with a single 0, at the chain benches' 0.1 ns step (ADL stage on the staircase, section Time step). In CI's run of commit d0aacf3 on a clean clone on 2 cores (taskset -c 0,1), its runs took 104 s at tt and 111 s at ss, signoff's spec group 748 s with the logic group's 220 s alongside it, signoff 799 s and the whole of CI 977 s. At the former 0.02 ns step, in CI's run of commit 99e0b43 on the same machine, they took 334 s and 336 s, the spec group 1338 s, the logic group 283 s, signoff 1404 s and the whole of CI 2021 s.

DR7
---

The kit's DRC deck, run by signoff, is clean on adl_slice alone and on adl_array16 without end caps, with the ring at its least (0.3u), default (0.6u) and widest (1.0u) value and the spacing at its narrowest (0.21u) and widest (1.2u, the default), each with the other parameters at their defaults. ``make variants`` builds those variants (ring_least, ring_widest, spacing_least, beside the least and greatest sets and the others) with the slice and adl_array16 in each, every cell named for its set (adl_slice_ring_least), and runs signoff's drc and lvs on all of them in one run (signoff/variants.toml). It also runs drc and lvs on adl_array1 and adl_array64, the least and greatest ``bits`` (signoff/bits.toml).
