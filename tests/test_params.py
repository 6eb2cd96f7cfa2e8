import pytest

from adlgen import params, template
from adlgen.params import ParameterError, check_stage

LENGTHS = ("ring", "spacing", "w", "diode_w", "diode_l")


def micron(value):
    return f"{value:.3f}u"


@pytest.mark.parametrize("name", LENGTHS)
def test_length_at_both_limits_is_taken(kit, defaults, name):
    least, greatest = params.limits(kit)[name]
    for value in (least, greatest):
        defaults[name] = micron(value)
        assert check_stage(kit, defaults)[name] == pytest.approx(value)


@pytest.mark.parametrize("name", LENGTHS)
def test_length_one_grid_step_below_least_fails(kit, defaults, name):
    least, _ = params.limits(kit)[name]
    defaults[name] = micron(least - params.GRID)
    with pytest.raises(ParameterError, match=f"^{name}: .*below"):
        check_stage(kit, defaults)


@pytest.mark.parametrize("name", LENGTHS)
def test_length_one_grid_step_above_room_fails(kit, defaults, name):
    _, greatest = params.limits(kit)[name]
    defaults[name] = micron(greatest + params.GRID)
    with pytest.raises(ParameterError, match=f"^{name}: .*room"):
        check_stage(kit, defaults)


@pytest.mark.parametrize("name", params.COUNTS)
def test_count_just_past_each_limit_fails(kit, defaults, name):
    least, greatest = params.limits(kit)[name]
    defaults[name] = str(least - 1)
    with pytest.raises(ParameterError, match=f"^{name}: .*below"):
        check_stage(kit, defaults)
    defaults[name] = str(greatest + 1)
    with pytest.raises(ParameterError, match=f"^{name}: .*room"):
        check_stage(kit, defaults)
    defaults[name] = str(greatest)
    assert check_stage(kit, defaults)[name] == greatest


def test_least_values_come_from_the_kit_rules(kit):
    bounds = params.limits(kit)
    assert bounds["w"][0] == pytest.approx(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"))
    assert bounds["ring"][0] == pytest.approx(0.30)
    assert bounds["spacing"][0] == pytest.approx(0.21)
    assert bounds["diode_l"][0] == pytest.approx(0.13)


@pytest.mark.parametrize("text", ["0.6", "0.6um", "abc", "", "0,6u", "-0.6u", "6e-1u", "0.6 u m"])
def test_garbled_length_fails(kit, defaults, text):
    defaults["ring"] = text
    with pytest.raises(ParameterError, match="^ring: "):
        check_stage(kit, defaults)


@pytest.mark.parametrize("text", ["1.5", "two", "", "1u"])
def test_garbled_count_fails(kit, defaults, text):
    defaults["stack"] = text
    with pytest.raises(ParameterError, match="^stack: "):
        check_stage(kit, defaults)


def test_number_instead_of_string_fails(kit, defaults):
    defaults["w"] = 0.3
    with pytest.raises(ParameterError, match="^w: expected a string"):
        check_stage(kit, defaults)


def test_off_grid_length_fails(kit, defaults):
    defaults["spacing"] = "0.802u"
    with pytest.raises(ParameterError, match="^spacing: .*off the 0.005 um grid"):
        check_stage(kit, defaults)


def test_nanometres_are_read(kit, defaults):
    defaults["w"] = "450n"
    assert check_stage(kit, defaults)["w"] == pytest.approx(0.45)


def test_missing_parameter_fails(kit, defaults):
    del defaults["diode_l"]
    with pytest.raises(ParameterError, match="missing parameter: diode_l"):
        check_stage(kit, defaults)


def test_unknown_parameter_fails(kit, defaults):
    defaults["length"] = "0.13u"
    with pytest.raises(ParameterError, match="unknown parameter: length"):
        check_stage(kit, defaults)


def test_defaults_are_taken(kit):
    numbers = check_stage(kit, dict(template.DEFAULTS))
    assert numbers == {"ring": 0.6, "spacing": 1.2, "w": 0.3, "fingers": 1, "stack": 3,
                       "diode_w": 0.3, "diode_l": 0.5, "load": 15.0}


def test_variants_sit_on_the_limits(kit):
    named = params.variants(kit)
    bounds = params.limits(kit)
    for variant, pick in (("least", 0), ("greatest", 1)):
        numbers = check_stage(kit, named[variant])
        assert all(numbers[name] == pytest.approx(bounds[name][pick]) for name in bounds)
    assert check_stage(kit, named["fingers2"])["fingers"] == 2
    # DR7: the ring at each end and the least spacing, each alone; the default spacing is the widest
    for variant, name, pick in (("ring_least", "ring", 0), ("ring_widest", "ring", 1), ("spacing_least", "spacing", 0)):
        numbers = check_stage(kit, named[variant])
        assert numbers[name] == pytest.approx(bounds[name][pick])
        assert all(numbers[other] == value for other, value in check_stage(kit, dict(template.DEFAULTS)).items()
                   if other != name)
    assert check_stage(kit, dict(template.DEFAULTS))["spacing"] == bounds["spacing"][1]


# the output load, a capacitance drawn as a MOS capacitor

def test_load_at_both_limits_and_none_is_taken(kit, defaults):
    least, greatest = params.limits(kit)["load"]
    # one gate of the least length, 0.13 um, across the 1 um strip at 12 fF/um2
    assert least == pytest.approx(1.56)
    for text, value in (("1.56f", 1.56), (f"{greatest:g}f", greatest), ("0f", 0.0)):
        defaults["load"] = text
        assert check_stage(kit, defaults)["load"] == pytest.approx(value)


@pytest.mark.parametrize("text, message", [
    ("1.55f", "below the least value 1.56, which one gate of the least length draws; 0f draws none"),
    ("0.01f", "below the least value"),
    ("15.01f", "above the template's room 15"),
])
def test_load_just_past_each_limit_fails(kit, defaults, text, message):
    defaults["load"] = text
    with pytest.raises(ParameterError, match=f"^load: {text} is {message}"):
        check_stage(kit, defaults)


@pytest.mark.parametrize("text", ["7.5", "7.5u", "7.5ff", "f", "-5f", "7,5f", 7.5])
def test_garbled_load_fails(kit, defaults, text):
    defaults["load"] = text
    with pytest.raises(ParameterError, match="^load: "):
        check_stage(kit, defaults)


@pytest.mark.parametrize("load, length", [("0f", 0.0), ("1.56f", 0.13), ("7.5f", 0.625), ("12.5f", 1.04), ("15f", 1.25)])
def test_load_gate_length_is_the_load_over_the_gate_capacitance(load, length):
    # 12 fF/um2 across a 1 um strip: the gate length in um is the load in fF over 12, on the grid
    assert params.load_length(params.parse_capacitance("load", load)) == pytest.approx(length)
