"""Writes the chain bench's waveform cases: ideal stage outputs, slot by slot, from the schedule.

Each output holds its precharged level (vdd less DROP_N for an N stage, DROP_P for a P stage) in
its precharging slot. Where it evaluates it follows its phase. Where it holds, it sits at the
precharged level moved by a lift towards its wrong value, the whole lift at its evaluating slot and
a third of it in the slots around. The lifts of the held outputs are the cases' own.

    python3 tests/cases/chain_waves.py    (rewrites the .dat files in tests/cases)
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from adlgen.chain import PRECHARGED_VALUE, Chain  # noqa: E402
from adlgen.schedule import SLOTS  # noqa: E402

DROP_N = 0.350
DROP_P = 0.250

# case name: {stage: lift in mV} for the held outputs of the single 0; other held outputs lift 40 mV
CASES = {
    "chain_lift_101mv": {3: 101.0},
    "chain_lift_99mv": {3: 99.0},
    "chain_lifts_80_120": {2: 80.0, 5: 120.0},
    "chain_lifts_120_80": {2: 120.0, 5: 80.0},
}
OTHER_LIFT_MV = 40.0


def output_levels(chain, stage, lifts, vdd):
    """{absolute slot: volts} of one stage output over the run."""
    kind = chain.kind(stage)
    phase = chain.phase(stage)
    precharged = vdd - DROP_N if kind == "n" else DROP_P
    toward_wrong = -1 if kind == "n" else 1
    last_slot = int(round(chain.stop_ns() / chain.schedule.period_ns)) * SLOTS
    levels = {slot: precharged for slot in range(last_slot)}
    for item in range(chain.items):
        start = chain.precharge_slot(stage, item)
        end = chain.next_precharge_slot(stage, item)
        evaluation = chain.evaluation_slot(stage, item)
        holds = chain.expected(stage, item) == PRECHARGED_VALUE[kind]
        lift = lifts.get(stage, OTHER_LIFT_MV) / 1e3
        for slot in range(start + 1, min(end, last_slot)):
            if holds:
                share = 1.0 if slot == evaluation else 1 / 3
                levels[slot] = precharged + toward_wrong * lift * share
            else:
                levels[slot] = chain.schedule.level(phase, slot % SLOTS)
    return levels


def write_case(path, lifts, chain=None):
    chain = chain or Chain()
    vdd = chain.schedule.vdd
    nodes = chain.nodes()
    outputs = {f"y{stage + 1}": output_levels(chain, stage, lifts, vdd) for stage in range(chain.stages)}
    inputs = chain.input_pwl()
    phases = {node: chain.schedule.pwl(node.upper(), chain.items + 1) for node in nodes if node.startswith("ph")}

    def pwl_at(points, time):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[-1][1]

    # three points a slot: after its step, in its middle and at its end, where the outputs take
    # the slot's level; an output's step thus spans one edge, as the phases' steps do
    points = [(0.0, 0)]
    for slot in range(int(round(chain.stop_ns() / chain.schedule.period_ns)) * SLOTS):
        start, end = chain.slot_start_ns(slot), chain.slot_end_ns(slot)
        points += [(start + chain.schedule.edge_ns, slot), ((start + end) / 2, slot), (end, slot)]
    lines = ["time " + " ".join(f"v({node})" for node in nodes)]
    for time, slot in points:
        row = []
        for node in nodes:
            if node == "din":
                row.append(pwl_at(inputs, time))
            elif node in phases:
                row.append(pwl_at(phases[node], time))
            else:
                row.append(outputs[node][slot])
        lines.append(f"{time * 1e-9:.6e} " + " ".join(f"{value:.6f}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    for name, lifts in CASES.items():
        write_case(HERE / f"{name}.dat", lifts)


if __name__ == "__main__":
    main()
