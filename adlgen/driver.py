"""The stepwise clock driver: eighteen switches between the phases and to the rails, each with a
tapered inverter chain from its control input to its gate, drawn in one frame with the phase
tracks of the slice, so that the driver abuts an array's end.
"""

import math
from dataclasses import dataclass

import klayout.db as db

from . import frame, template
from .canvas import Canvas
from .devices import Inverter, Mos, column_pitch, snap, snap_up
from .schedule import PHASES, SLOTS, Schedule, meetings
from .slice import port_labels
from .stage import RoomError, Rules

PORTS_AFTER = ("PH1", "PH2", "PH3", "PH4", "VDD", "VSS")


@dataclass(frozen=True)
class Kind:
    letter: str
    device: str
    level: int
    ratio: float
    step: str


# one kind for each level that a switch brings a phase to, in quarters of vdd; widths are ratio
# times the Vdd/4 NMOS width, so that each settles its step as fast as that NMOS on equal phase
# loads (study/driver_switches.py; doc/driver.rst)
KINDS = {
    0: Kind("Z", "n", 0, 1.0, "rail, low"),
    1: Kind("Q", "n", 1, 1.0, "adjacent, low"),
    2: Kind("M", "n", 2, 6.5, "opposing"),
    3: Kind("T", "p", 3, 2.5, "adjacent, high"),
    4: Kind("V", "p", 4, 3.0, "rail, high"),
}

# chain inverters: a stage of size s is s fingers of the unit NMOS and PMOS widths (um)
UNIT_NMOS_W = 0.5
UNIT_PMOS_W = 1.0
FANOUT = 4
CHAIN_SIZES = (1, 4, 16)


@dataclass(frozen=True)
class Switch:
    name: str
    kind: Kind
    nets: tuple

    @property
    def device(self):
        return self.kind.device

    @property
    def control(self):
        return f"C_{self.name}"

    @property
    def gate(self):
        return f"G_{self.name}"


def switches(schedule=None):
    """The eighteen switches in table order: to VSS, Vdd/4, Vdd/2, 3Vdd/4, to VDD; each named by its
    kind's letter and the numbers of the phases that it joins, the pairs taken from the schedule."""
    steps = meetings(schedule)
    found = {}
    for slot in range(SLOTS):
        for quarter, phases in steps[slot].items():
            kind = KINDS[quarter]
            rail = {0: "VSS", 4: "VDD"}.get(quarter)
            nets = (phases[0], rail) if rail else tuple(sorted(phases))
            name = kind.letter + "".join(net[-1] for net in nets if net.startswith("PH"))
            found[name] = Switch(name, kind, nets)
    return sorted(found.values(), key=lambda switch: (switch.kind.level, switch.name))


def closings(schedule=None):
    """{slot: names of the switches that close at the boundary into that slot}."""
    schedule = schedule or Schedule()
    named = {(switch.kind.level, frozenset(switch.nets)): switch.name for switch in switches(schedule)}
    result = {}
    for slot, reached in meetings(schedule).items():
        names = []
        for quarter, phases in reached.items():
            rail = {0: "VSS", 4: "VDD"}.get(quarter)
            names.append(named[quarter, frozenset(phases + ((rail,) if rail else ()))])
        result[slot] = sorted(names)
    return result


# sizes

def finger_limits(rules):
    """Widest finger of an NMOS and of a PMOS in the frame at the widest ring, so that the split
    into fingers, and with it the schematic, is the same for every ring."""
    half = template.ROOM["ring"] / 2
    nmos = template.NMOS_RING_TOP_Y - half - rules.ring_to_bar_side - (half + rules.ring_to_gate_end)
    pmos = template.VDD_RAIL_Y - half - rules.ring_to_gate_end - (template.PMOS_RING_BOTTOM_Y + half +
                                                                 rules.ring_to_bar_side)
    return snap(nmos), snap(pmos)


def split(total, widest):
    """Equal fingers of at most widest um that together come closest to total from below, on the grid."""
    fingers = max(1, math.ceil(total / widest - 1e-9))
    return snap(total / fingers), fingers


def chain_sizes(switch_w):
    """Inverter sizes from the control input to the gate: each stage about FANOUT times the one
    before, the last one about FANOUT times smaller than the gate. The effort is counted in gate
    width, the switch's against the unit inverter's NMOS and PMOS together."""
    effort = switch_w / (UNIT_NMOS_W + UNIT_PMOS_W)
    stages = max(1, math.floor(math.log(effort, FANOUT) + 0.5)) if effort > 1 else 1
    if stages > len(CHAIN_SIZES):
        raise RoomError(f"a {switch_w:g} um switch needs {stages} chain stages, more than {len(CHAIN_SIZES)}")
    return CHAIN_SIZES[:stages]


