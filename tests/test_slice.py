"""The slice and the array assembly: the bits parameter, the phase tracks and their taps, the
PCells against the build, and the views."""

import subprocess
import tomllib

import klayout.db as db
import pytest

from adlgen import lef, netlist, params, pcells, schedule, template
from adlgen.__main__ import main
from adlgen.slice import Array, Slice
from conftest import ROOT

ARRAYS = {name: int(bits) for name, bits in template.ARRAYS.items()}


def flat_region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


@pytest.fixture(scope="module")
def array16(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    array = Array(kit, params.check_stage(kit, dict(template.DEFAULTS)), 16)
    top = array.create_layout(layout)
    return layout, top, array


# bits

@pytest.mark.parametrize("text", ["1", "64", " 16 "])
def test_bits_within_its_limits_is_taken(text):
    assert params.check_bits(text) == int(text)


@pytest.mark.parametrize("text, message", [
    ("0", "bits: 0 is below the least value 1"),
    ("65", "bits: 65 is above the greatest value 64"),
])
def test_bits_just_past_its_limits_is_refused(text, message):
    with pytest.raises(params.ParameterError, match=f"^{message}$"):
        params.check_bits(text)


@pytest.mark.parametrize("text", ["16.0", "sixteen", "", "4u", "-4", "1 6"])
def test_garbled_bits_is_refused(text):
    with pytest.raises(params.ParameterError, match="^bits: "):
        params.check_bits(text)


def test_bits_that_is_no_string_is_refused():
    with pytest.raises(params.ParameterError, match="^bits: expected a string"):
        params.check_bits(16)


def test_array_pcell_draws_nothing_for_bits_past_its_limit():
    pcells.register()
    layout = db.Layout()
    cell = layout.create_cell("adl_array", pcells.LIBRARY, {"bits": "65"})
    assert sum(cell.shapes(index).size() for index in layout.layer_indexes()) == 0
    assert cell.child_instances() == 0


# tracks and taps

def test_every_slice_has_the_templates_track_heights(kit, array16):
    layout, top, array = array16
    tracks = flat_region(layout, top, kit.layer("Metal3", "drawing")).merged()
    # one track per phase across all sixteen slices, at the template's height and width
    assert tracks.count() == len(template.TRACKS)
    half = template.TRACK_WIDTH / 2
    expected = sorted((0, round((template.track_y(phase) - half) * 1000),
                       round(array.pitch * 1000), round((template.track_y(phase) + half) * 1000))
                      for phase in template.TRACKS)
    found = sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in tracks.each()))
    assert found == expected
    # and each slice's own tracks are the same, slice by slice
    for bit in range(array.bits):
        window = db.Region(db.Box(round(bit * template.SLICE_PITCH * 1000), 0,
                                  round((bit + 1) * template.SLICE_PITCH * 1000), round(template.HEIGHT * 1000)))
        heights = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in (tracks & window).each())
        assert heights == sorted((box[1], box[3]) for box in expected)


