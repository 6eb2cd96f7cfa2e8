"""Driver study on the extracted adl_driver and adl_array16: the break-even load, the design load as
one instance with m against separate instances, the clock window of the driven register, and the
driven register with D alternating 1 and 0 each period.

The break-even load is where the driver's whole energy a period (VDD and the sequencer) on a linear
load equals rail-to-rail charging of the same load, 4 C vdd^2 for four phases. The driver's energy
is fitted as a line over runs of the crossing bench at LOADS_FF. The clock window is the unbroken
run of RATES_MHZ, around the design rate, at which the register bench at the design load has no
errors and its false lift within the bound of the driven_no_false_trigger row (energytable.window),
with the chain benches' pattern after the single 0 and D from the kit's inverter
(benches/register.py, data "pattern"). The crossing and non-overlap benches are also run at the
control gaps GAPS_NS, on which the non-overlap bound rests. The alternating run is the register
bench at the design rate, judged once every stage holds alternating data, at tt and ss (Energy; the
energy review's ER1 keeps it out of CI). The figures go to build/study/driver/results.json, and
--table writes the table that doc/driver.rst includes.

    python -m study.driver_load [-j CORES] [--only break_even gaps instances window alternating]
                                [--table doc/driver_study.rst]
"""

import argparse
import datetime
import json
import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from adlgen import driver, params, template
from adlgen import kit as kit_module
from adlgen.schedule import Schedule
from adlgen.stage import Rules
from benches import driver as drive
from benches import register, sim

from . import energytable, tree

ROOT = Path(__file__).resolve().parent.parent

OUT = ROOT / "build/study/driver"
CORNERS = ("tt", "ss")
LOADS_FF = (150.0, 600.0, 1200.0)
RATES_MHZ = (0.1, 0.2, 0.3, 0.5, 1, 2, 5, 10, 20, 30, 50, 60, 70, 85, 100, 150)
DESIGN_MHZ = register.DESIGN_MHZ
GAPS_NS = (0.2, 0.1, 0.06)
PARTS = ("break_even", "gaps", "instances", "window", "alternating")


def lift_bound():
    return energytable.lift_bound()


def extracted_cells():
    """adl_driver and adl_array16 as signoff extracts them from the built layouts."""
    subprocess.run(["make", "cells"], cwd=ROOT, check=True, capture_output=True)
    done = subprocess.run(["signoff", "extract", "signoff/adl.toml", "adl_driver", "adl_array16", "-j", "2",
                           "--to", str(OUT / "extracted"), "--out", str(OUT / "signoff")],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"signoff extract failed:\n{done.stdout}{done.stderr}")
    return "".join((OUT / "extracted" / f"{name}.spice").read_text() for name in ("adl_driver", "adl_array16"))


def sized():
    kit = kit_module.load()
    return driver.sizes(Rules(kit), params.check_driver(kit, template.DRIVER_DEFAULTS)["w"])


def schedule_at(mhz):
    return Schedule(period_ns=1e3 / mhz)


def jobs_of(part):
    if part == "break_even":
        return [(part, corner, load) for corner in CORNERS for load in LOADS_FF]
    if part == "gaps":
        return [(f"gaps_{kind}", corner, gap) for kind in ("crossing", "nonoverlap") for corner in CORNERS
                for gap in GAPS_NS]
    if part == "instances":
        return [(part, "tt", separate) for separate in (False, True)]
    if part == "alternating":
        return [(part, corner, DESIGN_MHZ) for corner in CORNERS]
    return [(part, corner, mhz) for corner in CORNERS for mhz in RATES_MHZ]


def key(job):
    part, corner, value = job
    return f"{part}/{corner}/{value}"


def driver_bench(folder, cells, bench, corner):
    """One run of the crossing or the non-overlap bench on the extracted driver; its figures."""
    deck = (ROOT / f"benches/driver_{bench.kind}.sp").read_text().split("\n", 1)[1]
    body = sim.inline_includes(deck, lambda path: bench.stimulus() if path.endswith("_stimulus.inc") else None)
    sim.run(folder, bench.kind, cells + re.sub(r"(?im)^\.end\s*$", "", body), sim.CORNERS[corner])
    data = drive.read_waveforms(folder / drive.DATA_FILE, bench.columns())
    return drive.MEASURES[bench.kind](bench, data, sim.CORNERS[corner].vdd)


