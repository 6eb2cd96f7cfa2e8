"""MOS devices on a canvas: diffusion strips with contact columns, straight vertical gates joined by
a poly bar, and inverters built of one NMOS and one PMOS strip.

The stages draw their strips and contacts with the functions here; the driver's switches and gate
chains draw whole devices with Mos and Inverter.
"""

import math
from dataclasses import dataclass

from .params import GRID


def snap(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


def strip(canvas, rules, bottom, width, x_first, x_last, pmos):
    """Activ from the first to the last contact column, with pSD around it for a PMOS."""
    left = x_first - rules.column_to_strip_end
    right = x_last + rules.column_to_strip_end
    canvas.box("Activ", left, bottom, right, bottom + width)
    if pmos:
        grown_x = rules.psd_over_pactiv
        grown_y = rules.psd_over_pgate
        canvas.box("pSD", left - grown_x, bottom - grown_y, right + grown_x, bottom + width + grown_y)


def column_contacts(canvas, rules, x, bottom, width, net, via=True):
    """A column of contacts across a strip, its Metal1 pad, and a Via1 in its middle."""
    inner = width - 2 * rules.activ_over_cont
    count = max(1, int((inner + rules.cont_space) / rules.cont_pitch + 1e-6))
    used = count * rules.cont + (count - 1) * rules.cont_space
    start = snap(bottom + rules.activ_over_cont + (inner - used) / 2)
    for index in range(count):
        y = start + index * rules.cont_pitch
        canvas.box("Cont", x - rules.cont / 2, y, x + rules.cont / 2, y + rules.cont)
    canvas.box("Metal1", x - rules.pad / 2, bottom, x + rules.pad / 2, bottom + width, net=net)
    if via:
        canvas.centred("Via1", x, snap(bottom + width / 2), rules.via, rules.via)


def poly_contact(canvas, rules, x, y, net):
    canvas.centred("GatPoly", x, y, rules.gate_bar, rules.gate_bar)
    canvas.centred("Cont", x, y, rules.cont, rules.cont)
    canvas.centred("Metal1", x, y, rules.pad, rules.pad, net=net)


def column_pitch(rules):
    """Distance between contact columns with one least-length gate between them."""
    return snap_up(2 * rules.column_to_gate + rules.gate_length)


@dataclass
class Mos:
    """A multi-finger transistor: fingers + 1 contact columns at the column pitch, a gate of the
    kit's least length between each pair, and a poly bar on one side of the strip that joins the
    gates and carries one gate contact at gate_x.

    nets names each column's net in turn; columns whose net is in vias get a Via1 (the rest are
    strapped on Metal1 by the caller). bar is 'above' or 'below' the strip.
    """

    pmos: bool
    x_first: float
    bottom: float
    finger_w: float
    fingers: int
    nets: tuple
    gate_net: str
    bar: str
    gate_x: float
    vias: frozenset = frozenset()

    def columns(self, rules):
        pitch = column_pitch(rules)
        return [round(self.x_first + index * pitch, 4) for index in range(self.fingers + 1)]

    @property
    def top(self):
        return round(self.bottom + self.finger_w, 4)

    def bar_y(self, rules):
        """Centre line of the gate bar and its contact."""
        if self.bar == "below":
            return round(self.bottom - rules.gate_endcap - rules.gate_bar / 2, 4)
        return round(self.top + rules.gate_endcap + rules.gate_bar / 2, 4)

    def draw(self, canvas, rules):
        if len(self.nets) != self.fingers + 1:
            raise ValueError(f"{self.gate_net}: {self.fingers} fingers need {self.fingers + 1} column nets")
        columns = self.columns(rules)
        strip(canvas, rules, self.bottom, self.finger_w, columns[0], columns[-1], self.pmos)
        for x, net in zip(columns, self.nets):
            column_contacts(canvas, rules, x, self.bottom, self.finger_w, net, via=net in self.vias)

        length = rules.gate_length
        y_bar = self.bar_y(rules)
        bar_low, bar_high = y_bar - rules.gate_bar / 2, y_bar + rules.gate_bar / 2
        if self.bar == "below":
            gate_low, gate_high = bar_low, self.top + rules.gate_endcap
        else:
            gate_low, gate_high = self.bottom - rules.gate_endcap, bar_high
        gates = []
        for left_x, right_x in zip(columns, columns[1:]):
            x = snap((left_x + right_x) / 2 - length / 2)
            canvas.box("GatPoly", x, gate_low, x + length, gate_high)
            gates.append(x)
        left = min(gates[0], self.gate_x - rules.gate_bar / 2)
        right = max(gates[-1] + length, self.gate_x + rules.gate_bar / 2)
        canvas.box("GatPoly", left, bar_low, right, bar_high)
        self.gate_contact(canvas, rules, y_bar)
        return columns

    def gate_contact(self, canvas, rules, y_bar):
        poly_contact(canvas, rules, self.gate_x, y_bar, self.gate_net)
        canvas.centred("Via1", self.gate_x, y_bar, rules.via, rules.via)


@dataclass
class Inverter:
    """An inverter of size fingers: an NMOS strip with its gate bar above it and a PMOS strip with
    its gate bar below it, on the same contact columns. The columns alternate between the rails
    and the output, starting with a rail; rail columns are strapped on Metal1 into the ring bar of
    their rail, output columns carry a Via1 and a Metal2 strap from the NMOS strip to the PMOS
    strip, and the input is a Metal2 strap at gate_x from one gate contact to the other.
    """

    x_first: float
    nmos_bottom: float
    pmos_bottom: float
    nmos_w: float
    pmos_w: float
    fingers: int
    input_net: str
    output_net: str
    gate_x: float

    def column_nets(self, rail):
        return tuple(rail if index % 2 == 0 else self.output_net for index in range(self.fingers + 1))

    def devices(self):
        nmos = Mos(False, self.x_first, self.nmos_bottom, self.nmos_w, self.fingers, self.column_nets("VSS"),
                   self.input_net, "above", self.gate_x, frozenset({self.output_net}))
        pmos = Mos(True, self.x_first, self.pmos_bottom, self.pmos_w, self.fingers, self.column_nets("VDD"),
                   self.input_net, "below", self.gate_x, frozenset({self.output_net}))
        return nmos, pmos

    def draw(self, canvas, rules, vss_y, vdd_y):
        """Draw both devices and their straps; returns the output columns' x."""
        nmos, pmos = self.devices()
        columns = nmos.draw(canvas, rules)
        pmos.draw(canvas, rules)
        half = rules.pad / 2
        outputs = []
        for x, net in zip(columns, nmos.nets):
            if net == "VSS":
                canvas.box("Metal1", x - half, vss_y, x + half, nmos.top, net="VSS")
                canvas.box("Metal1", x - half, pmos.bottom, x + half, vdd_y, net="VDD")
            else:
                canvas.box("Metal2", x - half, nmos.bottom, x + half, pmos.top, net=self.output_net)
                outputs.append(x)
        canvas.box("Metal2", self.gate_x - half, nmos.bar_y(rules) - half, self.gate_x + half,
                   pmos.bar_y(rules) + half, net=self.input_net)
        return outputs
