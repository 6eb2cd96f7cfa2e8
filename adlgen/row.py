"""C2MOS latches and gate drivers as row cells on the kit's CoreSite, with the rails, ties, well
and implants drawn as the kit's own cells draw them, so that they abut those cells in a row."""

import math

from . import lef, params, template
from .canvas import Canvas
from .devices import Inverter, column_contacts, column_pitch, poly_contact, snap, snap_up, strip
from .stage import Rules

# clock inputs are plain signals in LEF, as the kit gives its latches' GATE
LATCH_PORTS = (("D", "INPUT", "SIGNAL"), ("CLK", "INPUT", "SIGNAL"), ("CLK_N", "INPUT", "SIGNAL"),
               ("Q_N", "OUTPUT", "SIGNAL")) + lef.POWER
GDRV_PORTS = (("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL")) + lef.POWER

# each latch's clock gates, NMOS then PMOS
LATCHES = {"c2mos_latp": ("CLK", "CLK_N"), "c2mos_latn": ("CLK_N", "CLK")}
GDRVS = {"gdrv_x4": 4, "gdrv_x16": 16}
CELLS = tuple(LATCHES) + tuple(GDRVS)


class RowCell:
    """A cell of whole sites: the NMOS strips sit on the lowest line that the substrate tie
    leaves, the PMOS strips end on the highest that the well tie leaves, and the gate bars and
    the input contacts lie in the gap between them."""

    ports = ()

    def __init__(self, kit, values, name):
        self.kit = kit
        self.name = name
        self.rules = Rules(kit)
        self.wn = values["wn"]
        self.wp = values["wp"]
        self.site, self.height = template.row_site(kit.name)
        self.nmos_bottom, self.pmos_top, _ = params.row_room(kit)
        self.nmos_top = round(self.nmos_bottom + self.wn, 4)
        self.pmos_bottom = round(self.pmos_top - self.wp, 4)
        rules = self.rules
        # inner shapes keep half a spacing from the sides, and a PMOS strip's pSD stays inside
        # the pSD band
        self.edge = snap_up(max(rules.activ_space / 2, rules.gate_space / 2, rules.m1_space / 2, rules.m2_space / 2,
                                rules.psd_over_pactiv - template.ROW_PSD_OVERHANG))
        sites = math.ceil((self.span() + 2 * self.edge) / self.site - 1e-6)
        self.pitch = round(sites * self.site, 4)
        self.left = snap((self.pitch - self.span()) / 2)

    def create_layout(self, layout):
        return self.draw(layout, layout.create_cell(self.name))

    def draw(self, layout, cell):
        self.canvas = Canvas(self.kit, layout, cell)
        self.add_devices()
        self.add_frame()
        self.add_labels()
        self.canvas.boundary(self.pitch, self.height)
        return cell

    def add_frame(self):
        canvas = self.canvas
        rules = self.rules
        width, height = self.pitch, self.height
        rail = template.ROW_RAIL_WIDTH / 2
        tie = template.ROW_TIE_WIDTH / 2
        over = template.ROW_PSD_OVERHANG

        # rails and ties, a tie contact centred on every site
        canvas.box("Metal1", 0, -rail, width, rail, net="VSS")
        canvas.box("Metal1", 0, height - rail, width, height + rail, net="VDD")
        for y in (0.0, height):
            canvas.box("Activ", 0, y - tie, width, y + tie)
            for index in range(round(width / self.site)):
                canvas.centred("Cont", round((index + 0.5) * self.site, 4), y, rules.cont, rules.cont)

        # implants and well
        canvas.box("pSD", -over, -tie - rules.psd_over_ptap, width + over, tie + rules.psd_over_ptap)
        canvas.box("pSD", -over, template.ROW_PSD_BOTTOM, width + over, height - tie - rules.psd_to_ntap)
        well = rules.well_over_ntap
        canvas.box("NWell", -well, template.ROW_WELL_Y, width + well, height + tie + well)

    def add_labels(self):
        for net, (x, y) in self.pins.items():
            self.canvas.label("Metal1", x, y, net)
        self.canvas.label("Metal1", self.pitch / 2, 0.0, "VSS")
        self.canvas.label("Metal1", self.pitch / 2, self.height, "VDD")

    def gap_middle(self):
        return snap((self.nmos_top + self.pmos_bottom) / 2)

    def metal(self):
        return self.canvas.metal

    def describe(self):
        return (f"{self.name}: {self.pitch:.2f} x {self.height:.2f} um ({round(self.pitch / self.site)} sites, "
                f"{self.pitch * self.height:.2f} um2), {self.device_count()} transistors")


