import klayout.db as db
import pytest

from adlgen import params, template
from adlgen.canvas import Canvas
from adlgen.stage import RoomError, Stage


def build(kit, layout, kind, values):
    stage = Stage(kit, kind, params.check_stage(kit, values))
    stage.create_layout(layout)
    return stage


def greatest(kit):
    return {name: params.format_value(name, high) for name, (_, high) in params.limits(kit).items()}


def least(kit):
    return {name: params.format_value(name, low) for name, (low, _) in params.limits(kit).items()}


@pytest.mark.parametrize("kind", "np")
def test_default_columns_match_a_hand_calculation(kit, layout, defaults, kind):
    stage = build(kit, layout, kind, defaults)
    # A strap: ring/2 + M1.b + strap/2 = 0.3 + 0.18 + 0.15; PH one strap and one spacing (1.2)
    # further; Y one column distance further, the larger of spacing + strap (1.5) and the span of
    # the stack of three (2 x 0.19 + 3 x 0.13 + 2 x 0.18 = 1.13)
    assert stage.x_a == pytest.approx(0.63)
    assert stage.columns == [("PH", pytest.approx(2.13)), ("Y", pytest.approx(3.63))]


@pytest.mark.parametrize("kind", "np")
@pytest.mark.parametrize("spacing", ["0.8u", "1.2u"])
def test_clock_to_output_metal_equals_the_spacing_parameter(kit, layout, defaults, kind, spacing):
    # with a stack of two the spacing, not the stack, sets the column distance
    defaults.update(spacing=spacing, stack="2")
    stage = build(kit, layout, kind, defaults)
    assert stage.clock_to_output_um() == pytest.approx(params.parse_length("spacing", spacing))


@pytest.mark.parametrize("kind, expected", [("n", 0.277), ("p", 0.21)])
def test_least_spacing_is_kept_as_a_bound(kit, layout, defaults, kind, expected):
    # at 0.21 um the stack sets the column distance, and in adl_invn the A strap ends
    # below the NMOS strip, so its nearest PH metal is diagonal
    defaults["spacing"] = "0.21u"
    stage = build(kit, layout, kind, defaults)
    assert stage.clock_to_output_um() == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("kind", "np")
def test_two_fingers_keep_the_spacing(kit, layout, defaults, kind):
    defaults.update(fingers="2", spacing="1.0u")
    stage = build(kit, layout, kind, defaults)
    assert [name for name, _ in stage.columns] == ["Y", "PH", "Y"]
    assert stage.clock_to_output_um() == pytest.approx(1.0)


@pytest.mark.parametrize("kind", "np")
@pytest.mark.parametrize("corner", [greatest, least])
def test_extreme_parameters_fit_the_template(kit, layout, kind, corner):
    stage = build(kit, layout, kind, corner(kit))
    box = stage.canvas.cell.dbbox()
    assert stage.clock_to_output_um() >= params.limits(kit)["spacing"][0] - 1e-9
    assert box.width() < template.STAGE_PITCH + 2 and box.height() < template.HEIGHT + 2


def test_room_error_names_the_region(kit, layout, defaults, monkeypatch):
    monkeypatch.setattr(template, "STAGE_PITCH", 3.0)
    with pytest.raises(RoomError, match="the devices reach"):
        build(kit, layout, "n", defaults)


@pytest.mark.parametrize("edge, fits", [(6.335, False), (6.34, True), (6.46, True), (6.465, False)])
def test_well_edge_against_the_widest_rings(kit, layout, defaults, monkeypatch, edge, fits):
    # the widest rings end at 6.1 and 6.7; NW.f and NW.e ask 0.24 from each
    monkeypatch.setattr(template, "NWELL_EDGE_Y", edge)
    defaults["ring"] = "1.0u"
    if fits:
        build(kit, layout, "n", defaults)
    else:
        with pytest.raises(RoomError, match="NWell edge"):
            build(kit, layout, "n", defaults)


@pytest.mark.parametrize("kind", "np")
def test_every_metal_shape_has_a_port_net(kit, layout, defaults, kind):
    stage = build(kit, layout, kind, defaults)
    assert {net for _, _, net in stage.canvas.metal} == {"A", "Y", "PH", "VDD", "VSS"}


# least_distance is the project's own measurement


def canvas_with(kit, layout, boxes):
    canvas = Canvas(kit, layout, layout.create_cell("probe"))
    for layer, coordinates, net in boxes:
        canvas.box(layer, *coordinates, net=net)
    return canvas


def test_least_distance_picks_the_nearer_of_two_in_both_orders(kit, layout):
    near = ("Metal2", (1.0, 0, 1.3, 1), "Y")
    far = ("Metal1", (-2.0, 0, -1.7, 1), "A")
    clock = ("Metal2", (0, 0, 0.3, 1), "PH")
    for order in ([clock, near, far], [clock, far, near]):
        canvas = canvas_with(kit, layout, order)
        assert canvas.least_distance({"PH"}, {"A", "Y"}) == pytest.approx(0.7)


def test_least_distance_is_euclidean_at_corners(kit, layout):
    canvas = canvas_with(kit, layout, [("Metal2", (0, 0, 1, 1), "PH"), ("Metal3", (1.3, 1.4, 2, 2), "Y")])
    assert canvas.least_distance({"PH"}, {"Y"}) == pytest.approx(0.5)


def test_least_distance_of_overlapping_metal_is_zero(kit, layout):
    canvas = canvas_with(kit, layout, [("Metal2", (0, 0, 1, 1), "PH"), ("Metal1", (0.5, 0.5, 2, 2), "Y")])
    assert canvas.least_distance({"PH"}, {"Y"}) == 0.0


def test_least_distance_without_metal_of_a_net_fails(kit, layout):
    canvas = canvas_with(kit, layout, [("Metal2", (0, 0, 1, 1), "PH")])
    with pytest.raises(ValueError, match="no metal"):
        canvas.least_distance({"PH"}, {"Y"})


def test_empty_box_fails(kit, layout):
    with pytest.raises(ValueError, match="empty Metal1 box"):
        canvas_with(kit, layout, [("Metal1", (0, 0, 0, 1), "Y")])
