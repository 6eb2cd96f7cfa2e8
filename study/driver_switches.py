"""Width ratios of the stepwise driver's switches, each sized to settle its step in Q's time.

Every switch kind is run alone at the least length, as wide as Q, on a linear load on each phase
node with the rails as ideal sources. If settling time went as C/W, a kind's ratio to Q would be
t_kind / t_Q. Each kind is run again at that width, as one finger and as fingers about as wide as
Q's, and its width is then solved for Q's time in both forms. The mean on-conductance over the
step, from a DC sweep along the same path, gives the ratio that a conductance argument would.

    python -m study.driver_switches [-j CORES] [--width UM] [--table FILE]
"""

import argparse
import math
import os
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from benches import sim, waves

from . import tree

ROOT = Path(__file__).resolve().parent.parent

CORNERS = ("tt", "ss")
LOAD_F_PER_UM = 200
LENGTH_UM = 0.13
EDGE_PS = 10
STOP_NS = 40
STEP_PS = 2
BAND_MV = 10
SHARES = (0.01, 0.05)
# the end value is taken as the meeting level, so it must be flat to a tenth of the tightest band
DRIFT_MV = 0.3
SWEEP_POINTS = 100
TOLERANCE = 0.01
ROUNDS = 6


@dataclass(frozen=True)
class Kind:
    name: str
    device: str        # n or p
    phases: tuple      # start levels of the moving phase nodes, in quarters of Vdd
    rail: int | None   # level of the rail on the other side, if any
    meet: int
    about: str


KINDS = [
    Kind("Q", "n", (0, 2), None, 1, "NMOS between adjacent phases, meeting at Vdd/4"),
    Kind("T", "p", (4, 2), None, 3, "PMOS between adjacent phases, meeting at 3Vdd/4"),
    Kind("M", "n", (1, 3), None, 2, "NMOS between opposing phases, meeting at Vdd/2"),
    Kind("Z", "n", (1,), 0, 0, "NMOS taking a phase from Vdd/4 to VSS"),
    Kind("V", "p", (3,), 4, 4, "PMOS taking a phase from 3Vdd/4 to VDD"),
]
BY_NAME = {kind.name: kind for kind in KINDS}


@dataclass(frozen=True)
class Run:
    what: str          # step or sweep
    kind: str
    corner: str
    width_um: float
    fingers: int
    load_f: float


class MeasureError(RuntimeError):
    pass


# decks

def device(kind, run, drain, source):
    model, body = ("sg13_lv_nmos", "0") if kind.device == "n" else ("sg13_lv_pmos", "vdd")
    return (f"XM1 {drain} gate {source} {body} {model} w={run.width_um:.5g}u l={LENGTH_UM:g}u "
            f"ng={run.fingers} m=1")


def step_deck(kind, run, vdd):
    on, off = (vdd, 0) if kind.device == "n" else (0, vdd)
    other = "b" if kind.rail is None else ("0" if kind.rail == 0 else "vdd")
    nodes = ["a", "b"][:len(kind.phases)]
    lines = [f"vvdd vdd 0 {vdd:g}",
             f"vgate gate 0 pwl(0 {off:g} {EDGE_PS}p {on:g})",
             device(kind, run, "a", other)]
    lines += [f"c{node} {node} 0 {run.load_f:g}f" for node in nodes]
    lines.append(".ic " + " ".join(f"v({node})={vdd * level / 4:g}" for node, level in zip(nodes, kind.phases)))
    lines += waves.control(f"tran 1p {STOP_NS}n 0 {STEP_PS}p", "step.dat", [f"v({node})" for node in nodes])
    return "\n".join(lines)


def sweep_deck(kind, run, vdd):
    """The switch held on, its terminals stepped along the path of the transient."""
    on = vdd if kind.device == "n" else 0
    levels = list(kind.phases) + ([kind.rail] if kind.rail is not None else [])
    lines = [f"vvdd vdd 0 {vdd:g}", f"vgate gate 0 {on:g}", "vx x 0 0", "vmeter a ad 0",
             device(kind, run, "ad", "b")]
    for index, (node, level) in enumerate(zip("ab", levels)):
        direction = (kind.meet > level) - (kind.meet < level) if index < len(kind.phases) else 0
        lines.append(f"b{node} {node} 0 v={vdd * level / 4:g}{'-' if direction < 0 else '+'}{abs(direction)}*v(x)")
    pitch = vdd / 4 / SWEEP_POINTS
    lines += waves.control(f"dc vx {pitch / 2:g} {vdd / 4 - 0.4 * pitch:g} {pitch:g}", "sweep.dat",
                           ["i(vmeter)", "v(a)", "v(b)"])
    return "\n".join(lines)


