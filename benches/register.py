"""The register bench: the extracted adl_array16 clocked by the extracted driver at the design load
and the design rate, with a single 0 in a stream of 1s, run until the first 1 after the 0 has left
the last slice. D comes from the kit's inverter (the chain's "inverter" source).

The items judged for errors run from the two 1s before the single 0 to the last item after it: with
all ones ("ones", signoff's bench) the first 1 after the 0, which an unfinished precharge after the
evaluated 0 loses first; with "pattern" (the study's clock window) the chain benches' pattern after
the 0; with "alternating" D alternates from the 0 on.

The further arrays of the design load carry the same data as the observed one, so the deck gives
them as one instance with m equal to their number. Between the driver and the arrays each phase
passes an ammeter. A second driver, its controls held open, has its phases driven by the ideal
staircase, and the charge that those sources give it is the driver's own phase capacitance at
each step.

    errors, false_lift_mv        the chain bench's figures over the 64 stages
    register_levels_mv           the worst meeting level on the register load, from its ideal value
    phase_energy_fj              vdd times the charge that the phases take from VDD in their top slots,
                                 the arrays' and the driver's own, a period
    gate_energy_fj               the rest of the driver's energy from VDD, with the sequencer's, a period
    energy_fj_per_bit, energy_fj_per_stage
                                 all that VDD (the driver's and the arrays') and the eighteen control
                                 sources give a period, over the register's bits and over its stages
    cells_fj_per_bit             the energy that the arrays take from the phases through the ammeters,
                                 and from their own VDD, a bit
    phase_drive_fj_per_bit       the rest of the phase energy, a bit: the switches' conduction, the
                                 driver's own phase capacitance and the unequal charge sharing
    gate_drive_fj_per_bit        the gate drive, a bit; the three parts add up to energy_fj_per_bit
    bits                         the register's length, which every per-bit figure depends on
    whole_energy_ratio           ngspice's own integral of the same sources' power over the same
                                 periods, against the sum of the three parts
    activity                     the observed array's output crossings of vdd / 2 over two for each
                                 stage and judged period: 1 at all ones, 0.5 with alternating data
    transitions                  those crossings, counted
    missed_swings                the stages and judged periods in which a stage did not cross both
                                 ways; 0 at all ones
    swing_v                      the least distance between a stage's output levels for 1 and for 0,
                                 read at the next stage's sampling time, over the stages and judged items

Energies are the mean over the judged periods: with all ones, the settled periods before the 0
enters; with alternating data, the periods in which every stage evaluates an item of the alternating
run. The deck integrates the whole once more itself and writes it to WHOLE_FILE beside the waveforms.
"""

import json
import math
import re
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import chain as chain_module
from . import stageenergy
from . import driver as drive_module
from . import waves
from .chain import Chain, array_probes, flat_name
from .driver import Drive, DriveError, delivered_fj, driver_energy, meeting_levels, period_window, step_charges
from adlgen.schedule import PHASES, SLOTS, pattern
from adlgen.driver import closings, switches

DATA_FILE = "register.dat"
WHOLE_FILE = "register_whole.txt"
BENCH = "register"
DECK = Path(__file__).resolve().parent.parent / "benches" / f"{BENCH}.sp"


# the time step of the run: at 0.1 ns the register gives the chain benches' 0.02 ns figures to
# within 0.02 mV of false lift and 0.8% of energy (tt), in a third of the time
STEP_NS = 0.1

# the design rate; at another rate the time step scales with the period, up to MAX_STEP_NS: at 8 ns
# and more most runs below 0.5 MHz stopped with "timestep too small", and at 4 ns those at 0.1 and
# 0.2 MHz still may (Stepwise clock driver, section Break-even load and clock window)
DESIGN_MHZ = 50
MAX_STEP_NS = 4.0

# the case above the clock window that signoff runs at tt (FAST_BENCH, a deck written from DECK)
FAST_MHZ = 85
FAST_BENCH = "register_85mhz"


def step_at(mhz):
    """The time step of a run at a clock rate, in ns."""
    return min(STEP_NS * DESIGN_MHZ / mhz, MAX_STEP_NS)


