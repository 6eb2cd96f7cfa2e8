"""The register part of the stage study on energy: the best candidates of study/stage_sizing.py on the
driven register (ADL stage on the staircase, section The energy study).

For each candidate and each driver width `w` a folder holds the candidate's stages, slice and
adl_array16 and the driver at that width, which signoff extracts with signoff/study_register.toml.
The runs, all on those extracted netlists, one ngspice thread each:

    width       the register bench (all ones, 50 MHz, 1.2 V) at tt and ss for each width of
                WIDTHS at each bit count, with the crossing and non-overlap benches at the design
                load that the candidate's measured array16 phase load gives (arrays times phase_ff)
    break_even  the crossing bench at LOADS_FF with the width chosen for 64 bits, whose line gives
                the break-even load
    margin      the register at 64 bits over RATES_MHZ and SUPPLIES at tt and ss, at the width
                chosen at the design point or at --width
    alternating the register at 64 bits with D alternating, at 50 MHz and 1.2 V
    mismatch    `signoff sim` of the register at 64 bits in 30 samples at tt, with signoff's seeds

The width chosen at each bit count is the one with the least energy per bit whose crossing row,
non-overlap row, errors and false lift are all met at the design point (choose_width). The choice
between candidates takes, at 64 bits, the least-energy width whose register also holds the margin
over the grid (stagechoice.margin_width). The figures go to build/study/stage_register/results.json.

    python -m study.stage_register CANDIDATE ... [-j CORES] [--bits 16 32 64] [--parts PART ...] [--width W]
                                   [--rates MHZ ...] [--supplies V ...] [--table FILE] [--bits-table FILE] [--chart FILE]
"""

import argparse
import datetime
import json
import os
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

from adlgen import driver, params, template
from adlgen import kit as kit_module
from adlgen.__main__ import write_driver, write_variant
from adlgen.stage import Rules
from benches import driver as drive
from benches import register, sim
from benches.stepcheck import StepCheckError, read_values

from . import driver_load, stage_sizing, stagechoice, tree

ROOT = Path(__file__).resolve().parent.parent

OUT = ROOT / "build/study/stage_register"
CONFIG = "signoff/study_register.toml"
CORNERS = ("tt", "ss")
DESIGN_MHZ = 50
DESIGN_VDD = 1.2
# the driver widths tried at each bit count (arrays of adl_array16 on one driver)
WIDTHS = {1: ("1u", "2u"), 2: ("1.5u", "3u"), 4: ("2u", "3u", "4u")}
LOADS_FF = driver_load.LOADS_FF
RATES_MHZ = (25, 50, 70, 100)
SUPPLIES = (1.08, 1.2, 1.32)
SAMPLES = 30
PARTS = ("width", "break_even", "margin", "alternating", "mismatch")


def design_of(name):
    for design in stage_sizing.ENERGY_DESIGNS:
        if design.name == name:
            return design
    raise SystemExit(f"no candidate {name} in study/stage_sizing.py")


def variant(name, w):
    return f"{name}-w{w}"


def build(name, w):
    """The candidate's cells and the driver at width w in their own folder, extracted by signoff."""
    kit = kit_module.load()
    folder = OUT / "designs" / variant(name, w)
    if (folder / "extracted" / "adl_driver.spice").is_file():
        return folder
    write_variant(kit, folder, design_of(name).values())
    write_driver(kit, {"ring": template.DRIVER_DEFAULTS["ring"], "w": w}, folder)
    done = subprocess.run(["signoff", "extract", CONFIG, "adl_array16", "adl_driver", "-j", "2",
                           "-D", f"folder={OUT / 'designs'}", "-D", f"variant={variant(name, w)}",
                           "--to", str(folder / "extracted"), "--out", str(folder / "signoff")],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"signoff extract failed for {variant(name, w)}:\n{done.stdout}{done.stderr}")
    return folder


def cells_of(name, w):
    folder = OUT / "designs" / variant(name, w) / "extracted"
    return "".join((folder / f"{cell}.spice").read_text() for cell in ("adl_driver", "adl_array16"))


def sized(w):
    return driver.sizes(Rules(kit_module.load()), params.check_driver(kit_module.load(), {"ring": "0.6u", "w": w})["w"])


def corner_at(corner, vdd):
    base = sim.CORNERS[corner]
    return sim.Corner(base.name, base.process, vdd, base.temp)


