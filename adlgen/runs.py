"""signoff runs side by side, as many at once as this process may use cores, with a failure when
any one of them fails. Each configuration writes its report into its own folder, and each run's
output is printed whole when it ends.

    python3 -m adlgen.runs signoff/bits.toml signoff/variants.toml -- --only drc,lvs
"""

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path


class RunsError(ValueError):
    pass


@dataclass
class Run:
    config: str
    seconds: float = 0.0
    status: int = None
    output: str = ""
    errors: str = ""

    def verdict(self):
        lines = self.output.strip().splitlines()
        return lines[-1].strip() if lines else "no output"


def plan(configs):
    if not configs:
        raise RunsError("no configuration given")
    for config in configs:
        if not Path(config).is_file():
            raise RunsError(f"{config}: no such configuration")
    return [Run(config) for config in configs]


def cores():
    return len(os.sched_getaffinity(0))


def run_all(runs, extra=(), jobs=None, signoff="signoff", show=print):
    """Run every run, jobs at a time; show() gets each one's output as it ends. Returns the runs
    that failed: a non-zero exit, or a command that could not start."""
    def one(run):
        start = time.monotonic()
        try:
            done = subprocess.run([signoff, "run", run.config, *extra], capture_output=True, text=True)
            run.status, run.output, run.errors = done.returncode, done.stdout, done.stderr
        except OSError as error:
            run.status, run.errors = 127, f"{signoff}: {error}"
        run.seconds = time.monotonic() - start
        show(f"== {run.config}: exit {run.status}, {run.seconds:.0f} s\n{(run.output + run.errors).rstrip()}")
        return run

    with ThreadPoolExecutor(max_workers=jobs or cores()) as pool:
        list(pool.map(one, runs))
    return [run for run in runs if run.status != 0]


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    extra = []
    if "--" in argv:
        extra = argv[argv.index("--") + 1:]
        argv = argv[:argv.index("--")]
    parser = argparse.ArgumentParser(prog="python3 -m adlgen.runs")
    parser.add_argument("configs", nargs="*", metavar="CONFIG")
    parser.add_argument("--jobs", type=int, help="runs at once; the cores this process may use by default")
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    arguments = parser.parse_args(argv)
    if arguments.jobs is not None and arguments.jobs < 1:
        parser.error(f"--jobs: at least 1, got {arguments.jobs}")

    try:
        runs = plan(arguments.configs)
    except RunsError as error:
        print(f"runs: {error}", file=sys.stderr)
        return 1
    jobs = arguments.jobs or cores()
    print(f"{len(runs)} signoff runs, {min(jobs, len(runs))} at once", flush=True)
    failed = run_all(runs, extra, jobs, arguments.signoff, show=lambda text: print(text, flush=True))

    print("\n== runs")
    for run in runs:
        print(f"{'FAIL' if run.status else 'ok  '}  {run.seconds:6.0f} s  {run.config}: {run.verdict()}")
    if failed:
        print(f"runs: {len(failed)} of {len(runs)} failed: {', '.join(run.config for run in failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
