"""Stage design study on the schedule's staircase: the chain bench over the stage's levers, in two
parts.

The first part ("first") is the study that chose the first design on its false-lift margin alone.
Each design changes some of the stage's PCell parameters (diode width and length, input stack,
output load) or the schedule (slot lengths, step edge) from a base, and runs the chain bench of
benches/adl_chain.sp at tt and ss, at the design clock rate and at a second rate, with the
trapezoidal clock at the design rate as a reference. Every design is run on the netlister's
schematics; the designs in EXTRACTED are built, extracted by signoff and run again on their
extracted netlists. The figures go to build/study/stage_sizing/results.json, and --table writes the
table that doc/stage.rst includes.

The second part ("energy") chooses the stage again on energy at a held margin (ADL stage on the
staircase, section The energy study). Each of ENERGY_DESIGNS changes some of the levers of today's
default (its output load, its input stack, its diode's width and length, its input width and the
slot lengths, never the spacing, whose default is the widest that the frame holds) and runs the
chain bench with its sources' currents at tt and ss: on schematics at 50 MHz and 1.2 V, at 25 and
100 MHz, and at 1.08 and 1.32 V; on extracted cells for ENERGY_EXTRACTED over every rate and supply
of that grid, with the chain on adl_array4 over the same grid, the stress case (an input that
follows PH4) at 50 MHz and 1.2 V, and the phase load of adl_array16. The figures go to
build/study/stage_sizing/energy.json, and --energy-table writes the table that doc/stage.rst
includes. The register part (study/stage_register.py) takes the best candidates further.

    python -m study.stage_sizing [-j CORES] [--part first energy] [--only NAME ...]
                                 [--table doc/stage_study.rst] [--energy-table doc/stage_energy.rst]
"""

import argparse
import datetime
import fcntl
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from adlgen import netlist, template
from adlgen import kit as kit_module
from adlgen.__main__ import STAGES, write_design
from adlgen.schedule import DESIGN_SLOT_SHARES, SLOTS, Schedule
from benches import driver as drive
from benches import sim, stageenergy
from benches.chain import BENCH_STEP_NS, Chain, ChainError, array_probes, read_columns

from . import stagechoice, tree

ROOT = Path(__file__).resolve().parent.parent

OUT = ROOT / "build/study/stage_sizing"
CORNERS = ("tt", "ss")
DESIGN_MHZ = 50
RATES_MHZ = (25, 50, 100)
EVEN = (1,) * SLOTS
# slots 0 and 4 hold the N phases (PH1, PH3) at their tops, slots 2 and 6 the P phases (PH4, PH2)
# at their bottoms
LONG_N_TOPS = (2, 1, 1, 1, 2, 1, 1, 1)
LONG_RAILS = (2, 1, 2, 1, 2, 1, 2, 1)
LONGER_N_TOPS = (3, 1, 1, 1, 3, 1, 1, 1)
LONGEST_N_TOPS = (4, 1, 1, 1, 4, 1, 1, 1)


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


# the energy part: today's default and its levers

DEFAULT = dict(template.DEFAULTS)


@dataclass(frozen=True)
class Candidate(Design):
    """A design of the energy part: its levers change today's default, on the design slots."""
    slot_shares: tuple = DESIGN_SLOT_SHARES

    def values(self):
        return DEFAULT | self.stage

    def numbers(self):
        """The levers as numbers, for the table and the chart."""
        values = self.values()
        return {"load_ff": float(values["load"].rstrip("f")), "stack": int(values["stack"]),
                "diode": f"{values['diode_w'].rstrip('u')}/{values['diode_l'].rstrip('u')}",
                "w": values["w"].rstrip("u"), "slots": ":".join(f"{share:g}" for share in self.slot_shares)}


def stack(count, load, **more):
    return {"stack": str(count), "load": load, **more}


