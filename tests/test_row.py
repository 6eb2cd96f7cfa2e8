import re
import tomllib

import klayout.db as db
import pytest

from adlgen import kit as kit_module
from adlgen import lef, netlist, params, pcells, row, template
from adlgen.__main__ import main
from adlgen.params import ParameterError, check_row
from conftest import ROOT
from test_views import spice_body

WIDTHS = ("wn", "wp")


@pytest.fixture
def row_defaults():
    return dict(template.ROW_DEFAULTS)


def micron(value):
    return f"{value:.3f}u"


def drawn(kit, name, values):
    layout = db.Layout()
    layout.dbu = 0.001
    part = row.cell(kit, name, check_row(kit, values))
    return layout, part.create_layout(layout), part


def region(layout, cell, name, purpose="drawing"):
    index = layout.find_layer(*kit_module.load().layer(name, purpose))
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


# parameters

@pytest.mark.parametrize("name", WIDTHS)
def test_width_at_both_limits_is_taken(kit, row_defaults, name):
    for value in params.row_limits(kit)[name]:
        row_defaults[name] = micron(value)
        assert check_row(kit, row_defaults)[name] == pytest.approx(value)


@pytest.mark.parametrize("name", WIDTHS)
def test_width_one_grid_step_past_either_limit_fails(kit, row_defaults, name):
    least, greatest = params.row_limits(kit)[name]
    row_defaults[name] = micron(least - params.GRID)
    with pytest.raises(ParameterError, match=f"^{name}: .*below the least value"):
        check_row(kit, row_defaults)
    row_defaults[name] = micron(greatest + params.GRID)
    with pytest.raises(ParameterError, match=f"^{name}: .*above the template's room"):
        check_row(kit, row_defaults)


def test_limits_come_from_the_kit_rules_and_the_row(kit):
    bounds = params.row_limits(kit)
    contacted = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    assert bounds["wn"] == pytest.approx((contacted, 0.56))
    assert bounds["wp"] == pytest.approx((contacted, 1.12))
    assert params.row_room(kit) == pytest.approx((0.48, 3.30, 1.14))


def test_greatest_widths_together_keep_the_wells_and_the_gate_bars_apart(kit):
    bottom, top, bars = params.row_room(kit)
    (_, nmos), (_, pmos) = params.row_limits(kit).values()
    assert bottom + nmos <= template.ROW_NMOS_TOP + 1e-9
    assert top - pmos >= template.ROW_PMOS_BOTTOM - 1e-9
    assert (top - pmos) - (bottom + nmos) >= bars - 1e-9


def test_a_lower_well_line_limits_the_nmos_and_leaves_the_rest_to_the_pmos(kit, monkeypatch):
    bottom, _, _ = params.row_room(kit)
    monkeypatch.setattr(template, "ROW_NMOS_TOP", round(bottom + 0.4, 4))
    bounds = params.row_limits(kit)
    assert bounds["wn"][1] == pytest.approx(0.4)
    assert bounds["wp"][1] == pytest.approx(1.24)


def test_a_higher_pmos_line_limits_the_pmos_and_not_the_nmos(kit, monkeypatch):
    _, top, _ = params.row_room(kit)
    monkeypatch.setattr(template, "ROW_PMOS_BOTTOM", round(top - 0.8, 4))
    bounds = params.row_limits(kit)
    assert bounds["wn"][1] == pytest.approx(0.56)
    assert bounds["wp"][1] == pytest.approx(0.8)


@pytest.mark.parametrize("values, message", [
    ({"wn": "0.5u"}, "missing parameter: wp"),
    ({"wn": "0.5u", "wp": "1u", "w": "1u"}, "unknown parameter: w"),
    ({"wn": "0.5", "wp": "1u"}, "wn: '0.5' is not a number with a unit"),
    ({"wn": "0.5u", "wp": "1um"}, "wp: '1um' is not a number with a unit"),
    ({"wn": "0.5u", "wp": ""}, "wp: '' is not a number with a unit"),
    ({"wn": 0.5, "wp": "1u"}, "wn: expected a string"),
    ({"wn": "0.5025u", "wp": "1u"}, "wn: 0.5025u is off the 0.005 um grid"),
    ({"wn": "500n", "wp": "1000n"}, None),
])
def test_garbled_missing_or_off_grid_widths_are_refused(kit, values, message):
    if message is None:
        assert check_row(kit, values) == pytest.approx({"wn": 0.5, "wp": 1.0})
        return
    with pytest.raises(ParameterError, match=f"^{re.escape(message)}"):
        check_row(kit, values)