def schedule_at(design, mhz):
    return design.schedule(mhz)


def register_bench(design, w, arrays, mhz=DESIGN_MHZ, data="ones"):
    # the time step scales with the period, as in the driver study's window
    return register.bench(sized(w), arrays, schedule_at(design, mhz), step_ns=register.step_at(mhz), data=data)


def key(job):
    return "/".join(str(part) for part in job)


def run(job):
    """One job: (kind, candidate, w, arrays or load, mhz, vdd, corner[, data])."""
    kind, name, w, size, mhz, vdd, corner, *rest = job
    folder = OUT / "runs" / key(job).replace("/", "_")
    design = design_of(name)
    cells = cells_of(name, w)
    at = corner_at(corner, vdd)
    try:
        if kind == "register":
            bench = register_bench(design, w, size, mhz, *(rest or ["ones"]))
            return key(job), register.simulate(folder, cells, bench, at, separate=size == 1)
        if kind in ("crossing", "nonoverlap"):
            bench = drive.Drive(kind, senses=drive.senses(sized(w)), load_ff=size,
                                schedule=schedule_at(design, mhz))
            return key(job), driver_load.driver_bench(folder, cells, bench, corner)
        raise ValueError(f"unknown job {kind}")
    except (sim.SimulationError, drive.DriveError) as error:
        return key(job), {"failed": str(error)}


def phase_ff(name, corner):
    """The candidate's array16 phase load at a corner, from the energy part's run."""
    results = json.loads(stage_sizing.ENERGY_RESULTS.read_text())
    figures = results.get(f"{name}/extracted/load/{DESIGN_MHZ}/{DESIGN_VDD:g}/{corner}")
    if not figures or "failed" in figures:
        raise SystemExit(f"the energy part holds no phase load of {name} at {corner}; run it first")
    return figures["phase_ff"]


def design_load(name, arrays):
    """The design load in fF: the arrays times the greater corner's array16 phase load."""
    return arrays * max(phase_ff(name, corner) for corner in CORNERS)


def bounds():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/adl.toml").read_text())["spec"]}
    return {"crossing": rows["crossings"]["max"], "nonoverlap": rows["non_overlap"]["min"],
            "lift": rows["driven_no_false_trigger"]["max"], "errors": rows["driven_zero_propagates"]["max"]}


def width_runs(results, name, w, arrays):
    """The runs that judge one width, by corner, as stagechoice.width_passes takes them."""
    load = design_load(name, arrays)
    return {corner: {"register": results.get(key(("register", name, w, arrays, DESIGN_MHZ, DESIGN_VDD, corner))),
                     "crossing": results.get(key(("crossing", name, w, load, DESIGN_MHZ, DESIGN_VDD, corner))),
                     "nonoverlap": results.get(key(("nonoverlap", name, w, load, DESIGN_MHZ, DESIGN_VDD, corner)))}
            for corner in CORNERS}


def choose_width(results, name, arrays, limits=None):
    """The width with the least energy a bit whose rows all pass at tt and ss (stagechoice)."""
    return stagechoice.choose_width({w: width_runs(results, name, w, arrays) for w in WIDTHS[arrays]},
                                    limits or bounds())


def jobs_of(part, name, results, bit_counts, width=None, rates=RATES_MHZ, supplies=SUPPLIES):
    found = []
    if part == "width":
        for arrays in bit_counts:
            load = design_load(name, arrays)
            for w in WIDTHS[arrays]:
                for corner in CORNERS:
                    found += [("register", name, w, arrays, DESIGN_MHZ, DESIGN_VDD, corner),
                              ("crossing", name, w, load, DESIGN_MHZ, DESIGN_VDD, corner),
                              ("nonoverlap", name, w, load, DESIGN_MHZ, DESIGN_VDD, corner)]
        return found
    w = width or choose_width(results, name, 4)
    if w is None:
        print(f"{name}: no width passes at 64 bits; {part} is not run", file=sys.stderr)
        return []
    if part == "break_even":
        return [("crossing", name, w, load, DESIGN_MHZ, DESIGN_VDD, corner) for load in LOADS_FF for corner in CORNERS]
    if part == "margin":
        return [("register", name, w, 4, mhz, vdd, corner) for mhz in rates for vdd in supplies
                for corner in CORNERS]
    if part == "alternating":
        return [("register", name, w, 4, DESIGN_MHZ, DESIGN_VDD, corner, "alternating") for corner in CORNERS]
    return []


