import argparse
import sys
from pathlib import Path

from adlgen import driver, params, template
from adlgen import kit as kit_module
from adlgen.schedule import Schedule
from adlgen.stage import RoomError

from . import chain, register, stepwise
from . import driver as drive


def command_build(arguments):
    kit = kit_module.load()
    out = Path(arguments.out) / "benches"
    sized = driver.Driver(kit, params.check_driver(kit, dict(template.DRIVER_DEFAULTS))).sized
    for name in chain.BENCHES:
        bench = chain.write_bench(out, name=name)
        print(f"{name}: stimulus in {out} ({bench.describe()})")
    for name, bench in drive.benches(sized, template.DESIGN_LOAD_FF).items():
        drive.write_bench(out, name, bench)
        print(f"{name}: stimulus in {out} ({bench.describe()})")
    driven = register.write_bench(out, register.bench(sized, template.DESIGN_ARRAYS))
    print(f"{register.BENCH}: stimulus in {out} ({driven.describe()})")
    fast = register.bench(sized, template.DESIGN_ARRAYS, Schedule(period_ns=1e3 / register.FAST_MHZ),
                          register.step_at(register.FAST_MHZ))
    register.write_bench(out, fast, name=register.FAST_BENCH)
    print(f"{register.FAST_BENCH}: deck and stimulus in {out} ({fast.describe()})")
    bench = stepwise.write_bench(out)
    print(f"{stepwise.BENCH}: stimulus in {out} ({bench.describe()})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="the stimulus and description of every bench that signoff runs")
    build.add_argument("--out", default="build", help="the folder whose benches/ receives them")
    build.set_defaults(run=command_build)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (params.ParameterError, RoomError, kit_module.KitError, drive.DriveError, chain.ChainError) as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