@dataclass(frozen=True)
class Sized:
    switch: Switch
    finger_w: float
    fingers: int
    chain: tuple

    @property
    def width(self):
        return round(self.finger_w * self.fingers, 4)

    @property
    def active_high(self):
        """True where the control input closes the switch when high: an NMOS after an even number
        of inverters, or a PMOS after an odd number."""
        return (len(self.chain) % 2 == 0) == (self.switch.device == "n")


def sizes(rules, w, schedule=None):
    """Every switch with its fingers and its chain, for a Vdd/4 NMOS width of w um."""
    nmos_widest, pmos_widest = finger_limits(rules)
    sized = []
    for switch in switches(schedule):
        widest = nmos_widest if switch.device == "n" else pmos_widest
        finger_w, fingers = split(switch.kind.ratio * w, widest)
        sized.append(Sized(switch, finger_w, fingers, chain_sizes(finger_w * fingers)))
    return sized


def chain_net(switch, stage, stages):
    """Net after chain stage number stage (0 first): the gate net after the last one."""
    return switch.gate if stage == stages - 1 else f"{switch.name}_{stage + 1}"


LEVEL_NAMES = {0: "0", 1: "Vdd/4", 2: "Vdd/2", 3: "3Vdd/4", 4: "Vdd"}


def table(sized, length, schedule=None):
    """The switch table in reStructuredText: each switch's device, size, pair, step, the slots at
    whose start it closes, its chain and the sense of its control input."""
    closes = {}
    for slot, names in closings(schedule).items():
        for name in names:
            closes.setdefault(name, []).append(str(slot))
    lines = [".. generated by python -m adlgen driver --table; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    header = ["switch", "device", "W/L (um)", "joins", "step", "closes into slot", "chain",
              "closed while the control is"]
    rows = [header]
    for one in sized:
        switch = one.switch
        model = "sg13_lv_nmos" if switch.device == "n" else "sg13_lv_pmos"
        rows.append([switch.name, model, f"{one.width:g}/{length:g} ({one.fingers} x {one.finger_w:g})",
                     " and ".join(switch.nets), f"{switch.kind.step}, to {LEVEL_NAMES[switch.kind.level]}",
                     ", ".join(closes[switch.name]), " : ".join(str(size) for size in one.chain),
                     "high" if one.active_high else "low"])
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def controls(schedule=None):
    return tuple(switch.control for switch in switches(schedule))


def ports(schedule=None):
    return controls(schedule) + PORTS_AFTER


# layout