# the register's length (DR9): an adl_array16 holds 16 bits of four stages each
BITS_PER_ARRAY = 16
STAGES_PER_BIT = 4
DATA = ("ones", "pattern", "alternating")
# D after the single 0 with all ones: the first 1 after it is a judged item
ONES_AFTER_ZERO = [1]
# D's source (benches/chain.py): static CMOS logic from the kit's inverter
SOURCE = "inverter"
# the judged periods of an alternating run; even, so that each stage holds a 1 and a 0 equally often
ALTERNATING_PERIODS = 2


def alternating(items):
    """D alternating 1 and 0 each period after the single 0, for the given number of items."""
    return [1 - index % 2 for index in range(items)]


def after_zero(data, length=None):
    """D's items after the single 0 for each kind of data; length only for alternating data."""
    if data == "ones":
        return list(ONES_AFTER_ZERO)
    if data == "pattern":
        return pattern()
    return alternating(length)


def register_chain(data="ones", schedule=None, step_ns=STEP_NS):
    """The observed array's 64 stages with a single 0 in a stream of 1s, with the chain benches'
    pattern after the 0, or with D alternating from the single 0 on, long enough that every stage
    holds alternating data for ALTERNATING_PERIODS."""
    if data not in DATA:
        raise DriveError(f"data: one of {', '.join(DATA)}, got {data!r}")
    extra = {} if schedule is None else {"schedule": schedule}
    probes = array_probes("xarr", "q", BITS_PER_ARRAY)
    if data != "alternating":
        return Chain(stages=len(probes), probes=probes, pattern=after_zero(data), source=SOURCE, step_ns=step_ns,
                     **extra)
    length = 2
    while True:
        chain = Chain(stages=len(probes), probes=probes, pattern=alternating(length), source=SOURCE, step_ns=step_ns,
                      **extra)
        if len(alternating_periods(chain)) >= ALTERNATING_PERIODS:
            return chain
        length += 2


def alternating_periods(chain):
    """The periods in which every stage evaluates an item of the alternating run, and evaluated one
    the period before, because a stage's precharge spends what its last evaluation took: from the one
    in which the last stage evaluates the item after the single 0 to the one in which the first
    evaluates the last item, the first ALTERNATING_PERIODS of them."""
    first = chain.evaluation_slot(chain.stages - 1, chain.zero_item + 1) // SLOTS
    last = chain.evaluation_slot(0, chain.last_data_item()) // SLOTS
    return list(range(first, last + 1))[:ALTERNATING_PERIODS]


