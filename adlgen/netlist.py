from . import row, template
from .driver import UNIT_NMOS_W, UNIT_PMOS_W, chain_net, controls, ports, sizes
from .params import ParameterError, check_driver, check_row, check_stage, load_length
from .schedule import STAGE_KINDS
from .slice import bit_nets, stage_nets
from .stage import Rules

PORTS = "A Y PH VDD VSS"


def length(value):
    return f"{value:g}u"


def stage(kit, kind, values, name=None):
    """SPICE subcircuit of a stage, written from its parameters and never from a layout."""
    numbers = check_stage(kit, values)
    name = name or f"adl_inv{kind}"
    input_model, diode_model = ("sg13_lv_nmos", "sg13_lv_pmos") if kind == "n" else ("sg13_lv_pmos", "sg13_lv_nmos")
    input_body, diode_body = ("VSS", "VDD") if kind == "n" else ("VDD", "VSS")
    input_w = numbers["w"] * (1 if kind == "n" else 2)
    diode_w = numbers["diode_w"] * (2 if kind == "n" else 1)
    gate_l = kit.rule("Gat_a")
    stack = numbers["stack"]
    fingers = numbers["fingers"]

    lines = [f".subckt {name} {PORTS}"]
    device = 0
    for finger in range(fingers):
        nodes = ["Y"] + [f"n{finger}_{index}" for index in range(1, stack)] + ["PH"]
        for upper, lower in zip(nodes, nodes[1:]):
            device += 1
            lines.append(f"XM{device} {upper} A {lower} {input_body} {input_model} "
                         f"w={length(input_w)} l={length(gate_l)} ng=1 m=1")
    device += 1
    lines.append(f"XM{device} Y Y PH {diode_body} {diode_model} "
                 f"w={length(diode_w)} l={length(numbers['diode_l'])} ng=1 m=1")
    load_l = load_length(numbers["load"])
    if load_l:
        # the load capacitor: gate on Y, diffusion and body on the rail of the input's type
        device += 1
        lines.append(f"XM{device} {input_body} Y {input_body} {input_body} {input_model} "
                     f"w={length(template.LOAD_W)} l={length(load_l)} ng=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def stages(kit, values):
    """Both stages' subcircuits from one parameter set, as a bench includes them."""
    return "".join(stage(kit, kind, values, f"adl_inv{kind}") for kind in "np")


SLICE_PORTS = "D Q PH1 PH2 PH3 PH4 VDD VSS"


def slice_cell(name="adl_slice", suffix=""):
    """SPICE subcircuit of the slice: the four stages, N P N P on PH1 to PH4, in the schedule's
    order; the stages' own subcircuits come from their schematics, named adl_invn and adl_invp
    with the suffix."""
    lines = [f".subckt {name} {SLICE_PORTS}"]
    for index, kind in enumerate(STAGE_KINDS):
        nets = stage_nets(index)
        lines.append(f"x{index + 1} {nets['A']} {nets['Y']} {nets['PH']} VDD VSS adl_inv{kind}{suffix}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def array_cell(bits, name=None, slice_name="adl_slice"):
    """SPICE subcircuit of an array of bits slices, each one's Q on the next one's D."""
    name = name or f"adl_array{bits}"
    lines = [f".subckt {name} {SLICE_PORTS}"]
    for bit in range(bits):
        nets = bit_nets(bit, bits)
        lines.append(f"x{bit + 1} {nets['D']} {nets['Q']} PH1 PH2 PH3 PH4 VDD VSS {slice_name}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def driver(kit, values, name="adl_driver"):
    """SPICE subcircuit of the driver: each switch after its gate chain, written from the
    parameters and never from a layout. A finger count is written as m."""
    numbers = check_driver(kit, values)
    gate_l = length(kit.rule("Gat_a"))
    models = {"n": ("sg13_lv_nmos", "VSS"), "p": ("sg13_lv_pmos", "VDD")}
    lines = [f".subckt {name} {' '.join(ports())}"]
    device = 0
    for sized in sizes(Rules(kit), numbers["w"]):
        switch = sized.switch
        net_in = switch.control
        for stage, size in enumerate(sized.chain):
            net_out = chain_net(switch, stage, len(sized.chain))
            for kind, unit in (("n", UNIT_NMOS_W), ("p", UNIT_PMOS_W)):
                model, rail = models[kind]
                device += 1
                lines.append(f"XM{device} {net_out} {net_in} {rail} {rail} {model} "
                             f"w={length(unit)} l={gate_l} ng=1 m={size}")
            net_in = net_out
        model, body = models[switch.device]
        device += 1
        lines.append(f"XM{device} {switch.nets[0]} {switch.gate} {switch.nets[1]} {body} {model} "
                     f"w={length(sized.finger_w)} l={gate_l} ng=1 m={sized.fingers}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def driven(bits, name):
    """SPICE subcircuit of the driver with an array of bits slices abutted to it: the two share the
    phase tracks and the rails."""
    inputs = " ".join(controls())
    lines = [f".subckt {name} {inputs} {SLICE_PORTS}",
             f"xdriver {inputs} PH1 PH2 PH3 PH4 VDD VSS adl_driver",
             f"xarray {SLICE_PORTS} adl_array{bits}",
             ".ends"]
    return "\n".join(lines) + "\n"


def row_cell(kit, kind, values, name=None):
    """SPICE subcircuit of a row cell (c2mos_latp, gdrv_x4, ...), written from its parameters and
    never from a layout. A latch's clock devices sit next to Q_N; a gdrv cell's finger count is
    written as m."""
    numbers = check_row(kit, values)
    name = name or kind
    size = f"l={length(kit.rule('Gat_a'))} ng=1"
    nmos = f"sg13_lv_nmos w={length(numbers['wn'])} {size}"
    pmos = f"sg13_lv_pmos w={length(numbers['wp'])} {size}"
    if kind in row.LATCHES:
        nmos_clock, pmos_clock = row.LATCHES[kind]
        lines = [f".subckt {name} {' '.join(port for port, _, _ in row.LATCH_PORTS)}",
                 f"XMP1 up D VDD VDD {pmos} m=1",
                 f"XMP2 Q_N {pmos_clock} up VDD {pmos} m=1",
                 f"XMN2 Q_N {nmos_clock} dn VSS {nmos} m=1",
                 f"XMN1 dn D VSS VSS {nmos} m=1"]
    elif kind in row.GDRVS:
        fingers = row.GDRVS[kind]
        lines = [f".subckt {name} {' '.join(port for port, _, _ in row.GDRV_PORTS)}",
                 f"XMN Y A VSS VSS {nmos} m={fingers}",
                 f"XMP Y A VDD VDD {pmos} m={fingers}"]
    else:
        raise ParameterError(f"no row cell named {kind}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
