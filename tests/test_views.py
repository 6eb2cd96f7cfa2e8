import tomllib

import klayout.db as db
import pytest

from adlgen import lef, netlist, pcells, schedule
from adlgen.__main__ import STAGES, main
from conftest import ROOT


def spice_body(path):
    return "".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith("*"))


@pytest.mark.parametrize("name", sorted(STAGES))
def test_netlister_default_equals_the_committed_schematic(kit, defaults, name):
    written = netlist.stage(kit, STAGES[name], defaults, name)
    assert written == spice_body(ROOT / "cells" / f"{name}.spice")


def test_netlister_writes_every_finger_and_stack_device(kit, defaults):
    defaults.update(fingers="2", stack="3", load="12f")
    lines = netlist.stage(kit, "p", defaults).splitlines()
    devices = [line for line in lines if line.startswith("XM")]
    assert len(devices) == 2 * 3 + 2
    assert devices[-2] == "XM7 Y Y PH VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1"
    # the load: 12 fF at 12 fF/um2 is 1 um2, one gate 1 um long across the 1 um strip
    assert devices[-1] == "XM8 VDD Y VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1"


def test_netlister_writes_no_load_for_0f(kit, defaults):
    defaults.update(load="0f")
    devices = [line for line in netlist.stage(kit, "n", defaults).splitlines() if line.startswith("XM")]
    assert len(devices) == int(defaults["stack"]) + 1 and devices[-1].startswith(f"XM{len(devices)} Y Y PH VDD")


def test_netlister_refuses_bad_parameters(kit, defaults):
    defaults["w"] = "0.1u"
    with pytest.raises(ValueError, match="^w: "):
        netlist.stage(kit, "n", defaults)


@pytest.mark.parametrize("name", sorted(STAGES))
def test_lef_pins_follow_the_schematic_port_order(name):
    text = (ROOT / "lef" / f"{name}.lef").read_text()
    pins = [line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")]
    ports = (ROOT / "cells" / f"{name}.spice").read_text().split(".subckt")[1].split()[1:6]
    assert pins == ports


def test_lef_writer_refuses_a_port_without_metal():
    with pytest.raises(ValueError, match="port VSS has no metal"):
        lef.macro("adl_invn", 5.6, 12.8, [("Metal1", db.Box(0, 0, 10, 10), net) for net in ("A", "Y", "PH", "VDD")])


def test_lef_writer_puts_foreign_metal_under_obs():
    metal = [("Metal1", db.Box(0, 0, 10, 10), net) for net in ("A", "Y", "PH", "VDD", "VSS", None)]
    text = lef.macro("adl_invn", 5.6, 12.8, metal)
    assert "  OBS" in text


@pytest.mark.parametrize("name", sorted(STAGES))
def test_configured_vectors_come_from_the_schedule(name):
    config = tomllib.loads((ROOT / "signoff" / "adl.toml").read_text())
    cell = next(entry for entry in config["cell"] if entry["name"] == name)
    assert cell["vectors"] == schedule.lone_stage_vectors(STAGES[name])


def test_library_places_a_pcell_with_string_parameters():
    pcells.register()
    layout = db.Layout()
    cell = layout.create_cell("adl_invp", pcells.LIBRARY, {"spacing": "1.0u", "stack": "3"})
    activ = layout.find_layer(1, 0)
    assert activ is not None and not cell.bbox_per_layer(activ).empty()


def test_library_draws_nothing_for_a_bad_parameter():
    pcells.register()
    layout = db.Layout()
    cell = layout.create_cell("adl_invn", pcells.LIBRARY, {"ring": "0.25u"})
    assert sum(cell.shapes(index).size() for index in layout.layer_indexes()) == 0


def test_command_line_writes_no_layout_for_a_bad_parameter(tmp_path, capsys):
    assert main(["cell", "adl_invn", "--out", str(tmp_path), "--spacing", "2u"]) == 1
    assert "spacing: 2u is above the template's room" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_command_line_writes_one_variant_into_its_own_folder(tmp_path):
    assert main(["cell", "adl_invp", "--out", str(tmp_path), "--ring", "1.0u"]) == 0
    assert (tmp_path / "adl_invp-ring_1.0u" / "gds" / "adl_invp.gds").is_file()
    assert main(["cell", "adl_invp", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "adl_invp-default" / "gds" / "adl_invp.gds").is_file()


def test_variant_commands_leave_the_default_cells_as_built(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert main(["build"]) == 0
    built = {path.name: path.read_bytes() for path in (tmp_path / "build" / "gds").iterdir()}
    assert {"adl_invn.gds", "adl_driver.gds"} <= set(built)

    assert main(["cell", "adl_invn", "--spacing", "1.0u"]) == 0
    assert main(["driver", "--w", "6u"]) == 0
    assert {path.name: path.read_bytes() for path in (tmp_path / "build" / "gds").iterdir()} == built
    stage = tmp_path / "build" / "variant" / "adl_invn-spacing_1.0u" / "gds" / "adl_invn.gds"
    driver = tmp_path / "build" / "variant" / "adl_driver-w_6u" / "gds" / "adl_driver.gds"
    assert stage.read_bytes() != built["adl_invn.gds"]
    assert driver.read_bytes() != built["adl_driver.gds"]
    assert (driver.parent.parent / "cells" / "adl_driver.spice").is_file()
