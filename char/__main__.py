import argparse
import shutil
import sys
import time
from pathlib import Path

from . import characterise, liberty, spice
from .cells import CELLS, CONSTRAINT_SLEWS, CORNERS, QUICK_SLEW

NS = 1e-9


def floored(job, found):
    """Lines that name each pulse width whose search found the least width that has a 50% point
    at all writing already, and whether that is the Liberty's entry (the worse of both levels)."""
    lines = []
    for at, slew in enumerate(CONSTRAINT_SLEWS):
        levels = [rising for kind, rising, key in job.floored if kind == "pulse" and key == (at,)]
        if not levels:
            continue
        least = min(found["pulse", rising][at,] for rising in levels)
        which = " and ".join("high" if rising else "low" for rising in sorted(levels, reverse=True))
        entry = "which is" if len(levels) == 2 else "and the other level's width is"
        lines.append(f"{job.cell.name} at {job.corner.name}, {slew:g} ns slew: a CLK pulse writes Q_N {which} at the "
                     f"least width that has a 50% point at all, {least / NS:.6g} ns (half a ramp and 1 ps), "
                     f"{entry} the min_pulse_width entry")
    return lines


def command_build(arguments):
    started = time.monotonic()
    names = arguments.cells or list(CELLS)
    corners = arguments.corners or list(CORNERS)
    unknown = [name for name in names if name not in CELLS] + [name for name in corners if name not in CORNERS]
    if unknown:
        raise spice.CharError(f"unknown cell or corner: {' '.join(unknown)}")
    netlists = {name: spice.read_netlist(Path(arguments.netlists) / f"{name}.spice", name) for name in names}
    areas = {name: liberty.area(Path(arguments.lef) / f"{name}.lef") for name in names}
    jobs = [characterise.Job(CELLS[name], CORNERS[corner][0], netlists[name], arguments.work) for corner in corners for name in names]
    workers = arguments.jobs or characterise.cores()
    results = characterise.run(jobs, workers)
    for job in jobs:
        for line in floored(job, results[job.cell.name, job.corner.name]):
            print(line)
    # the files name only what shapes them, so that they are equal however many workers ran
    command = f"python -m char build --netlists {arguments.netlists} --lef {arguments.lef}"
    command += "".join(f" --{key} {' '.join(getattr(arguments, key))}" for key in ("cells", "corners") if getattr(arguments, key))
    out = Path(arguments.out)
    for corner in corners:
        path = out / f"{CORNERS[corner][1]}.lib"
        liberty.write(path, CORNERS[corner][1], CORNERS[corner][0], [CELLS[name] for name in names], results, areas, QUICK_SLEW, command)
        print(f"wrote {path}")
        if arguments.copy:
            Path(arguments.copy).mkdir(parents=True, exist_ok=True)
            shutil.copy(path, Path(arguments.copy) / path.name)
            print(f"copied it to {arguments.copy}/")
    print(f"characterised {len(names)} cells at {len(corners)} corners in {time.monotonic() - started:.0f} s on {workers} workers")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char", description="Liberty of the C2MOS row cells from ngspice")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="characterise the cells and write one Liberty file a corner")
    build.add_argument("--netlists", default="build/extracted", help="the folder of CELL.spice netlists to characterise")
    build.add_argument("--lef", default="build/lef", help="the folder of CELL.lef abstracts that give the areas")
    build.add_argument("--out", default="build/lib")
    build.add_argument("--copy", help="a folder to copy the Liberty files into as well")
    build.add_argument("--work", default="build/char", help="the folder of the ngspice decks and logs")
    build.add_argument("--jobs", type=int, help="ngspice sessions at once (default: the cores this process may use)")
    build.add_argument("--cells", nargs="+", choices=sorted(CELLS))
    build.add_argument("--corners", nargs="+", choices=sorted(CORNERS))
    build.set_defaults(function=command_build)
    arguments = parser.parse_args(argv)
    try:
        arguments.function(arguments)
    except spice.CharError as error:
        sys.exit(f"char: {error}")


if __name__ == "__main__":
    main()