@dataclass
class Register:
    arrays: int
    drive: Drive
    chain: Chain = field(default_factory=register_chain)
    # {switch: inverters in its chain}, for the gate drive by hand
    chain_stages: dict = field(default_factory=dict)
    # the first settled period; the phases start from 0 V
    settled_from: int = 2
    # all ones, the chain benches' pattern after the 0, or D alternating 1 and 0 each period
    # (register_chain)
    data: str = "ones"

    def __post_init__(self):
        if self.data not in DATA:
            raise DriveError(f"data: one of {', '.join(DATA)}, got {self.data!r}")
        if self.chain.pattern != after_zero(self.data, len(self.chain.pattern)):
            raise DriveError(f"chain: a pattern that does not match data {self.data}")
        if not isinstance(self.arrays, int) or self.arrays < 1:
            raise DriveError(f"arrays: a whole number from 1 up, got {self.arrays}")
        if self.drive.kind != "register":
            raise DriveError(f"drive: a register drive expected, got {self.drive.kind}")
        if self.drive.periods != self.chain.items + 1:
            raise DriveError(f"drive: {self.chain.items + 1} periods expected, as the chain runs, got {self.drive.periods}")
        if self.drive.schedule != self.chain.schedule:
            raise DriveError("drive and chain: the same schedule expected")
        if sorted(self.chain_stages) != sorted(self.drive.senses):
            raise DriveError("chain_stages: one for each switch expected")
        if not 1 <= self.settled_from < self.zero_period():
            raise DriveError(f"settled_from: no settled period lies before the 0 enters at period {self.zero_period()}")
        judged = self.energy_periods()
        if not judged or judged[-1] >= self.drive.periods:
            raise DriveError("chain: no judged period lies inside the run")

    def bits(self):
        return BITS_PER_ARRAY * self.arrays

    def stages(self):
        return STAGES_PER_BIT * self.bits()

    def zero_period(self):
        """The period in which the first stage evaluates the single 0."""
        return self.chain.evaluation_slot(0, self.chain.zero_item) // SLOTS

    def energy_periods(self):
        """The judged periods, over which the energy, the activity and the whole are read."""
        if self.data == "alternating":
            return alternating_periods(self.chain)
        return list(range(self.settled_from, self.zero_period()))

    def energy_slots(self):
        return [slot for period in self.energy_periods() for slot in range(period * SLOTS, (period + 1) * SLOTS)]

    # stimulus

    def columns(self):
        currents = [f"i(vam_{phase.lower()})" for phase in PHASES] + [f"i(vself_{phase.lower()})" for phase in PHASES]
        return ([f"v({node})" for node in self.chain.nodes()] + currents + ["i(vvdda)"] +
                self.drive.energy_columns())

    def whole_lines(self):
        """ngspice's own integral of the power of VDD (the driver's and the arrays') and of the
        eighteen control sources over the judged periods, written to WHOLE_FILE."""
        period = self.drive.schedule.period_ns
        periods = self.energy_periods()
        lines = ["let p_whole = -v(vdd)*vvdd#branch - v(vdda)*vvdda#branch"]
        for switch in switches(self.drive.schedule):
            node = f"c_{switch.name.lower()}"
            lines.append(f"let p_whole = p_whole - v({node})*v{node}#branch")
        return lines + [f"meas tran e_whole integ p_whole from={periods[0] * period:.10g}n "
                        f"to={(periods[-1] + 1) * period:.10g}n",
                        f'echo "e_whole $&e_whole" > {WHOLE_FILE}']

    def stimulus(self):
        drive, chain = self.drive, self.chain
        lines = [f"* generated by python -m benches build from the schedule ({self.describe()}); do not edit",
                 f".param further={self.arrays - 1}"]
        lines += drive.control_lines()
        lines += chain.input_lines()

        # the driver that measures its own phase capacitance: every switch open
        for switch in switches(drive.schedule):
            lines.append(f"vself_c_{switch.name.lower()} self_c_{switch.name.lower()} 0 "
                         f"{{vdd*{0 if drive.senses[switch.name] else 1}}}")
        lines += drive.phase_sources(prefix="vself_", node="self_")
        control = waves.control(f"tran {chain.step_ns:g}n {drive.stop_ns():.10g}n 0 {chain.step_ns:g}n", DATA_FILE,
                                self.columns())
        # the whole, integrated by ngspice, before the waveforms are written
        lines += control[:-2] + self.whole_lines() + control[-2:]
        return "\n".join(lines) + "\n"

    def describe(self):
        return (f"{self.arrays} x adl_array16 on adl_driver, {self.drive.describe()}, "
                f"data {''.join(str(self.chain.data(item)) for item in range(self.chain.items))}")

    def to_json(self):
        return json.dumps(asdict(self), indent=1, sort_keys=True)

    @classmethod
    def from_json(cls, text):
        try:
            values = json.loads(text)
            drive = Drive.from_json(json.dumps(values.pop("drive")))
            chain = Chain.from_json(json.dumps(values.pop("chain")))
            return cls(drive=drive, chain=chain, **values)
        except (json.JSONDecodeError, KeyError, TypeError, chain_module.ChainError) as error:
            raise DriveError(f"the bench description is garbled: {error}") from None


def bench(sized, arrays, schedule=None, step_ns=None, data="ones"):
    """The register bench at the design rate, or on another schedule with its own time step, with
    all ones, the chain benches' pattern or alternating data after the single 0."""
    chain = register_chain(data, schedule, step_ns or STEP_NS)
    drive = Drive("register", schedule=chain.schedule, periods=chain.items + 1, senses=drive_module.senses(sized))
    return Register(arrays, drive, chain, {one.switch.name: len(one.chain) for one in sized}, data=data)


