"""The C2MOS retention bench: the longest hold after which the element behind a closed latch still
reads the bit that the latch holds on its floating Q_N.

Each case is a chain of latches (c2mos_latp, c2mos_latn, c2mos_latp, or the same starting with
c2mos_latn, with a fourth element as the third's load) fed by a static CMOS input. The first or the
second element holds a 0 or a 1 for the hold time while the element after it reads, and the input
turns to the other bit as soon as the held element has closed, so that the held element's own D
works against it. The next element reads right if its output, at the end of its own closing edge,
lies within 10% of vdd of the rail that it must hold. A level past that rail also counts as right.
The hold is bisected between fixed bounds in a fixed count of steps, with every case side by side in
one deck a step.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import waves
from .sim import SimulationError, spiceinit

BENCH = "c2mos_retention"
CELLS = {"p": "c2mos_latp", "n": "c2mos_latn"}
OTHER = {"p": "n", "n": "p"}
LIMIT = 0.1


class RetentionError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    # the chain's first element, "p" or "n"; the held element's place in it, 1 or 2; the bit it holds
    first: str
    position: int
    level: int

    def __post_init__(self):
        if self.first not in CELLS or self.position not in (1, 2) or self.level not in (0, 1):
            raise RetentionError(f"no such case: {self.first!r}, position {self.position!r}, level {self.level!r}")

    @property
    def cell(self):
        return CELLS[self.first if self.position == 1 else OTHER[self.first]]

    @property
    def input_bit(self):
        # every element inverts, so the input bit is the held bit two elements back
        return 1 - self.level if self.position == 1 else self.level

    def label(self):
        place = "first" if self.position == 1 else "second"
        return f"{self.cell} {place}, holding {self.level}"


CASES = tuple(Case(first, position, level) for first in "pn" for position in (1, 2) for level in (0, 1))


@dataclass(frozen=True)
class Bench:
    edge_ns: float = 0.1
    open_ns: float = 5.0
    # the input turns this long after the held element's closing edge begins, and the kick is read then
    flip_ns: float = 1.0
    low_ns: float = 100.0
    high_ns: float = 1e6
    steps: int = 10
    # the charge probe: a current pulse towards mid-rail on the held node, this long after closing
    probe_ns: float = 10.0
    probe_width_ns: float = 2.0
    probe_ua: float = 0.1
    settle_ns: float = 0.5
    tail_ns: float = 1.0
    # the time step is the run's length over this count; the edges are PWL breakpoints, so a coarse
    # step still resolves them, and only the flat holds take long steps
    points: int = 500
    # the held node's leakage, a fraction of a nA, lies below ngspice's default current tolerance
    # beside the open elements' currents. At reltol 1e-3 the second place in the chain decayed 7% fast.
    reltol: float = 1e-4

    def __post_init__(self):
        if not 0 < self.edge_ns < self.flip_ns < self.open_ns:
            raise RetentionError(f"edge_ns < flip_ns < open_ns expected, got {self.edge_ns}, {self.flip_ns}, {self.open_ns}")
        if not self.probe_ns > self.flip_ns + self.edge_ns + self.probe_span_ns():
            raise RetentionError(f"probe_ns: the probe must follow the input's turn by its own span, got {self.probe_ns}")
        if not self.low_ns > self.probe_ns + self.probe_span_ns():
            raise RetentionError(f"low_ns: the shortest hold must contain the charge probe, got {self.low_ns}")
        if not self.high_ns > self.low_ns:
            raise RetentionError(f"high_ns: must lie above low_ns, got {self.high_ns} and {self.low_ns}")
        if not isinstance(self.steps, int) or self.steps < 1:
            raise RetentionError(f"steps: a whole number from 1 up expected, got {self.steps}")
        if not isinstance(self.points, int) or self.points < 50:
            raise RetentionError(f"points: a whole number from 50 up expected, got {self.points}")
        if not 0 < self.reltol <= 1e-4:
            raise RetentionError(f"reltol: at most 1e-4, got {self.reltol}")
        if not self.probe_ua > 0 or not self.probe_width_ns > 0 or not self.settle_ns > 0:
            raise RetentionError("probe_ua, probe_width_ns, settle_ns: must lie above zero")

    def probe_span_ns(self):
        return 2 * self.edge_ns + self.probe_width_ns + self.settle_ns

    def probe_charge_fc(self):
        # a trapezoid of the pulse's width plus one edge; 1 uA for 1 ns is 1 fC
        return self.probe_ua * (self.probe_width_ns + self.edge_ns)


@dataclass(frozen=True)
class Trial:
    case: Case
    hold_ns: float
    # quiet: the input holds the item's bit throughout, so only the clock moves the held node
    quiet: bool = False
    probe: bool = False

    def phases(self, bench):
        """The start of each phase from phase 0 up to the end of the hold. The first element is open
        in the even phases, so the held element closes at the start of phase 2 + position."""
        durations = [bench.open_ns] * 6
        durations[2 + self.case.position] = self.hold_ns
        starts = [0.0]
        for duration in durations[:3 + self.case.position]:
            starts.append(starts[-1] + duration)
        return starts

    def closing_ns(self, bench):
        return self.phases(bench)[2 + self.case.position]

    def judge_ns(self, bench):
        return self.phases(bench)[-1] + bench.edge_ns

    def stop_ns(self, bench):
        return self.judge_ns(bench) + bench.tail_ns


def reads_right(volts, level, vdd, limit=LIMIT):
    # one-sided: the clock's own kick can lift a held 1 above vdd or pull a 0 below ground
    return volts >= (1 - limit) * vdd if level == 1 else volts <= limit * vdd


def least(retentions):
    """(case, ns) of the shortest retention; of equal ones, the first given."""
    if not retentions:
        raise RetentionError("no case was searched")
    return min(retentions.items(), key=lambda item: item[1])


# the deck

def pwl(points):
    return "pwl(" + " ".join(f"{time:.10g}n {{vdd*{level:g}}}" for time, level in points) + ")"


def clock_points(trial, bench):
    """(time, level) of CLK, in units of vdd. A chain that starts with c2mos_latp opens its first
    element with CLK high, one that starts with c2mos_latn with CLK low."""
    open_level = 1 if trial.case.first == "p" else 0
    level = lambda phase: open_level if phase % 2 == 0 else 1 - open_level
    starts = trial.phases(bench)
    points = [(0.0, level(0))]
    for phase, start in enumerate(starts[1:], start=1):
        points += [(start, level(phase - 1)), (start + bench.edge_ns, level(phase))]
    points.append((trial.stop_ns(bench), level(len(starts) - 1)))
    return points


def input_points(trial, bench):
    bit, stop = trial.case.input_bit, trial.stop_ns(bench)
    if trial.quiet:
        return [(0.0, bit), (stop, bit)]
    starts = trial.phases(bench)
    turn_in, turn_out = starts[2] + bench.flip_ns, starts[3] + bench.flip_ns
    return [(0.0, 1 - bit), (turn_in, 1 - bit), (turn_in + bench.edge_ns, bit),
            (turn_out, bit), (turn_out + bench.edge_ns, 1 - bit), (stop, 1 - bit)]


def probe_points(trial, bench):
    """The pulse's current out of the held node in uA: positive pulls a held 1 down."""
    start = trial.closing_ns(bench) + bench.probe_ns
    current = bench.probe_ua if trial.case.level == 1 else -bench.probe_ua
    edge, width = bench.edge_ns, bench.probe_width_ns
    return [(0.0, 0.0), (start, 0.0), (start + edge, current), (start + edge + width, current),
            (start + 2 * edge + width, 0.0)]


