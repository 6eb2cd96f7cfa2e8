import math
import tomllib

import pytest

from study.stagechoice import (ChoiceError, adopt, choose, choose_width, design_misses, margin_width, misses,
                                 thinnest, width_passes)
from conftest import ROOT


def run(vdd=1.2, **changes):
    """A run's figures that hold the margin with room, changed as given."""
    return {"errors": 0, "false_lift_mv": 40.0, "held_high_v": 0.8 * vdd, "held_low_v": 0.2 * vdd} | changes


# the margin of one run

def test_a_lift_past_the_margin_misses():
    assert misses("tt", run(false_lift_mv=79.9), 1.2) == []
    assert [miss.why for miss in misses("tt", run(false_lift_mv=80.1), 1.2)] == ["false lift 80.1 mV over 80 mV"]


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_a_held_high_under_the_margin_misses(vdd):
    edge = 0.55 * vdd
    assert misses("tt", run(vdd, held_high_v=edge + 1e-3), vdd) == []
    assert len(misses("tt", run(vdd, held_high_v=edge - 1e-3), vdd)) == 1


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_a_held_low_over_the_margin_misses(vdd):
    edge = 0.45 * vdd
    assert misses("tt", run(vdd, held_low_v=edge - 1e-3), vdd) == []
    assert len(misses("tt", run(vdd, held_low_v=edge + 1e-3), vdd)) == 1


def test_one_error_misses():
    assert [miss.why for miss in misses("tt", run(errors=1), 1.2)] == ["1 errors"]


@pytest.mark.parametrize("figures", [
    {"failed": "ngspice failed"},
    None,
    {name: value for name, value in run().items() if name != "held_low_v"},
    run(held_high_v=math.nan),
])
def test_a_run_without_its_figures_misses(figures):
    assert len(misses("tt", figures, 1.2)) == 1
    assert len(design_misses({"tt": (figures, 1.2), "ss": (run(), 1.2)})) == 1


def test_a_design_with_no_runs_fails():
    with pytest.raises(ChoiceError):
        design_misses({})


# the thinnest margin over the runs

@pytest.mark.parametrize("order", [1, -1])
def test_the_greatest_lift_is_the_thinnest(order):
    runs = dict(list({"tt": (run(false_lift_mv=30.0), 1.2), "ss": (run(false_lift_mv=60.0), 1.2)}.items())[::order])
    assert thinnest(runs)[0] == (60.0, "ss")


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_level_distance_is_the_thinnest(order):
    # 0.1 of vdd above vdd / 2 at tt; 0.05 below it at ss
    runs = dict(list({"tt": (run(held_high_v=0.72), 1.2), "ss": (run(1.08, held_low_v=0.486), 1.08)}.items())[::order])
    distance, key = thinnest(runs)[1]
    assert key == "ss" and distance == pytest.approx(0.05)


def test_failed_runs_are_skipped():
    runs = {"tt": ({"failed": "no"}, 1.2), "ss": (run(false_lift_mv=20.0), 1.2), "ff": (None, 1.2)}
    assert thinnest(runs)[0] == (20.0, "ss")


def test_all_runs_failed_fails():
    with pytest.raises(ChoiceError):
        thinnest({"tt": ({"failed": "no"}, 1.2), "ss": (None, 1.2)})


# the choice

@pytest.mark.parametrize("energies", [{"a": 3.0, "b": 2.0}, {"b": 2.0, "a": 3.0}])
def test_the_least_energy_that_holds_is_chosen(energies):
    assert choose(energies, {"a": True, "b": True}) == "b"


def test_a_cheaper_design_that_does_not_hold_is_never_chosen():
    energies = {"a": 3.0, "b": 2.0, "c": 1.0}
    assert choose(energies, {"a": True, "b": False}) == "a"


@pytest.mark.parametrize("energy", [None, math.nan, -1.0])
def test_an_energy_that_is_not_a_positive_number_fails(energy):
    with pytest.raises(ChoiceError):
        choose({"a": 3.0, "b": energy}, {"a": True, "b": True})


def test_nothing_held_chooses_nothing():
    assert choose({"a": 3.0, "b": 2.0}, {"a": False, "b": False}) is None


# adoption

def test_twenty_percent_below_is_adopted():
    assert adopt({"tt": 10.0, "ss": 100.0}, {"tt": 8.0, "ss": 80.0})
    assert not adopt({"tt": 10.0, "ss": 100.0}, {"tt": 8.01, "ss": 80.1})


@pytest.mark.parametrize("candidate", [{"tt": 8.0, "ss": 90.0}, {"tt": 9.0, "ss": 80.0},
                                       {"ss": 90.0, "tt": 8.0}, {"ss": 80.0, "tt": 9.0}])
def test_one_corner_short_of_it_is_not_adopted(candidate):
    assert adopt({"tt": 10.0, "ss": 100.0}, candidate) is False


@pytest.mark.parametrize("candidate", [{"tt": 8.0}, {"tt": 8.0, "ss": 80.0, "ff": 8.0}, {}])
def test_other_corners_fail(candidate):
    with pytest.raises(ChoiceError):
        adopt({"tt": 10.0, "ss": 100.0}, candidate)


