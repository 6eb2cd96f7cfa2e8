Cells
=====

ADL stages
----------

An ADL stage is an input stack between its output Y and its clock phase PH, a diode-connected precharge device of the opposite type from PH to Y, and a load capacitor on Y. While its phase sits at the precharging rail the output is pulled towards the phase through the diode and stops one diode drop short of it. When the phase moves to the evaluating rail the input stack either follows it (the output takes the phase's level) or stays off (the output floats at its precharged level). The load keeps a floating output still while the phases step (doc/stage.rst).

.. list-table::
   :header-rows: 1

   * - cell
     - input stack
     - precharge diode
     - load
     - precharged output
     - evaluates when
     - Verilog
   * - adl_invn
     - sg13_lv_nmos, w, L = 0.13
     - sg13_lv_pmos, 2 diode_w by diode_l, gate and drain on Y
     - sg13_lv_nmos, 1.0 by load / 12 fF/um2, gate on Y, the rest on VSS
     - high, PH less the diode drop
     - PH falls and A is high
     - Y set while PH, cleared while !PH and A, else held
   * - adl_invp
     - sg13_lv_pmos, 2 w, L = 0.13
     - sg13_lv_nmos, diode_w by diode_l, gate and drain on Y
     - sg13_lv_pmos, 1.0 by load / 12 fF/um2, gate on Y, the rest on VDD
     - low, PH plus the diode drop
     - PH rises and A is low
     - Y cleared while !PH, set while PH and !A, else held

The Verilog models hold a floating output at its last value, as the stage does, so that a chain of them in a slice or an array behaves as the layout does while a stage's input returns to its precharged level before the stage itself precharges, when D is given as a P stage's model gives it: its item while PH4 is high and 0 otherwise, as signoff's vectors give it. With static CMOS logic on D, changing at the middle of PH4's bottom slot (Bit slice and arrays, section The D input), the array models lose the single 0, which the layout keeps. The N stage's model evaluates while its phase last sat at the bottom rail (slots 0 to 3 of adl_driver.v), so D's change in slot 2 clears stage 1 while stage 2 evaluates, where in the layout stage 1 is already precharging. tests/test_slice.py runs adl_array4.v on adl_driver.v both ways.

Both stages have the same ports, in this order in the schematic, the LEF and the layout's labels.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - layer
     - place
   * - A
     - input
     - Metal2
     - data track at the left edge
   * - Y
     - output
     - Metal2
     - data track at the right edge
   * - PH
     - input (clock phase, also the stage's supply)
     - Metal2
     - PH strap, which reaches every phase track's height
   * - VDD
     - NWell tie
     - Metal1
     - PMOS ring, top bar on the frame's upper edge
   * - VSS
     - substrate tie
     - Metal1
     - NMOS ring, bottom bar on the frame's lower edge

VDD and VSS carry no logic current. They bias the NWell and the substrate through the rings.

The committed schematics in cells/ hold the default variant, the design that the stage study chose on the staircase (doc/stage.rst): w = 0.3u, one finger, a stack of three, diode_w = 0.3u, diode_l = 0.5u, load = 15f (a 1.0 by 1.25 um capacitor) and spacing = 1.2u. Each stage has stack + 2 devices, five at the default. ``python -m adlgen netlist`` writes the schematic of any other variant from the same parameters, and a test holds its default output equal to the committed file.

Slice and arrays
----------------

adl_slice is four stages, N P N P on PH1 to PH4, and adl_array4 and adl_array16 are four and sixteen abutted slices; doc/slice.rst describes them.

Driver
------

adl_driver makes the four phases as staircases from VDD and VSS with eighteen switches, each driven by its own tapered inverter chain from a control input. It has the slice's height and phase tracks, so an array abuts its right edge. Its design load is four adl_array16, 1200 fF a phase, and on it the extracted driver clocks the register without errors at 50 MHz. The register is specified at 1.2 V at tt (25 C) and ss (125 C). At 1.2 V and 50 MHz it loses data at ss at 25 C and at -40 C, and at ff at 125 C. doc/driver.rst describes it, with its benches and figures.

Sign-off figures
----------------

From ``signoff run signoff/adl.toml`` on the default variants (the run that CI makes), in the slice issue, on the 5.28 by 15.36 frame.

.. list-table::
   :header-rows: 1

   * - cell
     - frame (um)
     - drawn area (um2)
     - wiring (fF)
     - PH to A or Y metal (um)
   * - adl_invn
     - 5.28 by 15.36
     - 103.2
     - 5.08
     - 1.20
   * - adl_invp
     - 5.28 by 15.36
     - 103.2
     - 5.75
     - 1.20

The drawn area is signoff's, the bounding box of all layers, with the half ring bars and the NWell beyond the frame. Of the nets that move, PH couples most to Y in the extracted stages, 0.35 fF in adl_invn and 0.39 fF in adl_invp (the rails, which hold still, add more: VSS 1.28 and 0.96 fF, VDD 0.46 and 0.81 fF, in adl_invn and adl_invp); at the former 0.8 um spacing it was 0.47 and 0.53 fF. The slice's and the arrays' figures are in doc/slice.rst.

Logic of a lone stage
---------------------

signoff judges each stage on its own against the Verilog model, with the phase as an input and the drive levels and swing in the table below. The vectors precharge with A set, then evaluate, for A = 0, 1, 1, 0. They are written by ``python -m adlgen vectors`` from the clock schedule, and a test holds the configuration's copy equal to them.

.. list-table::
   :header-rows: 1

   * - cell
     - A driven at
     - Y low at most
     - Y high at least
     - reason
   * - adl_invn
     - 0.40 and 1.2 V
     - 0.10 V
     - 0.75 V
     - A comes from a P-block, whose held low must stay under the next NMOS input's threshold; Y must hold the next PMOS input off
   * - adl_invp
     - 0 and 0.75 V
     - 0.40 V
     - 1.1 V
     - A comes from an N-block; Y must hold the next NMOS input off

The chosen design meets both bounds at tt and ss. The plan's starting design (a stack of two and no load) missed both in the signoff run of the template issue's last commit: at tt adl_invn's held high fell to 0.68 V and adl_invp's held low rose to 0.81 V within 5.4 ns.