def held_node(index, trial):
    return f"q{index}_{trial.case.position}"


def judged_node(index, trial):
    return f"q{index}_{trial.case.position + 1}"


def trial_lines(index, trial, bench):
    first = trial.case.first
    # a fourth element loads the third as the register would
    cells = [CELLS[first], CELLS[OTHER[first]], CELLS[first], CELLS[OTHER[first]]]
    clock = clock_points(trial, bench)
    lines = [f"vclk{index} clk{index} 0 {pwl(clock)}",
             f"vclkn{index} clkn{index} 0 {pwl([(time, 1 - level) for time, level in clock])}",
             f"vd{index} d{index} 0 {pwl(input_points(trial, bench))}"]
    inputs = [f"d{index}", f"q{index}_1", f"q{index}_2", f"q{index}_3"]
    for element, (cell, node) in enumerate(zip(cells, inputs), start=1):
        lines.append(f"x{index}_{element} {node} clk{index} clkn{index} q{index}_{element} vdd vss {cell}")
    if trial.probe:
        points = " ".join(f"{time:.10g}n {current:g}u" for time, current in probe_points(trial, bench))
        lines.append(f"iprobe{index} {held_node(index, trial)} 0 pwl({points})")
    return lines


def columns(trials):
    found = ["v(vdd)"]
    for index, trial in enumerate(trials):
        found += [f"v({held_node(index, trial)})", f"v({judged_node(index, trial)})"]
    return found


