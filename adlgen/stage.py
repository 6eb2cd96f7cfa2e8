from . import devices, frame, template
from .canvas import Canvas
from .devices import snap, snap_up
from .params import load_length


class Rules:
    """The kit's rule values that the stage drawing uses, in um."""

    def __init__(self, kit):
        rule = kit.rule
        self.cont = rule("Cnt_a")
        self.cont_space = rule("Cnt_b")
        self.activ_over_cont = rule("Cnt_c")
        self.poly_over_cont = rule("Cnt_d")
        self.poly_cont_to_activ = rule("Cnt_e")
        self.cont_to_gate = rule("Cnt_f")
        self.gate_space = rule("Gat_b")
        self.gate_endcap = rule("Gat_c")
        self.poly_to_activ = rule("Gat_d")
        self.activ_space = rule("Act_b")
        self.psd_over_ptap = rule("pSD_c1")
        self.psd_over_pactiv = rule("pSD_c")
        self.psd_to_ntap = rule("pSD_d1")
        self.psd_over_pgate = rule("pSD_i")
        self.psd_to_ngate = rule("pSD_j")
        self.well_over_ntap = rule("NW_e")
        self.well_to_ptap = rule("NW_f")
        self.m1_space = rule("M1_b")
        self.m1_wide_space = rule("M1_e")
        self.m1_endcap = rule("M1_c1")
        self.via = rule("V1_a")
        self.m2_space = rule("Mn_b")
        self.gate_length = rule("Gat_a")

        self.pad = template.STRAP_WIDTH
        self.cont_pitch = self.cont + self.cont_space
        self.column_to_strip_end = self.cont / 2 + self.activ_over_cont
        self.column_to_gate = self.cont / 2 + self.cont_to_gate
        self.gate_bar = self.cont + 2 * self.poly_over_cont
        # strip edge to the far side of a gate bar and its contact pad
        self.bar_reach = self.gate_endcap + self.gate_bar
        # ring Activ to the gate end of a strip: pSD of the ring or of the strip must clear the gate
        self.ring_to_gate_end = max(self.psd_to_ngate + self.psd_over_ptap, self.psd_over_pgate + self.psd_to_ntap)
        # ring to a strip with a gate bar and its Metal1 pad on that side
        self.ring_to_bar_side = self.bar_reach + max(self.m1_wide_space, self.poly_to_activ,
                                                     self.poly_cont_to_activ - self.poly_over_cont)
        self.ring_to_column = self.column_to_strip_end + max(self.activ_space, self.m1_wide_space)
        # input strip top to the load's gate bar: the input gates' end caps and poly space, the
        # Metal1 of the input columns, and the bar's contact to the input Activ
        self.strip_to_load_bar = max(self.gate_endcap + self.gate_space, self.m1_wide_space, self.poly_to_activ,
                                     self.poly_cont_to_activ - self.poly_over_cont)


