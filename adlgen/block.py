"""The routed C2MOS register: its structural netlist read back, the placed and routed netlist held
to it, and its schematic written from it.

    python -m adlgen.block check flow/c2mos_sr/config.mk flow/c2mos_sr/c2mos_sr.v FINAL.v
    python -m adlgen.block schematic flow/c2mos_sr/c2mos_sr.v --cells cells --out cells/c2mos_sr.spice
    python -m adlgen.block vectors
"""

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
BITS = 16


class BlockError(ValueError):
    pass


@dataclass
class Instance:
    cell: str
    pins: dict


@dataclass
class Netlist:
    module: str
    ports: dict
    nets: set
    instances: dict = field(default_factory=dict)

    def cell_counts(self):
        return Counter(instance.cell for instance in self.instances.values())


_TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[().,;]|\[|\S")


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return [token[1:] if token.startswith("\\") else token for token in _TOKEN.findall(text)]


def _statements(tokens):
    statement = []
    for token in tokens:
        if token == ";":
            yield statement
            statement = []
        elif token == "endmodule" and not statement:
            yield [token]
        else:
            statement.append(token)
    if statement:
        raise BlockError(f"statement without an end: {' '.join(statement[:8])}")


def _names(tokens, where):
    """Comma-separated plain names; anything else (a range, a value) is refused."""
    names = tokens[0::2]
    if not names or any(not re.fullmatch(r"[^\s(),;\[\]]+", name) for name in names) \
            or any(comma != "," for comma in tokens[1::2]) or len(tokens) % 2 == 0:
        raise BlockError(f"{where}: cannot read '{' '.join(tokens)}' as a list of names")
    return names


def _connections(tokens, where):
    """.PIN(NET), ... with named pins only; an empty () leaves the pin unconnected."""
    pins = {}
    index = 0
    while index < len(tokens):
        if tokens[index] != "." or tokens[index + 2:index + 3] != ["("] or ")" not in tokens[index + 3:]:
            raise BlockError(f"{where}: cannot read connection '{' '.join(tokens[index:index + 6])}'")
        pin = tokens[index + 1]
        close = tokens.index(")", index + 3)
        inside = tokens[index + 3:close]
        if len(inside) > 1:
            raise BlockError(f"{where}: pin {pin} is not joined to a single net")
        if pin in pins:
            raise BlockError(f"{where}: pin {pin} is given twice")
        pins[pin] = inside[0] if inside else None
        index = close + 1
        if index < len(tokens):
            if tokens[index] != ",":
                raise BlockError(f"{where}: expected ',' after pin {pin}")
            index += 1
    return {pin: net for pin, net in pins.items() if net is not None}


def read_verilog(path):
    """A flat gate-level module: ports, wires and cell instances with named connections."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror or error}") from None
    module, ports, nets, instances, ended = None, {}, set(), {}, False
    order = []
    for statement in _statements(_tokens(text)):
        where = f"{path}: {module or 'before module'}"
        head = statement[0] if statement else ""
        if ended:
            raise BlockError(f"{path}: text after endmodule")
        if head == "module":
            if module is not None:
                raise BlockError(f"{path}: more than one module")
            if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
                raise BlockError(f"{path}: cannot read the module header")
            module = statement[1]
            body = statement[3:-1]
            groups, current = [], []
            for token in body + [","]:
                if token == ",":
                    groups.append(current)
                    current = []
                else:
                    current.append(token)
            direction = None
            for group in groups:
                if group and group[0] in ("input", "output", "inout"):
                    direction, group = group[0], group[1:]
                if len(group) != 1:
                    raise BlockError(f"{path}: cannot read port '{' '.join(group)}'")
                order.append(group[0])
                if direction is not None:
                    ports[group[0]] = direction
        elif module is None:
            raise BlockError(f"{path}: '{' '.join(statement[:4])}' before any module")
        elif head == "endmodule":
            ended = True
        elif head in ("input", "output", "inout"):
            for name in _names(statement[1:], where):
                if name not in order:
                    raise BlockError(f"{where}: {head} {name} is not in the port list")
                ports[name] = head
        elif head == "wire":
            nets.update(_names(statement[1:], where))
        elif len(statement) >= 4 and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", head) \
                and statement[2] == "(" and statement[-1] == ")":
            name = statement[1]
            if name in instances:
                raise BlockError(f"{where}: instance {name} is given twice")
            instances[name] = Instance(head, _connections(statement[3:-1], f"{where}: {name}"))
        else:
            raise BlockError(f"{where}: cannot read '{' '.join(statement[:6])}'")
    if module is None or not ended:
        raise BlockError(f"{path}: no complete module")
    missing = [name for name in order if name not in ports]
    if missing:
        raise BlockError(f"{path}: ports without a direction: {', '.join(missing)}")
    declared = nets | set(ports)
    for name, instance in instances.items():
        for pin, net in instance.pins.items():
            if net not in declared:
                raise BlockError(f"{path}: {name}.{pin} is on {net}, which is not declared")
    return Netlist(module, {name: ports[name] for name in order}, nets, instances)


def config_cells(path, keys=("FILL_CELLS", "TAP_CELL_NAME")):
    """The kit's cells that the flow may add, from the block's config.mk: its one-line
    'export FILL_CELLS = ...' (required) and TAP_CELL_NAME (if any)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror or error}") from None
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(?:export\s+)?([A-Z_]+)\s*[:?]?=\s*(.*?)\s*$", line)
        if match and match.group(1) in keys:
            if match.group(2).endswith("\\") or "$" in match.group(2):
                raise BlockError(f"{path}: {match.group(1)} must be a plain list on one line")
            found[match.group(1)] = match.group(2).split()
    if not found.get(keys[0]):
        raise BlockError(f"{path}: no {keys[0]}")
    return {cell for cells in found.values() for cell in cells}


