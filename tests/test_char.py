import math
import re
import sys
from dataclasses import replace

import numpy as np
import pytest

from char import __main__ as char_main
from char import bench, characterise, measure, spice
from char.cells import CELLS, CORNERS, QUICK_SLEW
from char.search import Search
from char.spice import CharError, Waves
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
TT, SS = CORNERS["tt"][0], CORNERS["ss"][0]
NS, PF, FF = 1e-9, 1e-12, 1e-15



def case_waves():
    return spice.read_waves(CASES / "char_inverter_waves.txt", ["A", "Y"], ["A", "vdd"], 1e-9)


# the count-limited search

def drive(search, disturbance):
    while not search.done:
        search.take([disturbance(x) for x in search.asked()])
    return search.result()


def test_search_finds_where_the_disturbance_meets_its_limit():
    # a disturbance falling linearly from 1 at x = 0 to 0 at x = 100 meets 0.1 at x = 90
    assert drive(Search(-50, 200, 0.1), lambda x: min(1.0, max(0.0, 1 - x / 100))) == pytest.approx(90, abs=0.01)


def test_search_takes_the_last_failing_point_of_a_disturbance_that_returns():
    # a second bump past the limit at 120 to 140 moves the answer beyond it
    def disturbance(x):
        return 0.5 if 120 <= x <= 140 else min(1.0, max(0.0, 1 - x / 100))
    assert drive(Search(-50, 250, 0.1), disturbance) > 140


def test_search_counts_a_disturbance_at_the_limit_as_passing():
    search = Search(0, 10, 0.1)
    search.take([1.0] + [0.1] * 8)
    assert search.bracket[0] == (0, 1.0) and search.bracket[1][1] == 0.1


@pytest.mark.parametrize("high_end, fails", [(0.1001, True), (0.0999, False)])
def test_search_needs_its_high_end_to_pass(high_end, fails):
    search = Search(0, 10, 0.1)
    errors = [1.0] * 8 + [high_end]
    if fails:
        with pytest.raises(CharError, match="high end"):
            search.take(errors)
    else:
        search.take(errors)


def test_search_needs_its_low_end_to_fail_unless_it_has_a_floor():
    with pytest.raises(CharError, match="low end"):
        Search(0, 10, 0.1).take([0.0999] * 9)
    floored = Search(0, 10, 0.1, floor=True)
    floored.take([0.0999] * 9)
    assert floored.done and floored.result() == 0
    just_past = Search(0, 10, 0.1, floor=True)
    just_past.take([0.1001] + [0.0] * 8)
    assert not just_past.done


@pytest.mark.parametrize("errors", [[1.0] * 8, [1.0] * 8 + [None], [1.0] * 8 + [math.nan]])
def test_search_refuses_missing_or_garbled_results(errors):
    with pytest.raises(CharError):
        Search(0, 10, 0.1).take(errors)


def test_search_refuses_a_result_before_its_rounds_are_run():
    with pytest.raises(CharError, match="rounds"):
        Search(0, 10, 0.1).result()


# picking the worst

@pytest.mark.parametrize("records", [[(50e-12, 1), (52e-12, 2)], [(52e-12, 2), (50e-12, 1)]])
def test_the_slowest_side_state_is_taken_in_either_order(records):
    assert measure.slowest(records) == (52e-12, 2)


@pytest.mark.parametrize("values", [[61e-12, 64e-12], [64e-12, 61e-12]])
def test_the_worst_pulse_or_constraint_is_taken_in_either_order(values):
    assert measure.worst(values) == 64e-12


@pytest.mark.parametrize("values", [[], [1.0, None], [1.0, math.nan]])
def test_a_missing_value_to_compare_fails(values):
    with pytest.raises(CharError):
        measure.worst(values)


# reading and measuring waveforms

def test_delay_slew_and_energy_of_the_inverter_case():
    waves = case_waves()
    delay, slew = measure.delay_and_slew(waves, "Y", False, 1.2, 0.2e-9, 1e-9)
    assert delay == pytest.approx(50e-12, rel=1e-6, abs=0) and slew == pytest.approx(40e-12, rel=1e-6, abs=0)
    assert measure.energy(waves, 1.2, 0, 1e-9) == pytest.approx(1.2 * 1.35e-16, rel=1e-6, abs=0)