def run(arguments):
    job, cells = arguments
    part, corner, value = job
    folder = OUT / "runs" / key(job).replace("/", "_")
    try:
        if part == "break_even":
            bench = drive.Drive("crossing", senses=drive.senses(sized()), load_ff=value)
            return key(job), driver_bench(folder, cells, bench, corner)
        if part.startswith("gaps_"):
            bench = drive.Drive(part[len("gaps_"):], senses=drive.senses(sized()), load_ff=template.DESIGN_LOAD_FF,
                                gap_ns=value)
            return key(job), driver_bench(folder, cells, bench, corner)
        if part == "instances":
            bench = register.bench(sized(), template.DESIGN_ARRAYS)
            return key(job), register.simulate(folder, cells, bench, sim.CORNERS[corner], separate=value)
        if part == "alternating":
            bench = register.bench(sized(), template.DESIGN_ARRAYS, data="alternating")
            return key(job), register.simulate(folder, cells, bench, sim.CORNERS[corner])
        # the time step scales with the period, so that a slow rate is not run at the design rate's
        # step; D carries the chain benches' pattern after the single 0
        bench = register.bench(sized(), template.DESIGN_ARRAYS, schedule_at(value), step_ns=register.step_at(value),
                               data="pattern")
        return key(job), register.simulate(folder, cells, bench, sim.CORNERS[corner])
    except (sim.SimulationError, drive.DriveError) as error:
        return key(job), {"failed": str(error)}


def break_even(results, corner):
    """(energy at no load in fJ, fJ per fF, break-even load in fF) from a least-squares line."""
    points = [(load, results[f"break_even/{corner}/{load}"]["energy_fj"]) for load in LOADS_FF]
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    offset = mean_y - slope * mean_x
    vdd = sim.CORNERS[corner].vdd
    return offset, slope, offset / (4 * vdd ** 2 - slope)


def passes(figures):
    return energytable.passes(figures, lift_bound())


