ADL stage on the staircase
==========================

The stage is designed on the clock that the driver makes: four phases that step by a quarter of Vdd at every slot boundary and sit at each rail for one slot. The paper's stage, and the plan's first cure, pass a trapezoidal clock and lose the zero on the staircase (DR1 to DR3, SR3 in the design review). This page gives the chain bench that judges a stage design, the study that chose the design, and the figures of the chosen design on its extracted layout.

The chain bench
---------------

``benches/adl_chain.sp`` is a [[bench]] of ``signoff/adl.toml``. It chains eight stages, adl_invn and adl_invp in turn (N P N P N P N P) on PH1, PH2, PH3, PH4, PH1 and so on, and signoff runs it on the extracted cells at tt and ss at 1.2 V. Nothing but the cells loads a stage output.

Everything that depends on time comes from the schedule (``adlgen/schedule.py``), which the driver, the slices and signoff's vectors share:

- The phase sources and the input source are written by ``python -m adlgen build`` into ``build/benches/adl_chain_stimulus.inc``, which the deck includes. Each phase is the schedule's staircase, 0, Vdd/4, Vdd/2, 3Vdd/4, Vdd and back in eight slots, with each step a linear edge of ``edge_ns`` (0.2 ns) from its slot boundary, as a driver switch gives it.
- The input stands for the P stage before stage 0, whose phase is PH4. For a 1 it follows PH4 (an evaluated P output follows its phase) and for a 0 it stays at 0 V. Each data item holds from the middle of one PH4 bottom slot to the middle of the next, where PH4 is flat at 0 V.
- The data are twelve items, all 1 but item 4, which is 0. The run lasts thirteen periods.
- Stage 0 evaluates item j in the first slot of period j in which its phase sits at its evaluating rail (0 V for an N stage, Vdd for a P stage), and every later stage in the first such slot of its own phase after the stage before it. A stage's value is read at the end of that slot, as 1 above Vdd/2.
- A stage precharges in the last slot before it evaluates in which its phase sits at the other rail, and its hold runs from the end of that slot to the start of its next precharging slot.
- Items 2 to 10 are judged, the first two being the warm-up. Every stage's hold of item 10 ends inside the run.

The deck writes the outputs, the input and the phases with ngspice's ``wrdata``, and its post script, ``python3 -m adlgen.chain measure``, prints the figures from them. The post reads the chain's description (``build/benches/adl_chain.json``, written with the stimulus), so its sampling times are those of the stimulus that was run. A missing, garbled or truncated waveform file, a phase that does not peak at the corner's Vdd, or a run without a held output of each kind fails the bench.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - row
   * - adl_chain.errors
     - stages whose value was wrong in at least one judged item
     - zero_propagates: 0 at tt and ss
   * - adl_chain.false_lift_mv
     - the largest move of a floating precharged output towards the value it must not take, from the end of its precharge to the start of its next precharge: the precharged level less the least level for an N stage, the greatest level less the precharged level for a P stage
     - no_false_trigger: at most 100 mV at tt and ss
   * - adl_chain.diode_drop_n_mv, adl_chain.diode_drop_p_mv
     - the held level's distance from the phase rail at the end of precharge: Vdd less an N stage's level, a P stage's level, the largest of each kind
     - reported
   * - adl_chain.held_high_v, adl_chain.held_low_v
     - the lowest N held high and the highest P held low, at their sampling times
     - reported

With a stream of 1s every N stage evaluates low and every P stage evaluates high, so only the single 0 makes each stage hold its precharged value once. The lift, the drops and the held levels all come from that item.

The measurement is tested in ``tests/test_chain.py`` on waveform cases written by ``tests/cases/chain_waves.py``: a lift of 101 mV and one of 99 mV against the row's bound, two unequal lifts in both orders, a wrong value, and missing, truncated and garbled files. The diode drop is read a second time by ngspice's own ``meas`` at the precharge ends in a run with half the time step, and the two agree within 5 mV. Two negative cases run the schematic chain and must lose the zero: the reversed phase order (DR1) and the paper's sizing.

The output load
---------------

The stage's window needs a load on each output (DR2). The second review (SR3) asked that no bench add it, so it is drawn in the stage: the ``load`` parameter, a thin-oxide MOS capacitor from Y to VSS in adl_invn (an NMOS) and to VDD in adl_invp (a PMOS), each in inversion while its output holds the level that must not move. Its drawing is in doc/template.rst. A second simulation of the default stage's load in its schematic, at the held level (0.75 V for the NMOS, 0.35 V for the PMOS, tt), finds 15.5 fF and 15.2 fF against the 15 fF that the parameter asks, 3% and 2% above it (tests/test_load.py, whose bound is 10%).

The study
---------

``study/stage_sizing.py`` (``make study``, not CI) runs the chain over the levers of the plan, changing one to three of them at a time from the plan's starting design (w 0.3u, stack 2, diodes 0.3u by 0.5u, no load, 0.8u spacing, equal slots, 0.2 ns edges) or from a base that adds a stack of three and a 7.5 fF load to it: the input stack, the output load, the diode's width and length, the input width, the slot lengths, the step edge, and the clock rate (25, 50 and 100 MHz), with the trapezoidal clock at 50 MHz as a reference. Every design runs on the netlister's schematics; the promising ones are built, extracted by ``signoff extract`` and run again on their extracted netlists. The runs use the kit's models at the corners of signoff/adl.toml, one ngspice thread each. The study's own runner is not signoff, and it leaves out the kit's resistor, capacitor, diode and bipolar model libraries, which the stages do not use.