@pytest.mark.parametrize("level, settled", [(0.019 * 1.2, True), (0.021 * 1.2, False)])
def test_an_output_must_have_settled_within_two_percent(level, settled):
    time = np.array([0, 1e-10, 2e-10, 1e-9])
    waves = Waves(time, {"A": np.array([0, 0, 1.2, 1.2]), "Y": np.array([1.2, 1.2, 0.0, level])}, {})
    if settled:
        measure.delay_and_slew(waves, "Y", False, 1.2, 1.5e-10, 1e-9)
    else:
        with pytest.raises(CharError, match="not settled"):
            measure.delay_and_slew(waves, "Y", False, 1.2, 1.5e-10, 1e-9)


def test_an_output_that_never_crosses_fails():
    time = np.array([0, 1e-9])
    waves = Waves(time, {"Y": np.array([1.2, 1.2])}, {})
    with pytest.raises(CharError, match="never rises"):
        measure.delay_and_slew(waves, "Y", True, 1.2, 0.5e-9, 1e-9)


def garble(tmp_path, change):
    text = change((CASES / "char_inverter_waves.txt").read_text())
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("i(vvdd)", "i(vvss)"), "header"),
    (lambda text: text.replace("2.5e-10 1.2 0.6", "2.5e-10 1.2 nope"), "not a number"),
    (lambda text: text.replace("2.5e-10 1.2 0.6 0 -1e-6", "2.5e-10 1.2 0.6 0"), "row"),
    (lambda text: text.replace("1e-9 1.2 0 0 0", ""), "short of"),
    (lambda text: text.replace("2.5e-10 1.2 0.6", "2.5e-10 1.2 inf"), "finite"),
    (lambda text: text.replace("3e-10 1.2", "3e-11 1.2"), "backwards"),
    (lambda text: "\n".join(text.split("\n")[:4]), "row"),
])
def test_a_garbled_waveform_fails(tmp_path, change, message):
    with pytest.raises(CharError, match=message):
        spice.read_waves(garble(tmp_path, change), ["A", "Y"], ["A", "vdd"], 1e-9)


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(CharError, match="no waveform"):
        spice.read_waves(tmp_path / "none.txt", ["A", "Y"], ["A", "vdd"], 1e-9)


def test_a_missing_netlist_or_subcircuit_fails(tmp_path):
    with pytest.raises(CharError, match="no netlist"):
        spice.read_netlist(tmp_path / "none.spice", "gdrv_x4")
    with pytest.raises(CharError, match="no .subckt"):
        spice.read_netlist(ROOT / "cells" / "gdrv_x4.spice", "gdrv_x16")


def test_ramps_reach_their_threshold_at_the_stated_time():
    points = spice.ramp(0, [(1e-9, 60e-12)], 0.0, 1.2)
    assert [value for point in points for value in point] == pytest.approx([0, 0, 0.95e-9, 0, 1.05e-9, 1.2], abs=1e-15)
    with pytest.raises(CharError, match="never reaches"):
        spice.ramp(0, [(1e-9, 60e-12), (1.04e-9, 60e-12)], 0.0, 1.2)


def ramp_before(level, edges, low, high):
    """ramp() as it was before overlapping edges were summed, which raised on any overlap."""
    points, share = [(0.0, level)], level
    for time, slew in sorted(edges):
        half = slew / 0.6 / 2
        if time - half < points[-1][0]:
            raise CharError(f"an edge at {time:.4g} s overlaps the one before it")
        points += [(time - half, share)] * bool(time - half > points[-1][0]) + [(time + half, 1 - share)]
        share = 1 - share
    return tuple((time, low + (high - low) * share) for time, share in points)


