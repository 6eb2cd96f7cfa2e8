"""Stage design study on the schedule's staircase: the chain bench over the stage's levers.

Each design changes some of the stage's PCell parameters (diode width and length, input stack,
output load) or the schedule (slot lengths, step edge) from a base, and runs the chain bench of
benches/adl_chain.sp at tt and ss, at the design clock rate and at a second rate, with the
trapezoidal clock at the design rate as a reference. Every design is run on the netlister's
schematics; the designs in EXTRACTED are built, extracted by signoff and run again on their
extracted netlists. The figures go to build/study/stage_sizing/results.json, and --table writes the
table that doc/stage.rst includes.

    python study/stage_sizing.py [-j CORES] [--only NAME ...] [--table doc/stage_study.rst]
"""

import argparse
import datetime
import json
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from adlgen import kit as kit_module  # noqa: E402
from adlgen import netlist, sim, template  # noqa: E402
from adlgen.__main__ import STAGES, write_variant  # noqa: E402
from adlgen.chain import Chain, ChainError  # noqa: E402
from adlgen.schedule import SLOTS, Schedule  # noqa: E402

OUT = ROOT / "build/study/stage_sizing"
CORNERS = ("tt", "ss")
DESIGN_MHZ = 50
RATES_MHZ = (25, 50, 100)
EVEN = (1,) * SLOTS
# slots 0 and 4 hold the N phases (PH1, PH3) at their tops, slots 2 and 6 the P phases (PH4, PH2)
# at their bottoms
LONG_N_TOPS = (2, 1, 1, 1, 2, 1, 1, 1)
LONG_RAILS = (2, 1, 2, 1, 2, 1, 2, 1)


@dataclass(frozen=True)
class Design:
    name: str
    about: str
    stage: dict = field(default_factory=dict)
    slot_shares: tuple = EVEN
    edge_ns: float = 0.2

    def values(self):
        return dict(START) | self.stage

    def schedule(self, mhz, shape="staircase"):
        return Schedule(period_ns=1e3 / mhz, slot_shares=self.slot_shares, edge_ns=self.edge_ns, shape=shape)


# every design changes some parameters of the plan's starting design, which the PCells took as
# their defaults before this study
START = {"ring": "0.6u", "spacing": "0.8u", "w": "0.3u", "fingers": "1", "stack": "2",
         "diode_w": "0.3u", "diode_l": "0.5u", "load": "0f"}
PAPER = {"stack": "1", "diode_l": "0.13u"}
PLAN_START = {}
BASE = {"stack": "3", "load": "7.5f"}

DESIGNS = [
    Design("paper", "the paper's sizing: one input device, least-length diodes, no load", PAPER),
    Design("plan_start", "the plan's first cure: a stack of 2 and 0.5 um diodes, no load", PLAN_START),
    Design("stack3_unloaded", "a stack of 3 and 0.5 um diodes, no load", {"stack": "3", "load": "0f"}),
    Design("stack1", "the base with one input device", BASE | {"stack": "1"}),
    Design("stack2", "the base with a stack of 2", BASE | {"stack": "2"}),
    Design("base", "a stack of 3, 0.5 um diodes, a 7.5 fF load", BASE),
    Design("load5", "the base with a 5 fF load", BASE | {"load": "5f"}),
    Design("load10", "the base with a 10 fF load", BASE | {"load": "10f"}),
    Design("load12", "the base with a 12.5 fF load", BASE | {"load": "12.5f"}),
    Design("load15", "the base with the greatest load, 15 fF", BASE | {"load": "15f"}),
    Design("diode_l030", "the base with 0.3 um diodes", BASE | {"diode_l": "0.3u"}),
    Design("diode_l080", "the base with 0.8 um diodes", BASE | {"diode_l": "0.8u"}),
    Design("diode_w050", "the base with diodes 0.5 um wide (the PMOS 1.0)", BASE | {"diode_w": "0.5u"}),
    Design("w050", "the base with input devices 0.5 um wide (the PMOS 1.0)", BASE | {"w": "0.5u"}),
    Design("long_n_tops", "the base with the N phases' top slots twice as long", BASE, LONG_N_TOPS),
    Design("edge1", "the base with 1 ns step edges", BASE, edge_ns=1.0),
    Design("load12_long_n_tops", "a 12.5 fF load and the N phases' top slots twice as long",
           BASE | {"load": "12.5f"}, LONG_N_TOPS),
    Design("load15_diode_l030", "the greatest load and 0.3 um diodes", BASE | {"load": "15f", "diode_l": "0.3u"}),
    Design("spacing12", "the base with the widest spacing, 1.2 um", BASE | {"spacing": "1.2u"}),
    Design("load15_long_n_tops", "the greatest load and the N phases' top slots twice as long",
           BASE | {"load": "15f"}, LONG_N_TOPS),
    Design("load15_long_n_tops_diode_l030", "the greatest load, 0.3 um diodes and long N tops",
           BASE | {"load": "15f", "diode_l": "0.3u"}, LONG_N_TOPS),
    Design("load12_long_rails", "a 12.5 fF load and every slot at a rail twice as long",
           BASE | {"load": "12.5f"}, LONG_RAILS),
    Design("load12_long_n_tops_spacing12", "a 12.5 fF load, long N tops and 1.2 um spacing",
           BASE | {"load": "12.5f", "spacing": "1.2u"}, LONG_N_TOPS),
    Design("load15_long_n_tops_spacing12", "the greatest load, long N tops and 1.2 um spacing: the chosen design",
           BASE | {"load": "15f", "spacing": "1.2u"}, LONG_N_TOPS),
    Design("load12_long_n_tops_edge1", "a 12.5 fF load, long N tops and 1 ns step edges",
           BASE | {"load": "12.5f"}, LONG_N_TOPS, 1.0),
]

