"""The bit slice and the array of slices.

A slice is four stages abutted left to right, N P N P on PH1 PH2 PH3 PH4 in the schedule's
order, drawn flat into one cell, with the four phase tracks on Metal3 across its width and a
Via2 tap from each stage's PH column to its own track. The stages' ring side bars are whole and
centred on the stage edges, so the slice's outer bars are centred on its own edges and abutted
slices overlap identical shapes (DR7). Data enters at the left on Metal2 and leaves at the right,
where it meets the next slice's input.

An array is `bits` slices placed as one regular instance array at the slice pitch, with the
array's ports labelled in its own cell.
"""

import klayout.db as db

from . import schedule, template
from .canvas import Canvas, nm
from .stage import Stage

PORTS = ("D", "Q", "PH1", "PH2", "PH3", "PH4", "VDD", "VSS")


def stage_nets(index):
    """Nets of stage number index (0 first) of a slice, by the stage's own port names."""
    last = template.STAGES_PER_SLICE - 1
    return {"A": "D" if index == 0 else f"n{index}",
            "Y": "Q" if index == last else f"n{index + 1}",
            "PH": schedule.stage_phase(index)}


def bit_nets(bit, bits):
    """Nets of slice number bit (0 first) of an array of bits slices, by the slice's port names."""
    return {"D": "D" if bit == 0 else f"b{bit}", "Q": "Q" if bit == bits - 1 else f"b{bit + 1}"}


class Slice:
    """One bit: four stages on the template's frame, with the phase tracks and their taps."""

    def __init__(self, kit, values, name="adl_slice"):
        self.kit = kit
        self.name = name
        self.stages = [Stage(kit, kind, values, f"{name}.x{index + 1}")
                       for index, kind in enumerate(schedule.STAGE_KINDS)]
        self.pitch = template.SLICE_PITCH
        self.height = template.HEIGHT

    def create_layout(self, layout):
        return self.draw(layout, layout.create_cell(self.name))

    def draw(self, layout, cell):
        self.canvas = canvas = Canvas(self.kit, layout, cell)
        via = self.kit.rule("Vn_a")
        # (phase, x) of every Via2 from a stage's PH column to its track
        self.taps = []
        for index, stage in enumerate(self.stages):
            nets = stage_nets(index)
            canvas.place(index * template.STAGE_PITCH, nets)
            stage.draw(layout, cell, canvas=canvas, track=nets["PH"])
            for x in stage.ph_columns:
                self.taps.append((nets["PH"], round(index * template.STAGE_PITCH + x, 4)))
        canvas.place(0.0, {})

        half = template.TRACK_WIDTH / 2
        for phase in template.TRACKS:
            y = template.track_y(phase)
            canvas.box("Metal3", 0, y - half, self.pitch, y + half, net=phase)
        for phase, x in self.taps:
            canvas.centred("Via2", x, template.track_y(phase), via, via)

        self.add_labels()
        canvas.boundary(self.pitch, self.height)
        remove_repeats(layout, cell)
        return cell

    def add_labels(self):
        first = self.stages[0]
        port_labels(self.canvas, first.x_a, self.pitch, first.rules.pad)

    def clock_to_output_um(self):
        """Least distance from clock metal to stage-output metal, inputs included."""
        return self.canvas.least_distance(set(template.TRACKS), {"D", "Q", "n1", "n2", "n3"})


class Array:
    """bits slices in one regular instance array, and the array's port labels."""

    def __init__(self, kit, values, bits, name=None, slice_name="adl_slice"):
        self.kit = kit
        self.bits = bits
        self.name = name or f"adl_array{bits}"
        self.slice = Slice(kit, values, slice_name)
        self.pitch = round(template.SLICE_PITCH * bits, 4)
        self.height = template.HEIGHT

    def create_layout(self, layout):
        slice_cell = self.slice.create_layout(layout)
        return self.draw(layout, layout.create_cell(self.name), slice_cell)

    def draw(self, layout, cell, slice_cell):
        """Place a slice cell, drawn by Slice.draw or by the slice PCell, bits times."""
        step = db.Vector(nm(template.SLICE_PITCH), 0)
        cell.insert(db.CellInstArray(slice_cell.cell_index(), db.Trans(), step, db.Vector(0, 0), self.bits, 1))
        self.canvas = Canvas(self.kit, layout, cell)
        self.add_labels()
        self.canvas.boundary(self.pitch, self.height)
        return cell

    def metal(self):
        """The metal of every slice, nets renamed to the array's, for the LEF and the tests; the
        slice must have been drawn."""
        shapes = []
        for bit in range(self.bits):
            x0 = nm(bit * template.SLICE_PITCH)
            nets = bit_nets(bit, self.bits)
            for layer, box, net in self.slice.canvas.metal:
                name = nets.get(net, net if net in PORTS else f"x{bit + 1}.{net}")
                shapes.append((layer, box.moved(x0, 0), name))
        return shapes

    def add_labels(self):
        first = self.slice.stages[0]
        # the D label sits on the first stage's input, whose place does not depend on drawing
        first.place_columns()
        port_labels(self.canvas, first.x_a, self.pitch, first.rules.pad)


def port_labels(canvas, x_d, width, pad):
    """The ports of a slice or an array: D on the first input strap and Q at the right end of the
    data track, the phase tracks and the rails in the middle of the row."""
    canvas.label("Metal2", x_d, template.DATA_Y, "D")
    canvas.label("Metal2", width - pad / 2, template.DATA_Y, "Q")
    for phase in template.TRACKS:
        canvas.label("Metal3", width / 2, template.track_y(phase), phase)
    canvas.label("Metal1", width / 2, template.VSS_RAIL_Y, "VSS")
    canvas.label("Metal1", width / 2, template.VDD_RAIL_Y, "VDD")


def remove_repeats(layout, cell):
    """Abutted stages draw the same ring contacts and bars at their shared edge; keep one of each."""
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        seen, repeats = set(), []
        for shape in shapes.each():
            if not shape.is_box():
                continue
            key = (shape.box.left, shape.box.bottom, shape.box.right, shape.box.top)
            if key in seen:
                repeats.append(shape)
            seen.add(key)
        for shape in repeats:
            shapes.erase(shape)
