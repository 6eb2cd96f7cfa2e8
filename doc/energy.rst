Energy
======

The ADL register's energy is measured on the driven register (benches/register.sp, Stepwise clock driver): four extracted adl_array16 clocked by the extracted adl_driver at 50 MHz, 64 bits of four stages each. The energy of a period is all that VDD (the driver's and the arrays') and the eighteen control sources give the register in it, the mean over the judged periods. It is split into three parts that add up to it.

.. list-table::
   :header-rows: 1

   * - part
     - what it holds
     - how it is read
   * - cells
     - the energy dissipated in the arrays' stages
     - v i of each phase through its ammeter between the driver and the arrays, with the arrays' own VDD
   * - phase drive
     - the switches' conduction, the driver's own phase capacitance and the unequal charge sharing on the register load
     - Vdd times the charge that the phases take from VDD in their top slots (the arrays' through the ammeters and the driver's own from its open twin), less the arrays' v i
   * - gate drive
     - the gate chains and the sequencer
     - the rest of the driver's energy from VDD, with the control sources' energy

The energy a bit is the whole over the register's 64 bits, and the energy a stage is the whole over its 256 stages, so a bit is exactly four stages (DR9). The driver's cost is partly fixed, so the figure a bit holds only at the bit count printed beside it (ER4). The data input D, which the kit's inverter gives in the bench on a supply of its own, is not counted.

Activity 1 on the ADL side is all ones, where every stage evaluates in every period. The register bench counts each stage's output crossings of Vdd/2 in the observed array over the judged periods, in a window from the stage's sampling time in the period before to its sampling time in the judged one, where its output is settled. With all ones every stage must cross both ways in every window, and the row driven_activity fails on any window that misses. With alternating data each stage crosses once a period, half as often. The swing is the least distance, over the stages and the judged items, between a stage's output level for 1 and for 0 at the next stage's sampling time.

Every run also integrates the whole once more in ngspice itself (``meas tran ... integ`` in the deck, which applies Simpson's rules over runs of equal steps), and the row whole_energy holds it within 0.5% of the parts' sum, which the post script integrates by the trapezoidal rule. On this register the two agree to about 0.1%, because the supply current's spikes are sampled at up to 0.1 ns.

The table
---------

The all-ones figures are signoff's rows, one register run a corner in CI, here from ``signoff run signoff/adl.toml --only spec`` on a clean clone of commit 941e389. The alternating runs and the clock window are ``make study`` (study/driver_load.py), here its run on commit 941e389, with the window's two runs at 60 MHz on abd4c51, whose circuits and benches are the same. The alternating run starts as the all-ones run does, then D alternates from the single 0 on, and it is judged over the two periods in which every stage evaluates alternating items and evaluated one in the period before, because a stage's precharge spends what its last evaluation took. The clock window is the unbroken run of the study's rates, around the design rate, at which the register has no errors and its false lift within 100 mV, with the chain benches' pattern after the single 0 on D from the kit's inverter. The same figures are in lef/adl_register_energy.csv beside the LEF, which ``python3 -m study.energytable table`` writes with this table from signoff's values.csv and the study's results.

.. include:: energy_table.rst

.. image:: energy_parts.png
   :alt: the ADL register's energy a bit by part, all ones and alternating data, tt and ss

The cells take about half of the whole at all ones, the phase drive a third and the gate drive a fifth. With alternating data a stage that holds its precharged value does not swing with its phase, so the cells' part falls by 38 to 41%, the phase drive by 17%, and the gate drive hardly changes, because every switch still closes every period. Over the clock window the all-ones energy a bit stays between 61 and 67 fJ at tt and between 60 and 67 fJ at ss (the study's window table in Stepwise clock driver, section Break-even load and clock window).

The least swing, 0.21 V at tt and 0.22 V at ss, is the first stage's. Its input D is static CMOS logic that stays high into the stage's precharge, so the stage's output follows its rising phase through the input stack as well as the diode and is already 0.55 V at the next stage's sampling time. Beyond it the least swing is 0.42 V at tt (the second stage, a P stage), read from the waveforms of a register run at tt on the cells of commit 2560abd. The register still reads every bit right, because the P stage after it has evaluated by then.

The cells against one array on the ideal staircase
--------------------------------------------------

The array16_load bench runs one extracted adl_array16 on the ideal staircase with all ones, and array16_energy is what the four phase sources and its VDD give it a period: 550.7 fJ at tt and 543.7 fJ at ss, in the same signoff run as the table. Four arrays on the ideal staircase would take 34.4 fJ a bit at tt and 34.0 at ss, against the register's cells part of 31.1 and 29.4, a ratio of 0.90 at tt and 0.86 at ss. On the ideal staircase every step's charge flows from a source with no resistance, so all of the step's loss falls in the array. On the driver, the same current also passes a switch, which takes a share of the loss into the phase drive, and the register load's meeting levels lie up to 145 mV from the ideal ones (register_levels_mv), so each step moves a different charge. A factor of 2 or a sign in the ammeters' reading would show here.

The hand sum behind the split is in tests/test_register.py: made-up currents whose parts are known (216 fJ through the ammeters, 24 fJ from the arrays' VDD, 288 fJ from VDD into the phases and 1.2 pJ from VDD in all) give the cells, the phase drive and the gate drive to 2 to 5%. The activity count, the least swing in either order and the whole check just inside and just past its bound are held there too.

The register at 16, 32 and 64 bits
----------------------------------

The driver's cost is partly fixed, so the energy a bit depends on the register's length, and each length gets a driver sized for it (ER4). The register part of the stage study (``study/stage_register.py``, ``make study``) runs the register bench with one, two and four adl_array16 on the extracted driver at two or three switch widths ``w`` each, and keeps the width with the least energy a bit whose crossing row (on a linear load of the arrays' measured phase load), non-overlap row, errors and false lift all pass at tt and ss. The table gives today's design and the stage study's candidates (ADL stage on the staircase, section The energy study), each at its chosen widths. Today's design, s3_11f_n3 and s3_12.5f_n3 ran at 16, 32 and 64 bits, and s3_10f_n3, which misses the margin on the chain, at 64 bits only.

.. include:: register_bits.rst

Today's design at 64 bits keeps 63.8 fJ a bit at tt on its default driver (w = 4 um). A driver of 3 um gives it 59.4 fJ at tt and 57.5 fJ at ss, and one of 2 um loses values at ss, so the default driver is one step wider than the design load needs. The gate drive a bit grows as the register shortens, because each switch's chain costs the same whatever the load, and the narrowest width tried at 16 bits (1 um) has the least energy there, so a narrower driver may do better still at that length. Every width in the table was chosen at 1.2 V. At 64 bits the stage study found that the candidates' 2 um drivers lose values at 1.08 V and ss, so the rows marked as held over the grid give the width that holds the margin from 25 to 50 MHz and 1.08 to 1.32 V. The 16- and 32-bit registers were not run at other supplies, so their widths may be too narrow for 1.08 V in the same way.

What is not here
----------------

The C2MOS side (c2mos_sr at alternating data on its extracted netlist with its routed wires) and the ratio of the two sides at one stated bit count come with the comparison. signoff/pending lists them (plan:spec:energy, plan:spec:c2mos_energy, plan:review:activity).
