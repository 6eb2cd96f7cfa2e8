import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from . import kit as kit_module
from . import configs, driver, lef, netlist, params, pcells, picture, row, schedule, template
from .slice import Array, Slice
from .stage import RoomError, Stage

STAGES = {"adl_invn": "n", "adl_invp": "p"}


def write_part(part, gds_folder, lef_folder, metal, ports=None, site=None):
    """Draw a stage, slice, array, driver or row cell into its own layout, write its GDS, and its
    LEF from the metal that metal() lists, when a LEF folder is given; a row cell's LEF names its
    site."""
    layout = db.Layout()
    layout.dbu = 0.001
    part.create_layout(layout)
    gds_folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_folder / f"{part.name}.gds"))
    if lef_folder is not None:
        lef_folder.mkdir(parents=True, exist_ok=True)
        lef.write(lef_folder / f"{part.name}.lef", part.name, part.pitch, part.height, metal(), ports, site=site)
    return part


def build_row(part, gds_folder, lef_folder):
    return write_part(part, gds_folder, lef_folder, part.metal, part.ports, template.ROW_SITE)


def build_stage(kit, name, values, gds_folder, lef_folder, cell=None):
    stage = Stage(kit, STAGES[name], params.check_stage(kit, values), cell or name)
    return write_part(stage, gds_folder, lef_folder, lambda: stage.canvas.metal)


def build_slice(kit, values, gds_folder, lef_folder, cell="adl_slice"):
    part = Slice(kit, params.check_stage(kit, values), cell)
    return write_part(part, gds_folder, lef_folder, lambda: part.canvas.metal)


def build_array(kit, name, values, bits, gds_folder, lef_folder, slice_cell="adl_slice"):
    array = Array(kit, params.check_stage(kit, values), params.check_bits(bits), name, slice_cell)
    return write_part(array, gds_folder, lef_folder, array.metal)


def build_driver(kit, values, gds_folder, lef_folder, name="adl_driver"):
    part = driver.Driver(kit, params.check_driver(kit, values), name)
    return write_part(part, gds_folder, lef_folder, part.metal, lef.driver_ports(driver.controls()))


def describe_driver(part):
    width = max(sized.width for sized in part.sized)
    return (f"{part.name}: {part.pitch:.2f} x {part.height:.2f} um, {len(part.sized)} switches, "
            f"{part.device_count()} transistor fingers, widest switch {width:g} um")


def folders_to_write(option, *folders):
    """Refuse an output folder that is a file or lies under one, before anything is written; a
    folder that does not exist yet is made when it is written into."""
    for folder in folders:
        for above in (Path(folder), *Path(folder).parents):
            if above.is_dir():
                break
            if above.exists():
                raise params.ParameterError(f"{option}: {above} is a file, not a folder")


def file_to_write(option, path):
    """Refuse a file to write whose folder does not exist or that is itself a folder, before
    anything is written."""
    path = Path(path)
    if path.is_dir():
        raise params.ParameterError(f"{option}: {path} is a folder, not a file")
    if not path.parent.is_dir():
        what = "is a file, not a folder" if path.parent.exists() else "does not exist"
        raise params.ParameterError(f"{option}: the folder {path.parent} of {path.name} {what}")


def command_build(arguments):
    out = Path(arguments.out)
    folders_to_write("build --out", out / "gds", out / "lef")
    kit = kit_module.load()
    values = dict(template.DEFAULTS)
    for name in STAGES:
        stage = build_stage(kit, name, values, out / "gds", out / "lef")
        print(f"{name}: {stage.pitch:.2f} x {stage.height:.2f} um, "
              f"clock to output metal {stage.clock_to_output_um():.3f} um")
    part = build_slice(kit, values, out / "gds", out / "lef")
    print(f"{part.name}: {part.pitch:.2f} x {part.height:.2f} um, "
          f"clock to output metal {part.clock_to_output_um():.3f} um")
    for name, bits in template.ARRAYS.items():
        array = build_array(kit, name, values, bits, out / "gds", out / "lef")
        print(f"{name}: {array.bits} slices, {array.pitch:.2f} x {array.height:.2f} um")
    part = build_driver(kit, dict(template.DRIVER_DEFAULTS), out / "gds", out / "lef")
    print(describe_driver(part))
    numbers = params.check_row(kit, dict(template.ROW_DEFAULTS))
    for name in row.CELLS:
        print(build_row(row.cell(kit, name, numbers), out / "gds", out / "lef").describe())


