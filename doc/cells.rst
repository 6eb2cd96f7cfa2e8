Cells
=====

ADL stages
----------

An ADL stage is an input stack between its output Y and its clock phase PH, and a diode-connected precharge device of the opposite type from PH to Y. While its phase sits at the precharging rail the output is pulled towards the phase through the diode and stops one diode drop short of it. When the phase moves to the evaluating rail the input stack either follows it (the output takes the phase's level) or stays off (the output floats at its precharged level).

.. list-table::
   :header-rows: 1

   * - cell
     - input stack
     - precharge diode
     - precharged output
     - evaluates when
     - Verilog
   * - adl_invn
     - sg13_lv_nmos, w, L = 0.13
     - sg13_lv_pmos, 2 diode_w by diode_l, gate and drain on Y
     - high, PH less the diode drop
     - PH falls and A is high
     - Y = PH | ~A
   * - adl_invp
     - sg13_lv_pmos, 2 w, L = 0.13
     - sg13_lv_nmos, diode_w by diode_l, gate and drain on Y
     - low, PH plus the diode drop
     - PH rises and A is low
     - Y = PH & ~A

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

The committed schematics in cells/ hold the default variant: w = 0.3u, one finger, a stack of two, diode_w = 0.3u and diode_l = 0.5u. This is the plan's starting design and is not yet sized for the driver's staircase. ``python -m adlgen netlist`` writes the schematic of any other variant from the same parameters, and a test holds its default output equal to the committed file.

Sign-off figures
----------------

From ``signoff run signoff/adl.toml`` on the default variants (the run that CI makes).

.. list-table::
   :header-rows: 1

   * - cell
     - frame (um)
     - drawn area (um2)
     - wiring (fF)
     - PH to A or Y metal (um)
   * - adl_invn
     - 5.6 by 12.8
     - 91.3
     - 4.07
     - 0.80
   * - adl_invp
     - 5.6 by 12.8
     - 91.3
     - 4.68
     - 0.80

The drawn area is signoff's, the bounding box of all layers, with the half ring bars and the NWell beyond the frame. The largest coupling in the extracted adl_invn is PH to Y, 0.38 fF.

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

The default design misses both bounds: at tt adl_invn's held high falls to 0.68 V and adl_invp's held low rises to 0.81 V within 5.4 ns. Both items stay open in signoff/pending until the stage is sized on the staircase.