def deck(trials, bench, header, netlist, data_file):
    stop = max(trial.stop_ns(bench) for trial in trials)
    step = max(stop / bench.points, bench.edge_ns)
    lines = [f"* {BENCH}: {len(trials)} chains of latches", f'.include "{header}"', f'.include "{netlist}"',
             f".options reltol={bench.reltol:g}", "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for index, trial in enumerate(trials):
        lines += trial_lines(index, trial, bench)
    lines += waves.control(f"tran {step:.10g}n {stop:.10g}n", data_file, columns(trials))
    return "\n".join(lines + [".end"]) + "\n"


# the runs

FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                    r"undefined parameter|could not find a valid modelname|no such command|"
                    r"too (few|many) parameters for subcircuit|unknown subckt")


@dataclass
class Runner:
    """ngspice in one folder, one thread, on the given header (models, temperature, vdd) and cells."""
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    count: int = 0
    environment: dict = None

    def __post_init__(self):
        self.folder = Path(self.folder)
        for path, what in ((self.header, "header"), (self.netlist, "netlist")):
            if not Path(path).is_file():
                raise RetentionError(f"{path}: no {what}")
        self.header, self.netlist = Path(self.header).resolve(), Path(self.netlist).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.environment = os.environ | {"OMP_NUM_THREADS": "1"}
        # signoff names its own start-up file; outside it the kit's device models are loaded from here
        if "SPICE_USERINIT_DIR" not in os.environ:
            spiceinit(self.folder)
            self.environment["SPICE_USERINIT_DIR"] = str(self.folder)

    def run(self, name, text):
        self.count += 1
        deck_path = self.folder / f"{name}.sp"
        deck_path.write_text(text)
        try:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=self.folder, env=self.environment,
                                  capture_output=True, text=True)
        except FileNotFoundError:
            raise RetentionError("ngspice is not installed") from None
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        check_log(log, done.returncode, deck_path)
        return log

    def trials(self, name, trials, bench):
        data_file = f"{name}.dat"
        self.run(name, deck(trials, bench, self.header, self.netlist, data_file))
        return read_results(self.folder / data_file, trials, bench, self.vdd)


def check_log(log, returncode, deck_path):
    found = FAILED.search(log)
    if returncode != 0 or found:
        raise RetentionError(f"{deck_path}: ngspice failed ({found[0].strip() if found else f'exit {returncode}'})")


# the measurement

@dataclass
class Result:
    trial: Trial
    judged_v: float
    passes: bool
    kick_mv: float
    start_v: float = math.nan
    node_ff: float = math.nan


def read_results(path, trials, bench, vdd):
    times, values = waves.read(path, columns(trials), RetentionError)
    return measure(times, values, trials, bench, vdd)