# the folder under which cell and driver put each variant in a folder of its own; build writes
# the default cells into build/gds, which signoff reads
VARIANT_OUT = "build/variant"


def variant_folder(out, name, values, defaults):
    """A variant's own folder under out, named for the cell and the parameters that differ from
    the defaults, so that no variant lands on the default cells that build writes."""
    changed = [f"{key}_{value}" for key, value in values.items() if value != defaults[key]]
    return Path(out) / "-".join([name, *(changed or ["default"])])


def command_cell(arguments):
    values = {name: getattr(arguments, name) for name in template.DEFAULTS}
    folder = variant_folder(arguments.out, arguments.name, values, template.DEFAULTS)
    folders_to_write("cell --out", folder / "gds")
    kit = kit_module.load()
    stage = build_stage(kit, arguments.name, values, folder / "gds", None)
    print(f"{arguments.name}: {folder / 'gds' / (arguments.name + '.gds')}, "
          f"clock to output metal {stage.clock_to_output_um():.3f} um")


def write_driver(kit, values, folder, name="adl_driver"):
    """A driver variant's layout in folder/gds and its schematic, from the netlister, in folder/cells."""
    part = build_driver(kit, values, folder / "gds", None, name)
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    (folder / "cells" / f"{name}.spice").write_text(netlist.driver(kit, values, name))
    return part


# every cell that the library builds, with the command that builds it and the folder of its GDS
BUILT = {**{name: ("make cells", "build/gds")
            for name in (*STAGES, "adl_slice", *template.ARRAYS, "adl_driver", *row.CELLS)},
         **{f"adl_array{bits}": ("python -m adlgen bits", "build/bits/gds") for bits in template.BITS},
         f"adl_driver_array{template.BITS[0]}": ("python -m adlgen bits", "build/bits/gds"),
         "c2mos_sr": ("make block", "build/c2mos_sr")}

# a GDS cell name, SPICE subcircuit name and file name alike
CELL_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def check_driver_name(name):
    """A driver variant's name: a cell name of its own, so that no other cell's layout or schematic,
    nor the folder of another cell's variant, is written over."""
    if not CELL_NAME.match(name):
        raise params.ParameterError(f"driver --name: {name!r} is not a cell name (a letter, then letters, "
                                    f"digits and underscores)")
    taken = (set(BUILT) | set(pcells.PCELLS)) - {"adl_driver"}
    if name in taken:
        raise params.ParameterError(f"driver --name: {name} is another cell of the library; give the driver "
                                    f"a name of its own")


def command_driver(arguments):
    """One driver variant: its layout, its schematic from the netlister, and its switch table. The
    name and the table's path are checked before anything is written."""
    check_driver_name(arguments.name)
    values = {name: getattr(arguments, name) for name in template.DRIVER_DEFAULTS}
    folder = variant_folder(arguments.out, arguments.name, values, template.DRIVER_DEFAULTS)
    folders_to_write("driver --out", folder / "gds", folder / "cells")
    if arguments.table:
        file_to_write("driver --table", arguments.table)
    kit = kit_module.load()
    part = write_driver(kit, values, folder, arguments.name)
    print(f"{describe_driver(part)}, in {folder}")
    if arguments.table:
        Path(arguments.table).write_text(driver.table(part.sized, kit.rule("Gat_a")))
    for sized in part.sized:
        switch = sized.switch
        print(f"{switch.name:4} {switch.device}mos {sized.fingers} x {sized.finger_w:g} um  "
              f"{' - '.join(switch.nets):10} chain {':'.join(map(str, sized.chain)):7} "
              f"closed while {switch.control} is {'high' if sized.active_high else 'low'}")