class Stage:
    """One ADL stage: an input stack from Y to PH, a diode-connected precharge device, and an
    output load capacitor.

    kind 'n' is adl_invn (NMOS input, PMOS diode), kind 'p' is adl_invp.
    Widths are given as NMOS widths; every PMOS of the stage is twice as wide, except the load,
    which is one gate across a strip of template.LOAD_W, with its gate on Y and its diffusion on
    the rail of the input device's type (an NMOS to VSS in adl_invn, a PMOS to VDD in adl_invp),
    so that it is in inversion while the output holds its precharged level.
    """

    def __init__(self, kit, kind, values, name=None):
        self.kit = kit
        self.kind = kind
        self.name = name or f"adl_inv{kind}"
        self.rules = Rules(kit)
        self.ring = values["ring"]
        self.spacing = values["spacing"]
        self.w = values["w"]
        self.fingers = values["fingers"]
        self.stack = values["stack"]
        self.diode_w = values["diode_w"]
        self.diode_l = values["diode_l"]
        self.load_l = load_length(values["load"])
        self.pitch = template.STAGE_PITCH
        self.height = template.HEIGHT

    def create_layout(self, layout):
        return self.draw(layout, layout.create_cell(self.name))

    def draw(self, layout, cell, canvas=None, track=template.TRACKS[0]):
        """Draw the stage into cell, alone with its labels and boundary, or as part of a larger
        cell on that cell's canvas, with its PH column ending on the phase track named track."""
        lone = canvas is None
        self.canvas = Canvas(self.kit, layout, cell) if lone else canvas
        self.place_columns()
        self.place_strips()
        self.place_load()
        self.check_room()
        self.add_rings()
        self.add_input_device()
        self.add_diode()
        self.add_load()
        self.add_straps(track)
        if lone:
            self.add_labels()
            self.canvas.boundary(self.pitch, self.height)
        return cell

    # columns

    def column_distance(self):
        rules = self.rules
        input_span = 2 * rules.column_to_gate + self.stack * rules.gate_length + (self.stack - 1) * rules.gate_space
        diode_span = 2 * rules.column_to_gate + self.diode_l
        return snap_up(max(self.spacing + rules.pad, input_span, diode_span))

    def place_columns(self):
        rules = self.rules
        self.x_a = self.ring / 2 + rules.m1_space + rules.pad / 2
        distance = self.column_distance()

        # an odd finger count starts with PH, an even one with Y, so that Y is rightmost
        starts_with_ph = self.fingers % 2 == 1
        names = ["PH" if (index % 2 == 0) == starts_with_ph else "Y" for index in range(self.fingers + 1)]
        if names[0] == "PH":
            first = self.x_a + rules.pad + self.spacing
        else:
            first = self.x_a + rules.pad + rules.m2_space
        self.columns = [(name, snap_up(first + index * distance)) for index, name in enumerate(names)]
        self.diode_columns = self.columns[-2:]

    # strips

    def place_strips(self):
        rules = self.rules
        input_in_nmos = self.kind == "n"
        nmos_width = self.w if input_in_nmos else self.diode_w
        pmos_width = 2 * (self.diode_w if input_in_nmos else self.w)

        below = rules.ring_to_bar_side if input_in_nmos else rules.ring_to_gate_end
        nmos_bottom = self.ring / 2 + below
        if self.fingers > 1:
            # the joined Y stub runs under a PH column here
            nmos_bottom = max(nmos_bottom, template.DATA_Y + rules.pad / 2 + self.spacing)
        self.nmos = (snap_up(nmos_bottom), nmos_width)

        below = rules.ring_to_gate_end if input_in_nmos else rules.ring_to_bar_side
        pmos_bottom = template.PMOS_RING_BOTTOM_Y + self.ring / 2 + below
        self.pmos = (snap_up(pmos_bottom), pmos_width)

    def place_load(self):
        """The load sits above the input strip: its gate bar, then its strip, in the input's region."""
        self.load = None
        if not self.load_l:
            return
        rules = self.rules
        bottom, width = self.nmos if self.kind == "n" else self.pmos
        bar_bottom = snap_up(bottom + width + rules.strip_to_load_bar)
        strip_bottom = round(bar_bottom + rules.bar_reach, 4)
        x_left = snap_up(self.ring / 2 + rules.ring_to_column)
        gate_left = snap_up(x_left + rules.column_to_gate)
        x_right = snap_up(gate_left + self.load_l + rules.column_to_gate)
        self.load = {"bar_bottom": bar_bottom, "strip": (strip_bottom, template.LOAD_W),
                     "columns": (x_left, x_right), "gate": (gate_left, round(gate_left + self.load_l, 4))}

    def check_room(self):
        rules = self.rules
        half = self.ring / 2
        if template.NWELL_EDGE_Y - (template.NMOS_RING_TOP_Y + half) < rules.well_to_ptap - 1e-6 or \
                template.PMOS_RING_BOTTOM_Y - half - template.NWELL_EDGE_Y < rules.well_over_ntap - 1e-6:
            raise RoomError(f"{self.name}: a {self.ring:g} um ring leaves too little room at the NWell edge")

        input_in_nmos = self.kind == "n"
        nmos_bottom, nmos_width = self.nmos
        above = rules.ring_to_gate_end if input_in_nmos else rules.ring_to_bar_side
        nmos_need = nmos_bottom + nmos_width + above
        if nmos_need > template.NMOS_RING_TOP_Y - self.ring / 2 + 1e-6:
            raise RoomError(f"{self.name}: the NMOS region needs {nmos_need:.3f} um, "
                            f"the ring leaves {template.NMOS_RING_TOP_Y - self.ring / 2:.3f}")

        pmos_bottom, pmos_width = self.pmos
        top = pmos_bottom + pmos_width + (0 if not input_in_nmos else rules.bar_reach)
        band = template.track_band_bottom()
        if self.load and not input_in_nmos:
            # the load's gate contact is Y metal
            top = max(top, self.load["bar_bottom"] + rules.gate_bar)
        if top + self.spacing > band + 1e-6:
            raise RoomError(f"{self.name}: the PMOS region reaches {top:.3f} um, "
                            f"less than spacing below the phase tracks at {band:.3f}")

        if self.load:
            strip_bottom, strip_width = self.load["strip"]
            need = strip_bottom + strip_width + rules.ring_to_gate_end
            ring_edge = (template.NMOS_RING_TOP_Y if input_in_nmos else template.VDD_RAIL_Y) - self.ring / 2
            if need > ring_edge + 1e-6:
                raise RoomError(f"{self.name}: the load needs {need:.3f} um, the ring leaves {ring_edge:.3f}")
            right = self.load["columns"][1] + rules.ring_to_column
            if right > self.pitch - self.ring / 2 + 1e-6:
                raise RoomError(f"{self.name}: the load reaches {right:.3f} um, "
                                f"the ring leaves {self.pitch - self.ring / 2:.3f}")

        last = self.columns[-1][1]
        right = last + rules.ring_to_column
        if right > self.pitch - self.ring / 2 + 1e-6:
            raise RoomError(f"{self.name}: the devices reach {right:.3f} um, "
                            f"the ring leaves {self.pitch - self.ring / 2:.3f}")

    # rings

    def add_rings(self):
        frame.rings(self.canvas, self.rules, self.ring, self.pitch)

    # devices

    def strip(self, bottom, width, x_first, x_last, pmos):
        devices.strip(self.canvas, self.rules, bottom, width, x_first, x_last, pmos)

    def column_contacts(self, x, bottom, width, net, via=True):
        devices.column_contacts(self.canvas, self.rules, x, bottom, width, net, via)

    def poly_contact(self, x, y, net):
        devices.poly_contact(self.canvas, self.rules, x, y, net)

    def add_input_device(self):
        rules = self.rules
        bottom, width = self.nmos if self.kind == "n" else self.pmos
        x_first = self.columns[0][1]
        x_last = self.columns[-1][1]
        self.strip(bottom, width, x_first, x_last, pmos=self.kind == "p")
        for name, x in self.columns:
            self.column_contacts(x, bottom, width, name)

        length = rules.gate_length
        group = self.stack * length + (self.stack - 1) * rules.gate_space
        bar_bottom = bottom - rules.bar_reach
        bar_top = bottom - rules.gate_endcap
        rightmost = None
        for (_, left_x), (_, right_x) in zip(self.columns, self.columns[1:]):
            start = snap((left_x + right_x) / 2 - group / 2)
            for index in range(self.stack):
                x = start + index * (length + rules.gate_space)
                self.canvas.box("GatPoly", x, bar_bottom, x + length, bottom + width + rules.gate_endcap)
                rightmost = x + length
        self.canvas.box("GatPoly", self.x_a - rules.gate_bar / 2, bar_bottom, rightmost, bar_top)
        self.a_contact_y = (bar_bottom + bar_top) / 2
        self.poly_contact(self.x_a, self.a_contact_y, "A")
        self.canvas.centred("Via1", self.x_a, self.a_contact_y, rules.via, rules.via)

    def add_diode(self):
        rules = self.rules
        bottom, width = self.pmos if self.kind == "n" else self.nmos
        (_, x_ph), (_, x_y) = self.diode_columns
        self.strip(bottom, width, x_ph, x_y, pmos=self.kind == "n")
        self.column_contacts(x_ph, bottom, width, "PH")
        self.column_contacts(x_y, bottom, width, "Y")

        top = bottom + width
        gate = snap((x_ph + x_y) / 2 - self.diode_l / 2)
        bar_bottom = top + rules.gate_endcap
        bar_top = top + rules.bar_reach
        self.canvas.box("GatPoly", gate, bottom - rules.gate_endcap, gate + self.diode_l, bar_top)
        self.canvas.box("GatPoly", gate, bar_bottom, x_y + rules.gate_bar / 2, bar_top)
        self.poly_contact(x_y, (bar_bottom + bar_top) / 2, "Y")

        # gate-drain link of the precharge diode
        self.canvas.box("Metal1", x_y - rules.pad / 2, top - rules.m1_endcap, x_y + rules.pad / 2,
                        bar_bottom + rules.m1_endcap, net="Y")

    def add_load(self):
        if not self.load:
            return
        rules = self.rules
        load = self.load
        rail, rail_y = ("VSS", template.NMOS_RING_TOP_Y) if self.kind == "n" else ("VDD", template.VDD_RAIL_Y)
        strip_bottom, strip_width = load["strip"]
        x_left, x_right = load["columns"]
        self.strip(strip_bottom, strip_width, x_left, x_right, pmos=self.kind == "p")
        if self.kind == "p":
            # join the load's pSD to the input strip's, which would otherwise be closer than pSD.b
            input_bottom, input_width = self.pmos
            reach = rules.column_to_strip_end + rules.psd_over_pactiv
            left = min(self.columns[0][1], x_left) - reach
            right = max(self.columns[-1][1], x_right) + reach
            self.canvas.box("pSD", left, input_bottom + input_width, right, strip_bottom)
        for x in (x_left, x_right):
            self.column_contacts(x, strip_bottom, strip_width, rail, via=False)
            # strap up into the ring bar on the rail
            self.canvas.box("Metal1", x - rules.pad / 2, strip_bottom, x + rules.pad / 2, rail_y, net=rail)

        gate_left, gate_right = load["gate"]
        bar_bottom = load["bar_bottom"]
        bar_top = bar_bottom + rules.gate_bar
        x_y = self.diode_columns[1][1]
        self.canvas.box("GatPoly", gate_left, bar_bottom, gate_right,
                        strip_bottom + strip_width + rules.gate_endcap)
        self.canvas.box("GatPoly", min(gate_left, x_y - rules.gate_bar / 2), bar_bottom,
                        max(gate_right, x_y + rules.gate_bar / 2), bar_top)
        self.load_contact_y = round((bar_bottom + bar_top) / 2, 4)
        self.poly_contact(x_y, self.load_contact_y, "Y")
        self.canvas.centred("Via1", x_y, self.load_contact_y, rules.via, rules.via)

    # wiring

    def add_straps(self, track):
        rules = self.rules
        half = rules.pad / 2
        data_low = template.DATA_Y - half
        data_high = template.DATA_Y + half
        nmos_bottom, nmos_width = self.nmos
        pmos_bottom, pmos_width = self.pmos
        input_bottom, input_width = self.nmos if self.kind == "n" else self.pmos
        canvas = self.canvas

        canvas.box("Metal2", 0, data_low, self.x_a + half, data_high, net="A")
        canvas.box("Metal2", self.x_a - half, data_low, self.x_a + half, self.a_contact_y + half, net="A")

        y_columns = [x for name, x in self.columns if name == "Y"]
        canvas.box("Metal2", y_columns[0] - half, data_low, self.pitch, data_high, net="Y")
        diode_y = self.diode_columns[1][1]
        for x in y_columns:
            reach = max(nmos_bottom + nmos_width, pmos_bottom + pmos_width) if x == diode_y \
                else input_bottom + input_width
            if self.load and x == diode_y:
                reach = max(reach, self.load_contact_y + half)
            canvas.box("Metal2", x - half, data_low, x + half, reach, net="Y")

        track_top = template.track_y(track) + half
        for name, x in self.columns:
            if name == "PH":
                canvas.box("Metal2", x - half, nmos_bottom, x + half, track_top, net="PH")
        self.ph_columns = [x for name, x in self.columns if name == "PH"]

    def add_labels(self):
        half = self.rules.pad / 2
        self.canvas.label("Metal2", self.x_a, template.DATA_Y, "A")
        self.canvas.label("Metal2", self.pitch - half, template.DATA_Y, "Y")
        self.canvas.label("Metal2", self.ph_columns[0], template.track_y(template.TRACKS[0]), "PH")
        self.canvas.label("Metal1", self.pitch / 2, template.VSS_RAIL_Y, "VSS")
        self.canvas.label("Metal1", self.pitch / 2, template.VDD_RAIL_Y, "VDD")

    def clock_to_output_um(self):
        return self.canvas.least_distance({"PH"}, {"A", "Y"})


class RoomError(ValueError):
    pass