def measure(times, values, trials, bench, vdd):
    supply = values[0]
    if not all(abs(volts - vdd) < 1e-3 for volts in supply):
        raise RetentionError(f"the supply is {max(supply):.4g} V, not the {vdd:g} V that was given")
    at = lambda column, time: waves.value_at(times, column, time, RetentionError)
    results = []
    for index, trial in enumerate(trials):
        held, judged = values[1 + 2 * index], values[2 + 2 * index]
        toward = 1 if trial.case.level == 0 else -1
        closing = trial.closing_ns(bench)
        judged_v = at(judged, trial.judge_ns(bench))
        kick_mv = 1e3 * toward * (at(held, closing + bench.flip_ns) - at(held, closing))
        result = Result(trial, judged_v, reads_right(judged_v, 1 - trial.case.level, vdd), kick_mv)
        if trial.probe:
            start = closing + bench.probe_ns
            span = bench.probe_span_ns()
            before, after = at(held, start), at(held, start + span)
            drift = before - at(held, start - span)
            moved = toward * (after - before - drift)
            if not moved > 0:
                raise RetentionError(f"{trial.case.label()}: the charge probe moved the held node by "
                                     f"{1e3 * moved:.3g} mV, not towards mid-rail")
            result.start_v, result.node_ff = before, bench.probe_charge_fc() / moved
        results.append(result)
    return results


# the search

@dataclass
class Search:
    low: dict = field(default_factory=dict)
    high: dict = field(default_factory=dict)
    # cases that still read right after the longest hold
    beyond: list = field(default_factory=list)


def search(judge, cases, bench):
    """Bisect each case's hold between the bench's bounds, geometrically, in a fixed count of
    steps. judge(name, trials) gives a Result a trial. Every case must read right after the
    shortest hold. A case that still reads right after the longest one is set aside, and at least
    one case must read wrong there, or the search has no answer and fails."""
    cases = list(cases)
    bounds = [Trial(case, bench.low_ns) for case in cases] + [Trial(case, bench.high_ns) for case in cases]
    bracket = _judged(judge, "bracket", bounds)
    found = Search()
    for case, low, high in zip(cases, bracket[:len(cases)], bracket[len(cases):]):
        if not low.passes:
            raise RetentionError(f"{case.label()}: the next element reads wrong already after the shortest hold "
                                 f"of {bench.low_ns:g} ns ({low.judged_v:.3f} V)")
        if high.passes:
            found.beyond.append(case)
        else:
            found.low[case], found.high[case] = bench.low_ns, bench.high_ns
    if not found.low:
        raise RetentionError(f"every case still reads right after the longest hold of {bench.high_ns:g} ns, "
                             "so the search cannot bracket the retention")
    for step in range(1, bench.steps + 1):
        middles = {case: math.sqrt(found.low[case] * found.high[case]) for case in found.low}
        for result in _judged(judge, f"step{step:02d}", [Trial(case, hold) for case, hold in middles.items()]):
            case = result.trial.case
            if result.passes:
                found.low[case] = middles[case]
            else:
                found.high[case] = middles[case]
    return found


def _judged(judge, name, trials):
    results = judge(name, trials)
    if [result.trial for result in results] != trials:
        raise RetentionError(f"{name}: the results do not answer the {len(trials)} trials that were run")
    return results


def probe_trials(cases, bench):
    """A quiet trial a case, for the clock's kick alone, and a switching one with the charge probe."""
    cases = list(cases)
    quiet = [Trial(case, bench.low_ns, quiet=True) for case in cases]
    return quiet + [Trial(case, bench.low_ns, probe=True) for case in cases]


@dataclass
class Figures:
    # the longest hold that read right, for the cases that the search bracketed
    retention: dict
    beyond: list
    kick_mv: dict
    node_ff: dict

    def worst(self):
        return least(self.retention)

    def values(self):
        case, hold_ns = self.worst()
        return {
            "retention_us": hold_ns / 1e3,
            "fmin_khz": 1e6 / (2 * hold_ns),
            "kick_mv": self.kick_mv[case],
            "kick_fc": self.node_ff[case] * self.kick_mv[case] / 1e3,
        }


def run_bench(runner, bench=Bench(), cases=CASES):
    cases = list(cases)
    found = search(lambda name, trials: runner.trials(name, trials, bench), cases, bench)
    probed = runner.trials("probe", probe_trials(cases, bench), bench)
    for result in probed:
        if not result.passes:
            raise RetentionError(f"{result.trial.case.label()}: the next element reads wrong in the probe run "
                                 f"({result.judged_v:.3f} V)")
    quiet, probes = probed[:len(cases)], probed[len(cases):]
    return Figures(dict(found.low), found.beyond, {one.trial.case: one.kick_mv for one in quiet},
                   {one.trial.case: one.node_ff for one in probes})