def command_driver_variants(arguments):
    """The driver at the ends of its parameters and on further sets, each with its schematic, all
    in one folder under names that carry the variant's."""
    check_sets_output(arguments, "gds", "cells")
    kit = kit_module.load()
    chosen = list(params.driver_variants(kit).items())
    for path in arguments.cases:
        chosen += params.accepted_sets(kit, path, params.check_driver, template.DRIVER_DEFAULTS)
    cells = []
    for variant, values in chosen:
        name = f"adl_driver_{variant}"
        print(f"{variant} {describe_driver(write_driver(kit, values, Path(arguments.out), name))}")
        cells.append((name, " ".join(driver.ports())))
    if arguments.config:
        Path(arguments.config).write_text(configs.cells_config(
            "driver-variants", DRIVER_VARIANTS_ABOUT, "driver-variants", arguments.out, cells))


DRIVER_VARIANTS_ABOUT = """the driver at the ends of its ring and switch width and on the sets of
tests/cases/driver_sets.toml, for drc and lvs; each schematic is written by the netlister from
the same parameters"""


def check_sets_output(arguments, *folders):
    """The folders and the configuration file of variants, driver-variants or row-variants, checked
    before any set is drawn."""
    out = Path(arguments.out)
    folders_to_write(f"{arguments.command} --out", *(out / folder for folder in folders))
    if arguments.config:
        file_to_write(f"{arguments.command} --config", arguments.config)


def command_variants(arguments):
    check_sets_output(arguments, "gds", "cells")
    kit = kit_module.load()
    chosen = list(params.variants(kit).items())
    for path in arguments.cases:
        chosen += params.accepted_sets(kit, path)

    cells = []
    for variant, values in chosen:
        suffix = f"_{variant}"
        for name, part in write_variant(kit, Path(arguments.out), values, suffix).items():
            print(f"{variant} {name}: clock to output metal {part.clock_to_output_um():.3f} um")
        cells += [(name + suffix, ports) for name, ports in VARIANT_PORTS.items()]
    if arguments.config:
        Path(arguments.config).write_text(configs.cells_config(
            "variants", VARIANTS_ABOUT, "variants", arguments.out, cells))


VARIANTS_ABOUT = """variants at the edges of the parameter range and on the sets of tests/cases/stage_sets.toml,
for drc and lvs: both stages, the slice, and the 16-bit array with its open ends (DR7); the
schematics are written by the netlister from the same parameters"""

# the array that every variant draws, beside the stages and the slice (DR7: the array's open ends
# and its seams at each ring and spacing)
VARIANT_ARRAY = "adl_array16"
VARIANT_PORTS = {"adl_invn": netlist.PORTS, "adl_invp": netlist.PORTS,
                 "adl_slice": netlist.SLICE_PORTS, VARIANT_ARRAY: netlist.SLICE_PORTS}


def write_variant(kit, folder, values, suffix=""):
    """Both stages, the slice and the 16-bit array of one parameter set: GDS in folder/gds and the
    netlister's schematics in folder/cells, every cell's name ending in the suffix, so that the
    cells of many sets can share one folder and one signoff run."""
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    parts = {}
    for name, kind in STAGES.items():
        parts[name] = build_stage(kit, name, values, folder / "gds", None, name + suffix)
        (folder / "cells" / f"{name}{suffix}.spice").write_text(netlist.stage(kit, kind, values, name + suffix))
    slice_name = "adl_slice" + suffix
    parts["adl_slice"] = build_slice(kit, values, folder / "gds", None, slice_name)
    (folder / "cells" / f"{slice_name}.spice").write_text(netlist.slice_cell(slice_name, suffix))
    bits = template.ARRAYS[VARIANT_ARRAY]
    build_array(kit, VARIANT_ARRAY + suffix, values, bits, folder / "gds", None, slice_name)
    (folder / "cells" / f"{VARIANT_ARRAY}{suffix}.spice").write_text(
        netlist.array_cell(int(bits), VARIANT_ARRAY + suffix, slice_name))
    return parts


def write_design(kit, folder, values):
    """A stage design as the stage study extracts it with signoff/design.toml: write_variant's cells
    and adl_array4 beside them, under their own names."""
    parts = write_variant(kit, folder, values)
    build_array(kit, "adl_array4", values, template.ARRAYS["adl_array4"], folder / "gds", None)
    (folder / "cells" / "adl_array4.spice").write_text(netlist.array_cell(int(template.ARRAYS["adl_array4"])))
    return parts


