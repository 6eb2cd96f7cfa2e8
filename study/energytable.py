"""The ADL register's energy table: the figures that the comparison with C2MOS reads, from signoff's
values.csv of ``signoff run signoff/adl.toml`` (all ones, in CI) and from the driver study's results
(alternating data and the clock window, ``make study``).

    python3 -m study.energytable table VALUES.csv RESULTS.json --values-run TEXT
                                        [--csv lef/adl_register_energy.csv] [--rst doc/energy_table.rst]
    python3 -m study.energytable chart lef/adl_register_energy.csv --out doc/energy_parts.png

Every per-bit figure stands beside its bit count (the energy review's ER4), and no energy is written
for a run whose errors or false lift fail (second review, case 2): the table is refused instead.
"""

import argparse
import csv
import io
import json
import math
import sys
import tomllib
from pathlib import Path

from benches.stepcheck import StepCheckError, read_values

from . import tree

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss")
DATA = ("ones", "alternating")
DESIGN_MHZ = 50
# the table's figures: the register bench's figure name, the [[spec]] row that reports it, and a
# format for the document
FIGURES = [
    ("bits", "register_bits", "{:.0f}"),
    ("errors", "driven_zero_propagates", "{:.0f}"),
    ("false_lift_mv", "driven_no_false_trigger", "{:.1f}"),
    ("activity", "register_activity", "{:.3g}"),
    ("swing_v", "driven_swing", "{:.3f}"),
    ("energy_fj_per_bit", "energy_per_bit", "{:.1f}"),
    ("energy_fj_per_stage", "energy_per_stage", "{:.2f}"),
    ("cells_fj_per_bit", "energy_cells", "{:.1f}"),
    ("phase_drive_fj_per_bit", "energy_phase_drive", "{:.1f}"),
    ("gate_drive_fj_per_bit", "energy_gate_drive", "{:.1f}"),
    ("whole_energy_ratio", "whole_energy", "{:.5f}"),
]
PARTS = ("cells_fj_per_bit", "phase_drive_fj_per_bit", "gate_drive_fj_per_bit")
COLUMNS = ["data", "corner", "mhz"] + [name for name, _, _ in FIGURES] + ["fmin_mhz", "fmin_open_below", "fmax_mhz"]


class TableError(ValueError):
    pass


def lift_bound(config=ROOT / "signoff/adl.toml"):
    rows = tomllib.loads(Path(config).read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "driven_no_false_trigger")


def passes(figures, bound):
    """A run that worked: a result, no errors and its false lift within the bound."""
    return "failed" not in figures and figures["errors"] == 0 and figures["false_lift_mv"] <= bound


def window(results, corner, bound, design=DESIGN_MHZ):
    """(fmin, open_below, fmax) in MHz: the least and the greatest rate of the unbroken run of the
    study's window rates, around the design rate, at which the register passes, so that it passes
    at every rate of the grid between them; open_below where the next lower rate gave no result, so
    that fmin may lie lower."""
    rates = sorted(float(key.split("/")[2]) for key in results if key.startswith(f"window/{corner}/"))
    if not rates:
        raise TableError(f"the study holds no window run at {corner}")
    runs = {rate: results[next(key for key in results if key.startswith(f"window/{corner}/")
                                and float(key.split("/")[2]) == rate)] for rate in rates}
    if not any(passes(run, bound) for run in runs.values()):
        raise TableError(f"no rate of the study's window passes at {corner}")
    if design not in runs or not passes(runs[design], bound):
        raise TableError(f"the study's window at {corner} has no passing run at the design rate, {design:g} MHz")
    at = rates.index(design)
    low = high = at
    while low > 0 and passes(runs[rates[low - 1]], bound):
        low -= 1
    while high < len(rates) - 1 and passes(runs[rates[high + 1]], bound):
        high += 1
    return rates[low], low > 0 and "failed" in runs[rates[low - 1]], rates[high]


def from_values(values, corner):
    """The register's all-ones figures at a corner from signoff's values.csv."""
    found = {}
    for name, row, _ in FIGURES:
        if (row, corner) not in values:
            raise TableError(f"values.csv holds no {row} at {corner}")
        found[name] = values[(row, corner)][0]
    return found


def from_study(results, corner):
    key = f"alternating/{corner}/{DESIGN_MHZ}"
    if key not in results:
        raise TableError(f"the study holds no {key} run")
    figures = results[key]
    if "failed" in figures:
        raise TableError(f"the study's {key} run failed: {figures['failed']}")
    missing = [name for name, _, _ in FIGURES if name not in figures]
    if missing:
        raise TableError(f"the study's {key} run has no {', '.join(missing)}")
    return {name: figures[name] for name, _, _ in FIGURES}


def rows(values, results, bound):
    """The table's rows, data by corner; refuses a run that fails or whose figures are not finite."""
    found = []
    for data in DATA:
        for corner in CORNERS:
            figures = from_values(values, corner) if data == "ones" else from_study(results, corner)
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in figures.values()):
                raise TableError(f"{data} at {corner}: a figure is not a finite number")
            if not passes(figures, bound):
                raise TableError(f"{data} at {corner}: {figures['errors']:.0f} errors and {figures['false_lift_mv']:.1f} mV "
                                 f"of false lift against {bound:g} mV; no energy is written for a failing run")
            total = sum(figures[part] for part in PARTS)
            if abs(total - figures["energy_fj_per_bit"]) > 1e-3 * figures["energy_fj_per_bit"]:
                raise TableError(f"{data} at {corner}: the parts add up to {total:.4g} fJ, not "
                                 f"{figures['energy_fj_per_bit']:.4g}")
            low, open_below, high = window(results, corner, bound)
            found.append({"data": data, "corner": corner, "mhz": DESIGN_MHZ, **figures,
                          "fmin_mhz": low, "fmin_open_below": int(open_below), "fmax_mhz": high})
    return found