def format_table(figures, bench):
    lines = [f"{'case':32} {'retention_us':>12} {'kick_mv':>8} {'node_ff':>8}"]
    for case in figures.kick_mv:
        held = f"{figures.retention[case] / 1e3:.4g}" if case in figures.retention else f"> {bench.high_ns / 1e3:g}"
        lines.append(f"{case.label():32} {held:>12} {figures.kick_mv[case]:8.3g} {figures.node_ff[case]:8.3g}")
    case, _ = figures.worst()
    resolution = (bench.high_ns / bench.low_ns) ** (0.5 ** bench.steps) - 1
    lines.append(f"worst case: {case.label()}, bisected to within {resolution:.2%}")
    return "\n".join(lines) + "\n"


def format_figures(values):
    return "".join(f"{name} = {value:.6g}\n" for name, value in values.items())


# the hand check: C dV / I from the probe's capacitance and a DC sweep of the leakage

SWEEP_POINTS = 216


def leakage_deck(cases, vdd, header, netlist, data_file):
    """The held element closed, its D on the level that works against it, and its Q_N forced
    through an ammeter from the rail it holds to the other, with the next element open on it."""
    lines = [f"* {BENCH}: leakage of {len(cases)} held nodes", f'.include "{header}"', f'.include "{netlist}"',
             "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vsweep sweep 0 0"]
    for index, case in enumerate(cases):
        first = case.first if case.position == 1 else OTHER[case.first]
        # the clock that closes the held element opens the next one
        clock = "vss vdd" if first == "p" else "vdd vss"
        rail = "vss" if case.level == 0 else "vdd"
        sign = 1 if case.level == 0 else -1
        lines += [f"vd{index} d{index} 0 {{vdd*{case.level}}}",
                  f"e{index} f{index} {rail} sweep 0 {sign}",
                  f"vm{index} f{index} h{index} 0",
                  f"x{index}_held d{index} {clock} h{index} vdd vss {CELLS[first]}",
                  f"x{index}_next h{index} {clock} j{index} vdd vss {CELLS[OTHER[first]]}"]
    names = [name for index in range(len(cases)) for name in (f"i(vm{index})", f"v(j{index})")]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vsweep 0 {vdd:.6g} {vdd / SWEEP_POINTS:.6g}",
              f"wrdata {data_file} " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def read_sweep(path, names):
    """(sweep volts, columns) from a DC wrdata file with one scale column and a header line."""
    path = Path(path)
    if not path.is_file():
        raise RetentionError(f"{path}: no sweep file; the simulation did not write one")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not lines or [name.lower() for name in lines[0][1:]] != names:
        raise RetentionError(f"{path}: the header is not the sweep and {' '.join(names[:2])}...")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise RetentionError(f"{path}, line {number}: not a number") from None
        if len(row) != len(names) + 1 or not all(map(math.isfinite, row)):
            raise RetentionError(f"{path}, line {number}: {len(row)} columns or a value that is not finite")
        rows.append(row)
    if len(rows) < 3:
        raise RetentionError(f"{path}: fewer than three sweep points")
    return [row[0] for row in rows], [[row[column] for row in rows] for column in range(1, len(names) + 1)]


@dataclass
class HandCheck:
    case: Case
    node_ff: float
    # distances from the rail held, V, and the leakage towards mid-rail there, nA
    start_v: float
    fail_v: float
    start_na: float
    fail_na: float
    # inf where the leakage turns before the failing level, so that the node settles short of it
    hold_ns: float


