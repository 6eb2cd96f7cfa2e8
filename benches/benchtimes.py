"""The run time of every bench run in a signoff run folder, read from the times at which signoff
wrote each run's command lines and logs: a run starts with its first command line (run.log.cmd,
or command.log.cmd for a bench given as a command) and ends with its last log (the deck's, then
the post script's). Mismatch samples of one corner are summed on one line.

    python3 -m benches.benchtimes build/signoff/adl
"""

import argparse
import re
import sys
from pathlib import Path


class BenchTimesError(ValueError):
    pass


# the command line that starts a run: a deck's, or a bench's own command
FIRST = ("run.log.cmd", "command.log.cmd")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<number>\d+)$")


def run_seconds(folder):
    """Seconds from a run's first command line to its last log."""
    starts = [path.stat().st_mtime for path in map(folder.joinpath, FIRST) if path.is_file()]
    ends = [path.stat().st_mtime for path in folder.glob("*.log")]
    if len(starts) != 1:
        raise BenchTimesError(f"{folder}: {' or '.join(FIRST)} expected, one of them, so the run's start is unknown")
    if not ends:
        raise BenchTimesError(f"{folder}: no log (*.log), so the run did not end")
    seconds = max(ends) - starts[0]
    if seconds < 0:
        raise BenchTimesError(f"{folder}: its last log is older than its first command line")
    return seconds


def bench_times(signoff_folder):
    """{bench: {corner: [seconds of each run]}}, a corner's mismatch samples in one list."""
    spec = Path(signoff_folder) / "spec"
    if not spec.is_dir():
        raise BenchTimesError(f"{spec}: no such folder; signoff has run no bench there")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise BenchTimesError(f"{bench}: holds no run")
        for run in runs:
            sample = SAMPLE.match(run.name)
            corner = f"{sample['corner']} samples" if sample else run.name
            found.setdefault(bench.name, {}).setdefault(corner, []).append(run_seconds(run))
    if not found:
        raise BenchTimesError(f"{spec}: holds no bench")
    return found


def table(found):
    lines = [f"{'bench':24} {'corner':12} {'runs':>4} {'seconds':>8} {'longest':>8}"]
    for bench, corners in found.items():
        for corner, seconds in corners.items():
            lines.append(f"{bench:24} {corner:12} {len(seconds):4} {sum(seconds):8.0f} {max(seconds):8.0f}")
    total = sum(sum(seconds) for corners in found.values() for seconds in corners.values())
    lines.append(f"{'all benches':24} {'':12} {'':4} {total:8.0f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.benchtimes")
    parser.add_argument("folders", nargs="+", help="signoff's run folders, build/signoff/NAME")
    arguments = parser.parse_args(argv)
    try:
        for folder in arguments.folders:
            print(f"{folder}\n{table(bench_times(folder))}")
    except (BenchTimesError, OSError) as error:
        print(f"benchtimes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
