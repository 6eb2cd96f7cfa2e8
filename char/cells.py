from dataclasses import dataclass

from adlgen.configs import Corner

CORNERS = {
    "tt": (Corner("tt", "tt", 1.2, 25), "c2mos_typ_1p20V_25C"),
    "ss": (Corner("ss", "ss", 1.08, 125), "c2mos_slow_1p08V_125C"),
}

# index grids in ns and pF, on the kit's own slews; loads scale with the drive as the kit's
# inverters do (0.3 pF for one unit), and a latch's stack counts as a quarter of a unit
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOAD_SHARES = (0.078, 0.13, 0.216, 0.36, 0.6, 1.0)
LEAST_LOAD = 0.001
UNIT_LOAD = 0.3
CONSTRAINT_SLEWS = (0.0186, 0.174, 0.6408, 2.5074)

# the slew of edges that only set a state up, and the load of runs that measure pins
QUICK_SLEW = 0.05e-9
PIN_LOAD = 1e-15


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    drive: float
    # the output's resistance at the slow corner, to size the settling time
    ohms: float
    # latches: the CLK level at which the element is transparent; None for an inverter
    open_level: int = None

    @property
    def latch(self):
        return self.open_level is not None

    @property
    def data(self):
        return "D" if self.latch else self.inputs[0]

    @property
    def loads(self):
        heaviest = UNIT_LOAD * self.drive
        return (LEAST_LOAD, *(round(share * heaviest, 6) for share in LOAD_SHARES))

    def when(self, data, clock=None, stored=None):
        """A Liberty when: the data level, and for a latch the clock level and the output."""
        words = [("" if data else "!") + self.data]
        if self.latch:
            words.append(("" if clock else "!") + "CLK")
            words.append(("" if stored else "!") + self.output)
        return " & ".join(words)


CELLS = {
    "c2mos_latp": Cell("c2mos_latp", ("D", "CLK", "CLK_N"), "Q_N", 0.25, 40e3, open_level=1),
    "c2mos_latn": Cell("c2mos_latn", ("D", "CLK", "CLK_N"), "Q_N", 0.25, 40e3, open_level=0),
    "gdrv_x4": Cell("gdrv_x4", ("A",), "Y", 4, 4e3),
    "gdrv_x16": Cell("gdrv_x16", ("A",), "Y", 16, 1e3),
}