def table(results, stamp):
    results, left_out = tree.split(results)
    lines = [f".. generated by python -m study.driver_load --table ({stamp}); do not edit.",
             *tree.provenance(results, left_out), ""]
    if all("energy_fj" in results.get(f"break_even/{corner}/{load}", {}) for corner in CORNERS for load in LOADS_FF):
        lines += [".. list-table:: Break-even load, the driver's energy on a linear load", "   :header-rows: 1", "",
                  "   * - corner", *[f"     - {load:g} fF (fJ)" for load in LOADS_FF],
                  "     - at no load (fJ)", "     - fJ per fF", "     - break-even (fF)", "     - in arrays"]
        for corner in CORNERS:
            offset, slope, load = break_even(results, corner)
            lines += [f"   * - {corner}",
                      *[f"     - {results[f'break_even/{corner}/{one}']['energy_fj']:.0f}" for one in LOADS_FF],
                      f"     - {offset:.0f}", f"     - {slope:.3f}", f"     - {load:.0f}",
                      f"     - {load / template.ARRAY16_PHASE_FF:.2f}"]
        lines.append("")
    if all("failed" not in results.get(f"gaps_{kind}/{corner}/{gap}", {"failed": ""})
           for kind in ("crossing", "nonoverlap") for corner in CORNERS for gap in GAPS_NS):
        lines += [".. list-table:: The control gap at the pins, on the design load",
                  "   :header-rows: 1", "", "   * - gap at the pins (ns)",
                  *[f"     - least gap at the gates, {corner} (ps)" for corner in CORNERS],
                  *[f"     - crossing_error_mv, {corner}" for corner in CORNERS]]
        for gap in GAPS_NS:
            lines += [f"   * - {gap:g}",
                      *[f"     - {results[f'gaps_nonoverlap/{corner}/{gap}']['nonoverlap_ps']:.1f}" for corner in CORNERS],
                      *[f"     - {results[f'gaps_crossing/{corner}/{gap}']['crossing_error_mv']:.1f}" for corner in CORNERS]]
        lines.append("")
    if all("failed" not in results.get(f"instances/tt/{value}", {"failed": ""}) for value in (False, True)):
        one, apart = results["instances/tt/False"], results["instances/tt/True"]
        lines += [".. list-table:: The further arrays as one instance with m, against separate instances (tt)",
                  "   :header-rows: 1", "", "   * - figure", "     - m", "     - separate", "     - difference"]
        for name in sorted(set(one) & set(apart)):
            if name in ("failed", "commit"):
                continue
            lines += [f"   * - {name}", f"     - {one[name]:.4g}", f"     - {apart[name]:.4g}",
                      f"     - {one[name] - apart[name]:+.3g}"]
        lines.append("")
    if any(key.startswith("window/") for key in results):
        lines += [".. list-table:: The driven register over the clock rate, the single 0 and the chain benches' pattern "
                  "after it on D from the kit's inverter (errors, false lift in mV, and energy a bit of "
                  f"{template.DESIGN_ARRAYS * register.BITS_PER_ARRAY} in fJ, all ones before the 0, where both pass)",
                  "   :header-rows: 1", "", "   * - MHz", *[f"     - {corner}" for corner in CORNERS]]
        for mhz in RATES_MHZ:
            cells = []
            for corner in CORNERS:
                figures = results.get(f"window/{corner}/{mhz}")
                if figures is None:
                    cells.append("not run")
                elif "failed" in figures:
                    cells.append("no result")
                else:
                    # no energy where the register fails (second review, case 2)
                    energy = (f", {figures['energy_fj_per_bit']:.1f}" if passes(figures) and "energy_fj_per_bit"
                              in figures else "")
                    cells.append(f"{figures['errors']}, {figures['false_lift_mv']:.1f}{energy}")
            lines += [f"   * - {mhz}", *[f"     - {cell}" for cell in cells]]
        lines.append("")
        for corner in CORNERS:
            try:
                low, open_below, high = energytable.window(results, corner, lift_bound())
            except energytable.TableError as error:
                lines.append(f"At {corner}, the window can't be given: {error}.")
                continue
            below = [mhz for mhz in RATES_MHZ if mhz < low]
            lines.append(f"At {corner}, the register passes at every rate of this grid from {low:g} to {high:g} MHz, "
                         f"so fmax is "
                         f"{high:g} MHz and fmin " + (f"{low:g} MHz or lower, because {below[-1]:g} MHz gave no result."
                                                      if open_below else f"{low:g} MHz."))
        lines.append("")
    if all(key_ in results for key_ in (f"alternating/{corner}/{DESIGN_MHZ}" for corner in CORNERS)):
        names = ("errors", "false_lift_mv", "activity", "swing_v", "energy_fj_per_bit", "energy_fj_per_stage",
                 "cells_fj_per_bit", "phase_drive_fj_per_bit", "gate_drive_fj_per_bit", "whole_energy_ratio")
        lines += [f".. list-table:: The driven register at {DESIGN_MHZ} MHz with D alternating 1 and 0 each period, "
                  f"{template.DESIGN_ARRAYS * register.BITS_PER_ARRAY} bits",
                  "   :header-rows: 1", "", "   * - figure", *[f"     - {corner}" for corner in CORNERS]]
        for name in names:
            cells = []
            for corner in CORNERS:
                figures = results[f"alternating/{corner}/{DESIGN_MHZ}"]
                cells.append("no result" if "failed" in figures else
                             f"{figures[name]}" if isinstance(figures[name], int) else f"{figures[name]:.4g}")
            lines += [f"   * - {name}", *[f"     - {cell}" for cell in cells]]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("-j", type=int, default=os.cpu_count(), help="runs at once, one thread each")
    parser.add_argument("--only", nargs="*", choices=PARTS, help="parts to run (default: all)")
    parser.add_argument("--table", help="write the table that doc/driver.rst includes")
    parser.add_argument("--again", action="store_true", help="run again the points that already have figures")
    parser.add_argument("--rates", nargs="*", type=float, help="clock rates of the window to run (default: all)")
    tree.add_trial(parser)
    arguments = parser.parse_args(argv)

    # the commit is read before the runs, which read only what it holds
    commit = tree.runs_commit(parser, arguments, arguments.table)
    cells = extracted_cells()
    results_path = OUT / "results.json"
    results = json.loads(results_path.read_text()) if results_path.is_file() else {}
    jobs = [job for part in (arguments.only or PARTS) for job in jobs_of(part)
            if (arguments.again or "failed" in results.get(key(job), {"failed": ""}))
            and not (job[0] == "window" and arguments.rates and job[2] not in arguments.rates)]
    started = datetime.datetime.now(datetime.timezone.utc)
    # the long register runs first, the window's slowest rates (the most steps a period) before the
    # rest, so that the short ones fill the cores at the end
    jobs.sort(key=lambda job: (job[0] not in ("instances", "window", "alternating"),
                               job[2] if job[0] == "window" else DESIGN_MHZ))
    with ProcessPoolExecutor(max_workers=arguments.j) as pool:
        for name, figures in pool.map(run, [(job, cells) for job in jobs]):
            results[name] = tree.stamp(figures, commit)
            print(name, figures, flush=True)
            results_path.write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
    seconds = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds()
    stamp = f"the last call on commit {commit}, {len(jobs)} runs in {seconds:.0f} s on {arguments.j} workers"
    print(stamp)
    if arguments.table:
        Path(arguments.table).write_text(table(results, stamp))


if __name__ == "__main__":
    main()