ENERGY_DESIGNS = [
    Candidate("today", "today's default: a stack of 3, 0.3/0.5 um diodes, 15 fF, long N tops"),
    *[Candidate(f"s3_{load}", f"today's default with a {load} load", stack(3, load))
      for load in ("2.5f", "5f", "7.5f", "10f", "12.5f")],
    *[Candidate(f"s2_{load}", f"a stack of 2 with a {load} load", stack(2, load))
      for load in ("2.5f", "5f", "7.5f", "10f", "12.5f", "15f")],
    Candidate("s3_7.5f_dl0.4", "a stack of 3, 7.5 fF and 0.4 um diodes", stack(3, "7.5f", diode_l="0.4u")),
    Candidate("s3_7.5f_dl0.3", "a stack of 3, 7.5 fF and 0.3 um diodes", stack(3, "7.5f", diode_l="0.3u")),
    Candidate("s3_7.5f_dl0.8", "a stack of 3, 7.5 fF and 0.8 um diodes", stack(3, "7.5f", diode_l="0.8u")),
    Candidate("s3_7.5f_dw0.5", "a stack of 3, 7.5 fF and diodes 0.5 um wide (the PMOS 1.0)",
              stack(3, "7.5f", diode_w="0.5u")),
    Candidate("s3_7.5f_w0.5", "a stack of 3, 7.5 fF and input devices 0.5 um wide (the PMOS 1.0)",
              stack(3, "7.5f", w="0.5u")),
    Candidate("s3_5f_dl0.4", "a stack of 3, 5 fF and 0.4 um diodes", stack(3, "5f", diode_l="0.4u")),
    Candidate("s2_5f_dl0.4", "a stack of 2, 5 fF and 0.4 um diodes", stack(2, "5f", diode_l="0.4u")),
    Candidate("s2_3f_dl0.4", "a stack of 2, 3 fF and 0.4 um diodes: the schematic floor of the energy review",
              stack(2, "3f", diode_l="0.4u")),
    Candidate("s2_7.5f_dl0.4", "a stack of 2, 7.5 fF and 0.4 um diodes", stack(2, "7.5f", diode_l="0.4u")),
    Candidate("s3_7.5f_even", "a stack of 3 and 7.5 fF on equal slots", stack(3, "7.5f"), EVEN),
    Candidate("s3_7.5f_long_rails", "a stack of 3 and 7.5 fF with every slot at a rail twice as long",
              stack(3, "7.5f"), LONG_RAILS),
    Candidate("today_even", "today's default on equal slots", {}, EVEN),
    Candidate("s3_7.5f_n3", "a stack of 3 and 7.5 fF with the N phases' top slots three times as long",
              stack(3, "7.5f"), LONGER_N_TOPS),
    Candidate("s3_10f_n3", "a stack of 3 and 10 fF with the N phases' top slots three times as long",
              stack(3, "10f"), LONGER_N_TOPS),
    Candidate("s2_10f_n3", "a stack of 2 and 10 fF with the N phases' top slots three times as long",
              stack(2, "10f"), LONGER_N_TOPS),
    Candidate("s3_10f_dl0.8", "a stack of 3, 10 fF and 0.8 um diodes", stack(3, "10f", diode_l="0.8u")),
    Candidate("s3_12.5f_n3", "a stack of 3 and 12.5 fF with the N phases' top slots three times as long",
              stack(3, "12.5f"), LONGER_N_TOPS),
    Candidate("s3_10f_n3_dl0.8", "a stack of 3, 10 fF and 0.8 um diodes with the N phases' top slots three times as long",
              stack(3, "10f", diode_l="0.8u"), LONGER_N_TOPS),
    Candidate("s3_11f_n3", "a stack of 3 and 11 fF with the N phases' top slots three times as long",
              stack(3, "11f"), LONGER_N_TOPS),
    Candidate("s3_10f_n4", "a stack of 3 and 10 fF with the N phases' top slots four times as long",
              stack(3, "10f"), LONGEST_N_TOPS),
]