def write_csv(path, found, about):
    text = io.StringIO()
    writer = csv.DictWriter(text, COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in found:
        writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})
    Path(path).write_text("".join(f"# {line}\n" for line in about.splitlines()) + text.getvalue())


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != COLUMNS:
        raise TableError(f"{path}: the header is {reader.fieldnames}, not {COLUMNS}")
    found = []
    for number, line in enumerate(reader, start=1):
        try:
            found.append({key: (value if key in ("data", "corner") else float(value)) for key, value in line.items()})
        except (TypeError, ValueError):
            raise TableError(f"{path}, row {number}: a figure is not a number") from None
    if sorted((row["data"], row["corner"]) for row in found) != sorted((data, corner) for data in DATA for corner in CORNERS):
        raise TableError(f"{path}: one row for each data and corner expected")
    return found


def rst(found, about):
    lines = [f".. {line}" for line in about.splitlines()] + [""]
    lines += [".. list-table:: The ADL register's energy at 50 MHz, four adl_array16 on adl_driver",
              "   :header-rows: 1", "",
              "   * - data", "     - corner", "     - bits", "     - fJ a bit", "     - fJ a stage",
              "     - cells (fJ a bit)", "     - phase drive (fJ a bit)", "     - gate drive (fJ a bit)",
              "     - swing (V)", "     - activity", "     - false lift (mV)", "     - clock window (MHz)"]
    for row in found:
        low = f"{row['fmin_mhz']:g}" + (" or lower" if row["fmin_open_below"] else "")
        lines += [f"   * - {'all ones' if row['data'] == 'ones' else 'alternating'}", f"     - {row['corner']}",
                  f"     - {row['bits']:.0f}", f"     - {row['energy_fj_per_bit']:.1f}",
                  f"     - {row['energy_fj_per_stage']:.2f}", f"     - {row['cells_fj_per_bit']:.1f}",
                  f"     - {row['phase_drive_fj_per_bit']:.1f}", f"     - {row['gate_drive_fj_per_bit']:.1f}",
                  f"     - {row['swing_v']:.3f}", f"     - {row['activity']:.3g}", f"     - {row['false_lift_mv']:.1f}",
                  f"     - {low} to {row['fmax_mhz']:g}"]
    return "\n".join(lines) + "\n"


def chart(found, path, about):
    """A bar for each data and corner, stacked from the three parts, fJ a bit."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    labels = [f"{'all ones' if row['data'] == 'ones' else 'alternating'}\n{row['corner']}" for row in found]
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=120)
    bottom = [0.0] * len(found)
    for part, name in zip(PARTS, ("cells", "phase drive", "gate drive")):
        heights = [row[part] for row in found]
        axes.bar(labels, heights, bottom=bottom, label=name)
        bottom = [low + height for low, height in zip(bottom, heights)]
    bits = {int(row["bits"]) for row in found}
    axes.set_ylabel(f"fJ a bit, {'/'.join(str(one) for one in sorted(bits))} bits")
    axes.set_title("ADL register at 50 MHz: energy a bit by part")
    axes.legend()
    figure.text(0.01, 0.01, about, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m study.energytable", description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="write the table's CSV and reStructuredText")
    table.add_argument("values", help="values.csv of signoff run signoff/adl.toml")
    table.add_argument("results", help="build/study/driver/results.json of make study")
    table.add_argument("--values-run", required=True, help="the run that wrote values.csv, as the files name it")
    table.add_argument("--csv", default=str(ROOT / "lef/adl_register_energy.csv"))
    table.add_argument("--rst", default=str(ROOT / "doc/energy_table.rst"))
    drawn = commands.add_parser("chart", help="draw the parts' bar chart from the table's CSV")
    drawn.add_argument("csv")
    drawn.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "table":
            if not arguments.values_run.strip():
                raise TableError("--values-run is empty; name the signoff run that wrote values.csv")
            try:
                # a trial's result never stands in the committed table
                results, _ = tree.split(json.loads(Path(arguments.results).read_text()))
            except (OSError, json.JSONDecodeError, tree.TreeError) as error:
                raise TableError(f"{arguments.results}: not the study's results ({error})") from None
            found = rows(read_values(arguments.values), results, lift_bound())
            commits = sorted({results[f"alternating/{corner}/{DESIGN_MHZ}"].get("commit", "unknown") for corner in CORNERS} |
                             {figures.get("commit", "unknown") for key, figures in results.items() if key.startswith("window/")})
            about = (f"generated by python3 -m study.energytable table; do not edit\n"
                     f"all ones: {arguments.values_run}\n"
                     f"alternating data and the clock window: make study (study/driver_load.py) on commit "
                     f"{', '.join(commits)}")
            write_csv(arguments.csv, found, about)
            Path(arguments.rst).write_text(rst(found, about))
        else:
            chart(read_csv(arguments.csv), arguments.out,
                  f"drawn by python3 -m study.energytable chart from {Path(arguments.csv).name}, which names its runs")
    except (TableError, StepCheckError) as error:
        print(f"energytable: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
