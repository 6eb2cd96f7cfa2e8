"""Benches of the extracted driver: the crossing and non-overlap benches on a linear load, the
array's phase load, and the register that the driver clocks.

The eighteen control inputs come from ideal pulses made from the schedule: a switch's control is
asserted over the slots into which it closes, less half of a gap at each end, so that no two
controls of one phase are asserted together at the pins. The chains then shift each edge by their
own delay, which the non-overlap bench reads at the switch gates.

    crossing_error_mv   the worst distance of a meeting level (vdd/4, vdd/2, 3vdd/4) from its ideal
                        value, read when the next step's controls are asserted, after the switch
                        that made it has opened
    rail_error_mv       the same at the rails, reported
    nonoverlap_ps       the least time, at the switch gates, from one switch of a phase leaving its
                        threshold to the next one reaching it
"""

import argparse
import json
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import waves
from adlgen.driver import closings, switches
from adlgen.schedule import PHASES, SLOTS, Schedule, from_saved, meetings

DATA_FILE = "drive.dat"

RAILS = ("VSS", "VDD")

# the threshold probes of the non-overlap bench: one device of each type at each source level,
# in quarters of vdd, that a switch's source takes when it closes or opens
PROBE_W_UM = 1.0
PROBE_L_UM = 0.13
PROBE_VDS = 0.05
# constant-current threshold: 100 nA times W / L
PROBE_CURRENT_A = 100e-9 * PROBE_W_UM / PROBE_L_UM
PROBE_QUARTERS = {"n": (0, 1, 2), "p": (4, 3)}

KINDS = ("crossing", "nonoverlap", "load", "register")


class DriveError(ValueError):
    pass


