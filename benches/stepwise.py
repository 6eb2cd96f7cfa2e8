"""The ideal-switch bench of stepwise charging (driver_ideal).

A load C is charged from 0 to vdd in N steps through ideal switches to the levels k vdd / N, then
discharged down the same levels. Level 0 is ground, level N is the circuit's own supply and the
levels between are tank capacitors. Each step dissipates C (vdd / N)^2 / 2, so a period dissipates
C vdd^2 / N. Every N is simulated with its tanks preset to their levels and, as the negative case,
with its tanks at 0 V. The dissipation of a period is the supply's energy less the change of the
energy stored in the load and the tanks, which holds for settled and for cold tanks alike.
"""

import argparse
import json
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from . import waves

BENCH = "driver_ideal"
DATA_FILE = "driver_ideal.dat"
DECK = Path(__file__).resolve().parent.parent / "benches" / f"{BENCH}.sp"

CASES = ("preset", "cold")

# the switches' control: 0 V open, 1 V closed, crossing 0.5 V at the slot's times
CONTROL_EDGE_NS = 0.005
OFF_OHM = 1e12


class StepwiseError(ValueError):
    pass


def period_energy(c, vdd, steps):
    """C vdd^2 / N, the energy that one period of N-step charging and discharging of a load C
    dissipates (fF and V give fJ)."""
    return c * vdd ** 2 / steps


