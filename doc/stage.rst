ADL stage on the staircase
==========================

The stage is designed on the clock that the driver makes: four phases that step by a quarter of Vdd at every slot boundary and sit at each rail for one slot. The paper's stage, and the plan's first cure, pass a trapezoidal clock and lose the zero on the staircase (DR1 to DR3, SR3 in the design review). This page gives the chain bench that judges a stage design, the study that chose the design, the figures of the chosen design on its extracted layout, and the study that looked for a design of less energy at a held margin.

The chain bench
---------------

``benches/adl_chain.sp`` is a [[bench]] of ``signoff/adl.toml``. It chains eight stages, adl_invn and adl_invp in turn (N P N P N P N P) on PH1, PH2, PH3, PH4, PH1 and so on, and signoff runs it on the extracted cells at tt and ss at 1.2 V, and again in 30 mismatch samples at tt for the two binding rows. A row with samples judges the samples alone, so each binding row has a twin with ``_mismatch`` in its name and the original keeps the nominal corners; the fault diode_link_cut_chain, which cuts the stages' diode link, is judged on the nominal row. Nothing but the cells loads a stage output.

Everything that depends on time comes from the schedule (``adlgen/schedule.py``), which the driver, the slices and signoff's vectors share:

- The phase sources and the input source are written by ``python -m benches build`` into ``build/benches/adl_chain_stimulus.inc``, which the deck includes. Each phase is the schedule's staircase, 0, Vdd/4, Vdd/2, 3Vdd/4, Vdd and back in eight slots, with each step a linear edge of ``edge_ns`` (0.2 ns) from its slot boundary, as a driver switch gives it.
- The input is static CMOS logic, the first of the two sources of a register's D input (Bit slice and arrays, section The D input): Vdd for a 1 and 0 V for a 0, held over each data item's window, with a step of 0.2 ns where the value changes. Each window runs from the middle of one PH4 bottom slot to the middle of the next, so the input changes once a period, while stage 0's phase, PH1, rises.
- The data are a single 0 in a stream of 1s and then a pseudo-random pattern: items 0 to 3 are 1, item 4 is 0, items 5 to 23 are the first 19 bits of the maximal-length sequence of x^5 + x^3 + 1 (period 31, a(n + 5) = a(n + 3) xor a(n)) started from the state 11111, 1111100110100100001, and every later item is 1. The 19 bits hold the sequence's longest runs, five 1s and four 0s, and end with the first 1 after the run of 0s. ``adlgen/schedule.py`` writes the sequence (``pattern``).
- The run holds the least number of items in which item 23 passes the whole chain: 25 items and 26 periods for eight stages.
- Stage 0 evaluates item j in the first slot of period j in which its phase sits at its evaluating rail (0 V for an N stage, Vdd for a P stage), and every later stage in the first such slot of its own phase after the stage before it. A stage's value is read at the end of that slot, as 1 above Vdd/2.
- A stage precharges in the last slot before it evaluates in which its phase sits at the other rail, and its hold runs from the end of that slot to the start of its next precharging slot.
- Items 2 to 23 are judged, the first two being the warm-up: every stage at every judged item.

The deck writes the outputs, the input and the phases with ngspice's ``wrdata``, and its post script, ``python3 -m benches.chain measure``, prints the figures from them. The post reads the chain's description (``build/benches/adl_chain.json``, written with the stimulus), so its sampling times and data are those of the stimulus that was run. A missing, garbled or truncated waveform file, a phase that does not peak at the corner's Vdd, or a run without a held output of each kind, or without a 0 and a 1 given by a P stage to an N stage, fails the bench.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - row
   * - adl_chain.errors
     - stages whose value was wrong in at least one judged item
     - zero_propagates: 0 at tt and ss; zero_propagates_mismatch: 0 in 30 mismatch samples at tt
   * - adl_chain.false_lift_mv
     - the largest move of a floating precharged output towards the value it must not take, from the end of its precharge to the start of its next precharge: the precharged level less the least level for an N stage, the greatest level less the precharged level for a P stage
     - no_false_trigger: at most 100 mV at tt and ss; no_false_trigger_mismatch: at most 100 mV in 30 mismatch samples at tt
   * - adl_chain.diode_drop_n_mv, adl_chain.diode_drop_p_mv
     - the held level's distance from the phase rail at the end of precharge: Vdd less an N stage's level, a P stage's level, the largest of each kind
     - reported
   * - adl_chain.held_high_v, adl_chain.held_low_v
     - the lowest N held high and the highest P held low, at their sampling times
     - reported
   * - adl_chain.input_high_v, adl_chain.input_low_v
     - the lowest 1 and the highest 0 that a P stage gives the N stage after it, read at the end of that N stage's evaluating slot; stage 0's input, the bench's own, is left out
     - reported