def command_row_variants(arguments):
    """The row cells at the ends of their widths and on further sets: GDS, LEF and the netlister's
    schematics in one folder, every cell named for its set. Every set is checked before any is
    drawn."""
    check_sets_output(arguments, "gds", "cells", "lef")
    kit = kit_module.load()
    folder = Path(arguments.out)
    chosen = list(params.row_variants(kit).items())
    for path in arguments.cases:
        chosen += params.accepted_sets(kit, path, params.check_row, template.ROW_DEFAULTS)
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    cells = []
    for variant, values in chosen:
        numbers = params.check_row(kit, values)
        for kind in row.CELLS:
            part = build_row(row.cell(kit, kind, numbers, f"{kind}_{variant}"), folder / "gds", folder / "lef")
            (folder / "cells" / f"{part.name}.spice").write_text(netlist.row_cell(kit, kind, values, part.name))
            cells.append((part.name, " ".join(port for port, _, _ in part.ports)))
        print(f"{variant}: wn {numbers['wn']:g} um, wp {numbers['wp']:g} um")
    if arguments.config:
        Path(arguments.config).write_text(configs.cells_config(
            "row-variants", ROW_VARIANTS_ABOUT, "row-variants", arguments.out, cells, row=True))


ROW_VARIANTS_ABOUT = """the row cells at the ends of their NMOS and PMOS widths, together and each alone, and on the
sets of tests/cases/row_sets.toml, for drc and lvs; each schematic is written by the netlister
from the same parameters"""


def command_bits(arguments):
    """Arrays at the least and the greatest bits on the default parameters, each schematic whole,
    and the least array abutted to the driver's right edge."""
    folder = Path(arguments.out)
    folders_to_write("bits --out", folder / "gds", folder / "cells")
    kit = kit_module.load()
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    values = dict(template.DEFAULTS)
    for bits in template.BITS:
        name = f"adl_array{bits}"
        array = build_array(kit, name, values, str(bits), folder / "gds", None)
        whole = netlist.stages(kit, values) + netlist.slice_cell() + netlist.array_cell(bits)
        (folder / "cells" / f"{name}.spice").write_text(whole)
        print(f"{name}: {array.bits} slices, {array.pitch:.2f} x {array.height:.2f} um")

    bits = template.BITS[0]
    layout = db.Layout()
    layout.dbu = 0.001
    part = driver.Driver(kit, params.check_driver(kit, dict(template.DRIVER_DEFAULTS)))
    array = Array(kit, params.check_stage(kit, values), bits)
    top = driver.abut(kit, layout, part, array, DRIVEN)
    layout.write(str(folder / "gds" / f"{DRIVEN}.gds"))
    whole = (netlist.stages(kit, values) + netlist.slice_cell() + netlist.array_cell(bits)
             + netlist.driver(kit, dict(template.DRIVER_DEFAULTS)) + netlist.driven(bits, DRIVEN))
    (folder / "cells" / f"{DRIVEN}.spice").write_text(whole)
    print(f"{DRIVEN}: {top.dbbox().width():.2f} x {template.HEIGHT:.2f} um")


# the driver with the least array at its right edge, for drc and lvs of the abutment
DRIVEN = f"adl_driver_array{template.BITS[0]}"


def command_netlist(arguments):
    kit = kit_module.load()
    values = {name: getattr(arguments, name) for name in template.DEFAULTS}
    sys.stdout.write(netlist.stage(kit, STAGES[arguments.name], values, arguments.name))


# slices in each cell that a chain of slices makes
SLICES = {"adl_slice": 1, **{name: int(bits) for name, bits in template.ARRAYS.items()}}


def command_vectors(arguments):
    if arguments.name in STAGES:
        vectors = schedule.lone_stage_vectors(STAGES[arguments.name])
    else:
        vectors = schedule.slice_logic_vectors(SLICES[arguments.name])
    for vector in vectors:
        print(vector)


def picture_width(text):
    """The picture's width in pixels: a whole number of at least 1."""
    try:
        width = int(text)
    except ValueError:
        raise params.ParameterError(f"picture --width: {text!r} is not a whole number of pixels") from None
    if width < 1:
        raise params.ParameterError(f"picture --width: {text} is less than 1 pixel")
    return width


