"""Writes register_levels_tt.toml, the figures of the register-load levels case, from two signoff runs
at tt: the array16_load bench (each step's capacitance of one adl_array16) and the register bench
(the driver's own capacitance at each step, from its open twin, and the phase levels that the
driver reaches on the register load over the settled all-ones periods).

    python3 tests/cases/register_levels.py LOAD_DIR REGISTER_DIR COMMIT

LOAD_DIR and REGISTER_DIR are the tt run folders that signoff sim leaves, and COMMIT names the
commit that they ran on.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from benches import driver as drive  # noqa: E402
from benches import register  # noqa: E402
from adlgen.schedule import PHASES, SLOTS  # noqa: E402

VDD = 1.2


def main():
    load_dir, register_dir, commit = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    load = drive.load_bench(HERE.parent.parent / "build/benches/array16_load.json")
    figures = drive.phase_load(load, drive.read_waveforms(load_dir / drive.DATA_FILE, load.columns()), VDD)

    bench = register.Register.from_json((HERE.parent.parent / "build/benches/register.json").read_text())
    data = register.read_waveforms(register_dir / register.DATA_FILE, bench)
    slots = bench.energy_slots()
    own = drive.step_charges(bench.drive, data, {phase: f"i(vself_{phase.lower()})" for phase in PHASES}, slots)
    times, values = data

    lines = [f"# written by python3 tests/cases/{Path(__file__).name} from the signoff runs of array16_load and",
             f"# register at tt on commit {commit}; do not edit", "",
             f"arrays = {bench.arrays}", "", "[array_ff]"]
    for name, value in figures.items():
        if name.count("_") == 2 and name.split("_")[1].startswith(("up", "down")):
            lines.append(f"{name[:-3]} = {value:.2f}")
    lines += ["", "[driver_ff]"]
    for (phase, step), charges in sorted(own.items()):
        rising = step[1] > step[0]
        name = drive.STEP_NAMES[step]
        lines.append(f"{phase.lower()}_{name} = {sum(charges) / len(charges) / ((1 if rising else -1) * VDD / 4):.2f}")
    # each phase's level at the end of every slot of the first settled period, read as the crossing
    # bench reads it
    lines += ["", "[levels_v]"]
    first = bench.energy_periods()[0] * SLOTS
    for slot in range(first - 1, first + SLOTS):
        read = bench.drive.read_ns(slot)
        row = ", ".join(f"{drive.value_at(times, values[f'v({phase.lower()})'], read):.4f}" for phase in PHASES)
        lines.append(f"slot_{slot} = [{row}]")
    (HERE / "register_levels_tt.toml").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