@dataclass
class Drive:
    kind: str = "crossing"
    schedule: Schedule = field(default_factory=lambda: Schedule(period_ns=20.0))
    periods: int = 3
    # the first period judged; the phases start from 0 V and take one period to reach the staircase
    judged_from: int = 1
    gap_ns: float = 0.2
    control_edge_ns: float = 0.05
    # {switch: True where its control closes it while high}, from the driver's sizing
    senses: dict = field(default_factory=dict)
    # a linear capacitor on each phase, in fF; none on the register bench
    load_ff: float = 0.0
    step_ns: float = 0.02
    # the switches that the deck keeps open and replaces (the long-shunt negative case)
    held_open: list = field(default_factory=list)

    def __post_init__(self):
        if self.kind not in KINDS:
            raise DriveError(f"kind: one of {', '.join(KINDS)}, got {self.kind!r}")
        if not 0 < self.judged_from < self.periods:
            raise DriveError(f"judged_from: a period after the first and inside the {self.periods} of the run, "
                             f"got {self.judged_from}")
        shortest = min(self.schedule.slot_lengths_ns())
        if not self.control_edge_ns < self.gap_ns < shortest / 2:
            raise DriveError(f"gap_ns: must lie between the control edge of {self.control_edge_ns:g} ns and half "
                             f"the shortest slot, {shortest / 2:g} ns, got {self.gap_ns}")
        names = [switch.name for switch in switches(self.schedule)]
        if self.kind != "load" and sorted(self.senses) != sorted(names):
            raise DriveError(f"senses: one for each of the {len(names)} switches expected, got {len(self.senses)}")
        if any(name not in names for name in self.held_open):
            raise DriveError(f"held_open: unknown switch in {self.held_open}")
        if self.load_ff < 0:
            raise DriveError(f"load_ff: must not be negative, got {self.load_ff}")

    # times

    def boundary_ns(self, slot):
        """Start of an absolute slot (slot 0 starts at 0 ns)."""
        return self.schedule.time_at_slot(slot)

    def stop_ns(self):
        """The run ends one slot after its last period, when the last step has been read."""
        return self.boundary_ns(self.periods * SLOTS + 1)

    def judged_slots(self):
        """The absolute slots whose steps are judged: every slot of the judged periods."""
        return range(self.judged_from * SLOTS, self.periods * SLOTS)

    def read_ns(self, slot):
        """When a step into a slot is read: as the controls of the next step are asserted at the
        pins. The switch that made the step has opened by then, and the next one has not yet closed,
        because its chain delays it."""
        return self.boundary_ns(slot + 1) + self.gap_ns / 2

    # stimulus

    def pulses(self):
        """{switch: [(asserted, released) in ns]}, from the schedule's closings."""
        closes = closings(self.schedule)
        found = {switch.name: [] for switch in switches(self.schedule)}
        for slot in range(self.periods * SLOTS + 1):
            for name in closes[slot % SLOTS]:
                found[name].append((self.boundary_ns(slot) + self.gap_ns / 2,
                                    self.boundary_ns(slot + 1) - self.gap_ns / 2))
        return found

    def control_pwl(self, name, held=True):
        """(ns, level) of one control, level 1 where its switch is closed and 0 where open, before
        the sense is applied; 0 throughout for a switch held open, unless held is False."""
        half = self.control_edge_ns / 2
        points = [(0.0, 0)]
        if held and name in self.held_open:
            return points
        for asserted, released in self.pulses()[name]:
            points += [(asserted - half, 0), (asserted + half, 1), (released - half, 1), (released + half, 0)]
        return points

    def control_lines(self):
        """The control sources; a switch held open gets a gate source of its own, high while it
        would be closed, for the device that the deck puts in its place."""
        lines = []
        for name in self.held_open:
            text = " ".join(f"{time:.6g}n {{vdd*{level}}}" for time, level in self.control_pwl(name, held=False))
            lines.append(f"vg_{name.lower()} g_{name.lower()} 0 pwl({text})")
        for switch in switches(self.schedule):
            high = self.senses[switch.name]
            text = " ".join(f"{time:.6g}n {{vdd*{level if high else 1 - level}}}"
                            for time, level in self.control_pwl(switch.name))
            lines.append(f"vc_{switch.name.lower()} c_{switch.name.lower()} 0 pwl({text})")
        return lines

    def phase_sources(self, prefix="v", node=""):
        """Ideal staircase phases, as the load bench's and the register bench's reference."""
        vdd = self.schedule.vdd
        lines = []
        for phase in PHASES:
            text = " ".join(f"{time:.6g}n {{vdd*{level / vdd:.6g}}}"
                            for time, level in self.schedule.pwl(phase, self.periods))
            lines.append(f"{prefix}{phase.lower()} {node}{phase.lower()} 0 pwl({text})")
        return lines

    def probe_lines(self):
        """Threshold probes: each gate ramps from its source by vdd over the run, its drain held
        PROBE_VDS from the source, and the drain's current read through the drain source."""
        lines = []
        stop = self.stop_ns()
        for device, quarters in PROBE_QUARTERS.items():
            model = "sg13_lv_nmos" if device == "n" else "sg13_lv_pmos"
            sign = 1 if device == "n" else -1
            body = "0" if device == "n" else "vdd"
            for quarter in quarters:
                name = f"{device}{quarter}"
                source = f"{{vdd*{quarter / 4:g}}}"
                lines += [f"vprobe_{name}_s probe_{name}_s 0 {source}",
                          f"vprobe_{name}_d probe_{name}_d 0 {{vdd*{quarter / 4:g}{sign * PROBE_VDS:+g}}}",
                          f"vprobe_{name}_g probe_{name}_g 0 pwl(0 {source} {stop:.10g}n {{vdd*{quarter / 4:g}{sign:+d}*vdd}})",
                          f"xprobe_{name} probe_{name}_d probe_{name}_g probe_{name}_s {body} {model} "
                          f"w={PROBE_W_UM:g}u l={PROBE_L_UM:g}u ng=1 m=1"]
        return lines

    def energy_columns(self):
        """The driver's supply current and the sequencer's voltages and currents."""
        controls = [f"c_{switch.name.lower()}" for switch in switches(self.schedule)]
        return ["i(vvdd)"] + [f"v({node})" for node in controls] + [f"i(v{node})" for node in controls]

    def gate_nodes(self):
        return [f"xdrv.g_{switch.name.lower()}" for switch in switches(self.schedule)]

    def columns(self):
        phases = [f"v({phase.lower()})" for phase in PHASES]
        if self.kind == "crossing":
            return phases + self.energy_columns()
        if self.kind == "load":
            return phases + [f"i(v{phase.lower()})" for phase in PHASES] + ["i(vvdd)"]
        if self.kind == "nonoverlap":
            probes = [f"i(vprobe_{device}{quarter}_d)" for device, quarters in PROBE_QUARTERS.items()
                      for quarter in quarters]
            return phases + [f"v({node})" for node in self.gate_nodes()] + probes + self.energy_columns()
        raise DriveError(f"{self.kind}: no columns of its own")

    def stimulus(self):
        lines = [f"* generated by python -m benches build from the schedule ({self.describe()}); do not edit"]
        if self.kind == "load":
            lines += self.phase_sources()
        else:
            lines += self.control_lines()
        if self.load_ff:
            lines += [f"cload_{phase.lower()} {phase.lower()} 0 {self.load_ff:g}f" for phase in PHASES]
        if self.kind == "nonoverlap":
            lines += self.probe_lines()
        lines += waves.control(f"tran {self.step_ns:g}n {self.stop_ns():.10g}n 0 {self.step_ns:g}n", DATA_FILE,
                               self.columns())
        return "\n".join(lines) + "\n"

    def describe(self):
        schedule = self.schedule
        text = (f"{self.kind}, {1e3 / schedule.period_ns:g} MHz, slots {':'.join(f'{share:g}' for share in schedule.slot_shares)}, "
                f"control gap {self.gap_ns:g} ns, {self.periods} periods")
        if self.load_ff:
            text += f", {self.load_ff:g} fF a phase"
        if self.held_open:
            text += f", {' '.join(self.held_open)} held open"
        return text

    # saved form

    def to_json(self):
        return json.dumps(asdict(self), indent=1, sort_keys=True)

    @classmethod
    def from_json(cls, text):
        try:
            values = json.loads(text)
            values["schedule"] = from_saved(values["schedule"])
            return cls(**values)
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise DriveError(f"the bench description is garbled: {error}") from None