def missing_layout(name, gds):
    """Why a cell's layout is not there to render, and what builds it."""
    if name not in BUILT:
        return f"no layout to render: {gds}; give --gds the folder that holds {name}.gds"
    maker, folder = BUILT[name]
    if folder == "build/gds":
        return f"no layout to render: {gds}; run {maker} first"
    return f"no layout to render: {gds}; {name} is built by {maker} into {folder}: run it, then give --gds {folder}"


def command_picture(arguments):
    width = picture_width(arguments.width)
    folders_to_write("picture --out", Path(arguments.out).parent)
    if Path(arguments.out).is_dir():
        raise params.ParameterError(f"picture --out: {arguments.out} is a folder, not a file")
    gds = Path(arguments.gds) / f"{arguments.name}.gds"
    if not gds.is_file():
        raise kit_module.KitError(missing_layout(arguments.name, gds))
    kit = kit_module.load()
    png = picture.render(kit, gds, arguments.out, width)
    print(f"{arguments.name}: {png}")


def command_line():
    """The parser of the command line, with each command's arguments."""
    parser = argparse.ArgumentParser(prog="python -m adlgen")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="every cell on the default parameters")
    build.add_argument("--out", default="build")
    build.set_defaults(run=command_build)

    for verb, run, about in (("cell", command_cell, "one variant into its own folder under OUT"),
                             ("netlist", command_netlist, "the schematic of one variant")):
        one = commands.add_parser(verb, help=about)
        one.add_argument("name", choices=sorted(STAGES))
        if verb == "cell":
            one.add_argument("--out", default=VARIANT_OUT)
        for name, default in template.DEFAULTS.items():
            one.add_argument(f"--{name}", default=default)
        one.set_defaults(run=run)

    one = commands.add_parser("driver", help="one driver variant into its own folder, with its schematic and switch table")
    one.add_argument("--name", default="adl_driver")
    one.add_argument("--table", help="write the switch table, in reStructuredText, to this file")
    one.add_argument("--out", default=VARIANT_OUT)
    for name, default in template.DRIVER_DEFAULTS.items():
        one.add_argument(f"--{name}", default=default)
    one.set_defaults(run=command_driver)

    for name, about, folder, cases, run in (
            ("variants", "the least, greatest and two-finger variants, with schematics", "variants", "stage_sets",
             command_variants),
            ("driver-variants", "the driver at the ends of its parameters, with schematics", "driver_variants",
             "driver_sets", command_driver_variants),
            ("row-variants", "the row cells at the ends of their widths, with schematics", "row_variants", "row_sets",
             command_row_variants)):
        sets = commands.add_parser(name, help=about)
        sets.add_argument("--out", default=f"build/{folder}")
        sets.add_argument("--cases", action="append", default=[], metavar="FILE",
                          help=f"also draw the parameter sets of FILE, as tests/cases/{cases}.toml holds them "
                               f"(make variants passes that file); without it only the ends are drawn")
        sets.add_argument("--config", help="write the signoff configuration that lists every cell to this file")
        sets.set_defaults(run=run)

    ends = commands.add_parser("bits", help="arrays at the least and greatest bits, with whole schematics")
    ends.add_argument("--out", default="build/bits")
    ends.set_defaults(run=command_bits)

    vectors = commands.add_parser("vectors", help="signoff logic vectors of a stage, the slice or an array")
    vectors.add_argument("name", choices=sorted(STAGES) + sorted(SLICES))
    vectors.set_defaults(run=command_vectors)

    image = commands.add_parser("picture", help="a PNG of a built cell, rendered by KLayout")
    image.add_argument("name")
    image.add_argument("--gds", default="build/gds", help="the folder of built layouts")
    image.add_argument("--out", required=True)
    image.add_argument("--width", default="1400", help="in pixels, at least 1")
    image.set_defaults(run=command_picture)

    return parser


def main(argv=None):
    arguments = command_line().parse_args(argv)
    try:
        arguments.run(arguments)
    except (params.ParameterError, RoomError, kit_module.KitError) as error:
        print(f"adlgen: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