# measurement

def read_columns(path):
    if not path.is_file():
        raise MeasureError(f"{path.name}: not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path.name}: empty")
    return [[float(word) for word in column] for column in zip(*lines[1:])]


def settling_ps(times, volts, band):
    """Time from the middle of the gate edge to the last exit from band around the end value."""
    final = volts[-1]
    late = next(index for index, moment in enumerate(times) if moment >= 0.9 * times[-1])
    if abs(volts[late] - final) > DRIFT_MV * 1e-3:
        raise MeasureError(f"still moving {abs(volts[late] - final) * 1e3:.2f} mV at the end of {STOP_NS} ns")
    outside = [index for index, volt in enumerate(volts) if abs(volt - final) > band]
    if not outside or outside[-1] + 1 >= len(volts):
        raise MeasureError("no settling edge in the run")
    index = outside[-1]
    before, after = abs(volts[index] - final), abs(volts[index + 1] - final)
    crossing = times[index] + (times[index + 1] - times[index]) * (before - band) / (before - after)
    return (crossing - EDGE_PS * 0.5e-12) * 1e12


def bands(vdd):
    return {f"{BAND_MV} mV": BAND_MV * 1e-3} | {f"{share:.0%}": share * vdd / 4 for share in SHARES}


def measure(run):
    kind, corner = BY_NAME[run.kind], sim.CORNERS[run.corner]
    deck = (step_deck if run.what == "step" else sweep_deck)(kind, run, corner.vdd)
    with tempfile.TemporaryDirectory(prefix=f"switch_{run.kind}_{run.corner}_{run.what}_") as folder:
        sim.run(folder, f"driver switch {run.kind} {run.what}", deck, corner)
        columns = read_columns(Path(folder) / f"{run.what}.dat")
    if run.what == "sweep":
        _, current, high, low = columns
        if len(current) != SWEEP_POINTS:
            raise MeasureError(f"{len(current)} sweep points, not {SWEEP_POINTS}")
        siemens = [abs(amps / (one - other)) for amps, one, other in zip(current, high, low)]
        return {"siemens": sum(siemens) / len(siemens)}
    times, *phases = columns
    figures = {"offset_mv": max((phase[-1] - corner.vdd * kind.meet / 4) * 1e3 for phase in phases)}
    for label, band in bands(corner.vdd).items():
        figures[label] = max(settling_ps(times, phase, band) for phase in phases)
    return figures


def job(run):
    try:
        return run, measure(run)
    except (sim.SimulationError, MeasureError, ValueError, StopIteration) as error:
        return run, {"failed": str(error)}


# width solve

def next_width(history, target):
    """Secant on log t against log W through the last two runs, or a step as C/W after one."""
    width_b, time_b = history[-1]
    if len(history) < 2 or history[-2][1] == time_b:
        return width_b * time_b / target
    width_a, time_a = history[-2]
    slope = (math.log(width_b) - math.log(width_a)) / (math.log(time_b) - math.log(time_a))
    return width_b * math.exp(slope * (math.log(target) - math.log(time_b)))


def solve(pool, runs, targets, seeds):
    """Widths that bring each run's kind to its target time; {(kind, corner): figures}."""
    label = f"{BAND_MV} mV"
    histories = {key: list(seeds.get(key, [])) for key in runs}
    found = {}
    for _ in range(ROUNDS):
        for run, figures in pool.map(job, runs.values()):
            key = (run.kind, run.corner)
            if label not in figures:
                found[key] = {"failed": figures.get("failed", "no settling time")}
                continue
            histories[key].append((run.width_um, figures[label]))
            error = figures[label] / targets[key] - 1
            found[key] = found.get(key, {"first": error}) | {"width_um": run.width_um, "error": error,
                                                            "fingers": run.fingers}
        runs = {key: replace(runs[key], width_um=next_width(histories[key], targets[key]))
                for key in runs if "failed" not in found[key] and abs(found[key]["error"]) > TOLERANCE}
        if not runs:
            break
    return found


# report

def solved_text(result, width, with_fingers):
    if result is None or "failed" in result:
        return "failed"
    text = f"{result['first']:+.1%}, {result['width_um'] / width:.2f}"
    if abs(result["error"]) > TOLERANCE:
        text += " (not met)"
    return f"{result['fingers']}, {text}" if with_fingers else text