def test_tap_phase_order_is_the_schedules(kit, array16):
    layout, top, array = array16
    vias = flat_region(layout, top, kit.layer("Via2", "drawing"))
    pitch = round(template.STAGE_PITCH * 1000)
    by_height = {round(template.track_y(phase) * 1000): phase for phase in template.TRACKS}
    taps = {}
    for polygon in vias.each():
        centre = polygon.bbox().center()
        assert centre.y in by_height, f"a Via2 at {centre} lies on no track"
        taps.setdefault(centre.x // pitch, set()).add(by_height[centre.y])
    # every stage of the 64 has a tap, and each stage's phase is the schedule's
    assert sorted(taps) == list(range(4 * array.bits))
    for stage, phases in taps.items():
        assert phases == {schedule.stage_phase(stage)}, f"stage {stage + 1}"
    assert [schedule.stage_phase(stage) for stage in range(4)] == ["PH1", "PH2", "PH3", "PH4"]


def test_slice_stage_kinds_are_n_p_n_p(kit):
    part = Slice(kit, params.check_stage(kit, dict(template.DEFAULTS)))
    assert [stage.kind for stage in part.stages] == list(schedule.STAGE_KINDS) == ["n", "p", "n", "p"]


def test_every_tap_sits_on_its_stages_ph_column(kit, layout):
    part = Slice(kit, params.check_stage(kit, dict(template.DEFAULTS)))
    part.create_layout(layout)
    columns = db.Region([box for name, box, net in part.canvas.metal if name == "Metal2" and net in template.TRACKS])
    for phase, x in part.taps:
        via = db.Box(round(x * 1000) - 95, round(template.track_y(phase) * 1000) - 95,
                     round(x * 1000) + 95, round(template.track_y(phase) * 1000) + 95)
        under = [box for name, box, net in part.canvas.metal if name == "Metal2" and net == phase and box.contains(via.center())]
        assert under, f"the {phase} tap at x = {x} has no {phase} column under it"
    assert not columns.is_empty()


@pytest.mark.parametrize("spacing", ["0.3u", "1.2u"])
def test_slice_clock_to_output_metal_equals_spacing(kit, layout, defaults, spacing):
    defaults["spacing"] = spacing
    part = Slice(kit, params.check_stage(kit, defaults))
    part.create_layout(layout)
    assert part.clock_to_output_um() == pytest.approx(params.parse_length("spacing", spacing), abs=1e-6)


def test_array_is_bits_times_the_slice_pitch(kit, array16):
    _, top, array = array16
    boundary = top.bbox_per_layer(top.layout().layer(*kit.layer("prBoundary", "boundary")))
    assert (boundary.width(), boundary.height()) == (round(16 * template.SLICE_PITCH * 1000), round(template.HEIGHT * 1000))


def test_array_pcell_draws_the_built_array(kit):
    pcells.register()
    placed = db.Layout()
    cell = placed.create_cell("adl_array", pcells.LIBRARY, {"bits": "4"})
    built = db.Layout()
    built.dbu = 0.001
    top = Array(kit, params.check_stage(kit, dict(template.DEFAULTS)), 4).create_layout(built)
    for index in built.layer_indexes():
        info = built.get_info(index)
        mine = placed.find_layer(info)
        theirs = db.Region(cell.begin_shapes_rec(mine)) if mine is not None else db.Region()
        assert (db.Region(top.begin_shapes_rec(index)) ^ theirs).is_empty(), str(info)


def test_array_labels_only_its_own_ports_in_its_top_cell(array16):
    layout, top, _ = array16
    texts = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text.string)
    assert texts == set(netlist.SLICE_PORTS.split())


# views

@pytest.mark.parametrize("name", ["adl_slice", *ARRAYS])
def test_netlister_equals_the_committed_schematic(name):
    written = netlist.slice_cell() if name == "adl_slice" else netlist.array_cell(ARRAYS[name])
    committed = "".join(line for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines(keepends=True)
                        if not line.startswith("*"))
    assert written == committed


@pytest.mark.parametrize("name", ["adl_slice", *ARRAYS])
def test_lef_pins_follow_the_schematic_port_order(name):
    text = (ROOT / "lef" / f"{name}.lef").read_text()
    pins = [line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")]
    assert pins == netlist.SLICE_PORTS.split() == [port for port, _, _ in lef.PORTS[name]]


@pytest.mark.parametrize("name, bits", [("adl_slice", 1), *ARRAYS.items()])
def test_configured_vectors_come_from_the_schedule(name, bits):
    config = tomllib.loads((ROOT / "signoff" / "adl.toml").read_text())
    cell = next(entry for entry in config["cell"] if entry["name"] == name)
    assert cell["vectors"] == schedule.slice_logic_vectors(bits)


def test_digital_phases_by_hand():
    # slots 0 2 4 6: PH1 is at its bottom in slot 0, climbs through slot 2 and is back at the
    # top by slot 4; half way it keeps the rail that it left
    assert schedule.digital_phases() == {"PH1": [0, 0, 1, 1], "PH2": [0, 1, 1, 0],
                                         "PH3": [1, 1, 0, 0], "PH4": [1, 0, 0, 1]}


def test_register_vectors_carry_each_item_while_ph4_is_high():
    # PH4 is high in the first and last vectors of a period; the last one already carries the
    # next period's item, as the P stage before stage 1 evaluates it two slots ahead
    vectors = schedule.register_vectors([1, 0, 1], judged_from=1)
    d = [vector.split()[-1] for vector in vectors]
    assert d == ["D=1", "D=0", "D=0", "D=0", "D=0", "D=0", "D=0", "D=1", "D=1", "D=0", "D=0", "D=1"]
    assert all(vector.startswith("? ") for vector in vectors[:4]) and not vectors[4].startswith("?")


@pytest.mark.parametrize("name, bits", [("adl_slice", 1), ("adl_array4", 4), ("adl_array16", 16)])
def test_verilog_model_carries_data_through_the_schedules_vectors(tmp_path, name, bits):
    """Q at the last vector of a period shows the item that entered bits - 1 periods earlier,
    counted by hand: each stage evaluates two slots after the one before it."""
    data = [1, 0, 1, 1, 0, 0, 1, 0] + [1] * bits
    vectors = schedule.register_vectors(data, 0)
    lines = ["`timescale 1ns/1ps", "module bench;", "reg D, PH1, PH2, PH3, PH4; wire Q;",
             f"{name} dut(.D(D), .PH1(PH1), .PH2(PH2), .PH3(PH3), .PH4(PH4), .Q(Q));", "initial begin"]
    for vector in vectors:
        for word in vector.split():
            pin, value = word.split("=")
            lines.append(f"{pin} = {value};")
        lines.append('#10 $display("Q %b", Q);')
    lines += ["$finish;", "end", "endmodule"]
    (tmp_path / "bench.v").write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "cells"), "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "bench.v"),
                    str(ROOT / "cells" / f"{name}.v")], check=True)
    shown = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, check=True)
    values = [line.split()[1] for line in shown.stdout.splitlines() if line.startswith("Q ")]
    assert len(values) == len(vectors)
    for period in range(len(data) - bits + 1):
        assert values[4 * (period + bits - 1) + 3] == str(data[period]), f"item {period}"


