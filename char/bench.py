from dataclasses import dataclass

import numpy as np

from . import measure
from .cells import PIN_LOAD, QUICK_SLEW
from .search import Search
from .spice import Run, ramp

NS = 1e-9
START = 0.3 * NS
# a state change that only sets up the next edge is given this long to settle
GAP = 2.0 * NS
# windows of charge start and end this far from an edge, where no current flows
MARGIN = 0.02 * NS
# a disturbance of the held or written level beyond this share of the supply fails a constraint
DISTURBANCE = 0.1


def length(slew):
    """How long a straight ramp of this 20-80% slew lasts."""
    return slew / 0.6


@dataclass
class Point:
    """The runs of one grid point and the reading of their waves."""

    runs: list
    read: object


def stimulus(cell, corner, levels, edges):
    """The PWL sources of a run. levels: each input's start level; edges: (pin, time, slew).
    CLK_N follows CLK, turning at the same times with the same slew."""
    found = []
    for pin in cell.inputs:
        owner = "CLK" if pin == "CLK_N" else pin
        start = 1 - levels["CLK"] if pin == "CLK_N" else levels[pin]
        found.append((pin, ramp(start, [(time, slew) for name, time, slew in edges if name == owner], 0.0, corner.vdd)))
    return tuple(found)


def settle(cell, load, slew):
    """Time for the output to settle after an input edge: the edge, then some output time constants."""
    return length(slew) + 0.5 * NS + 10 * load * cell.ohms


def step_for(stop):
    return max(2e-12, stop / 150)


def _closed(cell):
    return 1 - cell.open_level


# delay, slew and energy

def delay_point(cell, corner, arc, slew, load):
    """The runs that make both output edges of an arc at one grid point. read gives
    {output rising: (delay, slew, energy)}, each edge from its slowest side state."""
    wait = settle(cell, load, slew)
    ramp_half = length(slew) / 2
    runs, measured = [], []
    if arc == "data":
        # each edge from the operating point and again after the other edge has settled
        first = START + ramp_half
        second = first + wait
        for level in (0, 1):
            levels = {cell.data: level} | ({"CLK": cell.open_level} if cell.latch else {})
            edges = [(cell.data, first, slew), (cell.data, second, slew)]
            runs.append(Run(stimulus(cell, corner, levels, edges), load, second + wait, step_for(second + wait)))
            measured.append([(first, bool(level), second - ramp_half - MARGIN), (second, not level, second + wait)])
    else:
        # latch: open with D high, close, let D fall, open (Q_N rises); close, let D rise, open (Q_N falls)
        levels = {"D": 1, "CLK": cell.open_level}
        quick = length(QUICK_SLEW) / 2
        close_one = START + quick
        open_one = close_one + 2 * GAP + ramp_half
        close_two = open_one + wait
        open_two = close_two + 2 * GAP + ramp_half
        edges = [("CLK", close_one, QUICK_SLEW), ("D", close_one + GAP, QUICK_SLEW), ("CLK", open_one, slew),
                 ("CLK", close_two, QUICK_SLEW), ("D", close_two + GAP, QUICK_SLEW), ("CLK", open_two, slew)]
        runs.append(Run(stimulus(cell, corner, levels, edges), load, open_two + wait, step_for(open_two + wait)))
        measured.append([(open_one, True, close_two - quick - MARGIN), (open_two, False, open_two + wait)])

    def read(waves):
        found = {True: [], False: []}
        for wave, edges in zip(waves, measured):
            for edge, rising, end in edges:
                delay, output_slew = measure.delay_and_slew(wave, cell.output, rising, corner.vdd, edge, end)
                drawn = measure.energy(wave, corner.vdd, edge - ramp_half - MARGIN, end)
                found[rising].append((delay, output_slew, drawn - load * corner.vdd ** 2 * rising))
        return {rising: measure.slowest(records) for rising, records in found.items()}

    return Point(runs, read)