# reading

def read_waveforms(path, columns, others=None):
    """(times in ns, {column: values}); others, if given, holds a second name for each column."""
    times, values = waves.read(path, columns, DriveError, others)
    return times, dict(zip(columns, values))


def value_at(times, values, time_ns):
    return waves.value_at(times, values, time_ns, DriveError)


def integral(times, values, start_ns, end_ns):
    return waves.integral(times, values, start_ns, end_ns, DriveError)


def check_run(drive, data, vdd):
    """Refuses waveforms that end before the run, or whose ideal sources (the phases of the load
    bench, the control inputs elsewhere) do not peak at the vdd asked for. The driver's own phases
    are not checked, because a faulty driver may never reach vdd, and that must read as a miss."""
    times, values = data
    if times[-1] < drive.stop_ns() * (1 - 1e-6):
        raise DriveError(f"the waveforms end at {times[-1]:g} ns, before the run's end at {drive.stop_ns():g} ns: truncated")
    if drive.kind == "load":
        sources = [f"v({phase.lower()})" for phase in PHASES]
    else:
        sources = [column for column in drive.energy_columns() if column.startswith("v(")]
    top = max(max(values[column]) for column in sources)
    if abs(top - vdd) > 0.01 * vdd:
        raise DriveError(f"the ideal sources peak at {top:.3f} V, not at the vdd of {vdd:g} V that was asked for")


@dataclass(frozen=True)
class Meeting:
    slot: int
    phase: str
    quarter: int
    volts: float
    error_mv: float