def driven_model_output(tmp_path, kit, data, d_source):
    """Q of adl_array4.v clocked by adl_driver.v on the schedule's controls, at the end of slot 6 of
    each period, with D given either as static CMOS logic that changes at the middle of PH4's bottom
    slot (slot 2), or as a P stage's model gives it (its item while PH4 is high, 0 otherwise)."""
    from adlgen import driver
    from adlgen.driver import closings
    from adlgen.stage import Rules
    sized = driver.sizes(Rules(kit), params.check_driver(kit, template.DRIVER_DEFAULTS)["w"])
    sense = {one.switch.control: one.active_high for one in sized}
    closed = closings()
    lines = ["`timescale 1ns/1ps", "module bench;", f"reg {', '.join(sense)}; reg D;", "wire PH1, PH2, PH3, PH4, Q;",
             "adl_driver drv(" + ", ".join(f".{name}({name})" for name in [*sense, *schedule.PHASES]) + ");",
             "adl_array4 arr(.D(D), .PH1(PH1), .PH2(PH2), .PH3(PH3), .PH4(PH4), .Q(Q));", "initial begin",
             f"D = {data[0]};"]
    for period, item in enumerate(data):
        following = data[min(period + 1, len(data) - 1)]
        for slot in range(schedule.SLOTS):
            lines += [f"{control} = {int((control[2:] in closed[slot]) == high)};" for control, high in sense.items()]
            if d_source == "cmos":
                lines += ["#5;", *([f"D = {item};"] if slot == 2 else []), "#5;"]
            else:
                # the P stage before stage 1 evaluates the next item as PH4 climbs to its top in slot 6
                lines += ["#5;", f"D = PH4 ? {following if slot >= 6 else item} : 0;", "#5;"]
            if slot == 6:
                lines.append('$display("Q %b", Q);')
    lines += ["$finish;", "end", "endmodule"]
    (tmp_path / "bench.v").write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "cells"), "-o", str(tmp_path / "bench.vvp"),
                    str(tmp_path / "bench.v"), str(ROOT / "cells" / "adl_driver.v"), str(ROOT / "cells" / "adl_array4.v")],
                   check=True)
    shown = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, check=True)
    return [line.split()[1] for line in shown.stdout.splitlines() if line.startswith("Q ")]


def test_the_array_model_on_the_driver_model_keeps_the_zero_only_with_d_as_a_p_stage_gives_it(tmp_path, kit):
    """The documents' statement (Cells, section ADL stages): with D as a P stage's model gives it the
    single 0 reaches Q bits - 1 periods after it entered, as counted by hand; with static CMOS logic
    on D, changing in slot 2, the model loses it, where the layout keeps it."""
    data = [1, 1, 1, 1, 0] + [1] * 8
    zero, bits = 4, 4
    given = driven_model_output(tmp_path, kit, data, "p_stage")
    assert [period for period, value in enumerate(given) if value == "0" and period >= bits - 1] == [zero + bits - 1]
    cmos = driven_model_output(tmp_path, kit, data, "cmos")
    assert all(value == "1" for value in cmos[bits - 1:])


def test_command_line_builds_the_slice_and_arrays(tmp_path):
    assert main(["build", "--out", str(tmp_path)]) == 0
    for name in ["adl_slice", *ARRAYS]:
        assert (tmp_path / "gds" / f"{name}.gds").is_file() and (tmp_path / "lef" / f"{name}.lef").is_file()


# the frame