def deck_body(register, separate=False, deck=DECK):
    """The bench's deck, less its title and .end, with this register's stimulus in place of the
    include; with separate, the further arrays are instances of their own instead of one with m."""
    from .sim import inline_includes
    text = Path(deck).read_text().split("\n", 1)[1]
    text = inline_includes(text, lambda path: register.stimulus() if path.endswith("_stimulus.inc") else None)
    if separate:
        line = re.search(r"(?m)^xmore .* m=\{further\}$", text)[0]
        copies = [line.replace("xmore ", f"xmore{index} ").replace(" q_more ", f" q_more{index} ").replace(" m={further}", "")
                  for index in range(1, register.arrays)]
        text = text.replace(line, "\n".join(copies))
    return re.sub(r"(?im)^\.end\s*$", "", text)


def simulate(folder, cells, register, corner, separate=False):
    """One ngspice run of the register bench outside signoff, on flat extracted netlists, whose inner
    nets are named as flat_name gives; returns its figures."""
    from . import sim
    sim.run(folder, BENCH, cells + sim.flat_probes(deck_body(register, separate)), corner, timeout_s=4 * 3600)
    return measure(register, read_waveforms(Path(folder) / DATA_FILE, register), corner.vdd, cells,
                   read_whole(Path(folder) / WHOLE_FILE))


# the gate drive by hand

# gate capacitance a um of width at the least length, from 0 V to vdd with the source and drain on
# the rail that the device switches from (ngspice, tt; tests/test_register.py runs it again)
GATE_FF_PER_UM = {"n": 1.69, "p": 1.44}
GATE_LENGTH_UM = 0.13


def _number(text):
    """A SPICE value with its suffix, in base units."""
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    try:
        if text and text[-1] in suffixes:
            return float(text[:-1]) * suffixes[text[-1]]
        return float(text)
    except ValueError:
        raise DriveError(f"not a number: {text}") from None


def subcircuit(text, name):
    """The lines of one subcircuit of a netlist, continuations joined."""
    lines, inside = [], False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(words)
    raise DriveError(f"the netlist holds no whole subcircuit {name}")


def chain_nets(switch, stages):
    """The nets that one switch's pulse charges and discharges: its control input, the nets between
    its chain stages and its gate."""
    return [switch.control] + [f"{switch.name}_{stage}" for stage in range(1, stages)] + [switch.gate]


def switched_capacitance(text, chain_stages, cell="adl_driver"):
    """{switch: fF} of the nets that its pulse swings rail to rail, from an extracted netlist: the
    wiring capacitors on them, and the gate width on them at GATE_FF_PER_UM."""
    lines = subcircuit(text, cell)
    wiring, gates = {}, {}
    for words in lines:
        if words[0][0].lower() == "c" and len(words) >= 4:
            for net in words[1:3]:
                wiring[net.lower()] = wiring.get(net.lower(), 0.0) + _number(words[3]) * 1e15
        elif words[0][0].lower() == "x" and len(words) >= 6 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in values or "l" not in values:
                raise DriveError(f"device {words[0]} has no w or l")
            if abs(_number(values["l"]) * 1e6 - GATE_LENGTH_UM) > 1e-6:
                raise DriveError(f"device {words[0]} is not at the least length; GATE_FF_PER_UM holds only there")
            device = "n" if words[5] == "sg13_lv_nmos" else "p"
            gate = words[2].lower()
            gates[gate] = gates.get(gate, 0.0) + GATE_FF_PER_UM[device] * _number(values["w"]) * 1e6
    found = {}
    for switch in switches():
        nets = [net.lower() for net in chain_nets(switch, chain_stages[switch.name])]
        missing = [net for net in nets if net not in wiring and net not in gates]
        if missing:
            raise DriveError(f"the netlist has no net {', '.join(missing)}")
        found[switch.name] = sum(wiring.get(net, 0.0) + gates.get(net, 0.0) for net in nets)
    return found


def gate_energy_by_hand(text, chain_stages, vdd, schedule=None):
    """fJ a period: each pulse charges and discharges its switch's chain nets once, C vdd^2."""
    capacitance = switched_capacitance(text, chain_stages)
    pulses = {}
    for names in closings(schedule).values():
        for name in names:
            pulses[name] = pulses.get(name, 0) + 1
    return sum(pulses[name] * farads * vdd ** 2 for name, farads in capacitance.items())


# figures

