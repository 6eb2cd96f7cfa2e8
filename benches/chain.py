"""The chain bench: N P N P ... stages on the schedule's clock, fed a single 0 in a stream of 1s and
then a pseudo-random pattern.

Its stimulus (the four phases and the input) and its sampling times both come from the schedule,
and the figures are read from the waveforms that the deck writes with wrdata:

    errors          stages whose sampled value is wrong in at least one judged data item
    false_lift_mv   the largest move of a floating precharged output towards the value it must not
                    take, from the end of its precharge to the start of its next precharge
    diode_drop_n_mv, diode_drop_p_mv
                    the held level's greatest distance from the phase rail at the end of precharge
    held_high_v, held_low_v
                    the lowest held high of an N stage and the highest held low of a P stage, at
                    their sampling times
    input_high_v, input_low_v
                    the lowest 1 and the highest 0 that a P stage gives the N stage after it, at the
                    end of that N stage's evaluating slot

Each figure is the worst over every judged data item: the single 0, the pattern's runs of up to
five 1s and four 0s, and the first item after each run.

The input stands for one of the sources of Bit slice and arrays, section The D input: "cmos", static
CMOS logic that holds Vdd or 0 V over each item's window, which the chain benches use; "inverter", the
same logic given by the kit's sg13g2_inv_1 on a supply of its own, whose input is the ideal "cmos"
waveform of the inverted data, which the register benches use; and "follow", the stress case, which
follows PH4 for a 1 as a P stage's output would if it had no diode drop.
"""

import argparse
import json
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import waves
from adlgen import kit as kit_module
from adlgen.schedule import PHASES, SLOTS, Schedule, from_saved, pattern

BENCH = "adl_chain"
DATA_FILE = "chain.dat"

# the quarter of vdd at which a stage evaluates, and the one at which it precharges
EVALUATE_QUARTER = {"n": 0, "p": 4}
PRECHARGE_QUARTER = {"n": 4, "p": 0}
# the value that a stage holds when it does not evaluate
PRECHARGED_VALUE = {"n": 1, "p": 0}
SOURCES = ("cmos", "inverter", "follow")
# the kit's gate that gives D in the "inverter" source, and the netlist that holds it (ports Y A VDD VSS)
D_GATE = "sg13g2_inv_1"
STDCELL_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class ChainError(ValueError):
    pass