# constraints

def constraint_point(cell, corner, kind, rising, related_slew, constrained_slew):
    """A search for a setup or hold of D against the closing clock edge, or for the width of the
    clock pulse that writes the latch (then the slews are both the clock's and rising names the
    written level). The disturbance is the distance of Q_N from where a far-off event leaves it."""
    if kind == "pulse":
        return _pulse(cell, corner, rising, related_slew)
    clock, data = length(related_slew), length(constrained_slew)
    low = -(clock + data) / 2 - 0.3 * NS
    high = (clock + data) / 2 + 0.5 * NS
    far = high + GAP
    # D must turn within the open time, and Q_N is read after every D edge has settled
    close = START + clock / 2 + far + data / 2 + GAP
    read_at = close + clock / 2 + max(0.0, far if kind == "hold" else -low) + data / 2 + GAP
    stop = read_at + 0.05 * NS
    levels = {"D": 0 if rising else 1, "CLK": cell.open_level}

    def run(offset):
        moved = close - offset if kind == "setup" else close + offset
        edges = [("CLK", close, related_slew), ("D", moved, constrained_slew)]
        return Run(stimulus(cell, corner, levels, edges), PIN_LOAD, stop, step_for(stop))

    return _Constraint(cell, corner, Search(low, high, DISTURBANCE), run, far, read_at)


def least_pulse(slew):
    """The least width, between 50% points, of a pulse on two ramps of this slew: its edges are
    summed where they overlap, and below half a ramp the pulse never reaches its 50% point. One
    picosecond over half the ramp keeps its peak above that point."""
    return length(slew) / 2 + 0.001 * NS


def _pulse(cell, corner, written, slew):
    """The latch closed with the other level stored, D turned to the written one, then a pulse.
    Where the least pulse that has a width at all writes already, the search's floor is the answer
    and says so (floored)."""
    edge = length(slew)
    quick = length(QUICK_SLEW) / 2
    low = least_pulse(slew)
    high = edge + 1.0 * NS
    far = high + GAP
    close = START + quick
    pulse = close + 2 * GAP + edge / 2
    read_at = pulse + far + edge / 2 + GAP
    stop = read_at + 0.05 * NS
    # Q_N written high takes D low
    levels = {"D": 1 if written else 0, "CLK": cell.open_level}

    def run(width):
        edges = [("CLK", close, QUICK_SLEW), ("D", close + GAP, QUICK_SLEW), ("CLK", pulse, slew), ("CLK", pulse + width, slew)]
        return Run(stimulus(cell, corner, levels, edges), PIN_LOAD, stop, step_for(stop))

    return _Constraint(cell, corner, Search(low, high, DISTURBANCE, floor=True), run, far, read_at)


class _Constraint:
    def __init__(self, cell, corner, search, run, far, read_at):
        self.cell, self.corner, self.search, self.run, self.far, self.read_at = cell, corner, search, run, far, read_at
        self.reference = None

    @property
    def done(self):
        return self.search.done

    def runs(self):
        asked = self.search.asked()
        return [self.run(self.far)] * (self.reference is None) + [self.run(offset) for offset in asked]

    def take(self, waves):
        if self.reference is None:
            self.reference, waves = waves[0].at(self.cell.output, self.read_at), waves[1:]
        self.search.take([measure.level_error(wave, self.cell.output, self.corner.vdd, self.read_at, self.reference)
                          for wave in waves])

    def result(self):
        return self.search.result()

    @property
    def floored(self):
        """Whether the result is the search's low end, which passed already."""
        return self.search.floored


# pins: capacitance and the energy of edges that leave the output alone