def energies(register, data, vdd):
    """(phase, gate) energy in fJ a period, the mean over the judged periods.

    A phase takes charge from VDD only in its top slot, through its V switch. That charge is what
    its ammeter passes to the arrays in that slot, with the driver's own part, which the open driver
    beside it takes from the ideal staircase in the same slot. The rest of the driver's energy from
    VDD, with the energy of the eighteen control sources, is the gate drive."""
    drive = register.drive
    periods = register.energy_periods()
    slots = register.energy_slots()
    load = step_charges(drive, data, {phase: f"i(vam_{phase.lower()})" for phase in PHASES}, slots, sign=1)
    own = step_charges(drive, data, {phase: f"i(vself_{phase.lower()})" for phase in PHASES}, slots)
    top = sum(sum(charges) for charged in (load, own) for (phase, step), charges in charged.items() if step == (3, 4))
    phase_fj = vdd * top / len(periods)
    return phase_fj, driver_energy(drive, data, vdd, periods) - phase_fj


def parts(register, data, vdd):
    """{part: fJ a period} over the judged periods, which add up to all that VDD and the control
    sources give: the cells (what the arrays take through the ammeters, v i, and from their own VDD),
    the phase drive (the rest of the phases' energy from VDD in their top slots) and the gate drive."""
    times, values = data
    periods = register.energy_periods()
    window = period_window(register.drive, periods)
    taken = 0.0
    for phase in PHASES:
        # an ammeter passes +i to the arrays
        passed = [-amps for amps in values[f"i(vam_{phase.lower()})"]]
        taken += delivered_fj(times, values[f"v({phase.lower()})"], passed, *window) / len(periods)
    own_supply = delivered_fj(times, vdd, values["i(vvdda)"], *window) / len(periods)
    phase_fj, gate_fj = energies(register, data, vdd)
    return {"cells": taken + own_supply, "phase_drive": phase_fj - taken, "gate_drive": gate_fj}


def activity(register, data, vdd):
    """(activity, transitions, missed) of the observed array over the judged periods, as the chain's
    energy reads them (benches/stageenergy.py): 1 at all ones, 0.5 with alternating data."""
    return stageenergy.activity(register.chain, data, vdd, register.energy_periods(), DriveError)


def swing(chain, wave_of):
    """The least distance, over the stages, between a stage's lowest 1 and highest 0, read at the
    next stage's sampling time in the judged items."""
    least = None
    for stage, probe in enumerate(chain.probes):
        levels = {0: [], 1: []}
        for item in chain.judged_items():
            times, volts = wave_of[probe]
            levels[chain.expected(stage, item)].append(
                waves.value_at(times, volts, chain.sample_ns(stage + 1, item), DriveError))
        if not levels[0] or not levels[1]:
            raise DriveError(f"stage {stage + 1} holds no 0 or no 1 in the judged items; its swing can't be read")
        distance = min(levels[1]) - max(levels[0])
        least = distance if least is None else min(least, distance)
    return least


def read_whole(path):
    """ngspice's integral of the whole, in J, from the line that the deck writes."""
    path = Path(path)
    if not path.is_file():
        raise DriveError(f"{path}: no whole-energy file; the deck's measure did not run")
    words = path.read_text().split()
    try:
        if len(words) != 2 or words[0] != "e_whole":
            raise ValueError
        joules = float(words[1])
    except ValueError:
        raise DriveError(f"{path}: not one line 'e_whole <joules>': {path.read_text().strip()[:60]!r}") from None
    if not math.isfinite(joules) or joules <= 0:
        raise DriveError(f"{path}: the whole energy is {joules:g} J, not a positive number")
    return joules


