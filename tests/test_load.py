import re

import pytest

from adlgen import netlist, params
from benches import sim


def load_device(kit, defaults, kind):
    lines = [line for line in netlist.stage(kit, kind, defaults).splitlines() if line.startswith("XM")]
    return lines[-1]


@pytest.mark.parametrize("kind, held, rail", [("n", 0.75, "0"), ("p", 0.35, "vdd")])
def test_drawn_load_has_its_capacitance_at_the_held_level(kit, defaults, tmp_path, kind, held, rail):
    """A second simulation of the schematic's load capacitor: the charge that a slow ramp on Y
    draws, over the ramp's slope, at the held level of the stage (tt). The parameter's fF per um2
    must hold there to within 10%."""
    device = load_device(kit, defaults, kind)
    rail_node = "VSS" if kind == "n" else "VDD"
    device = re.sub(rf"\b{rail_node}\b", "rail", device).replace(" Y ", " y ")
    body = "\n".join([
        "vdd vdd 0 1.2",
        f"vrail rail 0 {'0' if rail == '0' else '1.2'}",
        "vy y 0 pwl(0 0 12n 1.2)",
        device,
        ".control",
        "tran 0.005n 12n",
        "let c = -i(vy) / deriv(v(y))",
        f"meas tran cload find c at={held / 1.2 * 12:g}n",
        ".endc",
    ])
    log = sim.run(tmp_path, "load", body, sim.CORNERS["tt"])
    measured = {float(value) for value in re.findall(r"(?m)^cload\s*=\s*(\S+)", log)}
    assert len(measured) == 1
    wanted = params.parse_capacitance("load", defaults["load"]) * 1e-15
    assert measured.pop() == pytest.approx(wanted, rel=0.10, abs=0)
