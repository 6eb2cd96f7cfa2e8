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
    assert numbers == {"ring": 0.6, "spacing": 0.8, "w": 0.3, "fingers": 1, "stack": 2,
                       "diode_w": 0.3, "diode_l": 0.5}


def test_variants_sit_on_the_limits(kit):
    named = params.variants(kit)
    bounds = params.limits(kit)
    for variant, pick in (("least", 0), ("greatest", 1)):
        numbers = check_stage(kit, named[variant])
        assert all(numbers[name] == pytest.approx(bounds[name][pick]) for name in bounds)
    assert check_stage(kit, named["fingers2"])["fingers"] == 2