def rows(results, conductance, one_finger, fingers, width):
    labels = ["1%", f"{BAND_MV} mV", "5%"]
    found = [["kind", "corner", "1% / 10 mV / 5% (ps)", "offset (mV)", "ratio 1% / 10 mV / 5%", "G ratio",
              "one finger: check, solved", "fingers: ng, check, solved"]]
    for corner in CORNERS:
        base = results[("Q", corner)]
        for kind in KINDS:
            key = (kind.name, corner)
            figures = results[key]
            row = [kind.name, corner]
            if "failed" in figures or "failed" in base:
                row += ["failed"] * 3
            else:
                row += [" / ".join(f"{figures[label]:.0f}" for label in labels), f"{figures['offset_mv']:+.1f}",
                        " / ".join(f"{figures[label] / base[label]:.2f}" for label in labels)]
            row.append(f"{conductance[key]:.2f}" if key in conductance else "failed")
            if kind.name == "Q":
                row += ["base", "base"]
            else:
                row += [solved_text(one_finger.get(key), width, False), solved_text(fingers.get(key), width, True)]
            found.append(row)
    return found


def table(found, width, seconds, commit):
    lines = [f".. generated by python -m study.driver_switches --table on commit {commit}; do not edit.", "",
             f".. list-table:: Driver switches on {LOAD_F_PER_UM * width:g} fF per phase node, Q {width:g} um "
             f"wide: time from the gate edge to within 1%, {BAND_MV} mV and 5% of the step, the meeting "
             f"level's offset, the width ratios to Q at equal width, the ratio of mean on-conductance, and "
             f"the run at the {BAND_MV} mV ratio (its time against Q's) and the ratio solved for Q's time "
             f"within {TOLERANCE:.0%}, as one finger and as fingers. {seconds:.0f} s.",
             "   :header-rows: 1", ""]
    for row in found:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    lines += ["", "Kinds:", ""] + [f"- {kind.name}: {kind.about}." for kind in KINDS]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("-j", type=int, default=os.cpu_count(), help="runs at once, one thread each")
    parser.add_argument("--width", type=float, default=1.0, help="Q's width in um; the load scales with it")
    parser.add_argument("--table", help="write the results as a reStructuredText list-table")
    tree.add_trial(parser)
    arguments = parser.parse_args(argv)
    commit = tree.runs_commit(parser, arguments, arguments.table)
    width, load = arguments.width, LOAD_F_PER_UM * arguments.width
    label = f"{BAND_MV} mV"

    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=arguments.j) as pool:
        plain = [Run(what, kind.name, corner, width, 1, load)
                 for what in ("step", "sweep") for kind in KINDS for corner in CORNERS]
        measured = dict(pool.map(job, plain))
        results = {(run.kind, run.corner): figures for run, figures in measured.items() if run.what == "step"}
        sweeps = {(run.kind, run.corner): figures for run, figures in measured.items() if run.what == "sweep"}
        conductance = {key: sweeps[("Q", key[1])]["siemens"] / figures["siemens"] for key, figures in sweeps.items()
                       if "siemens" in figures and "siemens" in sweeps[("Q", key[1])]}

        targets, starts, seeds = {}, {}, {}
        for (name, corner), figures in results.items():
            reference = results[("Q", corner)]
            if name == "Q" or label not in figures or label not in reference:
                continue
            targets[(name, corner)] = reference[label]
            starts[(name, corner)] = Run("step", name, corner, width * figures[label] / reference[label], 1, load)
            seeds[(name, corner)] = [(width, figures[label])]
        one_finger = solve(pool, starts, targets, seeds)

        # fingers as near Q's width as a whole count allows, the count held while the width is solved
        fingers = solve(pool, {key: replace(run, fingers=max(1, round(run.width_um / width)))
                               for key, run in starts.items()}, targets, {})
    seconds = time.monotonic() - started

    found = rows(results, conductance, one_finger, fingers, width)
    sizes = [max(len(row[column]) for row in found) for column in range(len(found[0]))]
    for row in found:
        print("  ".join(value.rjust(size) for value, size in zip(row, sizes)))
    print(f"Q {width:g} um on {load:g} fF; done in {seconds:.1f} s on {arguments.j} workers")
    if arguments.table:
        Path(arguments.table).write_text(table(found, width, seconds, commit))

    failed = [(key, figures["failed"]) for key, figures in measured.items() if "failed" in figures]
    failed += [(key, figures["failed"]) for key, figures in list(one_finger.items()) + list(fingers.items())
               if "failed" in figures]
    failed += [(key, "no width within the tolerance") for key, figures in list(one_finger.items())
               + list(fingers.items()) if "error" in figures and abs(figures["error"]) > TOLERANCE]
    failed += [(key, "not solved") for key in targets if key not in one_finger or key not in fingers]
    if len(targets) != len(KINDS) * len(CORNERS) - len(CORNERS):
        failed.append(("ratios", "a kind or Q has no settling time"))
    for key, reason in failed:
        print(f"failed: {key}: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