@dataclass
class Chain:
    schedule: Schedule = field(default_factory=lambda: Schedule(period_ns=20.0))
    stages: int = 8
    # the data items in the run; None takes the least number in which the last data item passes
    # the whole chain
    items: int = None
    zero_item: int = 4
    warm_items: int = 2
    # the bits that follow the single 0, item by item; every later item is a 1
    pattern: list = field(default_factory=pattern)
    source: str = "cmos"
    step_ns: float = 0.02
    # the node of each stage's output in the deck: y1, y2 ... for a chain of lone stages, and an
    # array's inner nets as its schematic names them (array_probes)
    probes: list = None
    # the four phase sources' and VDD's currents written beside the voltages, for the stage's
    # energy (benches/stageenergy.py)
    currents: bool = False

    def __post_init__(self):
        if self.stages < 2:
            raise ChainError(f"stages: at least 2, got {self.stages}")
        if self.source not in SOURCES:
            raise ChainError(f"source: one of {', '.join(SOURCES)}, got {self.source!r}")
        if any(bit not in (0, 1) for bit in self.pattern):
            raise ChainError(f"pattern: bits of 0 and 1 expected, got {self.pattern}")
        self.pattern = list(self.pattern)
        if self.probes is None:
            self.probes = [f"y{stage + 1}" for stage in range(self.stages)]
        if len(self.probes) != self.stages or len(set(self.probes)) != self.stages:
            raise ChainError(f"probes: {self.stages} different nodes expected, got {len(self.probes)}")
        if not 0 <= self.warm_items < self.zero_item:
            raise ChainError(f"zero_item: must lie after the {self.warm_items} warm-up items, got {self.zero_item}")
        if self.items is None:
            self.items = self.last_data_item() + 1
            while self.last_data_item() not in self.judged_items():
                self.items += 1
        if self.last_data_item() not in self.judged_items():
            raise ChainError(f"items: item {self.last_data_item()}, the last of the single 0 and the pattern, "
                             f"does not pass the whole chain in a run of {self.items} items")

    # the chain

    def kind(self, stage):
        return "n" if stage % 2 == 0 else "p"

    def phase(self, stage):
        return self.schedule.stage_phase(stage)

    def last_data_item(self):
        return self.zero_item + len(self.pattern)

    def data(self, item):
        if item == self.zero_item:
            return 0
        if self.zero_item < item <= self.last_data_item():
            return self.pattern[item - self.zero_item - 1]
        return 1

    def expected(self, stage, item):
        """Every stage inverts, so stage k (0 first) holds its input data inverted k + 1 times."""
        return self.data(item) ^ ((stage + 1) % 2)

    # times, all from the schedule

    def _slots_at(self, phase, quarter, first, last):
        return [slot for slot in range(first, last + 1) if self.schedule.quarter(phase, slot % SLOTS) == quarter]

    def evaluation_slot(self, stage, item):
        """Absolute slot in which a stage evaluates a data item: stage 0 in the item's first
        evaluating slot of its phase, each later stage in the first one after the stage before it."""
        slot = self._slots_at(self.phase(0), EVALUATE_QUARTER[self.kind(0)], item * SLOTS, item * SLOTS + SLOTS - 1)[0]
        for later in range(1, stage + 1):
            slot = self._slots_at(self.phase(later), EVALUATE_QUARTER[self.kind(later)], slot + 1, slot + SLOTS)[0]
        return slot

    def precharge_slot(self, stage, item):
        """The last precharging slot of a stage before it evaluates the item."""
        evaluation = self.evaluation_slot(stage, item)
        return self._slots_at(self.phase(stage), PRECHARGE_QUARTER[self.kind(stage)], evaluation - SLOTS, evaluation - 1)[-1]

    def next_precharge_slot(self, stage, item):
        evaluation = self.evaluation_slot(stage, item)
        return self._slots_at(self.phase(stage), PRECHARGE_QUARTER[self.kind(stage)], evaluation + 1, evaluation + SLOTS)[0]

    def slot_start_ns(self, slot):
        return self.schedule.time_at_slot(slot)

    def slot_end_ns(self, slot):
        return self.slot_start_ns(slot + 1)

    def slot_middle_ns(self, slot):
        return (self.slot_start_ns(slot) + self.slot_end_ns(slot)) / 2

    def sample_ns(self, stage, item):
        return self.slot_end_ns(self.evaluation_slot(stage, item))

    def stop_ns(self):
        """The run ends one period after the last item has entered the chain."""
        return self.schedule.period_ns * (self.items + 1)

    def judged_items(self):
        """Items after the warm-up whose whole hold, at every stage, ends inside the run."""
        last = self.stages - 1
        return [item for item in range(self.warm_items, self.items)
                if self.slot_start_ns(self.next_precharge_slot(last, item)) <= self.stop_ns()]

    # stimulus

    def input_phase(self):
        """The phase of the stage that would come before stage 0; the input follows it."""
        return PHASES[(PHASES.index(self.phase(0)) - 1) % len(PHASES)]

    def input_window_ns(self, item):
        """The input's window for an item: from the middle of the bottom slot of the input's phase
        before its top that precedes stage 0's evaluating slot, to the middle of the next bottom slot,
        where the phase is flat at 0 V."""
        phase, evaluation = self.input_phase(), self.evaluation_slot(0, item)
        top = self._slots_at(phase, 4, evaluation - SLOTS, evaluation - 1)[-1]
        start = self._slots_at(phase, 0, top - SLOTS, top - 1)[-1]
        end = self._slots_at(phase, 0, top + 1, top + SLOTS)[0]
        return self.slot_middle_ns(start), self.slot_middle_ns(end)

    def input_item(self, time_ns):
        """The item that the input carries at a time, or None outside every item's window."""
        for item in range(self.items):
            start, end = self.input_window_ns(item)
            if start <= time_ns < end:
                return item
        return None

    def input_pwl(self):
        """The ideal source's points: D itself, or with the "inverter" source, the inverter's input,
        which carries the inverted data."""
        if self.source == "inverter":
            return [(time, self.schedule.vdd - level) for time, level in self._cmos_pwl()]
        return self._cmos_pwl() if self.source == "cmos" else self._follow_pwl()

    def input_lines(self):
        """ngspice lines that drive din: the ideal source, or the kit's inverter on its own supply
        (vvddin, whose energy no figure counts) fed by it."""
        text = " ".join(f"{time:.6g}n {{vdd*{level / self.schedule.vdd:.6g}}}" for time, level in self.input_pwl())
        if self.source != "inverter":
            return [f"vdin din 0 pwl({text})"]
        return [f".include {stdcell_netlist()}", "vvddin vddin 0 {vdd}", f"vdinb dinb 0 pwl({text})",
                f"xdin din dinb vddin 0 {D_GATE}"]

    def _cmos_pwl(self):
        """Static CMOS logic: Vdd for a 1 and 0 V for a 0, held over each item's window, with a
        step of the schedule's edge where the value changes. Before the first window the input holds
        the first item and after the last window the last."""
        vdd, edge = self.schedule.vdd, self.schedule.edge_ns
        starts = [self.input_window_ns(item)[0] for item in range(self.items)]
        # the item whose window holds time 0
        first = max([0] + [item for item, start in enumerate(starts) if start <= 0])
        points = [(0.0, vdd * self.data(first))]
        for item in range(first + 1, self.items):
            before, after = vdd * self.data(item - 1), vdd * self.data(item)
            if after != before:
                points += [(starts[item], before), (starts[item] + edge, after)]
        return points

    def _follow_pwl(self):
        """The stress case: an evaluated P output for a 1 (it follows its phase) and 0 V for a 0."""
        points = []
        for time, level in self.schedule.pwl(self.input_phase(), self.items + 1):
            item = self.input_item(time)
            points.append((time, level if item is not None and self.data(item) else 0.0))
        return points

    def nodes(self):
        return ["din"] + list(self.probes) + [phase.lower() for phase in PHASES]

    def supply_column(self):
        return "i(vvdd)"

    def columns(self):
        """The columns that the run writes: every node's voltage, then the sources' currents."""
        currents = [f"i(v{phase.lower()})" for phase in PHASES] + [self.supply_column()] if self.currents else []
        return [f"v({node})" for node in self.nodes()] + currents

    def stimulus(self):
        """ngspice lines: the four phase sources, the input source and the run."""
        vdd = self.schedule.vdd
        lines = [f"* generated by python -m benches build from the schedule ({self.describe()}); do not edit"]

        def source(name, node, points):
            text = " ".join(f"{time:.6g}n {{vdd*{level / vdd:.6g}}}" for time, level in points)
            lines.append(f"{name} {node} 0 pwl({text})")

        for phase in PHASES:
            source(f"v{phase.lower()}", phase.lower(), self.schedule.pwl(phase, self.items + 1))
        lines += self.input_lines()
        lines += waves.control(f"tran {self.step_ns:g}n {self.stop_ns():.10g}n 0 {self.step_ns:g}n", DATA_FILE,
                               self.columns())
        return "\n".join(lines) + "\n"

    def describe(self):
        schedule = self.schedule
        return (f"{schedule.shape}, {1e3 / schedule.period_ns:g} MHz, edge {schedule.edge_ns:g} ns, "
                f"slots {':'.join(f'{share:g}' for share in schedule.slot_shares)}, {self.stages} stages, "
                f"{self.source} input, data {''.join(str(self.data(item)) for item in range(self.items))}")

    # saved form, so that the measurement reads what was simulated

    def to_json(self):
        return json.dumps(asdict(self), indent=1, sort_keys=True)

    @classmethod
    def from_json(cls, text):
        try:
            values = json.loads(text)
            values["schedule"] = from_saved(values["schedule"])
            return cls(**values)
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ChainError(f"the chain description is garbled: {error}") from None


