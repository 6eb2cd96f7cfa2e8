import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import kit as kit_module
from . import chain, lef, netlist, params, schedule, template
from .stage import RoomError, Stage

STAGES = {"adl_invn": "n", "adl_invp": "p"}


def build_stage(kit, name, values, gds_folder, lef_folder):
    numbers = params.check_stage(kit, values)
    layout = db.Layout()
    layout.dbu = 0.001
    stage = Stage(kit, STAGES[name], numbers, name)
    stage.create_layout(layout)
    gds_folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_folder / f"{name}.gds"))
    if lef_folder is not None:
        lef_folder.mkdir(parents=True, exist_ok=True)
        lef.write(lef_folder / f"{name}.lef", name, stage.pitch, stage.height, stage.canvas.metal)
    return stage


def command_build(arguments):
    kit = kit_module.load()
    out = Path(arguments.out)
    for name in STAGES:
        stage = build_stage(kit, name, dict(template.DEFAULTS), out / "gds", out / "lef")
        print(f"{name}: {stage.pitch:.2f} x {stage.height:.2f} um, "
              f"clock to output metal {stage.clock_to_output_um():.3f} um")
    bench = chain.write_bench(out / "benches")
    print(f"{chain.BENCH}: stimulus in {out / 'benches'} ({bench.describe()})")


def command_cell(arguments):
    kit = kit_module.load()
    values = {name: getattr(arguments, name) for name in template.DEFAULTS}
    stage = build_stage(kit, arguments.name, values, Path(arguments.out) / "gds", None)
    print(f"{arguments.name}: clock to output metal {stage.clock_to_output_um():.3f} um")


def command_variants(arguments):
    kit = kit_module.load()
    chosen = list(params.variants(kit).items())
    for path in arguments.cases:
        chosen += params.accepted_sets(kit, path)

    for variant, values in chosen:
        for name, stage in write_variant(kit, Path(arguments.out) / variant, values).items():
            print(f"{variant} {name}: clock to output metal {stage.clock_to_output_um():.3f} um")


def write_variant(kit, folder, values):
    """Both stages of one parameter set: GDS in folder/gds and the netlister's schematics in folder/cells."""
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    stages = {}
    for name, kind in STAGES.items():
        stages[name] = build_stage(kit, name, values, folder / "gds", None)
        (folder / "cells" / f"{name}.spice").write_text(netlist.stage(kit, kind, values, name))
    return stages


def command_netlist(arguments):
    kit = kit_module.load()
    values = {name: getattr(arguments, name) for name in template.DEFAULTS}
    sys.stdout.write(netlist.stage(kit, STAGES[arguments.name], values, arguments.name))


def command_vectors(arguments):
    for vector in schedule.lone_stage_vectors(STAGES[arguments.name]):
        print(vector)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adlgen")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="every cell on the default parameters")
    build.add_argument("--out", default="build")
    build.set_defaults(run=command_build)

    for verb, run, about in (("cell", command_cell, "one variant into OUT/gds"),
                             ("netlist", command_netlist, "the schematic of one variant")):
        one = commands.add_parser(verb, help=about)
        one.add_argument("name", choices=sorted(STAGES))
        one.add_argument("--out", default="build")
        for name, default in template.DEFAULTS.items():
            one.add_argument(f"--{name}", default=default)
        one.set_defaults(run=run)

    extremes = commands.add_parser("variants", help="the least, greatest and two-finger variants, with schematics")
    extremes.add_argument("--out", default="build/variants")
    extremes.add_argument("--cases", action="append", default=[], metavar="FILE",
                          help="further parameter sets, as tests/cases/stage_sets.toml holds them")
    extremes.set_defaults(run=command_variants)

    vectors = commands.add_parser("vectors", help="signoff logic vectors of a lone stage")
    vectors.add_argument("name", choices=sorted(STAGES))
    vectors.set_defaults(run=command_vectors)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (params.ParameterError, RoomError, kit_module.KitError) as error:
        print(f"adlgen: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
