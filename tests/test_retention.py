import math

import pytest

from benches import retention, sim
from benches.retention import CASES, Bench, Case, Figures, Result, RetentionError, Trial

VDD = 1.08
SS = sim.Corner("ss", "ss", VDD, 125)
CELLS = sim.ROOT / "cells"


# the bench's own settings

@pytest.mark.parametrize("change, refused", [
    ({"reltol": 1e-4}, False), ({"reltol": 1.01e-4}, True), ({"points": 50}, False), ({"points": 49}, True),
    ({"steps": 1}, False), ({"steps": 0}, True), ({"high_ns": 100.1}, False), ({"high_ns": 100.0}, True),
    ({"low_ns": 12.71}, False), ({"low_ns": 12.7}, True), ({"flip_ns": 4.99}, False), ({"flip_ns": 5.0}, True)])
def test_the_bench_refuses_settings_just_past_its_limits(change, refused):
    if refused:
        with pytest.raises(RetentionError):
            Bench(**change)
    else:
        Bench(**change)


# judging a read

@pytest.mark.parametrize("level, volts, right", [
    (1, 0.9 * VDD + 1e-4, True), (1, 0.9 * VDD - 1e-4, False),
    (0, 0.1 * VDD - 1e-4, True), (0, 0.1 * VDD + 1e-4, False),
    (1, VDD + 0.15, True), (0, -0.05, True)])
def test_a_read_is_right_within_ten_percent_of_vdd(level, volts, right):
    assert retention.reads_right(volts, level, VDD) is right


