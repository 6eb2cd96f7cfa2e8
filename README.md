# ADL and C2MOS cells for IHP SG13G2

This library asks whether Adiabatic Dynamic Logic (ADL), clocked by a charge-recycling four-phase stepwise driver, uses less energy than plain C2MOS on IHP SG13G2. Both sides are drawn by the project's own generator (`adlgen`, on klayout.db), checked with the kit's DRC and LVS, extracted with Magic and simulated in ngspice at the kit's corners.

Built today: the ADL stage cells adl_invn and adl_invp, sized on the driver's staircase with the chain bench and the stage design study (doc/stage.rst), the bit slice adl_slice with the arrays adl_array4 and adl_array16 built from it (doc/slice.rst), and the stepwise clock driver adl_driver with its gate chains, the ideal-switch bench of stepwise charging, and the benches of the extracted driver: its meeting levels and the non-overlap at its switch gates on a linear load, and the register that it clocks, four adl_array16 at the design rate (doc/driver.rst). The rest of the plan (balance capacitor, end caps, taps, C2MOS cells, their benches and the comparison) is listed in signoff/pending until it lands.

## Setting up

The flow needs the machine's IHP SG13G2 kit under `PDK_ROOT`, KLayout 0.30, Magic, netgen, ngspice, Icarus Verilog, `python3` with its venv module, and `signoff`. The Python packages in requirements.txt are installed by make into `.venv` on first use.

```
make          # build every cell and run signoff on it
make test     # the project's own tests
```

`make PYTHON=...` uses another interpreter that already has the packages, and then no environment is made.

`signoff` is the project's sign-off tool. It is installed on the machine and is not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failing item listed in signoff/pending, with its reason.

CI runs `.ci/run`, which checks the machine's tools, runs `make test` (which makes the environment), builds the cells, runs `signoff run signoff/adl.toml` whole (with the chain benches at tt and ss on eight extracted stages, also in 30 mismatch samples at tt, and on the extracted adl_array4 and adl_array16, the stress case of the chain with an input that follows PH4, the phase load of one adl_array16, the extracted driver's crossing and non-overlap benches with the long-shunt negative case, the register clocked by the driver at tt and ss, and the faults), runs `make variants` (signoff's drc and lvs on the stages, the slice and adl_array16 at the edges of their parameter range and on the parameter sets in tests/cases/stage_sets.toml, on the driver at the ends of its range and on tests/cases/driver_sets.toml, on the arrays of 1 and 64 bits, and on the driver abutted to adl_array1), and prints the open items and the time of each step.

## Generator

| command | result |
|---|---|
| `python -m adlgen build` | every cell on its default parameters, GDS in build/gds and LEF in build/lef, and the stimulus of the chain benches, the driver's benches, the register bench and the ideal-switch bench in build/benches |
| `python -m adlgen cell adl_invn --spacing 1.0u` | one variant in build/gds |
| `python -m adlgen netlist adl_invp --stack 3` | the schematic of a variant, written from its parameters |
| `python -m adlgen driver --w 6u --table FILE` | one driver variant in build/gds with its schematic in build/cells, and its switch table: sizes, chains and the sense of each control input |
| `python -m adlgen driver-variants` | the driver at the ends of its ring and width, for `make variants` |
| `python -m adlgen vectors adl_invn` | the logic vectors of a stage, the slice or an array, from the clock schedule |
| `python -m adlgen bits` | adl_array1 and adl_array64, the least and greatest `bits`, and adl_driver_array1, the driver with adl_array1 at its right edge, in build/bits, each with its whole schematic |
| `python -m adlgen picture adl_slice --out doc/adl_slice.png` | a picture of a built cell, rendered by KLayout (`make pictures`) |
| `python3 -m adlgen.chain levels CHAIN.dat --chain build/benches/adl_chain.json --vdd 1.2` | each stage's sampled level at each judged item of a chain bench's run, with wrong values starred |
| `python3 -m adlgen.drive measure drive.dat --bench build/benches/driver_crossing.json --vdd 1.2` | the figures of a driver bench's run (crossing, non-overlap or the array's phase load) |
| `python3 -m adlgen.register measure register.dat --bench build/benches/register.json --vdd 1.2 --netlist cells.spice` | the driven register's figures, with the gate drive by hand from the run's extracted netlist |

Parameters are strings with a unit, as the kit's own PCells take them (`0.6u`, `450n`, and `15f` for the output load, where `0f` draws none). A value that is not a number with a unit, lies off its step (0.01 um for ring, the 0.005 um grid for the other lengths), lies below the kit's rule or above the template's room is refused with a message that names the parameter, and no layout is written. The committed LEF in lef/ is generated by `python -m adlgen build` and must equal the rebuilt one.

## Study

`make study` (not CI) runs the stage design study, study/stage_sizing.py: the chain bench over the stage's levers on the netlister's schematics and on extracted cells, at tt and ss and at three clock rates. It took about ten minutes on 8 cores on the former chain bench, whose runs were about half as long as the current bench's (12 data items against 25), and it rewrites doc/stage_study.rst, the table that doc/stage.rst includes. It then runs study/driver_switches.py, which measures the width ratios of the driver's switches (about 15 s on 4 cores) and rewrites doc/driver_ratios.rst, and study/driver_load.py, which extracts adl_driver and adl_array16 and runs the driver's break-even load, the design load as one instance with m against separate instances, and the driven register's clock window (its first call, 36 runs, took 30 minutes on 7 workers on commit 77c3509), and rewrites doc/driver_study.rst. It runs only the points that have no figures yet, unless given --again. `make tables` rewrites the driver's switch table, doc/driver_switches.rst, from the generator.

## Using the PCells in KLayout

The cells are KLayout PCells in a library named ADL. Start the editor with the library registered:

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -e -rm adlgen/klayout_library.py
```

The library then appears in the cell browser's library list, and adl_invn, adl_invp, adl_slice, adl_array (whose `bits`, "1" to "64", sets its slices) and adl_driver (`ring`, and `w`, the Vdd/4 switch's width, which scales every switch) can be placed with their parameters edited as strings.

## Documents

| document | contents |
|---|---|
| doc/template.rst | the frame that every ADL block shares, and the reason for each number |
| doc/cells.rst | cells, ports, parameters and measured figures |
| doc/stage.rst | the chain bench, its runs of one value and its stress case, the stage design study and the chosen design's figures |
| doc/slice.rst | the bit slice and the arrays: drawing, pitch, ports, views, the D input and the chain on the extracted arrays |
| doc/driver.rst | the stepwise clock driver: switches, widths, gate chains, ports, layout, the ideal-switch bench, the design load, the benches of the extracted driver, the driven register and its energy, the break-even load and the clock window |
| doc/design_review.rst | the findings of the plan's reviews and the test that covers each |