ENERGY_EXTRACTED = ["today", "s3_5f", "s3_7.5f", "s3_10f", "s3_12.5f", "s2_7.5f", "s2_10f", "s2_12.5f", "s2_15f",
                    "s3_7.5f_dl0.4", "s2_5f_dl0.4", "s3_7.5f_n3", "s3_10f_n3", "s3_10f_dl0.8", "s3_12.5f_n3",
                    "s3_10f_n3_dl0.8", "s3_11f_n3", "s3_10f_n4"]
# the designs that the register part takes further (study/stage_register.py), which run adl_array4
# over the grid whether or not their chain holds the margin
REGISTER_CANDIDATES = ["s3_10f_n3", "s3_11f_n3", "s3_12.5f_n3"]
ENERGY_RATES_MHZ = (25, 50, 70, 100)
ENERGY_SUPPLIES = (1.08, 1.2, 1.32)
DESIGN_VDD = 1.2
# the chain benches of the energy part, with the deck that each runs
ENERGY_BENCHES = {"chain": ROOT / "benches/adl_chain.sp", "array4": ROOT / "benches/adl_array4_chain.sp",
                  "follow": ROOT / "benches/adl_chain.sp"}


@dataclass(frozen=True)
class Point:
    design: str
    netlist: str      # schematic or extracted
    bench: str        # chain, array4, follow or load
    mhz: float
    vdd: float
    corner: str

    def key(self):
        return f"{self.design}/{self.netlist}/{self.bench}/{self.mhz:g}/{self.vdd:g}/{self.corner}"

    def folder(self):
        return OUT / "energy_runs" / self.key().replace("/", "-")

    def chain(self, design):
        schedule = design.schedule(self.mhz)
        if self.bench == "array4":
            return Chain(schedule=schedule, stages=16, probes=array_probes("xarr", "q", 4), step_ns=BENCH_STEP_NS,
                         currents=True)
        return Chain(schedule=schedule, source="follow" if self.bench == "follow" else "cmos", step_ns=BENCH_STEP_NS,
                     currents=True)


def points_of(design, netlist_kind):
    if netlist_kind == "schematic":
        grid = [(DESIGN_MHZ, DESIGN_VDD)] + [(mhz, DESIGN_VDD) for mhz in ENERGY_RATES_MHZ if mhz != DESIGN_MHZ]
        grid += [(DESIGN_MHZ, vdd) for vdd in ENERGY_SUPPLIES if vdd != DESIGN_VDD]
        return [Point(design.name, netlist_kind, "chain", mhz, vdd, corner) for mhz, vdd in grid for corner in CORNERS]
    found = grid_points(design, "chain")
    found += [Point(design.name, netlist_kind, bench, DESIGN_MHZ, DESIGN_VDD, corner) for bench in ("follow", "load")
              for corner in CORNERS]
    return found


def grid_points(design, bench):
    """A bench on the extracted cells over every rate and supply of the grid, at tt and ss."""
    return [Point(design.name, "extracted", bench, mhz, vdd, corner) for mhz in ENERGY_RATES_MHZ
            for vdd in ENERGY_SUPPLIES for corner in CORNERS]


def energy_cells(design, netlist_kind):
    """Both stages, the slice and the two arrays of a design, as the chain benches include them."""
    if netlist_kind == "schematic":
        return netlist.stages(kit_module.load(), design.values())
    folder = OUT / "designs" / design.name
    kit = kit_module.load()
    write_design(kit, folder, design.values())
    names = [*STAGES, "adl_array4", "adl_array16"]
    done = subprocess.run(["signoff", "extract", "signoff/design.toml", *names, "-j", "2",
                           "-D", f"folder={OUT / 'designs'}", "-D", f"variant={design.name}",
                           "--to", str(folder / "extracted"), "--out", str(folder / "signoff")],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"signoff extract failed for {design.name}:\n{done.stdout}{done.stderr}")
    return {name: (folder / "extracted" / f"{name}.spice").read_text() for name in names}


def corner_at(point):
    base = sim.CORNERS[point.corner]
    return sim.Corner(base.name, base.process, point.vdd, base.temp)


CAPACITOR_KEY = "capacitor_check"
CHECK_FF, CHECK_KOHM = 10.0, 20.0