def write_waves(path, trial, bench, judged, held=lambda time: 0.05, vdd=VDD, stop=None, garble=None):
    """A wrdata file of one trial: the supply, the held node and the next element's output."""
    stop = trial.stop_ns(bench) if stop is None else stop
    times = sorted({round(step * stop / 400, 6) for step in range(401)} | {trial.judge_ns(bench)})
    lines = [" time v(vdd) " + " ".join(retention.columns([trial])[1:])]
    lines += [f" {time * 1e-9:.12e} {vdd:.9e} {held(time):.9e} {judged(time):.9e}" for time in times]
    if garble:
        lines[len(lines) // 2] = garble
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("shift_ns, passes", [(0.01, True), (-0.01, False)])
def test_the_next_element_is_judged_at_the_end_of_its_closing_edge(tmp_path, shift_ns, passes):
    """The next element's output falls through 90% of vdd at 1 V/ns just after or just before the
    end of its closing edge; a read at the edge's start would pass both."""
    bench, trial = Bench(), Trial(Case("p", 1, 0), 500.0)
    crossing = trial.judge_ns(bench) + shift_ns
    path = write_waves(tmp_path / "waves.dat", trial, bench, lambda time: 0.9 * VDD + (crossing - time))
    result, = retention.read_results(path, [trial], bench, VDD)
    assert result.passes is passes


# the least of the cases

@pytest.mark.parametrize("order", [1, -1])
def test_the_least_retention_and_its_kick_are_picked_in_either_order(order):
    short, long = CASES[2], CASES[4]
    retentions = dict([(short, 6500.0), (long, 7000.0)][::order])
    assert retention.least(retentions) == (short, 6500.0)
    figures = Figures(retentions, [], {short: 42.0, long: 26.0}, {short: 4.0, long: 3.0})
    values = figures.values()
    assert values["retention_us"] == pytest.approx(6.5)
    assert values["fmin_khz"] == pytest.approx(1e3 / 13)
    assert values["kick_mv"] == 42.0 and values["kick_fc"] == pytest.approx(0.168)


def test_no_case_has_no_least():
    with pytest.raises(RetentionError):
        retention.least({})


# the search

def model_judge(limits):
    """A judge that passes a hold up to each case's own limit, in ns."""
    calls = []

    def judge(name, trials):
        calls.append(name)
        return [Result(trial, 0.0, trial.hold_ns <= limits[trial.case], 0.0) for trial in trials]
    return judge, calls


def test_the_bisection_brackets_each_case_in_its_fixed_count_of_steps():
    bench = Bench()
    limits = {CASES[0]: 6916.0, CASES[1]: math.inf, CASES[2]: 76350.0}
    judge, calls = model_judge(limits)
    found = retention.search(judge, limits, bench)
    assert len(calls) == 1 + bench.steps
    assert found.beyond == [CASES[1]]
    ratio = (bench.high_ns / bench.low_ns) ** (0.5 ** bench.steps)
    for case in (CASES[0], CASES[2]):
        assert found.low[case] <= limits[case] < found.high[case]
        assert found.high[case] / found.low[case] == pytest.approx(ratio)


@pytest.mark.parametrize("limit, fails", [(Bench().low_ns, False), (Bench().low_ns * 0.999, True)])
def test_a_case_that_reads_wrong_after_the_shortest_hold_fails(limit, fails):
    judge, _ = model_judge({CASES[0]: limit})
    if fails:
        with pytest.raises(RetentionError, match="shortest hold"):
            retention.search(judge, [CASES[0]], Bench())
    else:
        assert retention.search(judge, [CASES[0]], Bench()).low[CASES[0]] == Bench().low_ns


@pytest.mark.parametrize("limit, fails", [(Bench().high_ns, True), (Bench().high_ns * 0.999, False)])
def test_a_search_that_cannot_bracket_fails(limit, fails):
    judge, _ = model_judge({CASES[0]: limit, CASES[1]: math.inf})
    if fails:
        with pytest.raises(RetentionError, match="cannot bracket"):
            retention.search(judge, [CASES[0], CASES[1]], Bench())
    else:
        assert retention.search(judge, [CASES[0], CASES[1]], Bench()).low[CASES[0]] < limit


def test_results_that_do_not_answer_their_trials_fail():
    judge, _ = model_judge({CASES[0]: 5000.0, CASES[1]: 5000.0})
    with pytest.raises(RetentionError, match="do not answer"):
        retention.search(lambda name, trials: judge(name, trials)[:-1], CASES[:2], Bench())


# the deck

@pytest.mark.parametrize("case", CASES)
def test_the_clock_closes_the_held_element_and_then_the_next_one(case):
    bench, trial = Bench(), Trial(case, 300.0)
    clock = retention.clock_points(trial, bench)

    def level(time):
        return next(value for start, value in reversed(clock) if start <= time)
    # c2mos_latp is open while CLK is high, c2mos_latn while it is low
    open_level = 1 if case.cell == "c2mos_latp" else 0
    closing, judged = trial.closing_ns(bench), trial.judge_ns(bench) - bench.edge_ns
    assert level(closing - 0.01) == open_level and level(closing + bench.edge_ns) == 1 - open_level
    assert level(judged - 0.01) == 1 - open_level and level(judged + bench.edge_ns) == open_level
    assert judged - closing == trial.hold_ns


def test_the_input_turns_after_the_first_element_closes():
    bench, trial = Bench(), Trial(Case("n", 1, 1), 300.0)
    points = retention.input_points(trial, bench)
    closing = trial.closing_ns(bench)
    assert trial.case.input_bit == 0
    assert (closing + bench.flip_ns, 0) in points and (closing + bench.flip_ns + bench.edge_ns, 1) in points


# missing and garbled output

def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(RetentionError, match="no waveform file"):
        retention.read_results(tmp_path / "none.dat", [Trial(CASES[0], 500.0)], Bench(), VDD)


@pytest.mark.parametrize("garble, message", [
    (" 1.0e-9 1.08 0.05 abc", "not a number"),
    (" 1.0e-9 1.08 0.05", "columns"),
    (" 1.0e-9 1.08 0.05 nan", "not finite")])
def test_a_garbled_waveform_file_fails(tmp_path, garble, message):
    bench, trial = Bench(), Trial(CASES[0], 500.0)
    path = write_waves(tmp_path / "waves.dat", trial, bench, lambda time: VDD, garble=garble)
    with pytest.raises(RetentionError, match=message):
        retention.read_results(path, [trial], bench, VDD)


def test_a_waveform_that_ends_before_the_judge_fails(tmp_path):
    bench, trial = Bench(), Trial(CASES[0], 500.0)
    path = write_waves(tmp_path / "waves.dat", trial, bench, lambda time: VDD, stop=trial.judge_ns(bench) - 1)
    with pytest.raises(RetentionError, match="outside the run"):
        retention.read_results(path, [trial], bench, VDD)


def test_another_header_or_supply_fails(tmp_path):
    bench, trial = Bench(), Trial(CASES[0], 500.0)
    path = write_waves(tmp_path / "waves.dat", trial, bench, lambda time: VDD)
    with pytest.raises(RetentionError, match="header"):
        retention.read_results(path, [Trial(CASES[0], 500.0), Trial(CASES[1], 500.0)], bench, VDD)
    path = write_waves(tmp_path / "waves.dat", trial, bench, lambda time: 1.2, vdd=1.2)
    with pytest.raises(RetentionError, match="supply"):
        retention.read_results(path, [trial], bench, VDD)


@pytest.mark.parametrize("log, code", [("Error: unknown subckt: x0_1", 0), ("doAnalyses: TRAN:  Timestep too small", 0),
                                       ("", 1)])
def test_an_ngspice_failure_fails(log, code):
    with pytest.raises(RetentionError, match="ngspice failed"):
        retention.check_log(log, code, "step01.sp")


def test_a_clean_log_passes():
    retention.check_log("No. of Data Rows : 620\nNote: Simulation executed from .control section", 0, "step01.sp")


@pytest.mark.parametrize("text, message", [(None, "no sweep file"), ("", "header"),
                                           (" v-sweep i(vm0) v(j0)\n 0 1e-10 1.08\n 0.01 abc 1.08\n", "not a number"),
                                           (" v-sweep i(vm0) v(j0)\n 0 1e-10 1.08\n", "fewer than three")])
def test_a_missing_or_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "sweep.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RetentionError, match=message):
        retention.read_sweep(path, ["i(vm0)", "v(j0)"])


def test_the_command_fails_without_its_header(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    assert retention.main(["run", "--header", str(tmp_path / "none.spice"), "--netlist", str(netlist),
                           "--vdd", "1.08", "--out", str(tmp_path / "run")]) == 1
    assert "no header" in capsys.readouterr().err


# simulations of the schematic cells at ss

def runner(folder, cells):
    folder.mkdir()
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(sim.header(SS))
    netlist.write_text(cells)
    return retention.Runner(folder / "run", header, netlist, VDD)


def test_a_netlist_without_the_latches_fails_the_run(tmp_path):
    with pytest.raises(RetentionError, match="ngspice failed"):
        runner(tmp_path / "empty", "* no cells\n").trials("bracket", [Trial(CASES[0], 200.0)], Bench())


def test_retention_agrees_with_c_dv_over_i(tmp_path):
    """The bench's search against a hand figure from two runs of its own, at ss on the schematics:
    the node's capacitance from the charge probe and the leakage from a DC sweep of the held node,
    C dV / I summed from the level after closing to the level at which the next element's output
    leaves its band. The search gave 6.92 us and the hand figure 5.51 us (3.37 fF, 0.36 nA at the
    start and 0.23 nA at the failing level). The hand figure reads short because the node's
    capacitance grows towards the next element's threshold, and because the held element's inner
    node starts at the rail rather than at its DC level. A held 1 settles short of failing in both."""
    cells = (CELLS / "c2mos_latp.spice").read_text() + (CELLS / "c2mos_latn.spice").read_text()
    bench, zero, one = Bench(), Case("p", 1, 0), Case("p", 1, 1)
    run = runner(tmp_path / "cells", cells)
    found = retention.search(lambda name, trials: run.trials(name, trials, bench), [zero, one], bench)
    checks = retention.hand_check(run, [zero, one], bench)
    assert found.beyond == [one] and checks[1].hold_ns == math.inf
    assert 0.67 < checks[0].hold_ns / found.low[zero] < 1.5
    # a factor of 2 on the capacitance or the leakage would leave the band
    assert 3 < checks[0].node_ff < 5 and 0.2 < checks[0].fail_na < checks[0].start_na < 0.5