def stdcell_netlist():
    """The kit's standard-cell netlist, which holds D_GATE."""
    try:
        path = kit_module.kit_root() / STDCELL_NETLIST
    except kit_module.KitError as error:
        raise ChainError(str(error)) from None
    if not path.is_file():
        raise ChainError(f"{path}: the kit's standard-cell netlist is missing; the inverter source needs {D_GATE}")
    return path


def array_probes(instance, output, bits):
    """Each stage's output in an array instance, by the array's and the slice's schematic names:
    x<bit>.n1 to n3 inside a slice, b<bit> between slices, and the bench's own net at Q."""
    probes = []
    for bit in range(bits):
        probes += [f"{instance}.x{bit + 1}.n{index}" for index in range(1, 4)]
        probes.append(f"{instance}.b{bit + 1}" if bit < bits - 1 else output)
    return probes


# the chain benches: eight lone stages, and the two arrays with the single 0 and the pattern through
# every stage, all fed by static CMOS logic
# the time step of signoff's chain benches; at 0.1 ns they give the figures of 0.02 ns to within
# 1 mV at tt and ss (ADL stage on the staircase, section Time step)
BENCH_STEP_NS = 0.1

BENCHES = {
    BENCH: lambda: Chain(step_ns=BENCH_STEP_NS),
    "adl_array4_chain": lambda: Chain(stages=16, probes=array_probes("xarr", "q", 4), step_ns=BENCH_STEP_NS),
    "adl_array16_chain": lambda: Chain(stages=64, probes=array_probes("xarr", "q", 16), step_ns=BENCH_STEP_NS),
    # the stress case: the input follows PH4 for a 1
    "adl_chain_follow": lambda: Chain(source="follow", step_ns=BENCH_STEP_NS),
}