def write_deck(name, w, arrays=4):
    """The register deck of one candidate for signoff sim: the bench's deck with this candidate's
    stimulus in place of the include, and the description that its post reads."""
    folder = OUT / "designs" / variant(name, w)
    bench = register_bench(design_of(name), w, arrays)
    title = register.DECK.read_text().split("\n", 1)[0]
    (folder / "register.sp").write_text(f"{title}\n{register.deck_body(bench)}\n.end\n")
    (folder / "register.json").write_text(bench.to_json() + "\n")


def mismatch(name, w, cores):
    """30 samples of the register at 64 bits at tt, run by signoff sim with its own seeds; the
    samples' figures from its values.csv."""
    write_deck(name, w)
    out = OUT / "signoff" / f"mismatch-{variant(name, w)}"
    done = subprocess.run(["signoff", "sim", CONFIG, "register", "--corner", "tt", "--samples", str(SAMPLES),
                           "-j", str(cores), "-D", f"folder={OUT / 'designs'}", "-D", f"variant={variant(name, w)}",
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    (OUT / f"mismatch-{variant(name, w)}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        return {"failed": f"signoff sim exited {done.returncode}; see {out}"}
    return samples_of(out / "spec" / "values.csv")


MISMATCH_ROWS = {"errors": "driven_zero_propagates_mismatch", "false_lift_mv": "driven_no_false_trigger_mismatch",
                 "held_high_v": "driven_held_high_mismatch", "held_low_v": "driven_held_low_mismatch"}


def samples_of(path):
    """{figure: [value of each sample]} from signoff's values.csv; fewer than SAMPLES values of a row
    is a run that did not finish."""
    try:
        values = read_values(path)
    except StepCheckError as error:
        return {"failed": str(error)}
    found = {}
    for name, row in MISMATCH_ROWS.items():
        # by sample number, so that sample 10 does not come before sample 2
        sampled = sorted((int(where.rsplit(" ", 1)[1]), value) for (one, where), (value, _) in values.items()
                         if one == row and " sample " in where)
        found[name] = [value for _, value in sampled]
        if len(found[name]) != SAMPLES:
            return {"failed": f"{path}: {len(found[name])} samples of {row}, not {SAMPLES}"}
    return found


def mismatch_words(sampled):
    if "failed" in sampled:
        return f"no figures ({sampled['failed']})"
    lifts = sampled["false_lift_mv"]
    return (f"errors at most {max(sampled['errors']):.0f}, false lift {min(lifts):.1f} to {max(lifts):.1f} mV, "
            f"held high at least {min(sampled['held_high_v']):.3f} V and held low at most "
            f"{max(sampled['held_low_v']):.3f} V")


# the tables

def cell(figures, form):
    if figures is None:
        return "not run"
    if "failed" in figures:
        return "no figures"
    return form(figures)


def lift_of(figures):
    return f"{figures['errors']} / {figures['false_lift_mv']:.1f}"


def parts_of(figures):
    return (f"{figures['energy_fj_per_bit']:.1f} ({figures['cells_fj_per_bit']:.1f} + "
            f"{figures['phase_drive_fj_per_bit']:.1f} + {figures['gate_drive_fj_per_bit']:.1f})")


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return lines + [""]


def candidates_in(results):
    return sorted({name.split("/")[1] for name in results if name.startswith("register/")},
                  key=lambda name: [one.name for one in stage_sizing.ENERGY_DESIGNS].index(name))


def committed_energy():
    """The energy part's results that a committed table may hold."""
    return tree.split(json.loads(stage_sizing.ENERGY_RESULTS.read_text()))[0]


def table(results, stamp):
    results, left_out = tree.split(results)
    limits = bounds()
    lines = [f".. generated by python -m study.stage_register --table ({stamp}); do not edit.",
             *tree.provenance(results, left_out), ""]
    names = candidates_in(results)

    rows = []
    for name in names:
        for arrays in sorted(WIDTHS):
            chosen = choose_width(results, name, arrays, limits)
            for w in WIDTHS[arrays]:
                runs = {corner: results.get(key(("register", name, w, arrays, DESIGN_MHZ, DESIGN_VDD, corner)))
                        for corner in CORNERS}
                if all(run is None for run in runs.values()):
                    continue
                try:
                    load = design_load(name, arrays)
                except SystemExit:
                    load = None
                crossing = [results.get(key(("crossing", name, w, load, DESIGN_MHZ, DESIGN_VDD, corner)))
                            for corner in CORNERS]
                gap = [results.get(key(("nonoverlap", name, w, load, DESIGN_MHZ, DESIGN_VDD, corner)))
                       for corner in CORNERS]
                rows.append([name, arrays * register.BITS_PER_ARRAY, w + (" (chosen)" if w == chosen else ""),
                             f"{load:.0f}" if load else "not run",
                             *[cell(runs[corner], parts_of) for corner in CORNERS],
                             *[cell(runs[corner], lift_of) for corner in CORNERS],
                             " / ".join(cell(one, lambda f: f"{f['crossing_error_mv']:.1f}") for one in crossing),
                             " / ".join(cell(one, lambda f: f"{f['nonoverlap_ps']:.0f}") for one in gap)])
    lines += list_table(
        f"The driven register at {DESIGN_MHZ} MHz and {DESIGN_VDD:g} V, all ones: energy a bit (cells + phase drive + "
        f"gate drive, fJ) and errors / false lift (mV) at each driver width, with the crossing row (at most "
        f"{limits['crossing']:g} mV) and the non-overlap row (at least {limits['nonoverlap']:g} ps) on a linear "
        "design load of the arrays' phase load, tt / ss",
        ["candidate", "bits", "w", "design load (fF)", "energy, tt", "energy, ss", "errors / lift, tt",
         "errors / lift, ss", "crossing (mV)", "non-overlap (ps)"], rows)

    for name in names:
        w = choose_width(results, name, 4, limits)
        if w is None:
            continue
        for width in WIDTHS[4]:
            grid = [[f"{mhz:g}", *[cell(results.get(key(("register", name, width, 4, mhz, vdd, corner))),
                                        lambda f: f"{lift_of(f)}, {f['held_high_v']:.3f} / {f['held_low_v']:.3f}")
                                   for vdd in SUPPLIES for corner in CORNERS]] for mhz in RATES_MHZ]
            beyond = [value for row in grid for value in row[1:] if value != "not run"]
            if len(beyond) > len(CORNERS):
                lines += list_table(
                    f"{name} on the driven register, 64 bits, w {width}: errors / false lift (mV), held high / held "
                    "low (V) over the clock rate and the supply",
                    ["MHz", *[f"{vdd:g} V, {corner}" for vdd in SUPPLIES for corner in CORNERS]], grid)
        points = [results.get(key(("crossing", name, w, load, DESIGN_MHZ, DESIGN_VDD, corner)))
                  for corner in CORNERS for load in LOADS_FF]
        if all(one and "failed" not in one for one in points):
            for corner in CORNERS:
                found = {f"break_even/{corner}/{load}": results[key(("crossing", name, w, load, DESIGN_MHZ, DESIGN_VDD,
                                                                     corner))] for load in LOADS_FF}
                offset, slope, even = driver_load.break_even(found, corner)
                lines.append(f"{name}, w {w}, at {corner}: the driver takes {offset:.0f} fJ a period at no load and "
                             f"{slope:.3f} fJ a period for each fF, so it breaks even with rail-to-rail charging at "
                             f"{even:.0f} fF, against a design load of {design_load(name, 4):.0f} fF.")
            lines.append("")
        alternating = [results.get(key(("register", name, w, 4, DESIGN_MHZ, DESIGN_VDD, corner, "alternating")))
                       for corner in CORNERS]
        if any(alternating):
            lines.append(f"{name}, w {w}, alternating data at {DESIGN_MHZ} MHz: " + "; ".join(
                f"{corner} {cell(one, lambda f: parts_of(f) + ' fJ a bit, errors / lift ' + lift_of(f))}"
                for corner, one in zip(CORNERS, alternating)) + ".")
            lines.append("")
        sampled = results.get(f"mismatch/{name}/{w}")
        if sampled:
            lines.append(f"{name}, w {w}, in {SAMPLES} mismatch samples at tt: {mismatch_words(sampled)}.")
            lines.append("")
    energy = committed_energy()
    found, chosen = choice(energy, results)
    lines.append("The choice, on the energy a bit at 64 bits (the greater of tt and ss) with the driver's chosen width:")
    lines.append("")
    for name, (w, value, misses) in found.items():
        held = "holds the margin" if not misses else f"misses it ({misses[0].key}: {misses[0].why}" + (
            f", and {len(misses) - 1} more)" if len(misses) > 1 else ")")
        lines.append(f"- {name}: " + (f"w {w}, {value:.1f} fJ a bit, " if value is not None else "") + held + ".")
    lines.append("")
    today = {corner: results.get(key(("register", TODAY, template.DRIVER_DEFAULTS["w"], 4, DESIGN_MHZ, DESIGN_VDD, corner)))
             for corner in CORNERS}
    if chosen is None:
        lines.append("No candidate holds the margin, so today's design stays.")
    elif chosen != TODAY and all(run and "failed" not in run for run in today.values()):
        w = found[chosen][0]
        mine = {corner: results[key(("register", chosen, w, 4, DESIGN_MHZ, DESIGN_VDD, corner))]["energy_fj_per_bit"]
                for corner in CORNERS}
        base = {corner: run["energy_fj_per_bit"] for corner, run in today.items()}
        verdict = "is" if stagechoice.adopt(base, mine) else "is not"
        lines.append(f"The chosen design is {chosen}, with w {w}: " + ", ".join(
            f"{mine[corner]:.1f} against today's {base[corner]:.1f} fJ a bit at {corner} "
            f"({100 * (mine[corner] / base[corner] - 1):+.1f}%)" for corner in CORNERS) +
            f". It {verdict} at least {100 * stagechoice.ADOPT_SHARE:.0f}% below today's figure at both corners.")
    else:
        lines.append(f"The chosen design is {chosen}.")
    lines.append("")
    return "\n".join(lines)


def chart(energy, results, path, about):
    """Energy a bit against the output load at tt: four times the chain's energy a stage at all ones
    on the extracted cells for each stack and slot set (default diodes), the driven register's whole
    at 64 bits for each candidate run, at the design point's width and at the width that holds the
    grid, and the least load whose chain and adl_array4 hold the margin, marked."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.8, 4.4), dpi=120)
    held_loads = []
    series = ((3, stage_sizing.DESIGN_SLOT_SHARES, "o", "stack of 3"), (2, stage_sizing.DESIGN_SLOT_SHARES, "s", "stack of 2"),
              (3, stage_sizing.LONGER_N_TOPS, "^", "stack of 3, N tops 3 slots"))
    for count, slots, marker, label in series:
        points = []
        for design in stage_sizing.ENERGY_DESIGNS:
            levers = design.numbers()
            if (levers["stack"] != count or levers["diode"] != "0.3/0.5" or levers["w"] != "0.3"
                    or design.slot_shares != slots):
                continue
            figures = energy.get(stage_sizing.Point(design.name, "extracted", "chain", DESIGN_MHZ, DESIGN_VDD, "tt").key())
            if not figures or "failed" in figures:
                continue
            points.append((levers["load_ff"], register.STAGES_PER_BIT * figures["ones_fj_per_stage"]))
            if stage_sizing.margin_of(energy, design, "extracted")[0] is not None:
                held_loads.append(levers["load_ff"])
        if points:
            points.sort()
            axes.plot(*zip(*points), marker=marker, label=f"cells from the chain, {label}")
    for name in candidates_in(results):
        load = design_of(name).numbers()["load_ff"]
        # today's register on its own driver, a candidate's at both widths: hollow at the design point's
        if name == TODAY:
            shown = [(template.DRIVER_DEFAULTS["w"], "black")]
        else:
            held = held_width(energy, results, name)
            shown = [(choose_width(results, name, 4), "white")] + ([(held, "black")] if held else [])
        for w, face in shown:
            figures = results.get(key(("register", name, w, 4, DESIGN_MHZ, DESIGN_VDD, "tt"))) if w else None
            if figures and "failed" not in figures:
                axes.scatter([load], [figures["energy_fj_per_bit"]], marker="D", facecolors=face, edgecolors="black",
                             zorder=3)
                axes.annotate(f"{name}, {w}", (load, figures["energy_fj_per_bit"]), textcoords="offset points",
                              xytext=(5, -3), fontsize=6)
    axes.scatter([], [], marker="D", facecolors="white", edgecolors="black", label="register, 64 bits, width of the design point")
    axes.scatter([], [], marker="D", facecolors="black", edgecolors="black", label="register, 64 bits, width that holds the grid")
    if held_loads:
        axes.axvline(min(held_loads), color="red", linestyle="--",
                     label=f"least load whose chain and adl_array4 hold the margin ({min(held_loads):g} fF)")
    axes.set_xlabel("output load (fF)")
    axes.set_ylabel(f"fJ a bit at {DESIGN_MHZ} MHz, all ones, tt")
    axes.set_title("ADL stage: energy a bit against the output load")
    axes.set_ylim(bottom=0, top=75)
    axes.legend(fontsize=6, loc="lower right")
    # the runs' commits make a long line, so it is wrapped under the axes
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(about, 150)), fontsize=6)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


TODAY = "today"


def bits_table(results, stamp):
    """Energy a bit at each bit count with the width chosen for it, today's design and each candidate."""
    results, left_out = tree.split(results)
    energy = committed_energy()
    rows, shown = [], {}
    for name in candidates_in(results):
        for arrays in sorted(WIDTHS):
            w = choose_width(results, name, arrays)
            if w is None:
                continue
            widths = [(w, arrays * register.BITS_PER_ARRAY)]
            held = held_width(energy, results, name) if arrays == 4 else None
            if held and held != w:
                widths.append((held, f"{arrays * register.BITS_PER_ARRAY}, held over the grid"))
            for width, bits in widths:
                names = [key(("register", name, width, arrays, DESIGN_MHZ, DESIGN_VDD, corner)) for corner in CORNERS]
                shown |= {one: results[one] for one in names}
                rows.append([name, bits, width, *[parts_of(results[one]) for one in names]])
    lines = [f".. generated by python -m study.stage_register --bits-table ({stamp}); do not edit.",
             *tree.provenance(shown, left_out), ""]
    return "\n".join(lines + list_table(
        f"The driven register at {DESIGN_MHZ} MHz and {DESIGN_VDD:g} V, all ones, with the driver width chosen at each bit "
        "count: energy a bit, cells + phase drive + gate drive (fJ)",
        ["design", "bits", "w", "tt", "ss"], rows))


def register_margin(results, name, w, top):
    """The driven register's runs at 64 bits over the rates up to top and every supply, at tt and ss,
    as stagechoice takes them."""
    return {key(("register", name, w, 4, mhz, vdd, corner)): (results.get(key(("register", name, w, 4, mhz, vdd, corner))), vdd)
            for mhz in RATES_MHZ if mhz <= top for vdd in SUPPLIES for corner in CORNERS}


def sample_misses(sampled):
    """The mismatch samples' misses of the margin, at tt and 1.2 V."""
    if sampled is None or "failed" in sampled:
        return [stagechoice.Miss("mismatch", "not run" if sampled is None else f"no figures: {sampled['failed']}")]
    return [miss for index in range(SAMPLES) for miss in stagechoice.misses(
        f"mismatch sample {index + 1}", {name: values[index] for name, values in sampled.items() if name != "commit"},
        DESIGN_VDD)]


def margin_width(results, name, top):
    """The width with the least energy at 64 bits whose register holds the margin over the rates up
    to top and every supply (stagechoice.margin_width)."""
    return stagechoice.margin_width({w: width_runs(results, name, w, 4) for w in WIDTHS[4]}, bounds(),
                                    {w: register_margin(results, name, w, top) for w in WIDTHS[4]})


def held_width(energy, results, name):
    """The width at 64 bits whose register holds the margin over the design's window, or None where
    the chain and adl_array4 miss it or no width holds the register."""
    top = stage_sizing.margin_of(energy, design_of(name), "extracted")[0] if name != TODAY else None
    if top is None:
        return None
    w, misses = margin_width(results, name, top)
    return None if misses else w


def choice(energy, results):
    """{name: (w, energy a bit at 64 bits, the greater of tt and ss, the misses)} for every candidate
    run beside today's design, and the name chosen: the least energy whose chain, adl_array4,
    register and mismatch samples all hold the margin (stagechoice.choose)."""
    found = {}
    for name in [one for one in candidates_in(results) if one != TODAY]:
        top, miss, _, _ = stage_sizing.margin_of(energy, design_of(name), "extracted")
        if top is None:
            w = choose_width(results, name, 4)
            misses = [stagechoice.Miss("chain and adl_array4", miss)]
        else:
            w, misses = margin_width(results, name, top)
        if w is None:
            found[name] = (None, None, misses)
            continue
        misses += sample_misses(results.get(f"mismatch/{name}/{w}"))
        value = max(results[key(("register", name, w, 4, DESIGN_MHZ, DESIGN_VDD, corner))]["energy_fj_per_bit"]
                    for corner in CORNERS)
        found[name] = (w, value, misses)
    energies = {name: value for name, (_, value, _) in found.items() if value is not None}
    chosen = stagechoice.choose(energies, {name: not misses for name, (_, _, misses) in found.items()})
    return found, chosen


def whole_or_float(text):
    """A number as the results' keys write it: 50, not 50.0."""
    value = float(text)
    return int(value) if value.is_integer() else value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("candidates", nargs="+")
    parser.add_argument("-j", type=int, default=os.cpu_count(), help="runs at once, one thread each")
    parser.add_argument("--parts", nargs="*", choices=PARTS, default=list(PARTS))
    parser.add_argument("--bits", nargs="*", type=int, default=[16, 32, 64], help="bit counts of the width part")
    parser.add_argument("--again", action="store_true")
    parser.add_argument("--width", help="the width of the margin, alternating and mismatch parts, in place of the chosen one")
    parser.add_argument("--rates", nargs="*", type=whole_or_float, default=RATES_MHZ, help="rates of the margin part")
    parser.add_argument("--supplies", nargs="*", type=float, default=SUPPLIES, help="supplies of the margin part")
    parser.add_argument("--table", help="write the table that doc/stage.rst includes")
    parser.add_argument("--chart", help="write the chart of energy a bit against the output load")
    parser.add_argument("--bits-table", help="write the table of energy a bit at each bit count")
    tree.add_trial(parser)
    arguments = parser.parse_args(argv)
    commit = tree.runs_commit(parser, arguments, arguments.table, arguments.bits_table, arguments.chart)
    for name in arguments.candidates:
        design_of(name)
    arrays_of = [bits // register.BITS_PER_ARRAY for bits in arguments.bits]
    pairs = sorted({(name, w) for name in arguments.candidates for arrays in arrays_of for w in WIDTHS[arrays]})
    with ThreadPoolExecutor(max_workers=max(1, arguments.j // 2)) as pool:
        list(pool.map(lambda pair: build(*pair), pairs))
    path = OUT / "results.json"
    results = json.loads(path.read_text()) if path.is_file() else {}
    started = datetime.datetime.now(datetime.timezone.utc)
    count = 0
    for part in arguments.parts:
        if part == "mismatch":
            for name in arguments.candidates:
                w = arguments.width or choose_width(results, name, 4)
                if w is None:
                    continue
                found = mismatch(name, w, arguments.j)
                results = stage_sizing.save(path, {f"mismatch/{name}/{w}": tree.stamp(found, commit)})
                count += SAMPLES
            continue
        jobs = [job for name in arguments.candidates
                for job in jobs_of(part, name, results, arrays_of, arguments.width, arguments.rates, arguments.supplies)]
        jobs = [job for job in jobs if arguments.again or "failed" in results.get(key(job), {"failed": ""})]
        for name, w in sorted({(job[1], job[2]) for job in jobs} - set(pairs)):
            build(name, w)
        # the long register runs first, so that the short ones fill the cores at the end
        jobs.sort(key=lambda job: job[0] != "register")
        with ProcessPoolExecutor(max_workers=arguments.j) as pool:
            for name, figures in pool.map(run, jobs):
                print(name, figures, flush=True)
                results = stage_sizing.save(path, {name: tree.stamp(figures, commit)})
        count += len(jobs)
    seconds = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds()
    stamp = (f"the last call on commit {commit}, {count} runs in {seconds:.0f} s on {arguments.j} workers" if count else
             f"written on commit {commit} from the results as they stand, no run in this call")
    print(f"register part: {stamp}")
    if arguments.table:
        Path(arguments.table).write_text(table(results, stamp))
    if arguments.bits_table:
        Path(arguments.bits_table).write_text(bits_table(results, stamp))
    if arguments.chart:
        energy = committed_energy()
        kept, _ = tree.split(results)
        chart(energy, kept, arguments.chart, f"make study: the energy part's results, {tree.by_commit(energy)}, and the "
              f"register part's, {tree.by_commit(kept)}; {stamp}")


if __name__ == "__main__":
    main()