def test_the_case_file_draws_its_sets_and_refuses_the_rest(kit):
    accepted = params.accepted_sets(kit, ROOT / "tests" / "cases" / "row_sets.toml", check_row,
                                    template.ROW_DEFAULTS)
    assert [name for name, _ in accepted] == ["drawn1", "drawn2", "drawn3", "drawn4"]


def test_an_unknown_row_cell_is_refused(kit, row_defaults):
    with pytest.raises(ParameterError, match="no row cell named gdrv_x2"):
        row.cell(kit, "gdrv_x2", check_row(kit, row_defaults))
    with pytest.raises(ParameterError, match="no row cell named gdrv_x2"):
        netlist.row_cell(kit, "gdrv_x2", row_defaults)


# layout

@pytest.mark.parametrize("name", row.CELLS)
@pytest.mark.parametrize("variant", ["least", "greatest"])
def test_every_cell_is_whole_sites_wide_at_every_width(kit, row_defaults, name, variant):
    site, height = template.row_site()
    for values in (row_defaults, params.row_variants(kit)[variant]):
        layout, cell, part = drawn(kit, name, values)
        boundary = region(layout, cell, "prBoundary", "boundary").bbox()
        assert boundary == db.Box(0, 0, round(part.pitch * 1000), round(height * 1000))
        assert part.pitch / site == pytest.approx(round(part.pitch / site))


def test_default_cell_sizes(kit, row_defaults):
    sites = {name: round(drawn(kit, name, row_defaults)[2].pitch / 0.48) for name in row.CELLS}
    assert sites == {"c2mos_latp": 4, "c2mos_latn": 4, "gdrv_x4": 7, "gdrv_x16": 20}


@pytest.mark.parametrize("name", row.CELLS)
def test_tie_contacts_sit_on_the_kits_site_centres(kit, row_defaults, name):
    layout, cell, part = drawn(kit, name, row_defaults)
    contacts = region(layout, cell, "Cont")
    for y in (0, 3780):
        ties = contacts & db.Region(db.Box(-1000, y - 200, 100000, y + 200))
        lefts = sorted(box.left for box in (polygon.bbox() for polygon in ties.each()))
        assert lefts == [160 + 480 * index for index in range(round(part.pitch / 0.48))]


@pytest.mark.parametrize("name", row.CELLS)
def test_only_rails_ties_well_and_implant_come_near_the_sides(kit, row_defaults, name):
    layout, cell, part = drawn(kit, name, row_defaults)
    width = round(part.pitch * 1000)
    sides = db.Region(db.Box(-500, 400, 105, 3380)) + db.Region(db.Box(width - 105, 400, width + 500, 3380))
    for layer in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"):
        assert (region(layout, cell, layer) & sides).is_empty(), layer


def test_the_latch_clocks_are_exchanged_between_latp_and_latn(kit, row_defaults):
    labels = {}
    for name in row.LATCHES:
        layout, cell, _ = drawn(kit, name, row_defaults)
        index = layout.find_layer(8, 25)
        labels[name] = {shape.text.string: shape.text.y for shape in cell.shapes(index).each()}
    assert labels["c2mos_latp"]["CLK"] < labels["c2mos_latp"]["CLK_N"]
    assert labels["c2mos_latn"]["CLK"] > labels["c2mos_latn"]["CLK_N"]


@pytest.mark.parametrize("name", row.CELLS)
def test_every_port_is_labelled_on_metal1(kit, row_defaults, name):
    layout, cell, part = drawn(kit, name, row_defaults)
    index = layout.find_layer(8, 25)
    assert sorted(shape.text.string for shape in cell.shapes(index).each()) == sorted(
        port for port, _, _ in part.ports)


def test_gdrv_cells_draw_the_drivers_chain_stage(kit, row_defaults):
    for name, fingers in row.GDRVS.items():
        layout, cell, _ = drawn(kit, name, row_defaults)
        gates = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
        widths = sorted(round(polygon.bbox().height() / 1000, 3) for polygon in gates.each())
        assert widths == [0.5] * fingers + [1.0] * fingers


def test_pcell_draws_the_built_cell(kit, row_defaults):
    pcells.register()
    for name in row.CELLS:
        layout, top, _ = drawn(kit, name, row_defaults)
        placed = db.Layout()
        placed.dbu = 0.001
        cell = placed.create_cell(name, pcells.LIBRARY, dict(row_defaults))
        for index in layout.layer_indexes():
            mine = db.Region(top.begin_shapes_rec(index))
            theirs = db.Region(cell.begin_shapes_rec(placed.layer(layout.get_info(index))))
            assert (mine ^ theirs).is_empty(), (name, layout.get_info(index))