def write_bench(folder, chain=None, name=BENCH):
    """The stimulus that benches/NAME.sp includes, and the description that its post reads."""
    chain = chain or BENCHES[name]()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}_stimulus.inc").write_text(chain.stimulus())
    (folder / f"{name}.json").write_text(chain.to_json() + "\n")
    return chain


# the waveforms

def read_waveforms(path, nodes):
    """{node: (times in ns, volts)} from a wrdata file with one time column and a header line."""
    wanted = [f"v({node})" for node in nodes]
    # an inner net of an extracted (flat) netlist is named with its path joined by '_', so a probe of
    # xarr.x1.n1 is written as xarr.x1_n1 there
    flat = [f"v({flat_name(node)})" for node in nodes]
    times, columns = waves.read(path, wanted, ChainError, flat)
    return {node: (times, column) for node, column in zip(nodes, columns)}


def read_columns(path, chain):
    """(times in ns, {column: values}) of every column that the chain's run writes, the voltages
    under v(node) and the currents under i(source)."""
    columns = chain.columns()
    flat = [f"v({flat_name(column[2:-1])})" if column.startswith("v(") else column for column in columns]
    times, values = waves.read(path, columns, ChainError, flat)
    return times, dict(zip(columns, values))


def flat_name(node):
    """A probe's name in a flat extracted netlist: the instance, then the rest of the path joined by '_'."""
    instance, _, rest = node.partition(".")
    return f"{instance}.{rest.replace('.', '_')}" if rest else node


def value_at(wave, time_ns):
    times, volts = wave
    return waves.value_at(times, volts, time_ns, ChainError)


def extreme(wave, start_ns, end_ns, pick):
    """The least or greatest value in a window, the window's ends included."""
    times, volts = wave
    inside = [volt for time, volt in zip(times, volts) if start_ns < time < end_ns]
    return pick([value_at(wave, start_ns), value_at(wave, end_ns), *inside])


@dataclass
class Held:
    stage: int
    item: int
    kind: str
    precharged_v: float
    sampled_v: float
    lift_mv: float

    def drop_mv(self, vdd):
        return 1e3 * (vdd - self.precharged_v if self.kind == "n" else self.precharged_v)


def is_wrong(chain, stage, item, volts, vdd):
    """A sampled level on the wrong side of vdd / 2 for the value that the stage must hold."""
    return (volts > vdd / 2) != bool(chain.expected(stage, item))


def check_run(chain, waves, vdd, ideal_phases=True):
    """Refuses waveforms that end before the run, or whose ideal phases do not peak at the vdd asked
    for. A driver's phases overshoot as its switches open, so the register bench checks them itself."""
    for phase in PHASES if ideal_phases else ():
        top = max(waves[phase.lower()][1])
        if abs(top - vdd) > 0.01 * vdd:
            raise ChainError(f"{phase} peaks at {top:.3f} V, not at the vdd of {vdd:g} V that was asked for")
    end = waves["din"][0][-1]
    if end < chain.stop_ns() * (1 - 1e-6):
        raise ChainError(f"the waveforms end at {end:g} ns, before the run's end at {chain.stop_ns():g} ns: truncated")