def meeting_levels(drive, data, vdd, slots=None):
    """Every phase's level after each judged step (or each step into slots), against the level that
    the step brings it to."""
    times, values = data
    steps = meetings(drive.schedule)
    found = []
    for slot in drive.judged_slots() if slots is None else slots:
        read = drive.read_ns(slot)
        for quarter, phases in steps[slot % SLOTS].items():
            for phase in phases:
                volts = value_at(times, values[f"v({phase.lower()})"], read)
                found.append(Meeting(slot, phase, quarter, volts, 1e3 * abs(volts - vdd * quarter / 4)))
    return found


def period_window(drive, periods):
    """(start, end) in ns of a run of whole periods."""
    return periods[0] * drive.schedule.period_ns, (periods[-1] + 1) * drive.schedule.period_ns


def delivered_fj(times, volts, amps, start_ns, end_ns):
    """The energy in fJ that a source delivers over a window (waves.delivered_fj)."""
    return waves.delivered_fj(times, volts, amps, start_ns, end_ns, DriveError)


def driver_energy(drive, data, vdd, periods):
    """The energy in fJ a period that the driver draws from VDD and the sequencer gives its control
    inputs, the mean over the given periods."""
    times, values = data
    window = period_window(drive, periods)
    total = delivered_fj(times, vdd, values["i(vvdd)"], *window)
    for switch in switches(drive.schedule):
        node = f"c_{switch.name.lower()}"
        total += delivered_fj(times, values[f"v({node})"], values[f"i(v{node})"], *window)
    return total / len(periods)


def crossing(drive, data, vdd):
    """The crossing bench's figures: the worst meeting level, the worst rail level, and the driver's
    whole energy a period on its linear load."""
    check_run(drive, data, vdd)
    found = meeting_levels(drive, data, vdd)
    inner = [one.error_mv for one in found if one.quarter in (1, 2, 3)]
    rails = [one.error_mv for one in found if one.quarter in (0, 4)]
    figures = {"crossing_error_mv": max(inner), "rail_error_mv": max(rails)}
    for quarter, name in ((1, "quarter"), (2, "half"), (3, "three_quarter")):
        figures[f"crossing_{name}_mv"] = max(one.error_mv for one in found if one.quarter == quarter)
    figures["energy_fj"] = driver_energy(drive, data, vdd, list(range(drive.judged_from, drive.periods)))
    return figures


# the phase load of an array

STEP_NAMES = {(0, 1): "up0", (1, 2): "up1", (2, 3): "up2", (3, 4): "up3",
              (4, 3): "down4", (3, 2): "down3", (2, 1): "down2", (1, 0): "down1"}


def step_charges(drive, data, currents, slots=None, sign=-1):
    """{(phase, (quarter before, quarter after)): [fC]}: the charge that each phase's load takes
    over each judged slot (or each of slots), one value for each period. currents names the
    column of each phase's current. A voltage source's current flows from its + node through it,
    so a source that drives a load gives it -i (sign -1), and an ammeter from the driver's side to
    the load passes +i to it (sign 1)."""
    times, values = data
    found = {}
    for slot in drive.judged_slots() if slots is None else slots:
        start, end = drive.boundary_ns(slot), drive.boundary_ns(slot + 1)
        for phase in PHASES:
            step = (drive.schedule.quarter(phase, (slot - 1) % SLOTS), drive.schedule.quarter(phase, slot % SLOTS))
            # A ns is 1e6 fC
            charge = sign * 1e6 * integral(times, values[currents[phase]], start, end)
            found.setdefault((phase, step), []).append(charge)
    return found


