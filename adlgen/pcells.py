import klayout.db as db

from . import kit as kit_module
from . import params, row, template
from .driver import Driver
from .slice import Array, Slice
from .stage import Stage

LIBRARY = "ADL"


class StagePCell(db.PCellDeclarationHelper):
    kind = None
    about = ""

    def __init__(self):
        super().__init__()
        self.param("ring", self.TypeString, "guard-ring Activ width", default=template.DEFAULTS["ring"])
        self.param("spacing", self.TypeString, "clock metal to output metal", default=template.DEFAULTS["spacing"])
        self.param("w", self.TypeString, "input width, as NMOS", default=template.DEFAULTS["w"])
        self.param("fingers", self.TypeString, "input fingers", default=template.DEFAULTS["fingers"])
        self.param("stack", self.TypeString, "input devices in series", default=template.DEFAULTS["stack"])
        self.param("diode_w", self.TypeString, "precharge diode width, as NMOS", default=template.DEFAULTS["diode_w"])
        self.param("diode_l", self.TypeString, "precharge diode length", default=template.DEFAULTS["diode_l"])
        self.param("load", self.TypeString, "output load capacitance (0f for none)", default=template.DEFAULTS["load"])

    def display_text_impl(self):
        return f"{self.about}(w={self.w}, stack={self.stack}, load={self.load}, ring={self.ring}, spacing={self.spacing})"

    def values(self):
        return {name: getattr(self, name) for name in template.DEFAULTS}

    def produce_impl(self):
        kit = kit_module.load()
        numbers = params.check_stage(kit, self.values())
        Stage(kit, self.kind, numbers).draw(self.layout, self.cell)


class AdlInvn(StagePCell):
    kind = "n"
    about = "adl_invn"


class AdlInvp(StagePCell):
    kind = "p"
    about = "adl_invp"


class AdlSlice(StagePCell):
    """One bit: four stages on PH1 to PH4, with the phase tracks; the stage parameters pass through."""
    about = "adl_slice"

    def produce_impl(self):
        kit = kit_module.load()
        numbers = params.check_stage(kit, self.values())
        Slice(kit, numbers).draw(self.layout, self.cell)


class AdlArray(StagePCell):
    """bits abutted slices, placed as instances of the slice PCell with the same stage parameters."""
    about = "adl_array"

    def __init__(self):
        super().__init__()
        self.param("bits", self.TypeString, "slices in the array", default="16")

    def display_text_impl(self):
        return f"adl_array(bits={self.bits}, w={self.w}, stack={self.stack}, load={self.load})"

    def produce_impl(self):
        kit = kit_module.load()
        numbers = params.check_stage(kit, self.values())
        bits = params.check_bits(self.bits)
        slice_id = self.layout.pcell_id("adl_slice")
        if slice_id is None:
            raise params.ParameterError("adl_array: the slice PCell is not registered in this layout's library")
        slice_cell = self.layout.cell(self.layout.add_pcell_variant(slice_id, self.values()))
        Array(kit, numbers, bits, self.cell.name).draw(self.layout, self.cell, slice_cell)


class AdlDriver(db.PCellDeclarationHelper):
    """The stepwise clock driver; every switch width scales with w, the Vdd/4 NMOS's."""

    def __init__(self):
        super().__init__()
        self.param("ring", self.TypeString, "guard-ring Activ width", default=template.DRIVER_DEFAULTS["ring"])
        self.param("w", self.TypeString, "Vdd/4 NMOS switch width", default=template.DRIVER_DEFAULTS["w"])

    def display_text_impl(self):
        return f"adl_driver(w={self.w}, ring={self.ring})"

    def produce_impl(self):
        kit = kit_module.load()
        numbers = params.check_driver(kit, {"ring": self.ring, "w": self.w})
        Driver(kit, numbers, self.cell.name).draw(self.layout, self.cell)


class RowPCell(db.PCellDeclarationHelper):
    """A row cell on the kit's CoreSite, of a fixed width in sites for every accepted wn and wp."""
    kind = None
    about = ("NMOS width", "PMOS width")

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeString, self.about[0], default=template.ROW_DEFAULTS["wn"])
        self.param("wp", self.TypeString, self.about[1], default=template.ROW_DEFAULTS["wp"])

    def display_text_impl(self):
        return f"{self.kind}(wn={self.wn}, wp={self.wp})"

    def produce_impl(self):
        kit = kit_module.load()
        numbers = params.check_row(kit, {"wn": self.wn, "wp": self.wp})
        row.cell(kit, self.kind, numbers, self.cell.name).draw(self.layout, self.cell)


class C2mosLatp(RowPCell):
    kind = "c2mos_latp"
    about = ("width of both NMOS", "width of both PMOS")


class C2mosLatn(RowPCell):
    kind = "c2mos_latn"
    about = ("width of both NMOS", "width of both PMOS")


class GdrvX4(RowPCell):
    kind = "gdrv_x4"
    about = ("NMOS finger width", "PMOS finger width")


class GdrvX16(RowPCell):
    kind = "gdrv_x16"
    about = ("NMOS finger width", "PMOS finger width")


PCELLS = {"adl_invn": AdlInvn, "adl_invp": AdlInvp, "adl_slice": AdlSlice, "adl_array": AdlArray,
          "adl_driver": AdlDriver, "c2mos_latp": C2mosLatp, "c2mos_latn": C2mosLatn, "gdrv_x4": GdrvX4,
          "gdrv_x16": GdrvX16}


class AdlLibrary(db.Library):

    def __init__(self):
        self.description = "ADL and C2MOS cells for SG13G2"
        for name, declaration in PCELLS.items():
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY)


def register():
    return AdlLibrary()