def sampled_levels(chain, waves):
    """Each stage's sampled level at each judged item: [(item, data, [volts by stage])]."""
    return [(item, chain.data(item), [value_at(waves[chain.probes[stage]], chain.sample_ns(stage, item))
                                      for stage in range(chain.stages)])
            for item in chain.judged_items()]


def measure(chain, waves, vdd, ideal_phases=True):
    """The bench's figures from waveforms: {name: value}."""
    check_run(chain, waves, vdd, ideal_phases)
    wrong_stages, held, given = set(), [], {0: [], 1: []}
    for item, _, levels in sampled_levels(chain, waves):
        for stage, sampled in enumerate(levels):
            wave = waves[chain.probes[stage]]
            kind = chain.kind(stage)
            if is_wrong(chain, stage, item, sampled, vdd):
                wrong_stages.add(stage)
            if kind == "n" and stage > 0:
                # what the P stage before gives this N stage, when this one has evaluated
                value = chain.expected(stage - 1, item)
                given[value].append(value_at(waves[chain.probes[stage - 1]], chain.sample_ns(stage, item)))
            if chain.expected(stage, item) != PRECHARGED_VALUE[kind]:
                continue
            start = chain.slot_end_ns(chain.precharge_slot(stage, item))
            end = chain.slot_start_ns(chain.next_precharge_slot(stage, item))
            precharged = value_at(wave, start)
            if kind == "n":
                lift = precharged - extreme(wave, start, end, min)
            else:
                lift = extreme(wave, start, end, max) - precharged
            held.append(Held(stage, item, kind, precharged, sampled, 1e3 * lift))

    kinds = {held_one.kind for held_one in held}
    if kinds != {"n", "p"}:
        raise ChainError("the run holds no precharged output of an N and a P stage; no lift or drop can be read")
    if not given[0] or not given[1]:
        raise ChainError("no P stage gives the N stage after it both a 0 and a 1 in the judged items")
    of = {kind: [one for one in held if one.kind == kind] for kind in ("n", "p")}
    return {
        "errors": len(wrong_stages),
        "false_lift_mv": max(one.lift_mv for one in held),
        "diode_drop_n_mv": max(one.drop_mv(vdd) for one in of["n"]),
        "diode_drop_p_mv": max(one.drop_mv(vdd) for one in of["p"]),
        "held_high_v": min(one.sampled_v for one in of["n"]),
        "held_low_v": max(one.sampled_v for one in of["p"]),
        "input_high_v": min(given[1]),
        "input_low_v": max(given[0]),
    }


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return "\n".join(lines) + "\n"


def format_levels(chain, levels, vdd):
    """A table of the sampled levels, one line an item; a level on the wrong side of vdd / 2 is starred."""
    lines = ["item data " + " ".join(f"{probe:>8}" for probe in chain.probes)]
    for item, data, volts in levels:
        marks = ["*" if is_wrong(chain, stage, item, volt, vdd) else " " for stage, volt in enumerate(volts)]
        lines.append(f"{item:4d} {data:4d} " + " ".join(f"{volt:7.3f}{mark}" for volt, mark in zip(volts, marks)))
    return "\n".join(lines) + "\n"


def load(arguments):
    chain = Chain.from_json(Path(arguments.chain).read_text()) if Path(arguments.chain).is_file() else None
    if chain is None:
        raise ChainError(f"{arguments.chain}: no chain description; run python -m benches build first")
    return chain, read_waveforms(arguments.data, chain.nodes())


def command_levels(arguments):
    chain, waves = load(arguments)
    check_run(chain, waves, float(arguments.vdd))
    sys.stdout.write(format_levels(chain, sampled_levels(chain, waves), float(arguments.vdd)))


def command_measure(arguments):
    chain, waves = load(arguments)
    sys.stdout.write(format_figures(measure(chain, waves, float(arguments.vdd))))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.chain")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, run, about in (("measure", command_measure, "print the chain bench's figures from its waveforms"),
                             ("levels", command_levels, "print each stage's sampled level at each judged item")):
        one = commands.add_parser(name, help=about)
        one.add_argument("data", help=f"the {DATA_FILE} that the deck wrote")
        one.add_argument("--chain", required=True, help="the chain description written beside the stimulus")
        one.add_argument("--vdd", required=True)
        one.set_defaults(run=run)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except ChainError as error:
        print(f"adl_chain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