def crossings(points, volts):
    """The times at which a PWL wave crosses a level, rising or falling."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - volts) * (v1 - volts) < 0 or (v1 == volts and v0 != volts):
            found.append(t0 + (t1 - t0) * (volts - v0) / (v1 - v0))
    return found


@pytest.mark.parametrize("level, edges", [
    (0, [(1e-9, 60e-12)]),
    (1, [(1e-9, 0.3e-9), (1.5e-9, 0.3e-9)]),   # touching ramps
    (0, [(0.3e-9, 0.05e-9), (2.3e-9, 0.05e-9), (5e-9, 2.5074e-9), (9.2e-9, 2.5074e-9)]),
    (1, [(2e-9, 0.174e-9), (0.3e-9, 0.05e-9), (1e-9, 0.0186e-9)]),
])
def test_ramps_without_overlap_give_the_same_points_as_before(level, edges):
    assert spice.ramp(level, edges, 0.0, 1.08) == ramp_before(level, edges, 0.0, 1.08)


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("share", [0.5 + 1e-6, 0.6, 0.75, 0.999])
def test_an_overlapping_pulse_is_summed_with_its_50_percent_points_in_place(level, share):
    # a pulse of width w on ramps of L = 4.179 ns: 50% points at the given times, peak vdd w / L
    slew = 2.5074e-9
    ramp = slew / 0.6
    first, width = 6e-9, share * ramp
    points = spice.ramp(level, [(0.3e-9, 0.05e-9), (first, slew), (first + width, slew), (20e-9, 0.05e-9)], 0.0, 1.2)
    inside = [point for point in points if first - ramp / 2 <= point[0] <= first + width + ramp / 2]
    assert crossings(inside, 0.6) == pytest.approx([first, first + width], abs=1e-15)
    swing = [abs(volts - 1.2 * (1 - level)) for _, volts in inside]
    assert max(swing) == pytest.approx(1.2 * share, rel=1e-9)
    assert [time for time, _ in points] == sorted(time for time, _ in points)
    # the edges that do not overlap keep their points
    before = ramp_before(level, [(0.3e-9, 0.05e-9)], 0.0, 1.2)
    after = ramp_before(level, [(0.3e-9, 0.05e-9), (20e-9, 0.05e-9)], 0.0, 1.2)[-2:]
    assert points[:len(before)] == before and points[-2:] == after


def test_three_overlapping_edges_keep_every_50_percent_point():
    slew, ramp = 0.6e-9, 1e-9
    times = [2e-9, 2e-9 + 0.6 * ramp, 2e-9 + 1.3 * ramp]
    points = spice.ramp(0, [(time, slew) for time in times], 0.0, 1.2)
    assert crossings(points, 0.6) == pytest.approx(times, abs=1e-15)
    assert all(0 <= volts <= 1.2 + 1e-12 for _, volts in points)


@pytest.mark.parametrize("share, draws", [(0.5 * (1 - 1e-6), False), (0.5 * (1 + 1e-6), True)])
def test_a_pulse_just_past_half_a_ramp_raises_and_just_inside_draws(share, draws):
    slew = 0.174e-9
    edges = [(1e-9, slew), (1e-9 + share * slew / 0.6, slew)]
    if draws:
        points = spice.ramp(0, edges, 0.0, 1.2)
        assert max(volts for _, volts in points) == pytest.approx(0.6, rel=1e-5)
        assert crossings(points, 0.6) == pytest.approx([edge for edge, _ in edges], abs=1e-15)
    else:
        with pytest.raises(CharError, match="never reaches its 50% point"):
            spice.ramp(0, edges, 0.0, 1.2)


@pytest.mark.parametrize("edges", [
    [(1e-9, 0.174e-9), (1.1e-9, 0.0186e-9)],
    [(1e-9, 0.174e-9), (1.25e-9, 0.2e-9)],
    [(1e-9, 0.6e-9), (1.6e-9, 0.6e-9), (1.8e-9, 0.3e-9)],
])
def test_overlapping_edges_of_different_slews_raise(edges):
    with pytest.raises(CharError, match="only edges of one slew may overlap"):
        spice.ramp(0, edges, 0.0, 1.2)


# the pulse width: its search starts just over half a ramp

@pytest.mark.parametrize("slew", [0.0186, 0.174, 0.6408, 2.5074])
def test_the_pulse_search_finds_a_width_below_the_ramps_length(slew):
    # a made-up disturbance that falls from 1 to 0 over widths of 0.6 to 0.8 ramps: it meets 0.1 at
    # 0.78 ramps, below the ramp's length, where the former search's floor stood
    ramp = slew * NS / 0.6
    point = bench.constraint_point(CELLS["c2mos_latp"], TT, "pulse", True, slew * NS, slew * NS)
    assert point.search.asked()[0] == pytest.approx(ramp / 2 + 1e-12, abs=1e-18)
    # the search's least width draws, with the pulse's peak just over the 50% point
    run = point.run(point.search.asked()[0])
    pulse = [volts for time, volts in dict(run.sources)["CLK"] if time > bench.START + bench.GAP]
    assert max(pulse) == pytest.approx(1.2 * (0.5 + 1e-12 / ramp), rel=1e-9)
    found = drive(point.search, lambda width: min(1.0, max(0.0, (0.8 * ramp - width) / (0.2 * ramp))))
    assert found == pytest.approx(0.78 * ramp, rel=2e-3)
    assert not point.floored


def test_a_pulse_whose_least_width_writes_already_reports_that_width_as_floored():
    # every width passes: the answer is the least width that has a 50% point at all, half the ramp
    # and 1 ps, and the search says it is its floor; a search without a floor raises instead
    slew = 2.5074 * NS
    job = characterise.Job(CELLS["c2mos_latp"], TT, None, "unused")
    point = bench.constraint_point(job.cell, TT, "pulse", False, slew, slew)
    assert drive(point.search, lambda width: 0.0) == bench.least_pulse(slew) == pytest.approx(slew / 1.2 + 1e-12)
    assert point.floored
    job.floored = [("pulse", False, (3,))]
    found = {("pulse", False): {(3,): point.result()}, ("pulse", True): {(3,): 2.5e-9}}
    line, = char_main.floored(job, found)
    assert "2.5074 ns slew" in line and "Q_N low" in line and "2.0905 ns" in line and "other level's width" in line
    job.floored.append(("pulse", True, (3,)))
    found["pulse", True][3,] = point.result()
    line, = char_main.floored(job, found)
    assert "Q_N high and low" in line and "which is the min_pulse_width entry" in line
    with pytest.raises(CharError, match="low end"):
        Search(bench.least_pulse(slew), slew, 0.1).take([0.0] * 9)


@pytest.mark.parametrize("found, drifted", [(1.2 - 0.119, False), (1.2 - 0.121, True), (0.121, True)])
def test_a_stored_level_is_lost_past_a_tenth_of_the_supply(found, drifted):
    assert measure.drifted(1.2, found, 1.2) is drifted


def test_a_closed_latch_holds_its_stored_level_in_the_leakage_states():
    states = bench.leakage_states(CELLS["c2mos_latp"], TT)
    whens = [when for when, _ in states]
    assert len(whens) == 6 and "D & CLK & !Q_N" in whens and "D & CLK & Q_N" not in whens
    assert dict(states)["D & !CLK & Q_N"]["Q_N"] == pytest.approx(1.2)


# against ngspice

def schematic(name):
    return spice.read_netlist(ROOT / "cells" / f"{name}.spice", name)


def test_a_failing_ngspice_run_fails(tmp_path):
    broken = tmp_path / "gdrv_x4.spice"
    broken.write_text((ROOT / "cells" / "gdrv_x4.spice").read_text().replace("sg13_lv_nmos", "no_such_model"))
    job = characterise.Job(CELLS["gdrv_x4"], TT, spice.read_netlist(broken, "gdrv_x4"), tmp_path)
    with pytest.raises(CharError, match="ngspice failed"):
        job.delays("data", 1)


def own_deck(tmp_path, body, name, corner=TT):
    """A deck written out by hand, apart from char's own, run by ngspice; its measures by name."""
    from benches import sim
    folder = tmp_path / name
    text = f"* {name}\n{sim.header(corner)}.include {ROOT / 'cells'}/{name.split('.')[0]}.spice\n{body}\n.end\n"
    log = spice.ngspice(folder, text, "own")
    return {key.lower(): float(value) for key, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+\d.eE]+)", log)}