@dataclass
class Bench:
    steps: tuple = (1, 2, 4, 8)
    load_ff: float = 100.0
    tank_ratio: float = 100.0
    ron_ohm: float = 100.0
    slot_ns: float = 0.5
    gap_ns: float = 0.05
    periods: int = 3
    judged_period: int = 2
    step_ns: float = 0.001

    def __post_init__(self):
        self.steps = tuple(self.steps)
        if not self.steps or len(set(self.steps)) != len(self.steps) or \
                not all(isinstance(steps, int) and steps >= 1 for steps in self.steps):
            raise StepwiseError(f"steps: different whole numbers from 1 up expected, got {self.steps}")
        if not self.load_ff > 0:
            raise StepwiseError(f"load_ff: must be above zero, got {self.load_ff}")
        # smaller tanks sag and swell with each step, and the settled dissipation drifts above 1/N
        if not self.tank_ratio >= 100:
            raise StepwiseError(f"tank_ratio: at least 100 times the load, got {self.tank_ratio}")
        if not self.ron_ohm > 0:
            raise StepwiseError(f"ron_ohm: must be above zero, got {self.ron_ohm}")
        if not CONTROL_EDGE_NS < self.gap_ns < self.slot_ns:
            raise StepwiseError(f"gap_ns: must lie between the control edge of {CONTROL_EDGE_NS:g} ns "
                                f"and the slot of {self.slot_ns:g} ns, got {self.gap_ns}")
        if self.slot_ns - self.gap_ns < 20 * self.time_constant_ns():
            raise StepwiseError(f"slot_ns: a switch must stay closed for 20 time constants "
                                f"({20 * self.time_constant_ns():g} ns) for the load to settle, "
                                f"got {self.slot_ns - self.gap_ns:g} ns")
        if not 0 < self.step_ns <= self.time_constant_ns() / 10:
            raise StepwiseError(f"step_ns: at most a tenth of the time constant, "
                                f"{self.time_constant_ns() / 10:g} ns, got {self.step_ns}")
        if not isinstance(self.periods, int) or not isinstance(self.judged_period, int):
            raise StepwiseError("periods, judged_period: whole numbers expected")
        if not 2 <= self.judged_period <= self.periods:
            raise StepwiseError(f"judged_period: must follow a settled period and lie inside the "
                                f"{self.periods} periods of the run, got {self.judged_period}")

    def time_constant_ns(self):
        return self.ron_ohm * self.load_ff * 1e-6

    def tank_ff(self):
        return self.tank_ratio * self.load_ff

    # circuits, nodes and times

    def circuits(self):
        """(steps, case) of every circuit in the deck; a single step has no tanks to start cold."""
        return [(steps, case) for steps in self.steps for case in CASES if steps > 1 or case == "preset"]

    def period_ns(self, steps):
        return 2 * steps * self.slot_ns

    def period_window_ns(self, steps, case):
        """Start and end of the period that a circuit is judged on."""
        period = self.judged_period if case == "preset" else 1
        return (period - 1) * self.period_ns(steps), period * self.period_ns(steps)

    def stop_ns(self):
        return self.periods * self.period_ns(max(self.steps))

    @staticmethod
    def level(steps, slot):
        """The level that a slot of a period connects: 1 to N going up, N - 1 down to 0."""
        slot %= 2 * steps
        return slot + 1 if slot < steps else 2 * steps - 1 - slot

    def columns(self, steps, case):
        name = circuit_name(steps, case)
        return {"load": f"v({name}_load)",
                "tanks": [f"v({name}_tank{level})" for level in range(1, steps)],
                "supply": f"v({name}_top)",
                "current": f"i(v{name})"}

    def all_columns(self):
        names = []
        for steps, case in self.circuits():
            columns = self.columns(steps, case)
            names += [columns["load"], *columns["tanks"], columns["supply"], columns["current"]]
        return names

    # stimulus

    def control_pwl(self, steps, level):
        """The control of one switch over the run: closed from the gap after each slot's start
        to the slot's end, in the slots that connect its level."""
        half = CONTROL_EDGE_NS / 2
        points = [(0.0, 0)]
        slots = round(self.stop_ns() / self.slot_ns)
        for slot in range(slots):
            if self.level(steps, slot) != level:
                continue
            closing, opening = slot * self.slot_ns + self.gap_ns, (slot + 1) * self.slot_ns
            points += [(closing - half, 0), (closing + half, 1), (opening - half, 1), (opening + half, 0)]
        return points

    def stimulus(self):
        lines = [f"* generated by benches.stepwise from the bench description "
                 f"({self.describe()}); do not edit",
                 f".model stepwise_switch sw vt=0.5 vh=0 ron={self.ron_ohm:g} roff={OFF_OHM:g}"]

        for steps in self.steps:
            lines.append("")
            for level in range(steps + 1):
                text = " ".join(f"{time:.6g}n {value}" for time, value in self.control_pwl(steps, level))
                lines.append(f"vn{steps}_switch{level} n{steps}_switch{level} 0 pwl({text})")
            for case in [case for count, case in self.circuits() if count == steps]:
                name = circuit_name(steps, case)
                lines.append(f"v{name} {name}_top 0 {{vdd}}")
                lines.append(f"c{name}_load {name}_load 0 {self.load_ff:g}f")
                for level in range(steps + 1):
                    node = "0" if level == 0 else f"{name}_top" if level == steps else f"{name}_tank{level}"
                    lines.append(f"s{name}_{level} {name}_load {node} n{steps}_switch{level} 0 stepwise_switch")
                    if 0 < level < steps:
                        lines.append(f"c{name}_tank{level} {node} 0 {self.tank_ff():g}f")
                starts = [f"v({name}_load)=0"]
                for level in range(1, steps):
                    starts.append(f"v({name}_tank{level})=" + (f"{{vdd*{level}/{steps}}}" if case == "preset" else "0"))
                lines.append(".ic " + " ".join(starts))

        lines += [""] + waves.control(f"tran {self.step_ns:g}n {self.stop_ns():.10g}n 0 {self.step_ns:g}n", DATA_FILE,
                                      self.all_columns())
        return "\n".join(lines) + "\n"

    def describe(self):
        return (f"N = {' '.join(str(steps) for steps in self.steps)}, load {self.load_ff:g} fF, "
                f"tanks {self.tank_ratio:g} x load, ron {self.ron_ohm:g} ohm, slot {self.slot_ns:g} ns, "
                f"gap {self.gap_ns:g} ns, {self.periods} periods")

    # saved form, so that the measurement reads what was simulated

    def to_json(self):
        return json.dumps(asdict(self), indent=1, sort_keys=True)

    @classmethod
    def from_json(cls, text):
        try:
            return cls(**json.loads(text))
        except (json.JSONDecodeError, TypeError) as error:
            raise StepwiseError(f"the bench description is garbled: {error}") from None


def circuit_name(steps, case):
    return f"n{steps}_{case}"


def write_bench(folder, bench=None):
    """The stimulus that benches/driver_ideal.sp includes, and the description that its post reads."""
    bench = bench or Bench()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{BENCH}_stimulus.inc").write_text(bench.stimulus())
    (folder / f"{BENCH}.json").write_text(bench.to_json() + "\n")
    return bench


# the waveforms

def read_waveforms(path, columns):
    """(times in ns, {column: values}) from a wrdata file with one time column and a header line."""
    times, values = waves.read(path, columns, StepwiseError)
    return times, dict(zip(columns, values))


def value_at(times, values, time_ns):
    return waves.value_at(times, values, time_ns, StepwiseError)


def integral(times, values, start_ns, end_ns):
    return waves.integral(times, values, start_ns, end_ns, StepwiseError)


@dataclass
class Period:
    supply_fj: float
    stored_fj: float

    @property
    def dissipated_fj(self):
        return self.supply_fj - self.stored_fj