def compare(structural, final, kit_cells):
    """What differs between the final netlist and the structural one, as a list of lines; the
    only instances the final one may add are of kit_cells, and those connect no signal."""
    problems = []
    if final.module != structural.module:
        problems.append(f"module {final.module}, not {structural.module}")
    if final.ports != structural.ports:
        problems.append(f"ports {sorted(final.ports.items())}, not {sorted(structural.ports.items())}")
    for name, instance in structural.instances.items():
        placed = final.instances.get(name)
        if placed is None:
            problems.append(f"{name} ({instance.cell}) is missing")
        elif placed.cell != instance.cell:
            problems.append(f"{name} is a {placed.cell}, not a {instance.cell}")
        elif placed.pins != instance.pins:
            for pin in sorted(set(placed.pins) | set(instance.pins)):
                if placed.pins.get(pin) != instance.pins.get(pin):
                    problems.append(f"{name}.{pin} is on {placed.pins.get(pin, 'nothing')}, "
                                    f"not {instance.pins.get(pin, 'nothing')}")
    for name, instance in final.instances.items():
        if name in structural.instances:
            continue
        if instance.cell not in kit_cells:
            problems.append(f"{name} ({instance.cell}) was added")
        elif instance.pins:
            problems.append(f"{name} ({instance.cell}) was added on {', '.join(sorted(set(instance.pins.values())))}")
    return problems


def check(config, structural_path, final_path):
    structural = read_verilog(structural_path)
    final = read_verilog(final_path)
    problems = compare(structural, final, config_cells(config))
    return final, problems


def subcircuit_ports(path, cell):
    """The port order of cell's .subckt line in path, with + continuations."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror or error}") from None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise BlockError(f"{path}: no .subckt {cell}")


def schematic(netlist, cells_folder, source, command):
    """SPICE subcircuit of the netlist, ports in the module's order then VDD VSS, each cell's
    supply pins on the supplies of the same name."""
    lines = [f"* {netlist.module}: generated from {source} by", f"* {command}",
             "* the cells' subcircuits are in their own files beside this one",
             f".subckt {netlist.module} {' '.join(list(netlist.ports) + list(SUPPLIES))}"]
    for name, instance in netlist.instances.items():
        ports = subcircuit_ports(Path(cells_folder) / f"{instance.cell}.spice", instance.cell)
        unknown = sorted(set(instance.pins) - set(ports))
        if unknown:
            raise BlockError(f"{name}: {instance.cell} has no pin {', '.join(unknown)}")
        nodes = []
        for port in ports:
            if port in instance.pins:
                nodes.append(instance.pins[port])
            elif port in SUPPLIES:
                nodes.append(port)
            else:
                raise BlockError(f"{name}: pin {port} of {instance.cell} is not connected")
        lines.append(f"x{name} {' '.join(nodes)} {instance.cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def data_bits(count, seed=0b1011011):
    """A fixed pseudo-random bit sequence with both levels and runs: a 7-bit LFSR (x^7 + x^6 + 1)."""
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def shift_vectors(judged_bits=12, bits=BITS):
    """Signoff logic vectors that shift data through the register: D changes as CLK rises and is
    taken as CLK falls. Q is unknown until the register is full, so the first bits' vectors are
    not judged."""
    vectors = []
    for index, bit in enumerate(data_bits(bits + judged_bits)):
        mark = "? " if index < bits else ""
        vectors += [f"{mark}CLK=1 D={bit}", f"{mark}CLK=0"]
    return vectors


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m adlgen.block")
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check", help="hold the final netlist to the structural one")
    checking.add_argument("config", help="the block's config.mk, for the kit's fill and tap cells")
    checking.add_argument("structural")
    checking.add_argument("final")
    writing = commands.add_parser("schematic", help="write the block's SPICE subcircuit")
    writing.add_argument("netlist")
    writing.add_argument("--cells", default="cells")
    writing.add_argument("--out", required=True)
    commands.add_parser("vectors", help="print the logic vectors of the register, as TOML")
    options = parser.parse_args(arguments)

    if options.command == "vectors":
        print("vectors = [\n" + "".join(f'    "{vector}",\n' for vector in shift_vectors()) + "]")
        return 0

    try:
        if options.command == "check":
            final, problems = check(options.config, options.structural, options.final)
            for problem in problems:
                print(f"{options.final}: {problem}", file=sys.stderr)
            counts = ", ".join(f"{count} {cell}" for cell, count in sorted(final.cell_counts().items()))
            print(f"{options.final}: {len(final.instances)} instances ({counts})")
            if problems:
                print(f"FAIL: {len(problems)} differences from {options.structural}", file=sys.stderr)
                return 1
            print("ok: the structural netlist as written, plus the kit's fill cells")
            return 0
        command = f"python -m adlgen.block schematic {options.netlist} --cells {options.cells} --out {options.out}"
        netlist = read_verilog(options.netlist)
        Path(options.out).write_text(schematic(netlist, options.cells, options.netlist, command))
        print(f"{options.out}: {len(netlist.instances)} instances")
        return 0
    except BlockError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
