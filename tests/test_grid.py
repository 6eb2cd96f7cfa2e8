import klayout.db as db
import pytest

from adlgen import params, template
from adlgen.__main__ import main
from adlgen.canvas import Canvas
from adlgen.params import ParameterError, check_stage
from adlgen.stage import Stage
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "stage_sets.toml"
GRID_NM = 5

# one step above the least value, one inside the range (an odd multiple of the grid
# where the step allows), and one step below the greatest
LENGTH_VALUES = {
    "ring": ["0.31u", "0.61u", "0.99u"],
    "spacing": ["0.215u", "0.805u", "1.195u"],
    "w": ["0.305u", "0.555u", "0.795u"],
    "diode_w": ["0.305u", "0.565u", "0.795u"],
    "diode_l": ["0.135u", "0.395u", "0.995u"],
}


def off_grid_edges(layout, cell):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                points = list(shape.polygon.each_point_hull())
            for point in points:
                if point.x % GRID_NM or point.y % GRID_NM:
                    found.append((f"{info.layer}/{info.datatype}", point.x, point.y))
    return found


def build(kit, kind, values):
    layout = db.Layout()
    layout.dbu = 0.001
    stage = Stage(kit, kind, check_stage(kit, values))
    cell = stage.create_layout(layout)
    return layout, cell


@pytest.mark.parametrize("kind", "np")
@pytest.mark.parametrize("name, text", [(name, text) for name, texts in LENGTH_VALUES.items() for text in texts])
def test_every_edge_lies_on_the_grid(kit, defaults, kind, name, text):
    defaults[name] = text
    layout, cell = build(kit, kind, defaults)
    assert off_grid_edges(layout, cell) == []


@pytest.mark.parametrize("kind", "np")
@pytest.mark.parametrize("fingers, stack", [("1", "1"), ("2", "1"), ("1", "3"), ("2", "3")])
def test_odd_widths_with_every_finger_and_stack_count_lie_on_the_grid(kit, defaults, kind, fingers, stack):
    defaults.update(fingers=fingers, stack=stack, w="0.555u", diode_w="0.305u", diode_l="0.395u", spacing="0.955u")
    layout, cell = build(kit, kind, defaults)
    assert off_grid_edges(layout, cell) == []


@pytest.mark.parametrize("text", ["0.605u", "0.315u", "0.995u", "665n"])
def test_ring_off_its_step_is_refused_by_name(kit, defaults, text):
    defaults["ring"] = text
    with pytest.raises(ParameterError, match=r"^ring: .* is off its 0.01 um step"):
        check_stage(kit, defaults)


def test_length_grid_is_the_kit_grid(kit):
    assert params.GRID == pytest.approx(kit.rule("grid"))


def test_ring_least_value_is_on_its_step(kit):
    least, greatest = params.limits(kit)["ring"]
    assert round(least / 0.01, 6) == round(least / 0.01) and round(greatest / 0.01, 6) == round(greatest / 0.01)


def test_probe_finds_an_off_grid_edge(layout):
    # a box written past the canvas, so that its guard does not hide it
    cell = layout.create_cell("probe")
    cell.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 302, 300))
    assert sorted(off_grid_edges(layout, cell)) == [("1/0", 302, 0), ("1/0", 302, 300)]


@pytest.mark.parametrize("coordinates", [(0, 0, 0.3025, 0.3), (0.0025, 0, 0.3, 0.3), (0, 0, 0.3001, 0.3)])
def test_canvas_refuses_a_box_off_the_grid(kit, layout, coordinates):
    canvas = Canvas(kit, layout, layout.create_cell("probe"))
    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        canvas.box("Metal1", *coordinates, net="Y")


def test_canvas_takes_a_box_on_the_grid(kit, layout):
    canvas = Canvas(kit, layout, layout.create_cell("probe"))
    canvas.box("Metal1", 0.005, 0, 0.305, 0.3, net="Y")
    assert len(canvas.metal) == 1


# the parameter sets that make variants signs off

def test_refused_sets_are_refused_with_their_message(kit):
    every = params.parameter_sets(CASES)
    accepted = params.accepted_sets(kit, CASES)
    assert len(every) == 14 and [name for name, _ in accepted] == \
        [name for name, _, message in every if not message]
    assert len(accepted) == 8


@pytest.mark.parametrize("refused, message", [
    ("ring: 0.665u is off its 0.01 um step", None),
    ("ring: 0.665u is below", "refused with 'ring: 0.665u is off"),
])
def test_a_refusal_with_another_message_fails(kit, tmp_path, defaults, refused, message):
    defaults["ring"] = "0.665u"
    path = write_sets(tmp_path, defaults, refused)
    if message is None:
        assert params.accepted_sets(kit, path) == []
    else:
        with pytest.raises(ParameterError, match=message):
            params.accepted_sets(kit, path)


def write_sets(tmp_path, values, refused):
    path = tmp_path / "sets.toml"
    text = ", ".join(f'{name} = "{value}"' for name, value in values.items())
    path.write_text(f'[[set]]\nname = "one"\nvalues = {{{text}}}\nrefused = "{refused}"\n')
    return path


@pytest.mark.parametrize("kind", "np")
def test_accepted_sets_draw_on_the_grid(kit, kind):
    accepted = [(name, values) for name, values, message in params.parameter_sets(CASES) if not message]
    assert len(accepted) == 8
    for name, values in accepted:
        layout, cell = build(kit, kind, values)
        assert off_grid_edges(layout, cell) == [], name


def test_missing_parameter_sets_fail(tmp_path):
    with pytest.raises(ParameterError, match="parameter sets missing"):
        params.parameter_sets(tmp_path / "none.toml")


@pytest.mark.parametrize("text, message", [
    ('[[set]]\nname = "a"\nvalues = {ring = "0.6u"', "unreadable"),
    ('[other]\nname = "a"\n', "no \\[\\[set\\]\\] entries"),
    ('[[set]]\nname = "a"\nvalues = "ring"\n', "bad entry"),
    ('[[set]]\nname = "a"\nvalues = {}\nexpect = "clean"\n', "bad entry"),
    ('[[set]]\nname = "a"\nvalues = {}\n[[set]]\nname = "a"\nvalues = {}\n', "repeated name"),
    ('[[set]]\nname = "a b"\nvalues = {}\n', "repeated name"),
])
def test_garbled_parameter_sets_fail(tmp_path, text, message):
    path = tmp_path / "sets.toml"
    path.write_text(text)
    with pytest.raises(ParameterError, match=message):
        params.parameter_sets(path)


def test_variants_command_fails_when_a_refused_set_is_taken(tmp_path, defaults, capsys):
    path = write_sets(tmp_path, defaults, "ring: ")
    assert main(["variants", "--out", str(tmp_path / "out"), "--cases", str(path)]) == 1
    assert "one: accepted, expected to be refused" in capsys.readouterr().err


def test_a_set_takes_the_defaults_for_what_it_leaves_out(tmp_path):
    path = tmp_path / "sets.toml"
    path.write_text('[[set]]\nname = "one"\nvalues = {ring = "0.5u"}\n')
    (name, values, refused), = params.parameter_sets(path)
    assert values == dict(template.DEFAULTS, ring="0.5u") and refused is None