def test_a_delay_agrees_with_a_second_simulation(tmp_path):
    # gdrv_x4 at tt, A rising in 96.6 ps into 93.6 fF: the table's Y fall against ngspice's own
    # measure in a deck of its own (both give 132.1 ps)
    found = bench.delay_point(CELLS["gdrv_x4"], TT, "data", 0.0966 * NS, 0.0936 * PF)
    job = characterise.Job(CELLS["gdrv_x4"], TT, schematic("gdrv_x4"), tmp_path)
    fall = found.read(job.simulate("delay", found.runs))[False][0]
    ramp = 0.0966e-9 / 0.6
    measured = own_deck(tmp_path, "\n".join([
        "x1 a y vdd 0 gdrv_x4", "vdd vdd 0 1.2", f"va a 0 pwl(0 0 1n 0 {1e-9 + ramp:.6e} 1.2)", "cl y 0 93.6f",
        ".option method=gear reltol=1e-4 chgtol=1e-16",
        ".tran 1p 3n", ".meas tran tphl trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1"]), "gdrv_x4.delay")
    assert fall == pytest.approx(measured["tphl"], rel=0.03)
    assert 100e-12 < fall < 170e-12


def test_a_setup_time_agrees_with_a_second_simulation(tmp_path):
    # c2mos_latp at tt, D rising against CLK falling, both in 18.6 ps: a deck of its own must find
    # Q_N written to within 10% of the supply when D leads by 1.2 times the setup, and not at 0.8
    # times it (the setup is 77 ps here; Q_N ends at 0.02 V and 0.48 V)
    cell = CELLS["c2mos_latp"]
    point = bench.constraint_point(cell, TT, "setup", True, 0.0186 * NS, 0.0186 * NS)
    job = characterise.Job(cell, TT, schematic("c2mos_latp"), tmp_path)
    for turn in range(4):
        if not point.done:
            point.take(job.simulate(f"setup{turn}", point.runs()))
    setup = point.result()
    assert 30e-12 < setup < 150e-12
    ramp = 0.0186e-9 / 0.6
    levels = {}
    for share in (0.8, 1.2):
        data = 2e-9 - share * setup
        levels[share] = own_deck(tmp_path, "\n".join([
            "x1 d clk clk_n q 1v2 0 c2mos_latp", "vdd 1v2 0 1.2",
            f"vd d 0 pwl(0 0 {data - ramp / 2:.6e} 0 {data + ramp / 2:.6e} 1.2)",
            f"vclk clk 0 pwl(0 1.2 {2e-9 - ramp / 2:.6e} 1.2 {2e-9 + ramp / 2:.6e} 0)",
            f"vclkn clk_n 0 pwl(0 0 {2e-9 - ramp / 2:.6e} 0 {2e-9 + ramp / 2:.6e} 1.2)", "cl q 0 1f",
            ".option method=gear reltol=1e-4 chgtol=1e-16", ".tran 1p 4n",
            ".meas tran held find v(q) at=3.9n"]), f"c2mos_latp.setup{share}")["held"]
    assert levels[1.2] < 0.12 < levels[0.8]