def period_balance(bench, waves, steps, case):
    """The supply's energy and the change of the stored energy over a circuit's judged period."""
    times, values = waves
    columns = bench.columns(steps, case)
    start, end = bench.period_window_ns(steps, case)

    # a voltage source's current flows into its + node, so the supply delivers -i
    power = [-volts * amps for volts, amps in zip(values[columns["supply"]], values[columns["current"]])]
    supply = 1e6 * integral(times, power, start, end)

    def stored(time):
        load = bench.load_ff * value_at(times, values[columns["load"]], time) ** 2 / 2
        tanks = sum(bench.tank_ff() * value_at(times, values[column], time) ** 2 / 2 for column in columns["tanks"])
        return load + tanks

    return Period(supply, stored(end) - stored(start))


def measure(bench, waves, vdd):
    """The bench's figures from waveforms: {name: value}, energies in fJ."""
    times, values = waves
    for steps, case in bench.circuits():
        column = bench.columns(steps, case)["supply"]
        worst = max(values[column], key=lambda volts: abs(volts - vdd))
        if abs(worst - vdd) > 0.01 * vdd:
            raise StepwiseError(f"the supply of {circuit_name(steps, case)} reaches {worst:.3f} V, "
                                f"not the vdd of {vdd:g} V that was asked for")
        end = bench.period_window_ns(steps, case)[1]
        if times[-1] < end * (1 - 1e-6):
            raise StepwiseError(f"the waveforms end at {times[-1]:g} ns, before the judged period of "
                                f"{circuit_name(steps, case)} ends at {end:g} ns: truncated")

    errors, energies = {}, {}
    for steps, case in bench.circuits():
        prefix = "" if case == "preset" else "cold_"
        reference = period_energy(bench.load_ff, vdd, steps)
        dissipated = period_balance(bench, waves, steps, case).dissipated_fj
        errors[f"{prefix}error_pct_n{steps}"] = 100 * abs(dissipated - reference) / reference
        energies[f"{prefix}energy_fj_n{steps}"] = dissipated
    return errors | energies


def format_figures(figures):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


# a run outside signoff, for the tests

def deck_body(bench, deck=DECK):
    """The bench's deck, less its title and .end, with this bench's stimulus in place of the include."""
    from .sim import inline_includes
    text = Path(deck).read_text().split("\n", 1)[1]
    text = inline_includes(text, lambda path: bench.stimulus() if path.endswith("_stimulus.inc") else None)
    return re.sub(r"(?im)^\.end\s*$", "", text)


def simulate(folder, bench, corner, extra=""):
    """One ngspice run of the bench; returns (figures, log)."""
    from . import sim
    log = sim.run(folder, BENCH, deck_body(bench) + extra, corner)
    data = read_waveforms(Path(folder) / DATA_FILE, bench.all_columns())
    return measure(bench, data, corner.vdd), log


# commands

def command_measure(arguments):
    described = Path(arguments.bench)
    if not described.is_file():
        raise StepwiseError(f"{described}: no bench description; run python -m benches.stepwise write first")
    bench = Bench.from_json(described.read_text())
    waves = read_waveforms(arguments.data, bench.all_columns())
    sys.stdout.write(format_figures(measure(bench, waves, float(arguments.vdd))))


def command_run(arguments):
    """The bench as signoff runs it: the deck with its stimulus in a folder of its own, one ngspice
    run, and the figures."""
    from .sim import Corner, SimulationError
    described = Path(arguments.bench)
    if not described.is_file():
        raise StepwiseError(f"{described}: no bench description; run python -m benches build first")
    bench = Bench.from_json(described.read_text())
    # ideal elements only: the models of the typical corner are loaded and no device uses them
    corner = Corner("ideal", "tt", arguments.vdd, 25)
    try:
        figures, _ = simulate(arguments.out, bench, corner)
    except SimulationError as error:
        raise StepwiseError(str(error)) from None
    sys.stdout.write(format_figures(figures))


def command_write(arguments):
    bench = write_bench(arguments.out)
    print(f"{BENCH}: stimulus in {arguments.out} ({bench.describe()})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.stepwise")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("measure", help="print the ideal stepwise bench's figures from its waveforms")
    one.add_argument("data", help=f"the {DATA_FILE} that the deck wrote")
    one.add_argument("--bench", required=True, help="the bench description written beside the stimulus")
    one.add_argument("--vdd", required=True, type=float)
    one.set_defaults(run=command_measure)
    run = commands.add_parser("run", help="simulate the bench in a folder and print its figures")
    run.add_argument("--bench", required=True, help="the bench description written beside the stimulus")
    run.add_argument("--vdd", required=True, type=float)
    run.add_argument("--out", required=True, help="the run's own folder ($SIGNOFF_DIR under signoff)")
    run.set_defaults(run=command_run)
    two = commands.add_parser("write", help="write the stimulus and the bench description")
    two.add_argument("--out", required=True, help="the folder, build/benches for signoff")
    two.set_defaults(run=command_write)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except StepwiseError as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