def phase_load(drive, data, vdd):
    """The load bench's figures: each phase's capacitance over its rising and its falling half
    period (the charge that the half moves, over vdd), and each step's (its charge over vdd / 4),
    averaged over the judged periods."""
    check_run(drive, data, vdd)
    charges = step_charges(drive, data, {phase: f"i(v{phase.lower()})" for phase in PHASES})
    figures = {}
    halves = {}
    for (phase, step), values in charges.items():
        mean = sum(values) / len(values)
        rising = step[1] > step[0]
        figures[f"{phase.lower()}_{STEP_NAMES[step]}_ff"] = mean / ((1 if rising else -1) * vdd / 4)
        key = (phase, "rise" if rising else "fall")
        halves[key] = halves.get(key, 0.0) + mean / ((1 if rising else -1) * vdd)
    for (phase, half), value in sorted(halves.items()):
        figures[f"{phase.lower()}_{half}_ff"] = value
    # the energy that the staircase and the array's own VDD give it a period: what it dissipates
    periods = list(range(drive.judged_from, drive.periods))
    window = period_window(drive, periods)
    times, values = data
    energy = delivered_fj(times, vdd, values["i(vvdd)"], *window)
    for phase in PHASES:
        energy += delivered_fj(times, values[f"v({phase.lower()})"], values[f"i(v{phase.lower()})"], *window)
    summary = {"energy_fj": energy / len(periods), "phase_ff": max(halves.values()),
               "rise_ff": max(value for (phase, half), value in halves.items() if half == "rise"),
               "fall_ff": max(value for (phase, half), value in halves.items() if half == "fall")}
    return summary | dict(sorted(figures.items()))


# the non-overlap at the switch gates

def thresholds(drive, data, vdd):
    """{device: [(source volts, threshold volts)]} from the probes: the gate's distance from its
    source when the drain current reaches PROBE_CURRENT_A."""
    times, values = data
    found = {}
    for device, quarters in PROBE_QUARTERS.items():
        points = []
        for quarter in quarters:
            current = [abs(amps) for amps in values[f"i(vprobe_{device}{quarter}_d)"]]
            index = next((index for index, amps in enumerate(current) if amps >= PROBE_CURRENT_A), None)
            if index is None or index == 0:
                raise DriveError(f"the {device}MOS probe at {quarter} quarters never crosses its threshold current")
            t0, t1 = times[index - 1], times[index]
            i0, i1 = current[index - 1], current[index]
            time = t0 + (t1 - t0) * (PROBE_CURRENT_A - i0) / (i1 - i0)
            points.append((vdd * quarter / 4, vdd * time / drive.stop_ns()))
        found[device] = sorted(points)
    return found


def interpolate(points, x):
    if x <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


def overdrive(drive, data, switch, limits, vdd):
    """A switch's gate drive beyond its threshold at each time point: positive while it conducts.
    The source is the lower of its two terminals for an NMOS and the higher for a PMOS."""
    times, values = data
    gate = values[f"v(xdrv.g_{switch.name.lower()})"]
    terminals = []
    for net in switch.nets:
        if net in RAILS:
            terminals.append([0.0 if net == "VSS" else vdd] * len(times))
        else:
            terminals.append(values[f"v({net.lower()})"])
    result = []
    for index, volts in enumerate(gate):
        ends = [terminal[index] for terminal in terminals]
        if switch.device == "n":
            source = min(ends)
            result.append(volts - source - interpolate(limits["n"], source))
        else:
            source = max(ends)
            result.append(source - volts - interpolate(limits["p"], source))
    return result


def crossing_time(times, values, start_ns, end_ns, rising):
    """The first time in a window at which values cross 0 upwards (rising) or the last at which
    they cross it downwards, interpolated; None where there is none."""
    pairs = [(index - 1, index) for index in range(1, len(times)) if start_ns <= times[index] and times[index - 1] <= end_ns]
    if not rising:
        pairs.reverse()
    for first, second in pairs:
        v0, v1 = values[first], values[second]
        if (v0 <= 0 < v1) if rising else (v0 > 0 >= v1):
            return times[first] + (times[second] - times[first]) * (0 - v0) / (v1 - v0)
    return None


@dataclass(frozen=True)
class Gap:
    slot: int
    phase: str
    opening: str
    closing: str
    gap_ps: float