def test_a_pin_capacitance_agrees_with_a_second_simulation(tmp_path):
    # c2mos_latp's D at tt while the element is closed: charge over swing in char's runs against an
    # AC analysis of the gate at 0, 0.6 and 1.2 V in a deck of its own (2.31 and 2.21 fF)
    cell = CELLS["c2mos_latp"]
    job = characterise.Job(cell, TT, schematic("c2mos_latp"), tmp_path)
    found = job.pins(QUICK_SLEW)
    quiet = [farads for (pin, _, moved), records in found.items() if pin == "D" and not moved for farads, _ in records]
    farads = []
    for bias in (0.0, 0.6, 1.2):
        measured = own_deck(tmp_path, "\n".join([
            "x1 d 0 1v2 q 1v2 0 c2mos_latp", "vdd 1v2 0 1.2", f"vd d 0 dc {bias} ac 1", "cq q 0 1f",
            ".control", "ac lin 1 1meg 1meg", "let farads = abs(imag(i(vd))) / (2 * pi * 1e6)", "print farads", ".endc"]),
            f"c2mos_latp.ac{bias}")
        farads.append(measured["farads"])
    assert np.mean(quiet) == pytest.approx(np.mean(farads), rel=0.3, abs=0)
    assert 1 * FF < np.mean(quiet) < 4 * FF