def test_pcell_draws_nothing_for_a_bad_width():
    pcells.register()
    layout = db.Layout()
    cell = layout.create_cell("gdrv_x4", pcells.LIBRARY, {"wn": "0.6u"})
    assert sum(cell.shapes(index).size() for index in layout.layer_indexes()) == 0


# views

@pytest.mark.parametrize("name", row.CELLS)
def test_netlister_default_equals_the_committed_schematic(kit, row_defaults, name):
    assert netlist.row_cell(kit, name, row_defaults) == spice_body(ROOT / "cells" / f"{name}.spice")


def test_netlister_writes_the_widths_it_is_given(kit):
    text = netlist.row_cell(kit, "gdrv_x16", {"wn": "0.3u", "wp": "1.12u"}, "gdrv_x16_end")
    assert text.splitlines() == [".subckt gdrv_x16_end A Y VDD VSS",
                                 "XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16",
                                 "XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=16", ".ends"]


def test_build_draws_every_row_cell_with_its_lef(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert main(["build"]) == 0
    for name in row.CELLS:
        assert (tmp_path / "build" / "gds" / f"{name}.gds").is_file()
        built = (tmp_path / "build" / "lef" / f"{name}.lef").read_text()
        assert built == (ROOT / "lef" / f"{name}.lef").read_text()
        assert "  CLASS CORE ;\n" in built and "  SITE CoreSite ;\n" in built


def test_row_lef_lists_the_rails_as_abutting_power():
    lines = lef.macro("cell", 0.96, 3.78, [("Metal1", db.Box(0, -220, 960, 220), "VSS"),
                                          ("Metal1", db.Box(0, 3560, 960, 4000), "VDD"),
                                          ("Metal1", db.Box(200, 1000, 500, 1300), "A"),
                                          ("Metal1", db.Box(600, 1000, 900, 1300), "Y"),
                                          ("Metal1", db.Box(600, 2000, 900, 2300), "inner")],
                      row.GDRV_PORTS, site="CoreSite")
    text = "\n".join(lines)
    assert "CLASS CORE" in text and "SITE CoreSite" in text
    assert text.count("SHAPE ABUTMENT") == 2
    assert "  OBS\n    LAYER Metal1 ;\n      RECT 0.600 2.000 0.900 2.300 ;" in text


def test_row_lef_refuses_a_port_without_metal():
    with pytest.raises(ValueError, match="port A has no metal"):
        lef.macro("cell", 0.96, 3.78, [("Metal1", db.Box(0, -220, 960, 220), "VSS")], row.GDRV_PORTS,
                  site="CoreSite")


def test_the_configuration_lists_the_row_cells_with_the_schematics_ports():
    config = tomllib.loads((ROOT / "signoff" / "c2mos.toml").read_text())
    assert config["library"]["cells"] == list(row.CELLS)
    for name in row.CELLS:
        entry = next(cell for cell in config["cell"] if cell["name"] == name)
        subckt = spice_body(ROOT / "cells" / f"{name}.spice").splitlines()[0].split()
        assert entry["ports"] == " ".join(subckt[2:])
        assert entry.get("legal") == ("CLK ^ CLK_N" if name in row.LATCHES else None)


@pytest.mark.parametrize("name", row.CELLS)
def test_verilog_model_names_the_cell_and_its_signal_ports(name):
    text = (ROOT / "cells" / f"{name}.v").read_text()
    assert f"module {name} (" in text
    ports = row.LATCH_PORTS if name in row.LATCHES else row.GDRV_PORTS
    for port, _, use in ports:
        if use not in ("POWER", "GROUND"):
            assert re.search(rf"\b{port}\b", text), port


def test_the_row_variants_folder_holds_what_row_variants_toml_checks(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cases = str(ROOT / "tests" / "cases" / "row_sets.toml")
    assert main(["row-variants", "--out", "build/row_variants", "--cases", cases, "--config", "rows.toml"]) == 0
    assert (tmp_path / "rows.toml").read_text() == (ROOT / "signoff" / "row_variants.toml").read_text()
    config = tomllib.loads((ROOT / "signoff" / "row_variants.toml").read_text())
    variants = ["least", "greatest", "wn_least", "wn_greatest", "wp_least", "wp_greatest"]
    variants += [f"drawn{index}" for index in range(1, 5)]
    assert config["library"]["cells"] == [f"{name}_{variant}" for variant in variants for name in row.CELLS]
    for name in config["library"]["cells"]:
        for folder, suffix in (("gds", "gds"), ("lef", "lef")):
            assert (tmp_path / "build" / "row_variants" / folder / f"{name}.{suffix}").is_file()
        schematic = tmp_path / "build" / "row_variants" / "cells" / f"{name}.spice"
        assert schematic.read_text().startswith(f".subckt {name} ")