def gaps(drive, data, vdd):
    """Every gap at the gates: on each phase and at each judged slot boundary, from the switch that
    held the phase in the slot before to the one that takes it into the slot."""
    times, values = data
    check_run(drive, data, vdd)
    limits = thresholds(drive, data, vdd)
    by_name = {switch.name: switch for switch in switches(drive.schedule)}
    closes = closings(drive.schedule)
    drives = {name: overdrive(drive, data, by_name[name], limits, vdd) for name in by_name}
    found = []
    for slot in drive.judged_slots():
        boundary = drive.boundary_ns(slot)
        before_length = boundary - drive.boundary_ns(slot - 1)
        after_length = drive.boundary_ns(slot + 1) - boundary
        for phase in PHASES:
            before = next(name for name in closes[(slot - 1) % SLOTS] if phase in by_name[name].nets)
            after = next(name for name in closes[slot % SLOTS] if phase in by_name[name].nets)
            off = crossing_time(times, drives[before], boundary - before_length / 2, boundary + after_length / 2, False)
            on = crossing_time(times, drives[after], boundary - before_length / 2, boundary + after_length / 2, True)
            if off is None or on is None:
                missing = before if off is None else after
                raise DriveError(f"{missing} does not cross its threshold near the start of slot {slot}")
            found.append(Gap(slot, phase, before, after, 1e3 * (on - off)))
    return found


def nonoverlap(drive, data, vdd):
    found = gaps(drive, data, vdd)
    limits = thresholds(drive, data, vdd)
    figures = {"nonoverlap_ps": min(one.gap_ps for one in found),
               "gap_greatest_ps": max(one.gap_ps for one in found)}
    for device, points in limits.items():
        for source, threshold in points:
            figures[f"threshold_{device}{round(4 * source / vdd)}_v"] = threshold
    return figures


# the benches

def senses(sized):
    """{switch: True where its control closes it while high}, from the driver's sizing."""
    return {one.switch.name: one.active_high for one in sized}


def benches(sized, design_load_ff):
    """The driver benches that signoff runs, by name."""
    closed = senses(sized)
    return {
        "driver_crossing": Drive("crossing", senses=closed, load_ff=design_load_ff),
        "driver_crossing_long": Drive("crossing", senses=closed, load_ff=design_load_ff, held_open=["M13", "M24"]),
        "driver_nonoverlap": Drive("nonoverlap", senses=closed, load_ff=design_load_ff),
        # at 0.1 ns the phase load lies within 0.15% of its figure at 0.02 ns (Stepwise clock driver, section Design load)
        "array16_load": Drive("load", periods=4, judged_from=2, step_ns=0.1),
    }


# commands

MEASURES = {"crossing": crossing, "nonoverlap": nonoverlap, "load": phase_load}


def format_figures(figures):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def write_bench(folder, name, drive):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}_stimulus.inc").write_text(drive.stimulus())
    (folder / f"{name}.json").write_text(drive.to_json() + "\n")
    return drive


def load_bench(path):
    path = Path(path)
    if not path.is_file():
        raise DriveError(f"{path}: no bench description; run python -m benches build first")
    return Drive.from_json(path.read_text())


def command_measure(arguments):
    drive = load_bench(arguments.bench)
    if drive.kind not in MEASURES:
        raise DriveError(f"{arguments.bench}: a {drive.kind} bench has no measurement here")
    data = read_waveforms(arguments.data, drive.columns())
    sys.stdout.write(format_figures(MEASURES[drive.kind](drive, data, float(arguments.vdd))))


def measure_command(prog, about, data_file, run, label, argv, netlist=False):
    """A measure command: the waveform file, the bench description and vdd (and, with netlist, the
    run's extracted netlist); a DriveError prints with the label and exits 1."""
    parser = argparse.ArgumentParser(prog=prog)
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("measure", help=about)
    one.add_argument("data", help=f"the {data_file} that the deck wrote")
    one.add_argument("--bench", required=True, help="the bench description written beside the stimulus")
    one.add_argument("--vdd", required=True)
    if netlist:
        one.add_argument("--netlist", help="the extracted netlist of the run, for the gate drive by hand")
    arguments = parser.parse_args(argv)
    try:
        run(arguments)
    except DriveError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return measure_command("python3 -m benches.driver", "print a driver bench's figures from its waveforms", DATA_FILE,
                           command_measure, "adl_driver bench", argv)


if __name__ == "__main__":
    sys.exit(main())