Each figure is the worst over every judged item, not the single 0's alone: a stage holds its precharged value wherever its input carries the value that it does not evaluate on, so each stage holds once at the single 0 and again over the pattern's runs, up to five times in a row, and evaluates again on the first item after each run. The held levels in particular are the least high and the greatest low over all those holds, including the holds within and after the longest run of each value.

The measurement is tested in ``tests/test_chain.py`` on waveform cases written by ``tests/cases/chain_waves.py``: a lift of 101 mV and one of 99 mV against the row's bound, two unequal lifts in both orders, unequal held and given levels of two N and two P stages in both orders, a wrong value for the whole run, a wrong value at the first 1 after the run of 0s alone, and missing, truncated and garbled files. The pattern's code is tested against a hand count of the sequence's period and runs, and a seed of 0 is refused. The diode drop is read a second time by ngspice's own ``meas`` at the precharge end before every held item of every N stage in a run with half the time step, and the two agree within 5 mV. Two negative cases run the schematic chain and must lose a value: the reversed phase order (DR1) and the paper's sizing.

Time step
---------

Signoff's chain benches (adl_chain with its mismatch samples, adl_chain_follow, adl_array4_chain and adl_array16_chain) run at a 0.1 ns time step, which is also the largest step that ngspice may take (``BENCH_STEP_NS`` in benches/chain.py). Up to commit 99e0b43 they ran at 0.02 ns. The two steps were compared on every value that signoff writes to its values.csv, from CI's runs on a clean clone of commit 99e0b43 at 0.02 ns and of commit d0aacf3 at 0.1 ns. Every error count is the same at both steps, the stress case's 7 at ss among them. The levels and lifts differ by at most 0.31 mV (the chain's held low at ss), against a tolerance of 1 mV, and no mismatch sample's lift by more than 0.05 mV. array16_load moved to 0.1 ns with them, and its phase capacitance rose by 0.15%, against a tolerance of 1% (Stepwise clock driver, section Design load). The other benches kept their own steps and gave the same values to every printed digit. On 2 cores the step took adl_array16_chain from 334 s to 104 s at tt and from 336 s to 111 s at ss, and the 30 samples of adl_chain from 1037 s to 541 s of run time in all, with the logic check sharing the cores in both runs.

tests/cases/time_step_values.csv holds both runs' values, written by ``python3 -m benches.stepcheck`` from the two values.csv files. tests/test_stepcheck.py holds every pair of it within its tolerance (error counts equal, levels within 1 mV, capacitances and energies within 1%, every other figure unchanged), fails a level 1.001 mV off, a capacitance or an energy 1.01% off, an error count one off and an unchanged figure moved at all, each in both senses, and fails a missing or garbled file. It also holds the benches at the recorded step, so a bench moved to another step needs a new record.

Runs of one value
-----------------

A run of 0s makes every stage hold, item after item, and a run of 1s makes every stage evaluate. Over consecutive holds the held levels move away from the value they must not take, towards the rail of their precharge. ``python3 -m benches.chain levels`` prints each stage's level at its sampling time for every judged item. On the waveforms of ``signoff run signoff/adl.toml`` in the CI run of ef94b58 on a clean clone (eight extracted stages, static CMOS input), the first stage's held high and the second stage's held low over the pattern's run of four 0s (items 19 to 22), and the two stages at the first 1 after it (item 23), are:

.. list-table::
   :header-rows: 1

   * - item
     - first stage (N), tt / ss (V)
     - second stage (P), tt / ss (V)
   * - 19, first 0 of the run
     - 0.731 / 0.731
     - 0.414 / 0.441
   * - 20
     - 0.783 / 0.795
     - 0.358 / 0.370
   * - 21
     - 0.807 / 0.826
     - 0.332 / 0.337
   * - 22, last 0 of the run
     - 0.823 / 0.845
     - 0.315 / 0.315
   * - 23, first 1 after the run
     - 0.000 / 0.000
     - 1.186 / 1.157

Every later stage, and every stage of adl_array4 in the same run, holds within 15 mV of these levels and reaches the rail at item 23. The held levels are worst at the first hold after a 1, as at the single 0, so held_high_v and held_low_v, which take the worst over every judged item, come from those first holds, and the pattern leaves them as the single 0 gave them. The first item after the run is the hardest for the second stage, which climbs to 1.157 V at ss where it reaches 1.18 to 1.20 V after a single 0, but the first stage evaluates to the rail there because its static CMOS input holds Vdd. What the longest run of 1s does is nothing at all: no stage holds in it.

The figures above, the rows of the chain bench and the pattern's rows on the arrays (Bit slice and arrays, section The chain on the arrays) all come from that run, on the extracted cells at 1.2 V. In 30 mismatch samples at tt, signoff's fixed seeds, every sample propagated every value (errors 0) and the false lift lay between 52.9 and 60.3 mV.

The stress case
---------------

``benches/adl_chain_follow.sp`` is the chain bench's eight stages and data with the input that the chain benches had before the D input was stated (Bit slice and arrays, section The D input): for a 1 it follows PH4, as an evaluated P output would with no diode drop, and for a 0 it holds 0 V, over the same windows. At the end of the first stage's evaluating slot PH4 has come down to Vdd/2, so the first stage is given 0.60 V, where a P stage inside an array gives at least 0.86 V (input_high_v). Its rows, zero_propagates_follow and no_false_trigger_follow, bind as the chain's do.

It passes at tt. At ss it loses the first 1 after runs of two and four 0s (items 12, 18 and 23), where seven of the eight stages are wrong: the first stage's held high has crept to 0.80 to 0.85 V over the run, the 0.60 V input pulls it only to 0.53 to 0.57 V, and the P stage after it, given that level, climbs only to 0.45 to 0.56 V, under Vdd/2. At tt the first stage reaches 0.49 V at item 23 and the stages after it recover. The false lift stays at 55.2 / 61.7 mV (tt / ss). The row zero_propagates_follow stands in signoff/pending with these figures: the stage design, not the case, is what a later change must fix for a register that is fed by such a source.

The output load
---------------

The stage's window needs a load on each output (DR2). The second review (SR3) asked that no bench add it, so it is drawn in the stage: the ``load`` parameter, a thin-oxide MOS capacitor from Y to VSS in adl_invn (an NMOS) and to VDD in adl_invp (a PMOS), each in inversion while its output holds the level that must not move. Its drawing is in Template, section The output load. A second simulation of the default stage's load in its schematic, at the held level (0.75 V for the NMOS, 0.35 V for the PMOS, tt), finds 15.5 fF and 15.2 fF against the 15 fF that the parameter asks, 3% and 2% above it (tests/test_load.py, whose bound is 10%).

The study
---------

``study/stage_sizing.py`` (``make study``, not CI) runs the chain over the levers of the plan, changing one to three of them at a time from the plan's starting design (w 0.3u, stack 2, diodes 0.3u by 0.5u, no load, 0.8u spacing, equal slots, 0.2 ns edges) or from a base that adds a stack of three and a 7.5 fF load to it: the input stack, the output load, the diode's width and length, the input width, the slot lengths, the step edge, and the clock rate (25, 50 and 100 MHz), with the trapezoidal clock at 50 MHz as a reference. Every design runs on the netlister's schematics; the promising ones are built, extracted by ``signoff extract`` and run again on their extracted netlists. The runs use the kit's models at the corners of signoff/adl.toml, one ngspice thread each. The study's own runner is not signoff, and it leaves out the kit's resistor, capacitor, diode and bipolar model libraries, which the stages do not use.