def capacitor_check():
    """The energy integral once against a hand figure: a series resistor and linear capacitor in
    place of each stage of the chain, on the design schedule's staircase (stageenergy.capacitor_by_hand)."""
    chain = Chain(step_ns=BENCH_STEP_NS, currents=True)
    folder = OUT / "energy_runs" / CAPACITOR_KEY
    try:
        sim.run(folder, "capacitor check", stageenergy.capacitor_deck(chain, CHECK_FF, CHECK_KOHM), sim.CORNERS["tt"])
        data = read_columns(folder / "chain.dat", chain)
        measured, _ = stageenergy.source_energy(chain, data, DESIGN_VDD, stageenergy.ones_periods(chain))
    except (sim.SimulationError, ChainError) as error:
        return {"failed": str(error)}
    hand = stageenergy.capacitor_by_hand(chain.schedule, CHECK_FF, CHECK_KOHM, DESIGN_VDD)
    return {"measured_fj": measured, "hand_fj": hand, "ratio": measured / hand}


# the chain's energy at the bench's step against a run at a fifth of it, once, on today's extracted cells
STEP_CHECK_DESIGN = "today"
STEP_CHECK_NS = 0.02
STEP_CHECK_KEY = f"step_check/{STEP_CHECK_DESIGN}/extracted/tt"


def step_check(cells):
    """{figure: (at the bench's step, at STEP_CHECK_NS)} of the chain on extracted cells at tt."""
    design = next(one for one in ENERGY_DESIGNS if one.name == STEP_CHECK_DESIGN)
    point = Point(design.name, "extracted", "chain", DESIGN_MHZ, DESIGN_VDD, "tt")
    chain = Chain(schedule=design.schedule(DESIGN_MHZ), step_ns=STEP_CHECK_NS, currents=True)
    try:
        fine = sim.run_chain(OUT / "energy_runs" / f"step_check-{STEP_CHECK_NS:g}", cells["adl_invn"] + cells["adl_invp"],
                             chain, corner_at(point))[0]
    except (sim.SimulationError, ChainError) as error:
        return {"failed": str(error)}
    coarse = simulate_point(point, design, cells)
    if "failed" in coarse:
        return coarse
    return {name: [coarse[name], fine[name]] for name in ("ones_fj_per_stage", "pattern_fj_per_stage",
                                                           "false_lift_mv", "held_high_v", "held_low_v")}


def phase_load(point, cells, corner):
    """The array16_load bench on a design's adl_array16: its phase capacitance and the energy that
    the ideal staircase and its VDD give it a period. It runs on the design slots whatever the
    design's own, as signoff's bench does, because the register part keys its driver runs by the
    design load that it gives."""
    bench = drive.Drive("load", periods=4, judged_from=2, step_ns=BENCH_STEP_NS)
    deck = (ROOT / "benches/array16_load.sp").read_text().split("\n", 1)[1]
    body = sim.inline_includes(deck, lambda path: bench.stimulus() if path.endswith("_stimulus.inc") else None)
    sim.run(point.folder(), "array16_load", cells + re.sub(r"(?im)^\.end\s*$", "", body), corner)
    figures = drive.phase_load(bench, drive.read_waveforms(point.folder() / drive.DATA_FILE, bench.columns()),
                               corner.vdd)
    return {name: figures[name] for name in ("energy_fj", "phase_ff", "rise_ff", "fall_ff")}


def simulate_point(point, design, cells):
    """One run of the energy part; its figures, or the reason it has none. cells is the schematic
    stages' text, or the extracted cells by name."""
    corner = corner_at(point)
    try:
        if point.bench == "load":
            return phase_load(point, cells["adl_array16"], corner)
        if isinstance(cells, dict):
            text = cells["adl_array4"] if point.bench == "array4" else cells["adl_invn"] + cells["adl_invp"]
        else:
            text = cells + (netlist.slice_cell() + netlist.array_cell(4) if point.bench == "array4" else "")
        return sim.run_chain(point.folder(), text, point.chain(design), corner, deck=ENERGY_BENCHES[point.bench],
                             flat=isinstance(cells, dict) and point.bench == "array4")[0]
    except (sim.SimulationError, ChainError, drive.DriveError) as error:
        return {"failed": str(error)}