CHOSEN = "load15_long_n_tops_spacing12"

EXTRACTED = ["base", "load10", "load12", "load15", "load12_long_n_tops", "load15_diode_l030", "spacing12",
             "load15_long_n_tops", "load15_long_n_tops_diode_l030", "load12_long_rails",
             "load12_long_n_tops_spacing12", "load15_long_n_tops_spacing12", "load12_long_n_tops_edge1"]


@dataclass(frozen=True)
class Run:
    design: str
    netlist: str      # schematic or extracted
    shape: str
    mhz: float
    corner: str

    def folder(self):
        return OUT / "runs" / self.design / f"{self.netlist}-{self.shape}-{self.mhz:g}-{self.corner}"

    def key(self):
        return f"{self.design}/{self.netlist}/{self.shape}/{self.mhz:g}/{self.corner}"


def runs_of(design, netlist_kind):
    found = [Run(design.name, netlist_kind, "staircase", mhz, corner) for mhz in RATES_MHZ for corner in CORNERS]
    found += [Run(design.name, netlist_kind, "trapezoid", DESIGN_MHZ, corner) for corner in CORNERS]
    return found


def schematic_cells(design):
    return netlist.stages(kit_module.load(), design.values())


def extracted_cells(design):
    """Build the design's cells, and extract them with signoff into the design's folder."""
    folder = OUT / "designs" / design.name
    write_variant(kit_module.load(), folder, design.values())
    done = subprocess.run(["signoff", "extract", "signoff/design.toml", *STAGES, "-j", "2", "-D", f"folder={OUT / 'designs'}",
                           "-D", f"variant={design.name}", "--to", str(folder / "extracted"),
                           "--out", str(folder / "signoff")], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"signoff extract failed for {design.name}:\n{done.stdout}{done.stderr}")
    return "".join((folder / "extracted" / f"{name}.spice").read_text() for name in STAGES)


def simulate(run, design, cells):
    """One chain run; its figures, or the reason it has none."""
    try:
        chain = Chain(schedule=design.schedule(run.mhz, run.shape))
    except ValueError as error:
        return {"failed": f"not runnable: {error}"}
    try:
        return sim.run_chain(run.folder(), cells, chain, sim.CORNERS[run.corner])[0]
    except (sim.SimulationError, ChainError) as error:
        return {"failed": str(error)}


def check_chosen():
    """The chosen design must be what the PCells and the schedule take by default."""
    design = next(design for design in DESIGNS if design.name == CHOSEN)
    schedule = design.schedule(DESIGN_MHZ)
    if design.values() != template.DEFAULTS or schedule != Schedule() or CHOSEN not in EXTRACTED:
        raise SystemExit(f"the chosen design {CHOSEN} is not the PCells' and the schedule's default")


