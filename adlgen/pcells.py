import klayout.db as db

from . import kit as kit_module
from . import params, template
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


PCELLS = {"adl_invn": AdlInvn, "adl_invp": AdlInvp}


class AdlLibrary(db.Library):

    def __init__(self):
        self.description = "ADL and C2MOS cells for SG13G2"
        for name, declaration in PCELLS.items():
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY)


def register():
    return AdlLibrary()
