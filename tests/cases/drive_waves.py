"""Writes the driver benches' waveform cases from the schedule: ideal phases, whose levels the cases
move at chosen steps, and for the non-overlap cases switch gates with sharp edges and threshold
probes with known thresholds.

A phase holds each slot's level until STEP_DELAY_NS after the slot ends and then steps over
EDGE_NS, so that the bench reads the level of the step before, as it does behind a real switch's
chain delay. A gate switches in GATE_EDGE_NS, GATE_OFF_NS before the end of its switch's slot and
GATE_ON_NS after its start, which puts every gap at GATE_OFF_NS + GATE_ON_NS unless a case moves
one closing earlier.

    python3 tests/cases/drive_waves.py    (rewrites the drive_*.dat files in tests/cases)
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from benches.driver import PROBE_CURRENT_A, PROBE_QUARTERS, Drive  # noqa: E402
from adlgen.driver import closings, switches  # noqa: E402
from adlgen.schedule import PHASES, SLOTS  # noqa: E402

VDD = 1.2
STEP_DELAY_NS = 0.15
EDGE_NS = 0.2
GATE_EDGE_NS = 0.001
GATE_OFF_NS = 0.05
GATE_ON_NS = 0.05

# each probe's threshold (V) by device and source level in quarters of vdd
THRESHOLDS = {"n": {0: 0.45, 1: 0.50, 2: 0.55}, "p": {4: 0.45, 3: 0.50}}

# crossing cases: {(phase, absolute slot): mV added to the level that the step into the slot reaches}
CROSSING_CASES = {
    "drive_crossing_60p5mv": {("PH2", 16): 60.5},
    "drive_crossing_59p5mv": {("PH2", 16): 59.5},
    # unequal errors on two phases, in both orders: PH1 at vdd/4 and PH3 at 3vdd/4
    "drive_crossing_40_50": {("PH1", 9): 40.0, ("PH3", 23): -50.0},
    "drive_crossing_50_40": {("PH1", 9): 50.0, ("PH3", 23): -40.0},
}

# non-overlap cases: {(switch, absolute slot into which it closes): ns by which its gate turns on early}
GAP_CASES = {
    "drive_gaps_40_70": {("Q14", 9): 0.060, ("T23", 17): 0.030},
    "drive_gaps_70_40": {("Q14", 9): 0.030, ("T23", 17): 0.060},
    # overlaps just past and gaps just inside the bound of 0 ps
    "drive_gap_minus_2ps": {("M13", 10): 0.102},
    "drive_gap_plus_2ps": {("M13", 10): 0.098},
}


def crossing_drive():
    return Drive("crossing", senses={switch.name: True for switch in switches()}, load_ff=100.0)


def nonoverlap_drive():
    return Drive("nonoverlap", senses={switch.name: True for switch in switches()}, load_ff=100.0)


def phase_points(drive, phase, moves):
    """(ns, V) of a phase: each slot's level, moved where the case says, stepping late."""
    schedule = drive.schedule
    last = drive.periods * SLOTS + 1
    points = [(0.0, schedule.level(phase, 0) + moves.get((phase, 0), 0.0) / 1e3)]
    for slot in range(1, last + 1):
        before = points[-1][1]
        after = schedule.level(phase, slot % SLOTS) + moves.get((phase, slot), 0.0) / 1e3
        start = drive.boundary_ns(slot) + STEP_DELAY_NS
        points += [(start, before), (start + EDGE_NS, after)]
    return points


def gate_points(drive, switch, early):
    """(ns, V) of a switch's gate: high for an NMOS while it conducts, low for a PMOS."""
    on, off = (VDD, 0.0) if switch.device == "n" else (0.0, VDD)
    closes = closings(drive.schedule)
    points = [(0.0, off)]
    for slot in range(drive.periods * SLOTS + 1):
        if switch.name not in closes[slot % SLOTS]:
            continue
        start = drive.boundary_ns(slot) + GATE_ON_NS - early.get((switch.name, slot), 0.0)
        end = drive.boundary_ns(slot + 1) - GATE_OFF_NS
        points += [(start, off), (start + GATE_EDGE_NS, on), (end, on), (end + GATE_EDGE_NS, off)]
    return points


def probe_points(drive, device, quarter):
    """(ns, A) of a probe's drain current: it reaches PROBE_CURRENT_A as the gate ramp reaches its
    threshold, and grows linearly through it."""
    stop = drive.stop_ns()
    crossing = stop * THRESHOLDS[device][quarter] / VDD
    return [(0.0, 0.0), (stop, PROBE_CURRENT_A * stop / crossing)]


def value(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def write(path, drive, columns):
    # every column is piecewise linear, so its breakpoints are all the points needed
    times = sorted({round(time, 6) for points in columns.values() for time, _ in points})
    header = "time " + " ".join(columns)
    lines = [f"# written by tests/cases/{Path(__file__).name}; do not edit", header]
    for time in times:
        lines.append(f"{time * 1e-9:.9e} " + " ".join(f"{value(points, time):.9e}" for points in columns.values()))
    path.write_text("\n".join(lines) + "\n")


def supply_points(drive):
    """(ns, A) of the driver's supply current: 1 mA out of VDD for 1 ns from 1 ns into each period,
    1.2 pJ a period at 1.2 V, as a source's current reads (into its + node)."""
    points = [(0.0, 0.0)]
    for period in range(drive.periods + 1):
        start = period * drive.schedule.period_ns + 1.0
        points += [(start, 0.0), (start + 0.001, -1e-3), (start + 1.0, -1e-3), (start + 1.001, 0.0)]
    return points


def write_crossing(path, moves):
    drive = crossing_drive()
    columns = {f"v({phase.lower()})": phase_points(drive, phase, moves) for phase in PHASES}
    add_supplies(drive, columns)
    assert list(columns) == drive.columns()
    write(path, drive, columns)


def add_supplies(drive, columns):
    """The supply current, and the control inputs held at vdd with no current, so that they peak at
    the vdd of the run and give nothing."""
    for column in drive.energy_columns():
        if column == "i(vvdd)":
            columns[column] = supply_points(drive)
        else:
            columns[column] = [(0.0, VDD if column.startswith("v(") else 0.0)]


def write_gaps(path, early):
    drive = nonoverlap_drive()
    columns = {f"v({phase.lower()})": phase_points(drive, phase, {}) for phase in PHASES}
    for switch in switches(drive.schedule):
        columns[f"v(xdrv.g_{switch.name.lower()})"] = gate_points(drive, switch, early)
    for device, quarters in PROBE_QUARTERS.items():
        for quarter in quarters:
            columns[f"i(vprobe_{device}{quarter}_d)"] = probe_points(drive, device, quarter)
    add_supplies(drive, columns)
    assert list(columns) == drive.columns()
    write(path, drive, columns)


def main():
    for name, moves in CROSSING_CASES.items():
        write_crossing(HERE / f"{name}.dat", moves)
    for name, early in GAP_CASES.items():
        write_gaps(HERE / f"{name}.dat", early)


if __name__ == "__main__":
    main()
