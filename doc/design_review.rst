Design review
=============

The reviews of the plan are kept here. The first (DR1 to DR12) was made by reviewers who had only the request and the plan, and worked cases with short ngspice and DRC runs on the kit. The second (SR1 to SR5) read the plan and the specification and simulated nothing, and its cases were entered here from that reading. The third (DR13 to DR15) reviewed the revised driver plan, with the gate chains inside adl_driver, on schematic ngspice probes with ideal 1 kOhm switches. A review of the C2MOS plan (DR16 to DR19) used the installed OpenROAD-flow-scripts, signoff's help texts, a scratch signoff run and three schematic ngspice runs of a clocked inverter. A later review of the plan's energy comparison (ER1 to ER5) read the plan, the requirements and the project's driver, stage and slice documents, and its findings are entered here as the work that they concern lands. Each finding is kept here with its fix and the test or run that covers it. A finding is open while that test belongs to a part not built yet, and then it is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 16 6

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR1
     - With PH2 two slots after PH1, stage 2 reads the precharged value and the zero is lost.
     - blocks use case 1
     - Each stage's phase leads the previous one by two slots (peaks PH1, PH4, PH3, PH2), defined once in the schedule.
     - schedule tests (order and lead); the chain bench's errors row in signoff (extracted, tt and ss) in the schedule's order, on eight stages and on adl_array4 and adl_array16; the slice's taps against the schedule in tests/test_slice.py; the reversed order on the schematic chain in tests/test_chain.py, which must lose the zero; the driver's switch closings against the schedule in tests/test_driver.py
     - closed
   * - DR2
     - A stage that passes on a trapezoid loses the zero at stage 2 on the driver's staircase.
     - blocks use case 1
     - The stage is designed on the staircase from the shared schedule, over diode size, stack, load, slots, edge and rate.
     - chain bench on extracted stages at tt and ss, with the trapezoid as a reference column of the stage study (ADL stage on the staircase)
     - closed: the chain of stages and the extracted adl_array4 and adl_array16 pass on ideal staircase sources (Bit slice and arrays), and adl_array16 passes on the staircase that the extracted driver makes on the design load (the register bench, Stepwise clock driver)
   * - DR3
     - The threshold margin has a ceiling of about 80 mV, so a 100 mV margin is out of reach.
     - blocks a spec row
     - The row bounds the largest lift of a floating precharged output (100 mV), which also sets fmax.
     - adl_chain.false_lift_mv at tt and ss
     - closed: the row runs in CI at the design rate on the chain and on the driven register, the stage study gives it at 25, 50 and 100 MHz, and ``make study`` gives the driven register's fmin and fmax (Stepwise clock driver)
   * - DR4
     - x4 and x16 chains on all 18 switches cost 2.34 pJ a period against a 0.20 pJ saving on one array.
     - wrong result
     - Chains sized back from each gate, phase and gate energy printed apart, break-even load reported, design load above it.
     - register energy bench, 20 C_gate Vdd^2 checked against a hand calculation
     - closed: the register bench prints phase_energy_fj and gate_energy_fj apart at tt and ss with the sequencer's energy in the gate part, and checks the gate part against C Vdd^2 of the chain nets in the run's extracted netlist in every run (0.87 to 0.88 of the hand figure); ``make study`` gives the break-even load, 0.73 of one adl_array16's phase load, and the design load is four arrays (Stepwise clock driver). The energy a bit and a stage with its three parts, the cells, the phase drive and the gate drive, is measured by benches/register.py in every register run and given in the ADL energy table at tt and ss, all ones and alternating data (Energy); the comparison with the C2MOS side is plan:spec:energy
   * - DR5
     - The stack adds devices that netgen does not merge, and size variants fail LVS against a fixed schematic.
     - blocks LVS
     - Schematics carry the stack; size variants are study runs whose schematic the netlister writes from the parameters.
     - signoff lvs of adl_invn and adl_invp (5 devices each at the default stack of three with the load), adl_slice (20), adl_array4 (80) and adl_array16 (320); netlister default equal to the committed schematics
     - closed
   * - DR6
     - Cells with no logic (driver, balance capacitor, end cap, tap) cannot pass the logic check.
     - blocks SIGNOFF PASS
     - They take ``bench`` and ``reason = "it has no logic"``, with their binding rows standing in.
     - signoff logic on adl.toml
     - closed for adl_driver: it takes ``bench = "driver_crossing"`` and the reason in signoff/adl.toml, and the crossing row binds on the extracted driver; adl_balcap, adl_endcap and adl_tap are not built
   * - DR7
     - Half-width ring bars fail DRC on a lone slice and at seams.
     - blocks DRC
     - Side bars drawn whole and centred on the cell edge, contacts on the edge line, NWell and pSD carried past it.
     - DRC of adl_slice alone and of adl_array16 without end caps at the least, default and widest ring and at the narrowest and widest spacing (``make variants``: ring_least, ring_widest, spacing_least and the default in signoff/adl.toml)
     - closed
   * - DR8
     - Tanks started at 0 V or only 10 C give 1.5 to 7.7 times the 1/N figure.
     - blocks use case 2
     - Tanks preset at k Vdd/N with .ic, at least 100 C, measured after a settled period.
     - ideal-switch bench at N = 1, 2, 4, 8, with the tanks-at-0-V negative case
     - closed in tests/test_stepwise.py, which runs the bench's deck in ngspice: 0.004 to 0.88% at every N, and 99 to 696% with the tanks at 0 V (Stepwise clock driver); signoff cannot run a bench of ideal elements, so its rows are 'tool:' rows in signoff/pending
   * - DR9
     - Per stage, a bit of four ADL stages is compared with one latch instead of two.
     - wrong result
     - Compare per bit per cycle, keep per stage as a column, give c2mos_sr 16 bits.
     - unit test of the per-bit and per-stage factors
     - closed: tests/test_register.py holds the register's energy a bit at four times its energy a stage over 64 bits and 256 stages, and c2mos_sr's structural netlist at 32 latches for its 16 bits; the energy table gives both columns (Energy)
   * - DR10
     - A 4/0.5 um Vdd/2 shunt's channel charge moves the meeting level by 107 mV.
     - blocks use case 2
     - The shunt stays at least length; levels are read after it opens; ss at -40 C is a study corner.
     - crossing bench at the design load, with the long shunt as a negative case
     - closed: the Vdd/2 shunts are least-length NMOS devices and meet the crossing row on the design load at tt and ss; the 4/0.5 um shunt is the negative case driver_crossing_long, whose row must miss the bound and does (Stepwise clock driver); the cold corner's lowest supply comes with the sweep (plan:spec:lowest_supply)
   * - DR11
     - The energy searches alone would take 32 minutes of CI on 2 cores.
     - blocks the 60-minute CI
     - CI runs each energy row once per corner; searches and the full sweep are ``make study``; CI prints each step's time.
     - .ci/run prints step times
     - closed for the rows built: .ci/run prints each step's time and each signoff bench's run time at each corner; the ADL register's energy rows run once a corner in CI, and the stage and driver searches are ``make study`` (ER1). The C2MOS energy rows (plan:spec:c2mos_energy) and the sweep with its vmin (plan:spec:lowest_supply) are not built, and are to run once a corner in CI when they land
   * - DR12
     - An evaluating stage adds about 8% to its phase load, so the balance bound depends on the data.
     - wrong result
     - Mismatch bounded at all-ones data, spread over three patterns reported.
     - balance bench at three patterns in both orders
     - open: the balance capacitor (plan:cell:adl_balcap) and its bench, balance.mismatch_pct at most 2 with the spread over three data patterns (plan:spec:balance), are not built
   * - SR1
     - The chain row runs on ideal sources and the driver is judged only on meeting levels, so both can pass while the driven register loses the zero; 8 periods move the zero through only 8 of 16 slices.
     - wrong result
     - A binding row for errors and false lift on the extracted adl_array16 clocked by the extracted adl_driver at the design load, run until the zero leaves the last slice.
     - driven-register bench at tt and ss
     - closed for the design load: register.errors and register.false_lift_mv bind at tt and ss on four extracted adl_array16 (one observed, three as one instance with m) clocked by the extracted adl_driver, run until the 0 leaves the last slice
   * - SR2
     - The stage passes only inside a clock window (30 to 100 MHz at tt), yet the sweep prints energy at every point and vmin names no rate.
     - wrong result
     - Report fmin beside fmax per corner, state the rate of vmin, and print no energy at a point where errors or false lift fail.
     - sweep and energy table
     - open: the driven register's clock window from ``make study`` is 0.5 to 70 MHz at tt and 0.5 to 60 MHz at ss, against the review's 30 to 100 MHz; the lines under the study's window table read "At tt, the register passes at every rate of this grid from 0.5 to 70 MHz, so fmax is 70 MHz and fmin 0.5 MHz. At ss, the register passes at every rate of this grid from 0.5 to 60 MHz, so fmax is 60 MHz and fmin 0.5 MHz." (Stepwise clock driver, section Break-even load and clock window). That table prints energy only where errors and false lift both pass, and the ADL energy table gives each corner's window beside its energy (Energy). The sweep with vmin and its rate are not built (plan:spec:lowest_supply, plan:review:clock_window)
   * - SR3
     - The 5 fF output load that the staircase window needs is in no cell, so a bench that adds it passes a circuit the layout lacks.
     - blocks use case 1
     - The load becomes a stage parameter drawn in the layout and the schematic, allowed for in the slice pitch and the phase load; no bench adds capacitors to internal outputs.
     - chain bench on extracted stages, which have no added capacitors; array16_load on one extracted adl_array16 with its drawn loads
     - closed: the load is drawn in each stage, inside the stage pitch (Template gives the frame's growth for it), and its share of the phase load is in the design load, which is four times the phase capacitance that array16_load measures on the extracted adl_array16 with every stage's drawn 15 fF load (Stepwise clock driver, section Design load)
   * - SR4
     - Activity 1 switches every ADL output with all-ones data but no C2MOS data node, so one pattern for both sides is wrong by a factor of two.
     - wrong result
     - All ones for ADL and alternating data for C2MOS, checked by counting output transitions, plus one comparison on the same alternating data.
     - energy benches with a transition count
     - closed for the ADL side: the register bench counts every stage's crossings in each judged period, and driven_activity fails on a stage that misses a swing at all ones, at tt and ss in ``signoff run signoff/adl.toml``; alternating data gives activity 0.5 in ``make study`` (Energy). Open for C2MOS and the comparison on the same data (plan:review:activity)
   * - SR5
     - Non-overlap is set at the ideal sources and never checked at the switch gates, where chains of different depth may overlap.
     - wrong result
     - The gate chains are laid out with the driver as one extracted block, used for crossings and energy, with the least non-overlap at the switch gates bounded.
     - crossing and energy benches on the driver block at tt and ss
     - closed: the non-overlap bench measures the least gap at the switch gates of the extracted adl_driver, each gate at its device's threshold, bounded at 0 ps at tt and ss; the crossing and register benches run on the same extracted driver
   * - DR13
     - On one adl_array16 the stages load the phases unequally by the direction of each step, so with ideal switches the adjacent meeting levels sit 0.45 to 0.47 V against 0.30 V and 0.70 to 0.73 V against 0.90 V, about 200 mV off, and a healthy driver shows the Vdd/2 fault's own figures.
     - blocks use case 2
     - The crossing row and the Vdd/2 fault use a linear load of the design load's phase capacitance; the register load's levels are reported and compared once with a charge-sharing calculation that takes the rising and falling loads apart.
     - crossing bench on the linear load at tt and ss with the fault; register levels against the hand calculation
     - closed: the crossing row and the second vdd2_shunt_contact fault run on 1200 fF linear loads; register_levels_mv is reported from the register bench, and tests/test_register.py holds its recorded levels against charge sharing with the rising and falling step capacitances apart, and fails them with the two swapped
   * - DR14
     - fmin and fmax need about 16 driven-register runs of 1.5 to 4 minutes on 2 cores, 24 to 64 minutes against a 20-minute budget for all own benches.
     - blocks the 60-minute CI
     - The clock window is searched by ``make study``; CI runs the driven register at the design rate only; a load of several arrays is one instance with m, checked once against separate instances.
     - .ci/run prints each step's time on 2 cores
     - closed for the driver: CI runs the register bench at the design rate only, and ``make study`` gives the clock window and the one instance with m against separate instances (Stepwise clock driver); .ci/run prints each step's time
   * - DR15
     - Under the Vdd/2 contact fault, LVS of adl_driver fails and a bench that reads the switch-gate nets finds none, crashes, and counts as a failed fault check on every landing.
     - blocks SIGNOFF PASS
     - Non-overlap is measured in a bench of its own, and the probed gate nets are labelled on metal in the driver's top cell.
     - the crossing bench's fault run completes and fails the crossing row
     - closed: the crossing bench reads only the phases, and the vdd2_shunt_contact_crossings fault runs it under the layout fault; the non-overlap bench reads the gate nets G_<switch>, labelled on Metal2 in adl_driver, in a bench of its own
   * - DR16
     - As installed, the flow buffers every port with a kit buffer, CTS clones the clock inverter beside each latch and adds kit buffers, and timing repair resizes, so the routed register is a different circuit from the one the comparison simulates (32 copies of a gdrv_x16 input would cost about 125 fJ a bit).
     - wrong result
     - Port buffering and the repair steps off in flow/c2mos_sr/config.mk, CTS told to skip the clock nets, every instance and signal net dont_touch from a pre-floorplan hook, and a test that the final netlist equals the structural one plus the kit's fill cells.
     - ``python -m adlgen.block check`` in ``make block`` on every CI run; tests/test_block.py with a planted kit buffer, decap cell, connected fill cell, missing, renamed or exchanged instance, changed connection and changed port, each of which must fail
     - closed: the final netlist of make block is the structural one plus 217 kit fill cells (C2MOS cells and the routed register)
   * - DR17
     - adl.toml's ss corner is 1.20 V and c2mos.toml's 1.08 V, the kit's Liberty condition, so a C2MOS energy bench at ss would take 0.81 of the 1.20 V energy and C2MOS would look 19% cheaper.
     - wrong result
     - Every energy row of the comparison takes ``at = {vdd = 1.2}``; the Liberty stays at the kit's conditions.
     - the energy rows state 1.2 V at both corners in signoff's report
     - open: the Liberty is at the kit's conditions (tt 1.20 V, ss 1.08 V), and the C2MOS energy rows come with the comparison (plan:spec:c2mos_energy)
   * - DR18
     - With only the two latches in c2mos.toml, signoff's routed check fails because the configuration has no routed database, and the block must use every row cell.
     - blocks SIGNOFF PASS
     - The latches, both gate-drive cells and c2mos_sr land together.
     - ``signoff run signoff/c2mos.toml`` whole on the first landing of row cells
     - closed: the four row cells and c2mos_sr landed together, and the routed check passes on every cell as drawn, with DRC and LVS of the block (C2MOS cells and the routed register)
   * - DR19
     - A transistor-level run of the extracted cells has no wire between cells, so about 40% of the register's switched capacitance (the clock nets' wires) would be left out, a bias of nearly 2 towards C2MOS.
     - wrong result
     - c2mos_sr is also a block cell of c2mos.toml with the routed GDS as its layout and a schematic written from the structural netlist, so ``signoff extract`` gives the whole register with its wires.
     - c2mos_sr's drc, lvs and pex in ``signoff run signoff/c2mos.toml``; the energy bench on the extracted c2mos_sr and OpenSTA's power on the routed block compared once
     - closed for the netlist: signoff's lvs and pex pass on c2mos_sr, and ``signoff extract signoff/c2mos.toml c2mos_sr`` writes the register with its routed wires; the energy bench and the power comparison come with the comparison (plan:spec:c2mos_energy)
   * - ER1
     - CI took 33 to 54 minutes on 2 cores, and the C2MOS side's own allowances (characterisation, the flow, a second signoff run) bring the slow end to about 69 minutes before any energy run.
     - blocks the 60-minute CI
     - CI cut to at most 60% of its time on 2 cores before the C2MOS side lands, with no check, corner, sample, variant, fault or bound dropped: the chain benches and array16_load at a 0.1 ns step where both steps' values agree (ADL stage on the staircase, section Time step), every variant of a configuration in one signoff run and the three variant runs side by side, and the chain tests at the benches' step. CI prints each bench's run time at each corner. CI keeps one all-ones register run per corner.
     - .ci/run on a clean clone with an empty HOME under taskset -c 0,1, on one machine: commit 99e0b43 took 2021 s (test 139 s, signoff 1404 s, variants 477 s), commit d0aacf3 took 977 s (test 51 s, signoff 799 s, variants 126 s), and 99e0b43 again, run right after it, 2303 s (test 141 s, signoff 1658 s, variants 503 s)
     - closed: CI's time before the C2MOS side as above, one all-ones register run a corner in CI, and alternating data at tt and ss in ``make study`` (study/driver_load.py, Energy)
   * - ER2
     - A stage chosen again on energy is checked under mismatch only on the 8-stage chain at tt, on ideal steps. The driven register holds its levels 24 to 30 mV nearer Vdd/2 (held low 0.474 V at ss against the chain's 0.446 V), so a load lowered until the chain's samples just pass leaves the register under mismatch unsimulated and likely failing.
     - wrong result
     - Candidates are judged on the driven register in 30 mismatch samples at tt, the corner at which signoff samples the chain, and adopted with a stated margin under the lift bound and on the held levels.
     - the study's table gives each candidate's register mismatch result
     - closed: ``study/stage_register.py`` runs a candidate's register in 30 samples at tt with ``signoff sim`` and judges every sample on the margin. s3_12.5f_n3 and s3_11f_n3 on a 4 um driver were run so, and both kept every value in every sample, with lifts of 58.5 to 68.7 mV and 61.3 to 70.7 mV and their held levels inside the margin (ADL stage on the staircase, section The energy study)
   * - ER3
     - The driven register lifts 50.6 mV at 50 MHz and 105 mV at 0.3 MHz at ss, and a 3 fF stage is 1.7 mV inside the bound at 1.2 V and fails at 1.32 V. A design chosen at the bound at 50 MHz and 1.2 V has no clock window and no supply range left.
     - wrong result
     - A candidate must hold errors 0 and the lift within a margin under the bound over the rates and supplies of the sweep, at tt and ss, on the chain, adl_array4 and the driven register.
     - the study's table gives each candidate's lift over the window and the supply range
     - closed: the margin (errors 0, a lift of at most 80 mV, held levels at least 5% of Vdd inside Vdd/2) is judged over 25, 50, 70 and 100 MHz and 1.08, 1.2 and 1.32 V at tt and ss on the extracted chain of every extracted design, on adl_array4 where the chain holds, and on the driven register of the candidates from 25 to 50 MHz. The thinnest points are 25 MHz and 1.32 V at tt on the chain and 50 MHz and 1.32 V at ss on the register, and a driver sized at 1.2 V loses values at 1.08 V (ADL stage on the staircase, section The energy study)
   * - ER4
     - The driver's partly fixed cost (951 fJ a period at no load at tt) is 15 fJ a bit over 64 bits and 59 fJ over 16, so figures a bit taken over each side's own length depend on a length chosen for one side.
     - wrong result
     - Every figure a bit is printed with its bit count, the two sides are compared at one stated count, and the ADL side is given at 16, 32 and 64 bits with a driver sized for each.
     - the comparison table's bit-count column, and the ADL energy against register length
     - open: signoff's register_bits row, the energy table's bits column and lef/adl_register_energy.csv give the count beside every figure a bit (64); the register at 16, 32 and 64 bits, each on a driver sized for it, is in Energy, section The register at 16, 32 and 64 bits (``make study``), and the comparison is to come (plan:spec:energy)
   * - ER5
     - The Energy section named spacing as the lever against coupling once the load falls, but the default, 1.2 um, is the widest that the frame holds, and the generator refuses more. Going from 0.8 to 1.2 um took only 10 to 19 mV off the extracted lift.
     - wrong plan
     - The energy choice works on the load, the stack, the diode, the input width and the slot lengths inside the present frame. A larger frame is a step of its own, with its cost stated, if the study shows that coupling must fall further.
     - the study's lever list
     - closed: the study's designs change those levers alone, and where the margin is thinnest (25 MHz, 1.32 V, tt) the greatest lift is the first stage's, whose input is the register's static CMOS D, not the coupling from PH to Y, so no larger frame is asked for (ADL stage on the staircase, section The energy study)
   * - RB1
     - The register bench never judged the 1 after the single 0, which the window's former tops, 85 MHz at tt and 70 at ss, lose.
     - wrong result
     - Judge it; the window adds the pattern and an inverter on D.
     - register_85mhz (tt)
     - closed