def measure(register, data, vdd, netlist=None, whole_j=None):
    times, values = data
    drive, chain = register.drive, register.chain
    drive_module.check_run(drive, data, vdd)
    if whole_j is None:
        raise DriveError("ngspice's integral of the whole is missing")
    wave_of = {node: (times, values[f"v({node})"]) for node in chain.nodes()}
    try:
        figures = chain_module.measure(chain, wave_of, vdd, ideal_phases=False)
    except chain_module.ChainError as error:
        raise DriveError(str(error)) from None

    found = [one for one in meeting_levels(drive, data, vdd, register.energy_slots()) if one.quarter in (1, 2, 3)]
    phase_fj, gate_fj = energies(register, data, vdd)
    share, transitions, missed = activity(register, data, vdd)
    figures_by_hand = {}
    if netlist is not None:
        hand = gate_energy_by_hand(netlist, register.chain_stages, vdd, drive.schedule)
        figures_by_hand = {"gate_hand_fj": hand, "gate_energy_ratio": gate_fj / hand}
    return figures_by_hand | {"errors": figures["errors"], "false_lift_mv": figures["false_lift_mv"],
            "held_high_v": figures["held_high_v"], "held_low_v": figures["held_low_v"],
            "register_levels_mv": max(one.error_mv for one in found),
            "phase_energy_fj": phase_fj, "gate_energy_fj": gate_fj} | energy_figures(
            register, parts(register, data, vdd), whole_j) | {
            "activity": share, "transitions": transitions, "missed_swings": missed, "swing_v": swing(chain, wave_of)}


def energy_figures(register, split, whole_j):
    """The energy a bit and a stage, the parts a bit, and ngspice's whole (J over the judged
    periods) against the parts' sum. A bit is STAGES_PER_BIT stages (DR9)."""
    whole = sum(split.values())
    if whole <= 0:
        raise DriveError(f"the parts add up to {whole:g} fJ, not a positive energy")
    bits, stages = register.bits(), register.stages()
    return {"bits": bits, "energy_fj_per_bit": whole / bits, "energy_fj_per_stage": whole / stages,
            "cells_fj_per_bit": split["cells"] / bits, "phase_drive_fj_per_bit": split["phase_drive"] / bits,
            "gate_drive_fj_per_bit": split["gate_drive"] / bits,
            "whole_energy_ratio": 1e15 * whole_j / len(register.energy_periods()) / whole}


def read_waveforms(path, register):
    """The register's waveforms; an inner net of the array may be written by its flat name, as an
    extracted netlist names it."""
    columns = register.columns()
    flat = [f"v({flat_name(column[2:-1])})" if column.startswith("v(") else column for column in columns]
    return drive_module.read_waveforms(path, columns, flat)


def command_measure(arguments):
    path = Path(arguments.bench)
    if not path.is_file():
        raise DriveError(f"{path}: no bench description; run python -m benches build first")
    register = Register.from_json(path.read_text())
    data = read_waveforms(arguments.data, register)
    netlist = None
    if arguments.netlist:
        path = Path(arguments.netlist)
        if not path.is_file():
            raise DriveError(f"{path}: no netlist")
        netlist = path.read_text()
    figures = measure(register, data, float(arguments.vdd), netlist, read_whole(Path(arguments.data).with_name(WHOLE_FILE)))
    sys.stdout.write("".join(f"{name} = {value}\n" if isinstance(value, int) else f"{name} = {value:.6g}\n"
                             for name, value in figures.items()))


def write_bench(folder, register, name=BENCH):
    """The stimulus and description that the deck's post reads; for a bench of another name than
    BENCH, its deck too, which is DECK with that name's stimulus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}_stimulus.inc").write_text(register.stimulus())
    (folder / f"{name}.json").write_text(register.to_json() + "\n")
    if name != BENCH:
        (folder / f"{name}.sp").write_text(deck_for(name, register))
    return register


def deck_for(name, register, deck=DECK):
    """DECK under another bench's name: its title names the register's rate and its generator, and
    its include is that bench's stimulus."""
    title, body = Path(deck).read_text().split("\n", 1)
    include = f"/build/benches/{BENCH}_stimulus.inc"
    if body.count(include) != 1:
        raise DriveError(f"{deck}: one include of {include} expected")
    mhz = 1e3 / register.drive.schedule.period_ns
    return (f"{title}, at {mhz:g} MHz (written by python -m benches build from {Path(deck).name}; do not edit)\n"
            + body.replace(include, f"/build/benches/{name}_stimulus.inc"))


def main(argv=None):
    return drive_module.measure_command("python3 -m benches.register", "print the register bench's figures from its "
                                        "waveforms", DATA_FILE, command_measure, "register", argv, netlist=True)


if __name__ == "__main__":
    sys.exit(main())