def test_the_output_capacitance_agrees_with_a_second_simulation(tmp_path):
    # c2mos_latp's Q_N at tt while the element is closed and D is low: charge over swing in char's
    # run against an AC analysis of Q_N at 0, 0.6 and 1.2 V in a deck of its own (1.21 and 1.22 fF).
    # char's run with the clock's sense swapped drives Q_N against the open element (4.33 fF)
    cell = CELLS["c2mos_latp"]
    closed = characterise.Job(cell, TT, schematic("c2mos_latp"), tmp_path / "closed").output_capacitance()
    swapped = replace(cell, open_level=1 - cell.open_level)
    opened = characterise.Job(swapped, TT, schematic("c2mos_latp"), tmp_path / "open").output_capacitance()
    biases = (0.0, 0.6, 1.2)
    lines = ["vdd 1v2 0 1.2", "vclk clk 0 0", "vclkn clk_n 0 1.2"]
    for at, bias in enumerate(biases):
        lines += [f"x{at} 0 clk clk_n q{at} 1v2 0 c2mos_latp", f"vq{at} q{at} 0 dc {bias} ac 1"]
    lines += [".control", "ac lin 1 1meg 1meg"]
    lines += [f"let farads{at} = abs(imag(i(vq{at}))) / (2 * pi * 1e6)\nprint farads{at}" for at in range(len(biases))]
    measured = own_deck(tmp_path, "\n".join([*lines, ".endc"]), "c2mos_latp.output")
    farads = np.mean([measured[f"farads{at}"] for at in range(len(biases))])
    assert closed == pytest.approx(farads, rel=0.2, abs=0)
    assert 0.5 * FF < closed < 3 * FF
    assert opened > 2 * farads


def test_the_leakage_of_a_closed_latch_agrees_with_a_second_simulation(tmp_path):
    # c2mos_latp at ss while the element is closed, with Q_N at each stored level: char's operating
    # points against the average power of a transient in a deck of its own, in which a source holds
    # Q_N in every state and its power counts as the other sources' does (char 426.9, 24.9, 217.8 and
    # 73.5 pW, here 426.9, 24.9, 217.8 and 76.5 pW). char holds Q_N only in the first and third
    # states and lets it settle at 1.075 and 1.014 V in the others. A swapped stored level, or Q_N
    # held or left free in the wrong states, moves a figure by 3 to 17 times
    found = dict(characterise.Job(CELLS["c2mos_latp"], SS, schematic("c2mos_latp"), tmp_path).leakage())
    states = {"!D & !CLK & !Q_N": (0, 0), "!D & !CLK & Q_N": (0, 1), "D & !CLK & !Q_N": (1, 0), "D & !CLK & Q_N": (1, 1)}
    lines, sources = [], {}
    for at, (data, stored) in enumerate(states.values()):
        levels = {"d": 1.08 * data, "clk": 0.0, "clkn": 1.08, "q": 1.08 * stored, "vdd": 1.08}
        lines.append(f"x{at} {' '.join(f'{node}{at}' for node in levels)} 0 c2mos_latp")
        for node, volts in levels.items():
            lines += [f"v{node}{at} {node}{at} 0 {volts:g}", f".meas tran i{node}{at} avg i(v{node}{at}) from=2n to=10n"]
        sources[at] = {f"i{node}{at}": volts for node, volts in levels.items()}
    measured = own_deck(tmp_path, "\n".join([*lines, ".option gmin=1e-15 abstol=1e-15", ".tran 0.1n 10n"]),
                        "c2mos_latp.hold", SS)
    for at, when in enumerate(states):
        watts = sum(-volts * measured[source] for source, volts in sources[at].items())
        assert found[when] == pytest.approx(watts, rel=0.2, abs=0), when
    assert 100e-12 < found["!D & !CLK & !Q_N"] < 1000e-12


def test_the_slowest_pulse_width_agrees_with_a_swept_deck(tmp_path):
    # c2mos_latp's schematic at tt, CLK in 2.5074 ns ramps: char's width (the least that has a 50%
    # point, 2.0905 ns, as on the extracted cell) must lie in the bracket that the plain deck of
    # tests/cases/pulse_sweep.py gives on a fixed list of widths; the former floor, the ramp's
    # whole length (4.18 ns), lies outside it by a factor of 2
    sys.path.insert(0, str(CASES))
    import pulse_sweep
    cell, slew = CELLS["c2mos_latp"], 2.5074 * NS
    job = characterise.Job(cell, TT, schematic("c2mos_latp"), tmp_path)
    widths = []
    for written in (True, False):
        point = bench.constraint_point(cell, TT, "pulse", written, slew, slew)
        for turn in range(4):
            if not point.done:
                point.take(job.simulate(f"pulse{int(written)}_{turn}", point.runs()))
        widths.append(point.result())
    low, high = pulse_sweep.bracket(pulse_sweep.sweep(schematic("c2mos_latp").path, tmp_path / "sweep",
                                                      widths=(2.0905, 2.2, 3.0, 4.18)), TT.vdd)
    assert low * NS <= max(widths) <= high * NS
    assert not low * NS <= 4.18 * NS <= high * NS