The table is generated by the study and included here. It was made on the former chain bench, a single 0 in twelve items whose input followed PH4 for a 1 (the source of today's stress case); ``make study`` now runs the current bench, and the table has not been made again on it. Each cell gives the errors and the false lift in mV; ``no figures`` is a run that failed, and ``not runnable`` a schedule whose 1 ns edge is longer than a 100 MHz slot.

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

The chosen design is the one that passed at tt and ss on extracted cells with the largest false-lift margin: a stack of three 0.3/0.13 um NMOS (0.6/0.13 um PMOS) input devices, 0.3/0.5 um NMOS and 0.6/0.5 um PMOS diodes, the greatest load (15 fF, a 1.0 by 1.25 um capacitor), the widest spacing (1.2 um), and a schedule whose slots 0 and 4 (the N phases' tops) are twice as long as the others, at 50 MHz. These are the PCells' defaults, the committed schematics and the schedule's default. The table above is from the study's run at 450d42d (304 runs in 975 s on 6 workers), on the frame that the slice issue put on the kit's Metal2 pitch, 5.28 by 15.36 um (Template, section Frame). The study's first run, at a070edb on the former 5.6 by 15.2 um frame, chose the same design; its lifts and drops differ from this run's by at most 1 mV, and the error counts of two failing runs by one. The chosen design's figures on the extracted cells are below, from ``signoff run signoff/adl.toml`` in the CI run of ef94b58 on a clean clone, on the chain bench with the pattern and the static CMOS input. The run of the slice issue, on the former bench with a single 0 and an input that followed PH4, gave the same errors, lifts, N drops and held levels, and P drops 0.1 and 0.3 mV lower (tt / ss); the study's own run of those extracted cells gave the same figures, rounded to 1 mV.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 25 C
     - ss, 125 C
     - bound
   * - errors
     - 0
     - 0
     - 0, and 0 in 30 samples at tt
   * - false lift (mV)
     - 55.2
     - 61.7
     - at most 100; 52.9 to 60.3 in 30 samples at tt
   * - diode drop N (mV)
     - 429.7
     - 430.0
     - reported
   * - diode drop P (mV)
     - 361.6
     - 384.9
     - reported
   * - held high (V)
     - 0.725
     - 0.717
     - reported
   * - held low (V)
     - 0.417
     - 0.446
     - reported
   * - lowest 1 given by a P stage (V)
     - 0.864
     - 0.867
     - reported
   * - highest 0 given by a P stage (V)
     - 0.397
     - 0.426
     - reported

The same bench on the extracted adl_array4 and adl_array16, with the single 0 and the pattern through all 16 and 64 stages, is in Bit slice and arrays, section The chain on the arrays.

It sits at the greatest load and spacing that the frame holds, and the lift still fell with both, so a larger frame is the next lever if the register's margin is too small. The held low at ss, 0.446 V, lies above the N input device's threshold at its own length (0.42 V), and the stack of three is what keeps the next stage from evaluating. The driver must keep the N-top slots long: the schedule's default carries them, and every part that takes its timing from the schedule takes them too.

With the chosen design signoff's lone-stage logic check passes at the levels stated in signoff/adl.toml (a held low under 0.40 V, a held high above 0.75 V, each after 5.4 ns with the input at its worst level). Those input levels, 0.40 V low for adl_invn and 0.75 V high for adl_invp, are kinder than the chain's own held levels at ss (0.446 V and 0.717 V), so the chain's rows, not the lone-stage check, are the ones that bind the design.

The energy study
----------------

The first design was chosen on its false-lift margin alone, and its 15 fF output load sets most of the register's energy: the cells take 31 of the 64 fJ a bit a period, and the phase drive and the gate drive follow the phase load that the cells present (Energy). The energy part of ``study/stage_sizing.py`` (``make study``) looks for the design with the least register energy a bit that still holds a stated margin where the margin is thinnest, and ``study/stage_register.py`` takes the best candidates onto the driven register.

Its levers are the output load (2.5 to 15 fF), the input stack (2 and 3), the diode's width and length, the input width and the slot lengths, each changed from today's default. The spacing is not one. Its default, 1.2 um, is already the widest that the frame holds, and the generator refuses more (ER5). A larger frame would move the slice's pitch and height and the track heights that the driver shares, so it is left to an issue of its own if the coupling must fall further than these levers take it.

Energy on the chain
~~~~~~~~~~~~~~~~~~~

Every design runs the chain bench with its sources' currents written beside the voltages (``Chain(currents=True)``), and ``benches/stageenergy.py`` reads what the four phase sources and VDD give the eight stages, over the stages and the periods. The input source, which stands for the logic before the register, is left out. Two windows are read from the same run, each a whole number of periods:

.. list-table::
   :header-rows: 1

   * - window
     - periods
     - activity
   * - all ones
     - the settled periods before the single 0 enters, periods 2 and 3, the phases having started at 0 V
     - 1: every stage crosses Vdd/2 both ways in each
   * - pattern
     - the periods in which every stage evaluates an item of the pattern and evaluated one the period before, periods 6 to 23
     - 0.50 for every design

VDD's share is small and negative (about -0.08 fJ a stage at all ones), because a P stage's MOS load sits between its output and VDD and returns charge to it as the output rises.

The integral was checked against a hand figure on a linear load. A 20 kOhm resistor and a 10 fF capacitor in place of each stage, on the design schedule's staircase with 0.2 ns edges, lose C dV^2 (tau/T)(1 - (tau/T)(1 - e^(-T/tau))) at each quarter-Vdd step, 2.649 fJ a stage a period. The study's run at the benches' 0.1 ns step reads 2.723 fJ, 2.8% high, and tests/test_stageenergy.py reads 0.3% high at 0.02 ns. On the stages themselves the error is smaller: today's extracted chain at tt gives 8.198 fJ a stage at 0.1 ns and 8.129 fJ at 0.02 ns, 0.85% apart, with the same lift to 0.03 mV. Every figure of the study is at 0.1 ns.

The held margin
~~~~~~~~~~~~~~~

A design is judged where the margin is thinnest, not at the design point alone (ER2, ER3). Each run must keep errors 0, a false lift of at most 80 mV, which keeps a fifth of the 100 mV bound, and each held level at least 5% of Vdd inside Vdd/2, where a stage's value is read: the lowest held high at or above 0.55 Vdd and the highest held low at or below 0.45 Vdd (``study/stagechoice.py``). A run with no figures does not hold. The grid is every combination of 25, 50, 70 and 100 MHz and 1.08, 1.2 and 1.32 V, at tt and ss, on the extracted cells, for the chain and for adl_array4. The design's window runs from 25 MHz up to the last rate of the grid at which every run at every supply and corner holds, and it must reach the design rate of 50 MHz. The driven register is held to the same margin over the same grid, and in 30 mismatch samples at tt, the corner at which signoff samples the chain.

The candidates
~~~~~~~~~~~~~~

The table is generated by the study from its energy part's call on the committed tree of commit e99886e, which ran all 986 results in 3362 s on 4 workers. An earlier table held the same figures, most of them from trees with uncommitted changes, and this call made every one of them again on a committed tree with no figure changed. Each design was run on schematics at 50 MHz and 1.2 V, at the other three rates at 1.2 V and at the other two supplies at 50 MHz, and eighteen of them again on their extracted cells over the whole grid, with the stress case (the input that follows PH4) and the phase load of adl_array16. adl_array4 runs over the grid for the designs whose chain holds the margin and for the register candidates.

.. include:: stage_energy.rst

What the energy part found:

- The cells' energy falls with the load, and almost linearly. On the extracted cells at tt, all ones, a stage takes 8.20 fJ at today's 15 fF, 7.11 fJ at 12.5 fF, 6.05 fJ at 10 fF, 4.98 fJ at 7.5 fF and 3.91 fJ at 5 fF, about 0.43 fJ for each fF. A stack of 2 saves a further 0.5 to 0.8 fJ a stage at the same load. The extracted figures lie 0.8 to 0.9 fJ above the schematic ones at every load.
- The margin is thinnest at 25 MHz and 1.32 V, where a floating output leaks for longest at the highest supply. Every design lighter than 11 fF misses the 80 mV there, the nearest by 0.8 mV (a stack of 3, 10 fF and N tops three slots long, s3_10f_n3). Several of them still pass the 100 mV bound there, but not with the margin.
- The greatest lift there is the first stage's, whose input is the register's D input, static CMOS logic. At tt, today's first stage lifts 74.8 mV against 57.0 mV for the worst stage after it, and s3_10f_n3's 80.8 mV against 65.8 mV, each stage's greatest lift read from the waveforms of that call's runs at 25 MHz and 1.32 V. The coupling from PH to Y is not what sets the margin, so a larger frame would not buy it back.
- Longer N tops are the strongest lever after the load. Three slots instead of two take 12 to 18 mV off the lift of a 10 fF stage at 25 MHz and 1.32 V, slightly more than 2.5 fF more load does (11 to 13 mV). Diodes 0.8 um long lift far more at 50 MHz, 1.32 V and ss (141 mV at 10 fF, against 79.6 mV with 0.5 um), and a stack of 2 lifts 9 to 78 mV more than a stack of 3 at the same load at every point from 25 to 50 MHz.
- The least load whose chain and adl_array4 hold the margin is 11 fF with N tops three slots long (s3_11f_n3), from 25 to 50 MHz, with a greatest lift of 77.6 mV (adl_array4, 25 MHz, 1.32 V, tt). It misses at 70 MHz, where the chain lifts 88.8 mV at 1.32 V and ss. With 12.5 fF (s3_12.5f_n3) the greatest lift is 71.0 mV, and the miss at 70 MHz is a held high of 0.593 V against 0.594 V at 1.08 V and ss. Today's design also holds from 25 to 50 MHz, and at 70 MHz loses four stages at 1.08 V and ss.
- At 100 MHz no design with 10 fF or more holds: at 1.08 V the precharge does not finish and values are lost, and at 1.32 V and ss most of them lift more than 100 mV.
- The stress case (an input that follows PH4 for a 1) loses the first 1 after the runs of 0s at ss with 12.5 and 15 fF on a stack of 3, as today's design does, and passes at tt and ss with every lighter load and with a stack of 2 at 15 fF.

The candidates on the driven register
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three candidates were taken onto the driven register: s3_12.5f_n3 and s3_11f_n3, the two lightest designs whose chain and adl_array4 hold the margin, and s3_10f_n3, the lightest design that misses it, by 0.8 mV. For each, ``study/stage_register.py`` builds adl_array16 and the driver at 2, 3 and 4 um, has signoff extract them (signoff/study_register.toml), and sets the design load to four times the array's measured phase load, 1075 to 1139 fF against today's 1201 fF. At each width it runs the register bench at 64 bits and the crossing and non-overlap benches on a linear design load, at tt and ss, 50 MHz and 1.2 V. The width with the least energy whose crossing row, non-overlap row, errors and false lift all pass is the design point's. The register of s3_11f_n3 and s3_12.5f_n3 is then run at 50 MHz and 1.08, 1.2 and 1.32 V at each width, and at 25 MHz too at 4 um, the width that holds the margin there. Their window on the chain ends at 50 MHz, so the register's grid stops there too, and s3_12.5f_n3 on 2 um is also run at 70 MHz and 1.2 V. The break-even load and alternating data are run on s3_12.5f_n3 at 2 um, and both candidates' registers on 4 um in 30 mismatch samples at tt, which ``signoff sim`` runs with signoff's own seeds.

Every result in the table, the chart and the bits table of Energy was run on the committed tree of commit e99886e, in calls of ``study/stage_register.py`` on 2 to 6 workers. An earlier table held 222 results from eleven trees, 89 of them from trees with uncommitted changes. Every figure that this section and Energy quote was run again so and came out the same to the digits quoted. The runs that no figure quotes were not run again, and the table reads ``not run`` there: the 2 um register of s3_12.5f_n3 at 25 and 100 MHz and at 70 MHz off 1.2 V, and the 3 um register of both candidates at 25 MHz.

.. include:: stage_register.rst

.. image:: stage_energy.png
   :alt: energy a bit against the output load, with the least load whose margin holds on the chain and adl_array4 marked

What the register part found:

- At the design point each candidate's least energy comes with a 2 um driver, half of today's: 48.6 fJ a bit at tt for s3_10f_n3, 50.2 for s3_11f_n3 and 52.5 for s3_12.5f_n3, 24%, 21% and 18% under today's 63.8 fJ. Every row passes there, and the crossing error at ss is the largest that a width passed with (52.2 mV against 60 mV).
- A 2 um driver does not hold the register at 1.08 V. On s3_12.5f_n3 it loses 60 and 61 of the 64 stages at 50 MHz (tt and ss) and 59 at 70 MHz and 1.2 V at ss. At 1.08 V and ss some stages no longer swing both ways every period (13 misses in the activity count, and a least swing of -0.06 V), and the wrong values run on down the chain. At 1.2 V the same register reads every value right, so the width has to be chosen over the supply range, not at the design point alone.
- s3_11f_n3 on a 2 um driver also loses 61 stages at 1.08 V and ss, and keeps every value at tt.
- At 3 um both keep every value at 1.08 V, but lift 80.1 mV (s3_12.5f_n3) and 81.9 mV (s3_11f_n3) at 50 MHz, 1.32 V and ss, over the margin. At 4 um both hold the margin at every rate and supply from 25 to 50 MHz at tt and ss. The greatest lift is 76.1 mV for s3_12.5f_n3 and 78.0 mV for s3_11f_n3 (50 MHz, 1.32 V, ss), and the lowest held high and highest held low are 0.607 and 0.475 V, and 0.612 and 0.469 V (50 MHz, 1.08 V, ss).
- In 30 mismatch samples at tt, 50 MHz and 1.2 V on its 4 um driver, s3_12.5f_n3's register kept every value, with lifts of 58.5 to 68.7 mV against 55.4 mV without mismatch, a held high of at least 0.709 V and a held low of at most 0.475 V. s3_11f_n3's kept every value too, with lifts of 61.3 to 70.7 mV against 59.0 mV, a held high of at least 0.714 V and a held low of at most 0.470 V. One of its samples counts four output crossings more than the 256 of all ones (an activity of 1.016), a glitch that changes no value.
- Today's design on its own 4 um driver also misses the held-level margin at 1.08 V (a held high of 0.581 V at ss against 0.594 V), with every value right. Its longer N tops are what let s3_12.5f_n3 keep its held high up at the lowest supply on the same driver.
- With alternating data s3_12.5f_n3 on a 2 um driver takes 38.7 fJ a bit at tt and ss, against 47.5 fJ for today's design (Energy).
- A 2 um driver breaks even with rail-to-rail charging at 128 fF at tt and 125 fF at ss, against 220 and 218 fF for today's 4 um driver on the design slots (Stepwise clock driver, section Break-even load and clock window), and both lie far under the design load.

The choice
~~~~~~~~~~

The chosen candidate is the one with the least register energy a bit at 64 bits, the greater of tt and ss, whose chain, adl_array4 and driven register hold the margin over the window and the supplies and whose register holds it in every one of the 30 mismatch samples (``stagechoice.choose``). The table's last lines give the choice as the study made it.

On this study's runs the chosen candidate is s3_11f_n3: a stack of three, 0.3/0.5 um diodes, an 11 fF load and N tops three slots long, on a 4 um driver, today's width. Its register takes 57.2 fJ a bit at tt and 56.3 fJ at ss at 64 bits, 10.5% and 9.3% under today's 63.8 and 62.1 fJ, far from the 20% that adopting it would need, so today's defaults stay. s3_12.5f_n3 on the same driver also holds the margin, at 59.9 and 58.7 fJ. The lighter designs owe half or more of their saving at the design point to the narrower driver that their lighter load allows (7.0 of 13.7 fJ a bit for s3_11f_n3 at tt, 7.4 of 11.3 fJ for s3_12.5f_n3), and that driver is what loses values at 1.08 V. So the study finds no design inside the present frame and supply range that takes 20% off the register's energy with the margin held. The cells' part falls with the load as expected, but the phase drive hardly moves (19.3 to 20.7 fJ a bit over every candidate and width at 64 bits, 50 MHz and 1.2 V, against 20.5 fJ for today's design on its 4 um driver), so it is set by the switches' conduction and the unequal charge sharing on the register load more than by the cells' capacitance.