class Driver:
    """All switches in a row, each after its gate chain, in one frame of the template's height,
    with the phase tracks across the whole width."""

    def __init__(self, kit, values, name="adl_driver"):
        self.kit = kit
        self.name = name
        self.rules = Rules(kit)
        self.ring = values["ring"]
        self.w = values["w"]
        self.sized = sizes(self.rules, self.w)
        self.height = template.HEIGHT

    def create_layout(self, layout):
        return self.draw(layout, layout.create_cell(self.name))

    def draw(self, layout, cell):
        self.canvas = Canvas(self.kit, layout, cell)
        rules = self.rules
        self.pitch_x = column_pitch(rules)
        self.nmos_bottom = snap_up(self.ring / 2 + rules.ring_to_gate_end)
        self.pmos_bottom = snap_up(template.PMOS_RING_BOTTOM_Y + self.ring / 2 + rules.ring_to_bar_side)
        self.joiner_y = template.NWELL_EDGE_Y

        x = snap_up(self.ring / 2 + rules.ring_to_column)
        self.units = []
        for sized in self.sized:
            x = self.add_unit(sized, x)
        needed = x - self.pitch_x + rules.ring_to_column + self.ring / 2
        self.pitch = round(math.ceil(needed / template.STAGE_PITCH - 1e-6) * template.STAGE_PITCH, 4)

        frame.rings(self.canvas, rules, self.ring, self.pitch)
        self.add_tracks()
        self.add_labels()
        self.canvas.boundary(self.pitch, self.height)
        return cell

    def add_unit(self, sized, x):
        """Draw one switch and its chain from x; returns the x of the next unit's input."""
        rules = self.rules
        canvas = self.canvas
        half = rules.pad / 2
        switch = sized.switch
        vss_y, vdd_y = template.VSS_RAIL_Y, template.VDD_RAIL_Y

        # gate chain, its input strap carried down to the cell's bottom edge
        net_in = switch.control
        control_x = x
        inverters = []
        for stage, size in enumerate(sized.chain):
            net_out = chain_net(switch, stage, len(sized.chain))
            inverters.append(Inverter(round(x + self.pitch_x, 4), self.nmos_bottom, self.pmos_bottom,
                                      UNIT_NMOS_W, UNIT_PMOS_W, size, net_in, net_out, x))
            outputs = inverters[-1].draw(canvas, rules, vss_y, vdd_y)
            x = round(x + self.pitch_x * (size + 2), 4)
            canvas.box("Metal2", outputs[0] - half, self.joiner_y - half, x + half, self.joiner_y + half, net=net_out)
            net_in = net_out
        first_nmos = inverters[0].devices()[0]
        canvas.box("Metal2", control_x - half, vss_y, control_x + half, first_nmos.bar_y(rules), net=switch.control)

        # the switch
        pmos = switch.device == "p"
        rail = {"VSS", "VDD"} & set(switch.nets)
        bottom = self.pmos_bottom if pmos else self.nmos_bottom
        column_nets = tuple(switch.nets[index % 2] for index in range(sized.fingers + 1))
        phases = frozenset(net for net in switch.nets if net in PHASES)
        device = Mos(pmos, round(x + self.pitch_x, 4), bottom, sized.finger_w, sized.fingers, column_nets,
                     switch.gate, "below" if pmos else "above", x, phases)
        columns = device.draw(canvas, rules)
        bar_y = device.bar_y(rules)
        canvas.box("Metal2", x - half, min(bar_y, self.joiner_y) - half, x + half, max(bar_y, self.joiner_y) + half,
                   net=switch.gate)
        taps = []
        for column, net in zip(columns, column_nets):
            if net in rail:
                low, high = (vss_y, device.top) if net == "VSS" else (device.bottom, vdd_y)
                canvas.box("Metal1", column - half, low, column + half, high, net=net)
            else:
                canvas.box("Metal2", column - half, device.bottom, column + half, template.track_y(net) + half,
                           net=net)
                taps.append((net, column))
        self.units.append({"sized": sized, "control_x": control_x, "gate_x": x, "taps": taps})
        return round(columns[-1] + self.pitch_x, 4)

    def add_tracks(self):
        via = self.kit.rule("Vn_a")
        half = template.TRACK_WIDTH / 2
        for phase in template.TRACKS:
            y = template.track_y(phase)
            self.canvas.box("Metal3", 0, y - half, self.pitch, y + half, net=phase)
        for unit in self.units:
            for phase, x in unit["taps"]:
                self.canvas.centred("Via2", x, template.track_y(phase), via, via)

    def add_labels(self):
        canvas = self.canvas
        self.control_labels(canvas)
        for unit in self.units:
            canvas.label("Metal2", unit["gate_x"], self.joiner_y, unit["sized"].switch.gate)
        for phase in template.TRACKS:
            canvas.label("Metal3", self.pitch / 2, template.track_y(phase), phase)
        canvas.label("Metal1", self.pitch / 2, template.VSS_RAIL_Y, "VSS")
        canvas.label("Metal1", self.pitch / 2, template.VDD_RAIL_Y, "VDD")

    def control_labels(self, canvas):
        """The control inputs, labelled at the foot of their straps, in the driver's cell or in a cell
        that places the driver at its origin."""
        half = self.rules.pad / 2
        for unit in self.units:
            canvas.label("Metal2", unit["control_x"], template.VSS_RAIL_Y + half, unit["sized"].switch.control)

    def metal(self):
        return self.canvas.metal

    def device_count(self):
        return sum(sized.fingers + 2 * sum(sized.chain) for sized in self.sized)


def abut(kit, layout, part, array, name):
    """A cell with the driver at the origin and an array at the driver's right edge, each a child
    cell, and the ports of both labelled in it: the driver's controls, the array's D and Q, and the
    shared tracks and rails."""
    top = layout.create_cell(name)
    driver_cell = part.create_layout(layout)
    array_cell = array.create_layout(layout)
    top.insert(db.CellInstArray(driver_cell.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(array_cell.cell_index(), db.Trans(db.Vector(round(part.pitch * 1000), 0))))
    canvas = Canvas(kit, layout, top)
    part.control_labels(canvas)
    first = array.slice.stages[0]
    canvas.place(part.pitch, {})
    port_labels(canvas, first.x_a, array.pitch, first.rules.pad)
    canvas.place(0.0, {})
    canvas.boundary(round(part.pitch + array.pitch, 4), template.HEIGHT)
    return top