def pin_point(cell, corner, slew):
    """Runs that turn each input over, with the output moving or not. read gives
    {(pin, rising, output moves): [(capacitance, energy)]} for the edges of this slew."""
    edge, quick = length(slew), length(QUICK_SLEW)
    wait = edge + GAP
    runs, measured = [], []

    def add(levels, edges):
        stop = max(time for _, time, _ in edges) + wait
        runs.append(Run(stimulus(cell, corner, levels, edges), PIN_LOAD, stop, step_for(stop)))
        measured.append(sorted((time, pin, given) for pin, time, given in edges))

    first = START + edge / 2
    if not cell.latch:
        add({cell.data: 0}, [(cell.data, first, slew), (cell.data, first + wait, slew)])
    else:
        # D while closed, holding either level; the clock closing and opening on either level of D
        for level in (0, 1):
            close = START + quick / 2
            add({"D": level, "CLK": cell.open_level}, [("CLK", close, QUICK_SLEW), ("D", close + GAP + edge / 2, slew),
                                                       ("D", close + GAP + edge / 2 + wait, slew)])
            add({"D": level, "CLK": cell.open_level}, [("CLK", first, slew), ("CLK", first + wait, slew)])
        # D and the clock as they move Q_N
        add({"D": 0, "CLK": cell.open_level}, [("D", first, slew), ("D", first + wait, slew)])
        add({"D": 1, "CLK": cell.open_level}, [("CLK", first, slew), ("D", first + wait, slew), ("CLK", first + 2 * wait, slew),
                                               ("CLK", first + 3 * wait, slew), ("D", first + 4 * wait, slew),
                                               ("CLK", first + 5 * wait, slew)])

    def read(waves):
        found = {}
        for wave, run, events in zip(waves, runs, measured):
            ends = [time for time, _, _ in events[1:]] + [run.stop]
            for (time, pin, given), end in zip(events, ends):
                if given != slew:
                    continue
                start = time - length(given) / 2 - MARGIN
                end -= length(slew) / 2 + MARGIN if end < run.stop else 0
                moved = _moves(wave, cell, corner, start, end)
                pins = ["CLK", "CLK_N"] if pin == "CLK" else [pin]
                for name in pins:
                    rising = wave.at(name, end) > corner.vdd / 2
                    found.setdefault((name, rising, moved), []).append(
                        (measure.capacitance(wave, name, corner.vdd, start, end),
                         measure.energy(wave, corner.vdd, start, end) / len(pins)))
        return found

    return Point(runs, read)


def _moves(wave, cell, corner, start, end):
    return abs(wave.at(cell.output, end) - wave.at(cell.output, start)) > corner.vdd / 2


def output_capacitance(cell, corner):
    """Q_N driven from outside while the element is closed: its charge over the swing."""
    edge = length(QUICK_SLEW)
    first = START + edge / 2 + GAP
    stop = first + 2 * GAP
    levels = {pin: 0 for pin in cell.inputs} | ({"CLK": _closed(cell)} if cell.latch else {})
    sources = stimulus(cell, corner, levels, []) + ((cell.output, ramp(0, [(first, QUICK_SLEW), (first + GAP, QUICK_SLEW)], 0.0, corner.vdd)),)
    run = Run(sources, 0.0, stop, step_for(stop))

    def read(waves):
        wave, = waves
        return np.mean([measure.capacitance(wave, cell.output, corner.vdd, time - edge, time + GAP - edge)
                        for time in (first, first + GAP)])

    return Point([run], read)


def leakage_states(cell, corner):
    """[(when, {pin: volts})]: every input level, and for a latch the stored level while closed."""
    states = []
    for data in (0, 1):
        if not cell.latch:
            states.append((cell.when(data), {cell.data: data * corner.vdd, cell.output: (1 - data) * corner.vdd}))
            continue
        for clock in (0, 1):
            for stored in ((1 - data,) if clock == cell.open_level else (0, 1)):
                levels = {"D": data, "CLK": clock, "CLK_N": 1 - clock, cell.output: stored}
                states.append((cell.when(data, clock, stored), {pin: level * corner.vdd for pin, level in levels.items()}))
    return states