def metal2_pitch(kit):
    """The kit's Metal2 routing pitch, from its tech LEF."""
    inside = False
    for line in (kit.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef").read_text().splitlines():
        words = line.split()
        if words[:2] == ["LAYER", "Metal2"]:
            inside = True
        elif inside and words[:1] == ["PITCH"]:
            return float(words[1])
        elif inside and words[:1] == ["END"]:
            break
    raise AssertionError("no Metal2 pitch in the kit's tech LEF")


def whole(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def test_slice_pitch_and_height_are_whole_metal2_pitches(kit):
    pitch = metal2_pitch(kit)
    assert pitch == 0.48
    assert whole(template.SLICE_PITCH, pitch) and whole(template.HEIGHT, pitch)
    assert not whole(template.SLICE_PITCH + 0.005, pitch)


def test_ring_contact_pitches_divide_the_frame():
    assert whole(template.STAGE_PITCH, template.TAP_PITCH)
    assert whole(template.NMOS_RING_TOP_Y - template.VSS_RAIL_Y, template.NMOS_ROW_PITCH)
    assert whole(template.VDD_RAIL_Y - template.PMOS_RING_BOTTOM_Y, template.PMOS_ROW_PITCH)
    # Cnt.b (0.18) between 0.16 contacts
    assert min(template.TAP_PITCH, template.NMOS_ROW_PITCH, template.PMOS_ROW_PITCH) >= 0.34


def test_picture_of_a_built_cell_and_none_without_one(kit, tmp_path):
    from adlgen import picture
    from adlgen.kit import KitError

    assert main(["build", "--out", str(tmp_path / "built")]) == 0
    png = picture.render(kit, tmp_path / "built" / "gds" / "adl_slice.gds", tmp_path / "slice.png", width=300)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(KitError, match="no layout to render"):
        picture.render(kit, tmp_path / "none.gds", tmp_path / "none.png")


def test_the_variants_folder_holds_every_cell_that_variants_toml_checks(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cases = str(ROOT / "tests" / "cases" / "stage_sets.toml")
    assert main(["variants", "--out", "build/variants", "--cases", cases, "--config", "variants.toml"]) == 0
    assert (tmp_path / "variants.toml").read_text() == (ROOT / "signoff" / "variants.toml").read_text()
    config = tomllib.loads((ROOT / "signoff" / "variants.toml").read_text())
    assert [cell["name"] for cell in config["cell"]] == config["library"]["cells"]
    assert "adl_array16_ring_least" in config["library"]["cells"]
    for name in config["library"]["cells"]:
        assert (tmp_path / "build" / "variants" / "gds" / f"{name}.gds").is_file(), name
        assert (tmp_path / "build" / "variants" / "cells" / f"{name}.spice").is_file(), name


def test_a_variant_names_every_cell_and_subcircuit_with_its_suffix(kit, tmp_path):
    from adlgen.__main__ import write_variant

    write_variant(kit, tmp_path, dict(template.DEFAULTS), "_one")
    array = db.Layout()
    array.read(str(tmp_path / "gds" / "adl_array16_one.gds"))
    assert sorted(cell.name for cell in array.each_cell()) == ["adl_array16_one", "adl_slice_one"]
    schematic = (tmp_path / "cells" / "adl_slice_one.spice").read_text()
    assert schematic.startswith(".subckt adl_slice_one ")
    assert schematic.count(" adl_invn_one\n") == 2 and schematic.count(" adl_invp_one\n") == 2
    assert (tmp_path / "cells" / "adl_array16_one.spice").read_text().count(" adl_slice_one\n") == 16
    assert (tmp_path / "cells" / "adl_invn_one.spice").read_text().startswith(".subckt adl_invn_one ")


def test_the_study_writes_a_design_under_the_names_that_design_toml_checks(kit, tmp_path):
    from adlgen.__main__ import write_design

    write_design(kit, tmp_path / "base", dict(template.DEFAULTS))
    config = tomllib.loads((ROOT / "signoff" / "design.toml").read_text())
    for name in config["library"]["cells"]:
        assert (tmp_path / "base" / "gds" / f"{name}.gds").is_file(), name
        assert (tmp_path / "base" / "cells" / f"{name}.spice").read_text().startswith(f".subckt {name} ")


def test_the_bits_folder_holds_every_cell_that_bits_toml_checks(tmp_path):
    assert main(["bits", "--out", str(tmp_path)]) == 0
    config = tomllib.loads((ROOT / "signoff" / "bits.toml").read_text())
    arrays = [f"adl_array{bits}" for bits in template.BITS]
    assert config["library"]["cells"] == arrays + [f"adl_driver_array{template.BITS[0]}"]
    for name in config["library"]["cells"]:
        schematic = (tmp_path / "cells" / f"{name}.spice").read_text()
        # whole: the stages, the slice and the array, and the driver beside the least array
        parts = ("adl_invn", "adl_invp", "adl_slice", name) if name in arrays else ("adl_driver", arrays[0], name)
        assert all(f".subckt {part} " in schematic for part in parts)
        assert (tmp_path / "gds" / f"{name}.gds").is_file()