def hand_hold(case, node_ff, start_v, distances, currents, judged, vdd, after_ns):
    """C dV / I, summed over the sweep from the held level after the closing to the level at which
    the next element's output leaves its band. distances are the sweep's distances from the rail
    held, currents the leakage towards mid-rail there (A), judged the next element's output."""
    wrong = [index for index, volts in enumerate(judged) if not reads_right(volts, 1 - case.level, vdd)]
    if not wrong or wrong[0] == 0:
        raise RetentionError(f"{case.label()}: the next element's output does not cross its limit inside the sweep")
    end = wrong[0]
    limit = (1 - LIMIT if case.level == 0 else LIMIT) * vdd
    share = (limit - judged[end - 1]) / (judged[end] - judged[end - 1])
    fail = distances[end - 1] + (distances[end] - distances[end - 1]) * share
    # a node kicked past its rail starts the sum at the rail
    start = max(0.0, vdd - start_v if case.level == 1 else start_v)
    if not start < fail:
        raise RetentionError(f"{case.label()}: the hold starts {start:.3f} V from its rail, "
                             f"past the failing level at {fail:.3f} V")
    at = lambda distance: waves.value_at(distances, currents, distance, RetentionError)
    points = [start] + [distance for distance in distances if start < distance < fail] + [fail]
    leakage = [at(point) for point in points]
    if min(leakage) <= 0:
        hold_ns = math.inf
    else:
        pairs = zip(points, points[1:], leakage, leakage[1:])
        seconds = sum((b - a) * (1 / i_a + 1 / i_b) / 2 for a, b, i_a, i_b in pairs)
        hold_ns = seconds * node_ff * 1e-15 * 1e9 + after_ns
    return HandCheck(case, node_ff, start, fail, 1e9 * leakage[0], 1e9 * leakage[-1], hold_ns)


def hand_check(runner, cases, bench=Bench()):
    """Each case's retention by hand, from two runs of its own: the charge probe's capacitance and
    start level, and a DC sweep of the leakage against the node's level."""
    cases = list(cases)
    probed = runner.trials("hand_probe", [Trial(case, bench.low_ns, probe=True) for case in cases], bench)
    text, names = leakage_deck(cases, runner.vdd, runner.header, runner.netlist, "hand_leakage.dat")
    runner.run("hand_leakage", text)
    distances, values = read_sweep(runner.folder / "hand_leakage.dat", names)
    checks = []
    for index, (case, result) in enumerate(zip(cases, probed)):
        toward = 1 if case.level == 0 else -1
        currents = [-toward * current for current in values[2 * index]]
        # the probe's run reads the start level bench.probe_ns after the closing
        checks.append(hand_hold(case, result.node_ff, result.start_v, distances, currents, values[2 * index + 1],
                                runner.vdd, bench.probe_ns))
    return checks


def format_checks(checks):
    lines = [f"{'case':32} {'node_ff':>8} {'start_v':>8} {'fail_v':>8} {'start_na':>9} {'fail_na':>8} {'hold_us':>9}"]
    for check in checks:
        lines.append(f"{check.case.label():32} {check.node_ff:8.3g} {check.start_v:8.3g} {check.fail_v:8.3g} "
                     f"{check.start_na:9.3g} {check.fail_na:8.3g} {check.hold_ns / 1e3:9.4g}")
    return "\n".join(lines) + "\n"


# commands

def command_run(arguments):
    runner = Runner(arguments.out, arguments.header, arguments.netlist, arguments.vdd)
    bench = Bench()
    figures = run_bench(runner, bench)
    sys.stdout.write(format_table(figures, bench))
    sys.stdout.write(format_figures(figures.values()))


def command_check(arguments):
    runner = Runner(arguments.out, arguments.header, arguments.netlist, arguments.vdd)
    sys.stdout.write(format_checks(hand_check(runner, CASES)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.retention")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, run, about in (("run", command_run, "search every case's retention and print the figures"),
                             ("check", command_check, "every case's retention by hand, C dV / I")):
        one = commands.add_parser(name, help=about)
        one.add_argument("--header", required=True, help="models, temperature and vdd ($SIGNOFF_HEADER under signoff)")
        one.add_argument("--netlist", required=True, help="the two latches' subcircuits ($SIGNOFF_NETLIST)")
        one.add_argument("--vdd", required=True, type=float)
        one.add_argument("--out", required=True, help="the run's own folder ($SIGNOFF_DIR)")
        one.set_defaults(run=run)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (RetentionError, SimulationError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