def _simulate_point(arguments):
    point, design, cells = arguments
    return point.key(), simulate_point(point, design, cells)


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
    write_design(kit_module.load(), folder, design.values())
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


def run_first(arguments):
    """The first part: the chain over the levers, errors and false lift."""
    check_chosen()
    commit = arguments.commit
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
            results[key] = tree.stamp(figures, commit)
            print(key, figures, flush=True)
            results_path.write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
    seconds = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds()
    print(f"{len(jobs)} runs in {seconds:.0f} s on {arguments.j} workers; figures in {results_path}")
    if arguments.table:
        Path(arguments.table).write_text(table(results, commit))
    return [key for key, figures in results.items()
            if "failed" in figures and not figures["failed"].startswith("not runnable")]


ENERGY_RESULTS = OUT / "energy.json"


def run_energy(arguments):
    """The energy part: every design on schematics, the extracted ones over the whole grid."""
    chosen = [design for design in ENERGY_DESIGNS if not arguments.only or design.name in arguments.only]
    results = json.loads(ENERGY_RESULTS.read_text()) if ENERGY_RESULTS.is_file() else {}
    commit = arguments.commit
    jobs = []
    for design in chosen:
        cells = energy_cells(design, "schematic")
        jobs += [(point, design, cells) for point in points_of(design, "schematic")]
    to_extract = [design for design in chosen if design.name in ENERGY_EXTRACTED]
    extracted = {}
    with ThreadPoolExecutor(max_workers=max(1, arguments.j // 2)) as pool:
        for design, cells in zip(to_extract, pool.map(lambda one: energy_cells(one, "extracted"), to_extract)):
            extracted[design.name] = cells
            jobs += [(point, design, cells) for point in points_of(design, "extracted")]
    started = datetime.datetime.now(datetime.timezone.utc)
    results.update(save(ENERGY_RESULTS, {CAPACITOR_KEY: tree.stamp(capacitor_check(), commit)}))
    print(CAPACITOR_KEY, results[CAPACITOR_KEY], flush=True)
    count = run_points(jobs, results, commit, arguments)

    # adl_array4 over the grid, for the designs whose extracted chain holds the margin
    held = [design for design in to_extract if margin_of(results, design, "extracted", ("chain",))[0] is not None]
    print("the chain holds the margin on the extracted cells of", ", ".join(one.name for one in held) or "none")
    held += [design for design in to_extract if design.name in REGISTER_CANDIDATES and design not in held]
    count += run_points([(point, design, extracted[design.name]) for design in held
                         for point in grid_points(design, "array4")], results, commit, arguments)
    if STEP_CHECK_DESIGN in extracted and (arguments.again or "failed" in results.get(STEP_CHECK_KEY, {"failed": ""})):
        results.update(save(ENERGY_RESULTS, {STEP_CHECK_KEY: tree.stamp(step_check(extracted[STEP_CHECK_DESIGN]), commit)}))
        print(STEP_CHECK_KEY, results[STEP_CHECK_KEY], flush=True)
        count += 2
    seconds = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds()
    print(f"energy part: {count} runs in {seconds:.0f} s on {arguments.j} workers, commit {commit}; "
          f"figures in {ENERGY_RESULTS}")
    if arguments.energy_table:
        stamp = f"the last call on commit {commit}, {count} runs in {seconds:.0f} s on {arguments.j} workers"
        Path(arguments.energy_table).write_text(energy_table(results, stamp))
    # a run that failed is kept and printed; only a run with no figures at all fails the part
    return [key for key, figures in results.items() if "failed" in figures]


def run_points(jobs, results, commit, arguments):
    """Runs the points that have no figures yet (all of them with --again), the extracted first."""
    jobs = [job for job in jobs if arguments.again or "failed" in results.get(job[0].key(), {"failed": ""})]
    jobs.sort(key=lambda job: job[0].netlist != "extracted")
    OUT.mkdir(parents=True, exist_ok=True)
    with ProcessPoolExecutor(max_workers=arguments.j) as pool:
        for key, figures in pool.map(_simulate_point, jobs):
            print(key, figures, flush=True)
            results.update(save(ENERGY_RESULTS, {key: tree.stamp(figures, commit)}))
    return len(jobs)


def save(path, found):
    """Adds results to a results file under a lock, re-reading it first, so that two runs of the study
    at once keep each other's figures."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        results = json.loads(path.read_text()) if path.is_file() else {}
        results.update(found)
        spare = path.with_suffix(".tmp")
        spare.write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
        spare.replace(path)
        return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("-j", type=int, default=os.cpu_count(), help="runs at once, one thread each")
    parser.add_argument("--part", nargs="*", choices=("first", "energy"), default=["first", "energy"])
    parser.add_argument("--only", nargs="*", help="designs to run (default: all)")
    parser.add_argument("--again", action="store_true", help="run again the energy points that have figures")
    parser.add_argument("--table", help="write the first part's table that doc/stage.rst includes")
    parser.add_argument("--energy-table", help="write the energy part's table that doc/stage.rst includes")
    tree.add_trial(parser)
    arguments = parser.parse_args(argv)
    arguments.commit = tree.runs_commit(parser, arguments, arguments.table, arguments.energy_table) if arguments.part else None
    failed = []
    if "first" in arguments.part:
        failed += run_first(arguments)
    if "energy" in arguments.part:
        failed += run_energy(arguments)
    elif arguments.energy_table:
        results = json.loads(ENERGY_RESULTS.read_text())
        Path(arguments.energy_table).write_text(energy_table(results, "the results as they stand, no run in this call"))
    for key in failed:
        print(f"no figures: {key}", file=sys.stderr)
    return 1 if failed else 0


# the table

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


def table(results, commit):
    results, left_out = tree.split(results)
    lines = [
        f".. generated by python -m study.stage_sizing --table (make study), written on commit {commit}; do not edit.",
        *tree.provenance(results, left_out),
        "",
        ".. list-table:: Errors / false lift (mV) on the chain of eight stages; diode drops N / P (mV) at",
        f"   {DESIGN_MHZ} MHz, tt then ss.",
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


# the energy part's table

MARGIN_BENCHES = ("chain", "array4")


def margin_runs(results, design, netlist_kind, benches=MARGIN_BENCHES):
    """{key: (figures or None, vdd)} of a design's chain and array4 runs over its grid, for the margin.
    On the extracted cells adl_array4 runs only for the designs whose chain holds it."""
    points = points_of(design, netlist_kind)
    if netlist_kind == "extracted" and "array4" in benches:
        points += grid_points(design, "array4")
    return {point.key(): (results.get(point.key()), point.vdd) for point in points if point.bench in benches}


def margin_of(results, design, netlist_kind, benches=MARGIN_BENCHES):
    """(the window's top rate in MHz or None, the first miss above it in words, (greatest lift, key)
    and (least level distance, key) inside the window). The window is the grid's rates from the
    least up to the first at which a run misses the margin; it must hold the design rate."""
    # the schematics run the chain alone
    benches = benches if netlist_kind == "extracted" else ("chain",)
    runs = margin_runs(results, design, netlist_kind, benches)
    top, miss = None, ""
    for mhz in ENERGY_RATES_MHZ:
        found = [miss for bench in benches for miss in stagechoice.design_misses(
            {key: run for key, run in runs.items() if key.split("/")[2] == bench and float(key.split("/")[3]) == mhz})]
        if found:
            miss = f"{found[0].key.split('/', 2)[2]}: {found[0].why}"
            break
        top = mhz
    if top is not None and top < DESIGN_MHZ:
        top = None
    inside = {key: run for key, run in runs.items() if top is not None and float(key.split("/")[3]) <= top}
    lift, level = stagechoice.thinnest(inside) if inside else (None, None)
    return top, miss, lift, level


def design_point(results, design, netlist_kind, bench, corner):
    return results.get(Point(design.name, netlist_kind, bench, DESIGN_MHZ, DESIGN_VDD, corner).key())


def energy_rows(results):
    """One row a design and netlist that has runs: its levers, energies, margin and stress case."""
    rows = []
    for design in ENERGY_DESIGNS:
        for netlist_kind in ("schematic", "extracted"):
            if not any(key.startswith(f"{design.name}/{netlist_kind}/") for key in results):
                continue
            row = {"design": design, "netlist": netlist_kind}
            for corner in CORNERS:
                row[corner] = design_point(results, design, netlist_kind, "chain", corner)
                row[f"follow_{corner}"] = design_point(results, design, netlist_kind, "follow", corner)
                row[f"load_{corner}"] = design_point(results, design, netlist_kind, "load", corner)
            row["top"], row["miss"], row["lift"], row["level"] = margin_of(results, design, netlist_kind)
            rows.append(row)
    return rows


def figure(figures, name, form):
    if figures is None:
        return "not run"
    if "failed" in figures:
        return "no figures"
    return form.format(figures[name])


def judged(figures):
    if figures is None:
        return "not run"
    if "failed" in figures:
        return "no figures"
    return f"{figures['errors']} / {figures['false_lift_mv']:.0f}"


def energy_table(results, stamp):
    results, left_out = tree.split(results)
    rows = energy_rows(results)
    lines = [f".. generated by python -m study.stage_sizing --energy-table ({stamp}); do not edit.",
             *tree.provenance(results, left_out), "",
             ".. list-table:: The stage designs on the chain of eight stages: energy a stage a period from the "
             f"phase sources and VDD at {DESIGN_MHZ} MHz and {DESIGN_VDD:g} V (fJ, tt / ss), errors / false lift (mV) "
             "there, and the held margin over the grid",
             "   :header-rows: 1", "",
             "   * - design", "     - netlist", "     - load (fF)", "     - stack", "     - diode W/L (um)",
             "     - slots", "     - all ones", "     - pattern", "     - errors / lift, tt", "     - errors / lift, ss",
             "     - greatest lift in the window (mV)", "     - margin", "     - stress case, errors / lift, tt; ss",
             "     - array16 phase load (fF), tt / ss"]
    for row in rows:
        design = row["design"]
        levers = design.numbers()
        low = min(ENERGY_RATES_MHZ)
        if row["top"] is None:
            margin = f"misses at {DESIGN_MHZ} MHz or below ({row['miss']})"
        else:
            margin = f"holds from {low} to {row['top']} MHz" + (f", misses above ({row['miss']})" if row["miss"] else "")
        lift = f"{row['lift'][0]:.0f} ({row['lift'][1].split('/', 2)[2]})" if row["lift"] else "none holds"
        lines += [f"   * - {design.name}", f"     - {row['netlist']}", f"     - {levers['load_ff']:g}",
                  f"     - {levers['stack']}", f"     - {levers['diode']}", f"     - {levers['slots']}",
                  "     - " + " / ".join(figure(row[corner], "ones_fj_per_stage", "{:.2f}") for corner in CORNERS),
                  "     - " + " / ".join(figure(row[corner], "pattern_fj_per_stage", "{:.2f}") for corner in CORNERS),
                  f"     - {judged(row['tt'])}", f"     - {judged(row['ss'])}", f"     - {lift}", f"     - {margin}",
                  "     - " + ("; ".join(judged(row[f'follow_{corner}']) for corner in CORNERS)
                               if row["netlist"] == "extracted" else "not run"),
                  "     - " + (" / ".join(figure(row[f'load_{corner}'], "phase_ff", "{:.0f}") for corner in CORNERS)
                               if row["netlist"] == "extracted" else "not run")]
    lines += ["", "Designs:", ""]
    lines += [f"- {design.name}: {design.about}." for design in ENERGY_DESIGNS]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