def test_thinnest_skips_a_run_that_lacks_a_figure():
    whole = {"errors": 0, "false_lift_mv": 40.0, "held_high_v": 0.75, "held_low_v": 0.40}
    lacking = {"errors": 0, "false_lift_mv": 95.0, "held_high_v": 0.75}
    lift, _ = thinnest({"a": (whole, 1.2), "b": (lacking, 1.2)})
    assert lift == (40.0, "a")


# the driver's width

@pytest.fixture(scope="module")
def limits():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "adl.toml").read_text())["spec"]}
    return {"crossing": rows["crossings"]["max"], "nonoverlap": rows["non_overlap"]["min"],
            "errors": rows["driven_zero_propagates"]["max"], "lift": rows["driven_no_false_trigger"]["max"]}


def corner(energy=50.0, crossing_error_mv=30.0, nonoverlap_ps=20.0, errors=0, false_lift_mv=40.0):
    """One corner's benches of a width, well inside every row, changed as given."""
    return {"register": {"errors": errors, "false_lift_mv": false_lift_mv, "energy_fj_per_bit": energy},
            "crossing": {"crossing_error_mv": crossing_error_mv},
            "nonoverlap": {"nonoverlap_ps": nonoverlap_ps}}


def both(tt=50.0, ss=50.0):
    return {"tt": corner(tt), "ss": corner(ss)}


@pytest.mark.parametrize("where", ["tt", "ss"])
@pytest.mark.parametrize("figure, past, inside", [("crossing_error_mv", 60.1, 59.9), ("nonoverlap_ps", -0.1, 0.1),
                                                  ("errors", 1, 0), ("false_lift_mv", 100.1, 99.9)])
def test_a_width_just_past_a_limit_fails(limits, where, figure, past, inside):
    assert not width_passes(both() | {where: corner(**{figure: past})}, limits)
    assert width_passes(both() | {where: corner(**{figure: inside})}, limits)


@pytest.mark.parametrize("bench", ["register", "crossing", "nonoverlap"])
@pytest.mark.parametrize("figures", [None, {"failed": "ngspice failed"}])
def test_a_width_without_a_bench_fails(limits, bench, figures):
    runs = both(tt=10.0, ss=10.0)
    runs["ss"][bench] = figures
    assert not width_passes(runs, limits)
    assert choose_width({"2u": runs, "3u": both(55.0, 55.0)}, limits) == "3u"


def test_a_width_with_no_runs_fails(limits):
    assert not width_passes({}, limits)
    assert choose_width({"2u": {}, "3u": both(55.0, 55.0)}, limits) == "3u"


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_energy_width_is_chosen(limits, order):
    widths = dict(list({"2u": both(50.0, 50.0), "3u": both(55.0, 55.0)}.items())[::order])
    assert choose_width(widths, limits) == "2u"


@pytest.mark.parametrize("order", [1, -1])
def test_the_greater_corner_decides_the_width(limits, order):
    # 2u has the least tt energy but its ss energy is the greatest of all
    widths = dict(list({"2u": both(tt=40.0, ss=70.0), "3u": both(tt=50.0, ss=60.0)}.items())[::order])
    assert choose_width(widths, limits) == "3u"


def test_no_passing_width_chooses_nothing(limits):
    widths = {"2u": both() | {"tt": corner(errors=1)}, "3u": both() | {"ss": corner(crossing_error_mv=60.1)}}
    assert choose_width(widths, limits) is None


@pytest.mark.parametrize("bench, name", [("crossing", "crossing_error_mv"), ("nonoverlap", "nonoverlap_ps"),
                                         ("register", "false_lift_mv"), ("register", "energy_fj_per_bit")])
def test_a_width_with_a_figure_not_a_number_or_missing_fails(limits, bench, name):
    for value in (math.nan, None):
        runs = {"tt": corner(), "ss": corner()}
        if value is None:
            del runs["ss"][bench][name]
        else:
            runs["ss"][bench][name] = value
        assert not width_passes(runs, limits)


# the width that holds the register's margin over its grid

def grid(lift):
    return {"25/1.32/tt": ({"errors": 0, "false_lift_mv": lift, "held_high_v": 0.8, "held_low_v": 0.4}, 1.2)}


@pytest.mark.parametrize("order", [("2u", "3u"), ("3u", "2u")])
def test_the_least_energy_width_that_holds_the_margin(limits, order):
    energies = {"2u": 50.0, "3u": 55.0}
    widths = {w: both(energies[w], energies[w]) for w in order}
    assert margin_width(widths, limits, {"2u": grid(60.0), "3u": grid(60.0)}) == ("2u", [])
    # the cheaper one misses the margin, so the dearer one is taken
    assert margin_width(widths, limits, {"2u": grid(80.1), "3u": grid(79.9)}) == ("3u", [])


def test_no_width_holding_the_margin_shows_the_cheapest_that_was_run(limits):
    widths = {"2u": both(50.0, 50.0), "3u": both(55.0, 55.0)}
    w, found = margin_width(widths, limits, {"2u": {"a": (None, 1.2)}, "3u": grid(80.1)})
    assert w == "3u" and "80.1" in found[0].why
    w, found = margin_width(widths, limits, {})
    assert w == "2u" and found[0].why == "no grid run"


def test_no_width_passing_at_the_design_point_gives_none(limits):
    widths = {"2u": {"tt": corner(false_lift_mv=100.1), "ss": corner()}}
    assert margin_width(widths, limits, {"2u": grid(60.0)})[0] is None