The table is generated by the study and included here. Each cell gives the errors and the false lift in mV; ``no figures`` is a run that failed, and ``not runnable`` a schedule whose 1 ns edge is longer than a 100 MHz slot.

.. include:: stage_study.rst

What the study found, at 50 MHz unless a rate is named:

- Without a load no design keeps the lift under 100 mV. A stack of three without a load propagates the zero but lifts a floating output by more than 300 mV, and the paper's sizing loses the zero at every rate and on the trapezoid too.
- With a 7.5 fF load, one input device loses the zero everywhere, two pass at 25 and 50 MHz with lifts up to 100 mV on the schematic, and three keep the lift near 60 mV.
- The load is the strongest lever. On the schematic the lift of a stack of three falls from 333 mV without a load to 76 mV at 5 fF and 58 mV at 7.5 fF, and hardly further from 10 to 15 fF. On extracted cells it keeps falling: 119, 106, 100 and 95 mV at tt for 7.5, 10, 12.5 and 15 fF.
- Extraction adds about 0.5 fF from PH to Y in each stage at the 0.8 um spacing. Each quarter-Vdd step couples into the floating output through it, and the extracted lift is 20 to 60 mV above the schematic's. The widest spacing, 1.2 um, takes 10 to 19 mV off the extracted lift.
- Twice as long N-top slots (slots 0 and 4) let the N stages precharge further, and take 28 to 38 mV off the extracted lift. Twice as long rail slots for every phase take off only 7 to 9 mV.
- A 0.3 um diode drops less than a 0.5 um one, but with the greatest load it lost the zero at ss. A 0.8 um diode lifts more. Wider diodes or input devices lift more.
- A 1 ns step edge takes about 5 mV off the lift on the schematic, and 13 to 14 mV on the extracted cells (12.5 fF, long N tops). The edge is the driver's, so the bench keeps the 0.2 ns edge of a fast switch.
- At 100 MHz every design with a load of 10 fF or more loses the zero, on the schematic and on extracted cells, because the precharge does not finish. At 7.5 fF only tt passes there, and at 5 fF both corners pass on the schematic. The chosen design's window therefore tops out between 50 and 100 MHz. It passes at 25 MHz, so its bottom lies lower.
- With a load, the trapezoid lifts 4 to 66 mV less than the staircase on the same cells. It kept the zero in every run where the staircase lost it at 50 MHz, except for the paper's sizing and a single input device: a stage judged on a trapezoid passes where it fails on the driver's clock (DR2).

The chosen design
-----------------

The chosen design is the one that passed at tt and ss on extracted cells with the largest false-lift margin: a stack of three 0.3/0.13 um NMOS (0.6/0.13 um PMOS) input devices, 0.3/0.5 um NMOS and 0.6/0.5 um PMOS diodes, the greatest load (15 fF, a 1.0 by 1.25 um capacitor), the widest spacing (1.2 um), and a schedule whose slots 0 and 4 (the N phases' tops) are twice as long as the others, at 50 MHz. These are the PCells' defaults, the committed schematics and the schedule's default. The table above is from the study's run at 450d42d (304 runs in 975 s on 6 workers), on the frame that the slice issue put on the kit's Metal2 pitch, 5.28 by 15.36 um (doc/template.rst). The study's first run, at a070edb on the former 5.6 by 15.2 um frame, chose the same design; its lifts and drops differ from this run's by at most 1 mV, and the error counts of two failing runs by one. The chosen design's figures on the extracted cells, from ``signoff run signoff/adl.toml`` in the slice issue (the run that CI makes), are below; the study's own run of the same extracted cells gives the same figures, rounded to 1 mV. The run of the stage issue on the former frame at a070edb gave the same errors and lifts to 0.1 mV, drops 0.1 mV higher and a held high 1 mV lower at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 25 C
     - ss, 125 C
     - bound
   * - errors
     - 0
     - 0
     - 0
   * - false lift (mV)
     - 55.2
     - 61.7
     - at most 100
   * - diode drop N (mV)
     - 429.7
     - 430.0
     - reported
   * - diode drop P (mV)
     - 361.5
     - 384.6
     - reported
   * - held high (V)
     - 0.725
     - 0.717
     - reported
   * - held low (V)
     - 0.417
     - 0.446
     - reported

The same bench on the extracted adl_array4 and adl_array16, with the zero through all 16 and 64 stages, is in doc/slice.rst.

It sits at the greatest load and spacing that the frame holds, and the lift still fell with both, so a larger frame is the next lever if the register's margin is too small. The held low at ss, 0.446 V, lies above the N input device's threshold at its own length (0.42 V), and the stack of three is what keeps the next stage from evaluating. The driver must keep the N-top slots long: the schedule's default carries them, and every part that takes its timing from the schedule takes them too.

With the chosen design signoff's lone-stage logic check passes at the levels stated in signoff/adl.toml (a held low under 0.40 V, a held high above 0.75 V, each after 5.4 ns with the input at its worst level). Those input levels, 0.40 V low for adl_invn and 0.75 V high for adl_invp, are kinder than the chain's own held levels at ss (0.446 V and 0.717 V), so the chain's rows, not the lone-stage check, are the ones that bind the design.