class Latch(RowCell):
    """A clocked inverter: from each rail a D device, then a clock device, to Q_N. The D gate is
    one poly line across the gap with its contact left of the strips; each clock gate turns right
    along a bar to its contact right of the Q_N column."""

    ports = LATCH_PORTS

    def __init__(self, kit, values, name, clocks):
        self.clocks = clocks
        super().__init__(kit, values, name)

    def stack_distance(self):
        rules = self.rules
        return snap_up(2 * rules.column_to_gate + 2 * rules.gate_length + rules.gate_space)

    def clock_distance(self):
        return snap_up(self.rules.pad + self.rules.m1_space)

    def span(self):
        return round(self.rules.pad + self.stack_distance() + self.clock_distance(), 4)

    def add_devices(self):
        canvas = self.canvas
        rules = self.rules
        half = rules.pad / 2
        bar = rules.gate_bar
        length = rules.gate_length
        rail = template.ROW_RAIL_WIDTH / 2
        x_rail = round(self.left + half, 4)
        x_out = round(x_rail + self.stack_distance(), 4)
        x_clock = round(x_out + self.clock_distance(), 4)
        nmos_clock, pmos_clock = self.clocks

        # strips and their columns
        strip(canvas, rules, self.nmos_bottom, self.wn, x_rail, x_out, pmos=False)
        strip(canvas, rules, self.pmos_bottom, self.wp, x_rail, x_out, pmos=True)
        column_contacts(canvas, rules, x_rail, self.nmos_bottom, self.wn, "VSS", via=False)
        column_contacts(canvas, rules, x_out, self.nmos_bottom, self.wn, "Q_N", via=False)
        column_contacts(canvas, rules, x_rail, self.pmos_bottom, self.wp, "VDD", via=False)
        column_contacts(canvas, rules, x_out, self.pmos_bottom, self.wp, "Q_N", via=False)

        # D gate across the gap, its contact on the rail column's line
        group = 2 * length + rules.gate_space
        data_x = snap((x_rail + x_out) / 2 - group / 2)
        clock_x = round(data_x + length + rules.gate_space, 4)
        low = round(self.nmos_bottom - rules.gate_endcap, 4)
        high = round(self.pmos_top + rules.gate_endcap, 4)
        canvas.box("GatPoly", data_x, low, data_x + length, high)
        data_y = self.gap_middle()
        canvas.box("GatPoly", x_rail - bar / 2, data_y - bar / 2, data_x + length, data_y + bar / 2)
        poly_contact(canvas, rules, x_rail, data_y, "D")

        # clock gates, each with a bar out to its contact
        nmos_bar = round(self.nmos_top + rules.gate_endcap, 4)
        canvas.box("GatPoly", clock_x, low, clock_x + length, nmos_bar + bar)
        canvas.box("GatPoly", clock_x, nmos_bar, x_clock + bar / 2, nmos_bar + bar)
        poly_contact(canvas, rules, x_clock, nmos_bar + bar / 2, nmos_clock)
        pmos_bar = round(self.pmos_bottom - rules.gate_endcap - bar, 4)
        canvas.box("GatPoly", clock_x, pmos_bar, clock_x + length, high)
        canvas.box("GatPoly", clock_x, pmos_bar, x_clock + bar / 2, pmos_bar + bar)
        poly_contact(canvas, rules, x_clock, pmos_bar + bar / 2, pmos_clock)

        # Metal1: rail columns, Q_N, and the inputs as tall pins
        canvas.box("Metal1", x_rail - half, 0, x_rail + half, self.nmos_top, net="VSS")
        canvas.box("Metal1", x_rail - half, self.pmos_bottom, x_rail + half, self.height, net="VDD")
        canvas.box("Metal1", x_out - half, self.nmos_bottom, x_out + half, self.pmos_top, net="Q_N")
        canvas.box("Metal1", x_rail - half, self.nmos_top + rules.m1_space, x_rail + half,
                   self.pmos_bottom - rules.m1_space, net="D")
        canvas.box("Metal1", x_clock - half, rail + rules.m1_space, x_clock + half, nmos_bar + bar, net=nmos_clock)
        canvas.box("Metal1", x_clock - half, pmos_bar, x_clock + half, self.height - rail - rules.m1_space,
                   net=pmos_clock)
        self.pins = {"D": (x_rail, data_y), "Q_N": (x_out, data_y), nmos_clock: (x_clock, nmos_bar + bar / 2),
                     pmos_clock: (x_clock, pmos_bar + bar / 2)}

    def device_count(self):
        return 4


class GateDriver(RowCell):
    """An inverter of fingers unit fingers, drawn by devices.Inverter as the driver's chain stage
    of that size is: the input strap on the left, the output columns joined on Metal1 across the
    gap."""

    ports = GDRV_PORTS

    def __init__(self, kit, values, name, fingers):
        self.fingers = fingers
        super().__init__(kit, values, name)

    def span(self):
        rules = self.rules
        return round(rules.pad / 2 + (self.fingers + 1) * column_pitch(rules) + rules.column_to_strip_end, 4)

    def add_devices(self):
        canvas = self.canvas
        rules = self.rules
        half = rules.pad / 2
        gate_x = round(self.left + half, 4)
        inverter = Inverter(round(gate_x + column_pitch(rules), 4), self.nmos_bottom, self.pmos_bottom, self.wn,
                            self.wp, self.fingers, "A", "Y", gate_x)
        outputs = inverter.draw(canvas, rules, 0.0, self.height)
        nmos, pmos = inverter.devices()

        # input and output on Metal1 too, as the kit's cells give them
        canvas.box("Metal1", gate_x - half, nmos.bar_y(rules) - half, gate_x + half, pmos.bar_y(rules) + half, net="A")
        for x in outputs:
            canvas.box("Metal1", x - half, self.nmos_bottom, x + half, self.pmos_top, net="Y")
        middle = self.gap_middle()
        canvas.box("Metal1", outputs[0] - half, middle - half, outputs[-1] + half, middle + half, net="Y")
        self.pins = {"A": (gate_x, middle), "Y": (outputs[0], middle)}

    def device_count(self):
        return 2 * self.fingers


def cell(kit, kind, values, name=None):
    """The row cell kind (c2mos_latp, gdrv_x4, ...) from parsed values, under its own name or name."""
    if kind in LATCHES:
        return Latch(kit, values, name or kind, LATCHES[kind])
    if kind in GDRVS:
        return GateDriver(kit, values, name or kind, GDRVS[kind])
    raise params.ParameterError(f"no row cell named {kind}")