def _simulate(arguments):
    run, design, cells = arguments
    return run.key(), simulate(run, design, cells)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("-j", type=int, default=os.cpu_count(), help="runs at once, one thread each")
    parser.add_argument("--only", nargs="*", help="designs to run (default: all)")
    parser.add_argument("--table", help="write the table that doc/stage.rst includes")
    arguments = parser.parse_args(argv)

    check_chosen()
    chosen = [design for design in DESIGNS if not arguments.only or design.name in arguments.only]
    jobs = []
    for design in chosen:
        jobs += [(run, design, schematic_cells(design)) for run in runs_of(design, "schematic")]
    to_extract = [design for design in chosen if design.name in EXTRACTED]
    # each extraction is a signoff process of its own, so they run side by side
    with ThreadPoolExecutor(max_workers=max(1, arguments.j // 2)) as pool:
        for design, cells in zip(to_extract, pool.map(extracted_cells, to_extract)):
            jobs += [(run, design, cells) for run in runs_of(design, "extracted")]

    results_path = OUT / "results.json"
    results = json.loads(results_path.read_text()) if results_path.is_file() else {}
    started = datetime.datetime.now(datetime.timezone.utc)
    OUT.mkdir(parents=True, exist_ok=True)
    with ProcessPoolExecutor(max_workers=arguments.j) as pool:
        for key, figures in pool.map(_simulate, jobs):
            results[key] = figures
            print(key, figures, flush=True)
            results_path.write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
    seconds = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds()
    print(f"{len(jobs)} runs in {seconds:.0f} s on {arguments.j} workers; figures in {results_path}")
    if arguments.table:
        Path(arguments.table).write_text(table(results))
    failed = [key for key, figures in results.items()
              if "failed" in figures and not figures["failed"].startswith("not runnable")]
    return 1 if failed else 0


# the table

def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "adlgen", "benches", "study", "cells"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def cell(results, design, netlist_kind, shape, mhz, corner):
    figures = results.get(f"{design}/{netlist_kind}/{shape}/{mhz:g}/{corner}")
    if figures is None:
        return "not run"
    if "failed" in figures:
        return "not runnable" if figures["failed"].startswith("not runnable") else "no figures"
    return f"{figures['errors']} / {figures['false_lift_mv']:.0f}"


def drops(results, design, netlist_kind):
    parts = []
    for corner in CORNERS:
        figures = results.get(f"{design}/{netlist_kind}/staircase/{DESIGN_MHZ:g}/{corner}")
        if figures and "failed" not in figures:
            parts.append(f"{figures['diode_drop_n_mv']:.0f} / {figures['diode_drop_p_mv']:.0f}")
        else:
            parts.append("-")
    return ", ".join(parts)


def table(results):
    run_name = (f"study/stage_sizing.py at {commit()}, {datetime.date.today().isoformat()}")
    lines = [
        f".. generated by study/stage_sizing.py --table (make study); do not edit. Run: {run_name}.",
        "",
        ".. list-table:: Errors / false lift (mV) on the chain of eight stages; diode drops N / P (mV) at",
        f"   {DESIGN_MHZ} MHz, tt then ss. Run {run_name}.",
        "   :header-rows: 1",
        "",
    ]
    header = ["design", "netlist"] + [f"{corner} {mhz} MHz" for mhz in RATES_MHZ for corner in CORNERS]
    header += [f"trapezoid {corner} {DESIGN_MHZ} MHz" for corner in CORNERS] + ["diode drops"]
    rows = [header]
    for design in DESIGNS:
        for netlist_kind in ("schematic", "extracted"):
            if not any(key.startswith(f"{design.name}/{netlist_kind}/") for key in results):
                continue
            row = [design.name, netlist_kind]
            row += [cell(results, design.name, netlist_kind, "staircase", mhz, corner)
                    for mhz in RATES_MHZ for corner in CORNERS]
            row += [cell(results, design.name, netlist_kind, "trapezoid", DESIGN_MHZ, corner) for corner in CORNERS]
            row.append(drops(results, design.name, netlist_kind))
            rows.append(row)
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    lines += ["", "Designs:", ""]
    lines += [f"- {design.name}: {design.about}." for design in DESIGNS]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
