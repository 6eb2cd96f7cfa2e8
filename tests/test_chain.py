import re
import tomllib
from pathlib import Path

import pytest

from adlgen import netlist
from benches import sim
from benches.chain import (BENCH_STEP_NS, BENCHES, Chain, ChainError, array_probes, flat_name, main, measure,
                          read_waveforms, sampled_levels)
from adlgen.schedule import REVERSED_BOTTOM_SLOT, SLOTS, Schedule, level_at
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def spec_bound(name):
    rows = tomllib.loads((ROOT / "signoff" / "adl.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


def figures(case, chain=None):
    chain = chain or Chain()
    return measure(chain, read_waveforms(CASES / f"{case}.dat", chain.nodes()), 1.2)


# times, from the schedule

def test_sampling_and_hold_times_come_from_the_schedule():
    chain = Chain(schedule=Schedule(period_ns=20.0, slot_shares=(1,) * SLOTS))
    # PH1 is at 0 in slot 0 and the phases lead by two slots each, so stage k evaluates item 4
    # in slot 32 + 2k; an N stage precharges in its phase's top slot four slots earlier
    assert [chain.evaluation_slot(stage, 4) for stage in range(8)] == [32, 34, 36, 38, 40, 42, 44, 46]
    assert chain.sample_ns(0, 4) == pytest.approx(82.5)
    assert chain.precharge_slot(0, 4) == 28 and chain.next_precharge_slot(0, 4) == 36
    assert chain.precharge_slot(1, 4) == 30


def test_sampling_times_follow_unequal_slots():
    # the design's slots: 0 and 4 twice as long, so a 20 ns period has 4 ns and 2 ns slots
    chain = Chain(schedule=Schedule(period_ns=20.0, slot_shares=(2, 1, 1, 1, 2, 1, 1, 1)))
    assert chain.slot_start_ns(32) == pytest.approx(80.0) and chain.sample_ns(0, 4) == pytest.approx(84.0)
    assert chain.sample_ns(1, 4) == pytest.approx(80.0 + 4 + 2 + 2)


def test_the_input_carries_the_zero_in_its_own_window():
    chain = Chain()
    start, end = chain.input_window_ns(chain.zero_item)
    # slots of 4, 2, 2, 2, 4, 2, 2, 2 ns: PH4's bottom slot 2 spans 6 to 8 ns of a period, and the
    # window runs between its middles in periods 3 and 4, around PH4's top in slot 6 of period 3,
    # before stage 0 evaluates the zero in slot 0 of period 4
    assert (start, end) == pytest.approx((67.0, 87.0))
    # static CMOS logic: Vdd up to the window, a step of the schedule's 0.2 ns edge to 0 V, held to
    # the window's end, and a step back to Vdd for the 1s that follow
    points = [value for point in chain.input_pwl()[:5] for value in point]
    assert points == pytest.approx([0.0, 1.2, 67.0, 1.2, 67.2, 0.0, 87.0, 0.0, 87.2, 1.2])
    # the stress case: a 1 follows PH4, and the zero holds 0 V over the same window
    follow = Chain(source="follow")
    inside = [level for time, level in follow.input_pwl() if start <= time < end]
    assert inside and max(inside) == 0.0
    assert max(level for time, level in follow.input_pwl() if end <= time < end + 20) == pytest.approx(1.2)


def test_a_cmos_input_holds_each_item_over_its_window():
    chain = Chain()
    for item in range(1, chain.items):
        start, end = chain.input_window_ns(item)
        level = 1.2 * chain.data(item)
        for time in (start + chain.schedule.edge_ns, (start + end) / 2, end):
            assert level_at(chain.input_pwl(), time) == pytest.approx(level)


def test_the_data_are_the_single_zero_then_the_pattern():
    chain = Chain()
    data = "".join(str(chain.data(item)) for item in range(chain.items))
    assert data == "1111" + "0" + "1111100110100100001" + "1"
    # every item from the warm-up's end to the pattern's last bit is judged, and the run is the
    # least that passes that bit through all eight stages
    assert chain.judged_items() == list(range(2, 24))
    with pytest.raises(ChainError, match="items"):
        Chain(items=chain.items - 1)


def test_too_few_items_or_a_bad_input_are_refused():
    with pytest.raises(ChainError, match="items"):
        Chain(items=20)
    with pytest.raises(ChainError, match="source"):
        Chain(source="ideal")
    with pytest.raises(ChainError, match="pattern"):
        Chain(pattern=[1, 2, 0])


def test_reversed_order_samples_elsewhere():
    chain = Chain(schedule=Schedule(bottom_slot=dict(REVERSED_BOTTOM_SLOT)), step_ns=BENCH_STEP_NS)
    assert [chain.evaluation_slot(stage, 4) for stage in range(4)] == [32, 38, 44, 50]


def test_the_description_reads_back_and_a_garbled_one_fails():
    chain = Chain(schedule=Schedule(period_ns=10.0, slot_shares=(2, 1, 1, 1, 2, 1, 1, 1)))
    assert Chain.from_json(chain.to_json()) == chain
    with pytest.raises(ChainError, match="garbled"):
        Chain.from_json('{"schedule": {}')


# the measurement, on waveform cases written by tests/cases/chain_waves.py

def test_a_lift_just_past_the_bound_is_reported_past_it():
    bound = spec_bound("no_false_trigger")
    found = figures("chain_lift_101mv")
    assert found["false_lift_mv"] == pytest.approx(101.0, abs=0.01)
    assert found["false_lift_mv"] > bound
    assert found["errors"] == 0


def test_a_lift_just_under_the_bound_is_reported_under_it():
    found = figures("chain_lift_99mv")
    assert found["false_lift_mv"] == pytest.approx(99.0, abs=0.01)
    assert found["false_lift_mv"] <= spec_bound("no_false_trigger")


@pytest.mark.parametrize("case", ["chain_lifts_80_120", "chain_lifts_120_80"])
def test_the_larger_of_two_lifts_is_reported_in_either_order(case):
    assert figures(case)["false_lift_mv"] == pytest.approx(120.0, abs=0.01)


def test_diode_drops_and_held_levels_of_the_case():
    # the case precharges N outputs to 1.2 - 0.35 V and P outputs to 0.25 V, and the largest
    # lift of each kind sits at its sampling time
    found = figures("chain_lifts_80_120")
    assert found["diode_drop_n_mv"] == pytest.approx(350.0, abs=0.01)
    assert found["diode_drop_p_mv"] == pytest.approx(250.0, abs=0.01)
    assert found["held_high_v"] == pytest.approx(0.85 - 0.080, abs=1e-4)
    assert found["held_low_v"] == pytest.approx(0.25 + 0.120, abs=1e-4)


def test_a_wrong_value_is_counted(tmp_path):
    # the case with y1 cut to 0 V for the whole run: stage 0 holds a wrong value at the zero
    lines = (CASES / "chain_lift_99mv.dat").read_text().splitlines()[1:]
    header = lines[0].split()
    column = header.index("v(y1)")
    changed = [lines[0]] + [" ".join("0.0" if index == column else word for index, word in enumerate(line.split()))
                            for line in lines[1:]]
    path = tmp_path / "chain.dat"
    path.write_text("\n".join(changed) + "\n")
    chain = Chain()
    assert measure(chain, read_waveforms(path, chain.nodes()), 1.2)["errors"] == 1


def test_a_wrong_bit_after_the_run_of_zeros_is_counted():
    # the case's first stage holds its precharged high at item 23, the first 1 after the pattern's
    # run of four 0s and the last judged item; every other stage and item is right
    chain = Chain()
    assert [chain.data(item) for item in range(19, 24)] == [0, 0, 0, 0, 1]
    assert figures("chain_wrong_after_run")["errors"] == 1
    assert figures("chain_lift_99mv")["errors"] == 0


@pytest.mark.parametrize("case", ["chain_levels_90_60", "chain_levels_60_90"])
def test_the_worst_held_and_given_levels_are_reported_in_either_order(case):
    # lifts of 90 and 60 mV on N stages 2 and 4 and on P stages 1 and 5, and sags of 50 and 30 mV
    # on P stages 1 and 5, named in either order; every P stage but the last gives an N stage its
    # value two slots after its own evaluating slot, where its phase has come down to vdd / 2 and a
    # held output carries a third of its lift
    found = figures(case)
    assert found["held_high_v"] == pytest.approx(0.85 - 0.090, abs=1e-4)
    assert found["held_low_v"] == pytest.approx(0.25 + 0.090, abs=1e-4)
    assert found["input_high_v"] == pytest.approx(0.6 - 0.050, abs=1e-4)
    assert found["input_low_v"] == pytest.approx(0.25 + 0.090 / 3, abs=1e-4)


# the arrays' benches: the same measurement, each stage's output probed by its schematic name

def test_array_probes_by_hand():
    assert array_probes("xarr", "q", 2) == ["xarr.x1.n1", "xarr.x1.n2", "xarr.x1.n3", "xarr.b1",
                                            "xarr.x2.n1", "xarr.x2.n2", "xarr.x2.n3", "q"]
    assert flat_name("xarr.x2.n3") == "xarr.x2_n3" and flat_name("xarr.b1") == "xarr.b1" and flat_name("q") == "q"


@pytest.mark.parametrize("name, stages", [("adl_array4_chain", 16), ("adl_array16_chain", 64)])
def test_the_zero_and_the_pattern_pass_every_stage_of_each_array_inside_the_run(name, stages):
    chain = BENCHES[name]()
    assert chain.stages == stages and chain.zero_item in chain.judged_items()
    # the hold of the pattern's last item at the last stage ends inside the run, and one item fewer
    # would cut it short
    last = chain.next_precharge_slot(stages - 1, chain.last_data_item())
    assert chain.slot_start_ns(last) <= chain.stop_ns()
    assert chain.judged_items()[-1] == chain.last_data_item() == 23
    with pytest.raises(ChainError, match="items"):
        Chain(stages=stages, items=chain.items - 1, probes=chain.probes)


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_each_chain_bench_has_its_deck_and_its_configuration(name):
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    assert f"$ROOT/build/benches/{name}_stimulus.inc" in deck
    benches = {bench["name"]: bench for bench in tomllib.loads((ROOT / "signoff" / "adl.toml").read_text())["bench"]}
    assert benches[name]["deck"] == f"benches/{name}.sp"
    assert f"--chain build/benches/{name}.json" in benches[name]["post"]


def test_the_benches_drive_static_cmos_and_the_stress_case_follows_ph4():
    assert {name: BENCHES[name]().source for name in BENCHES} == {
        "adl_chain": "cmos", "adl_array4_chain": "cmos", "adl_array16_chain": "cmos", "adl_chain_follow": "follow"}
    assert all(BENCHES[name]().pattern == BENCHES["adl_chain"]().pattern for name in BENCHES)


def test_probes_of_the_wrong_count_or_repeated_are_refused():
    with pytest.raises(ChainError, match="probes"):
        Chain(stages=8, probes=["y1"] * 8)
    with pytest.raises(ChainError, match="probes"):
        Chain(stages=8, probes=[f"y{stage}" for stage in range(7)])


def array_case(tmp_path, rename):
    """The 99 mV case with its outputs renamed to an array's probes, in the flat or the schematic form."""
    probes = array_probes("xarr", "q", 2)
    lines = (CASES / "chain_lift_99mv.dat").read_text().splitlines()[1:]
    header = lines[0]
    for stage, probe in enumerate(probes):
        header = header.replace(f"v(y{stage + 1})", f"v({rename(probe)})")
    path = tmp_path / "chain.dat"
    path.write_text("\n".join([header] + lines[1:]) + "\n")
    return path, Chain(probes=probes)


@pytest.mark.parametrize("rename", [flat_name, lambda probe: probe])
def test_an_arrays_waveforms_are_read_by_either_name(tmp_path, rename):
    path, chain = array_case(tmp_path, rename)
    found = measure(chain, read_waveforms(path, chain.nodes()), 1.2)
    assert found == figures("chain_lift_99mv")


def test_an_arrays_waveforms_with_another_inner_net_fail(tmp_path):
    path, chain = array_case(tmp_path, lambda probe: flat_name(probe).replace("x1_n2", "x2_n2"))
    with pytest.raises(ChainError, match="header"):
        read_waveforms(path, chain.nodes())


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ChainError, match="no waveform file"):
        read_waveforms(tmp_path / "chain.dat", Chain().nodes())


def test_a_truncated_file_fails(tmp_path):
    lines = (CASES / "chain_lift_99mv.dat").read_text().splitlines()
    path = tmp_path / "chain.dat"
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    chain = Chain()
    with pytest.raises(ChainError, match="truncated"):
        measure(chain, read_waveforms(path, chain.nodes()), 1.2)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [lines[0]], "empty"),
    (lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[3], "x")] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:], "columns"),
    (lambda lines: lines[:1] + [lines[1].replace("v(y3)", "v(y9)")] + lines[2:], "header"),
    (lambda lines: lines[:2], "fewer than two"),
    (lambda lines: lines[:5] + [lines[3]] + lines[6:], "backwards"),
])
def test_a_garbled_file_fails(tmp_path, change, message):
    # the first line is the case's comment, the second the header
    lines = (CASES / "chain_lift_99mv.dat").read_text().splitlines()
    path = tmp_path / "chain.dat"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(ChainError, match=message):
        read_waveforms(path, Chain().nodes())


def test_another_supply_than_was_asked_fails():
    chain = Chain()
    with pytest.raises(ChainError, match="peaks at"):
        measure(chain, read_waveforms(CASES / "chain_lift_99mv.dat", chain.nodes()), 1.0)


def test_the_post_command_prints_figures_and_fails_without_data(tmp_path, capsys):
    described = tmp_path / "adl_chain.json"
    described.write_text(Chain().to_json())
    assert main(["measure", str(CASES / "chain_lift_99mv.dat"), "--chain", str(described), "--vdd", "1.2"]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"(?m)^errors = 0$", printed) and re.search(r"(?m)^false_lift_mv = 99", printed)
    assert main(["measure", str(tmp_path / "none.dat"), "--chain", str(described), "--vdd", "1.2"]) == 1
    assert main(["measure", str(CASES / "chain_lift_99mv.dat"), "--chain", str(tmp_path / "x.json"), "--vdd", "1.2"]) == 1


def test_the_levels_table_gives_each_stage_at_each_judged_item(tmp_path, capsys):
    chain = Chain()
    levels = dict((item, volts) for item, _, volts in
                  sampled_levels(chain, read_waveforms(CASES / "chain_levels_90_60.dat", chain.nodes())))
    assert sorted(levels) == chain.judged_items()
    # item 19 is a 0: N stage 2 holds its high less its 90 mV lift, P stage 1 its low plus 90 mV, and
    # at item 18, a 1, stage 2 has followed PH3 to its bottom
    assert levels[19][2] == pytest.approx(0.85 - 0.090, abs=1e-4)
    assert levels[19][1] == pytest.approx(0.25 + 0.090, abs=1e-4)
    assert levels[18][2] == pytest.approx(0.0, abs=1e-4)
    described = tmp_path / "adl_chain.json"
    described.write_text(chain.to_json())
    data = str(CASES / "chain_wrong_after_run.dat")
    assert main(["levels", data, "--chain", str(described), "--vdd", "1.2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    starred = [line.split()[0] for line in lines[1:] if "*" in line]
    assert lines[0].split()[:3] == ["item", "data", "y1"] and starred == ["23"]
    assert main(["levels", str(tmp_path / "none.dat"), "--chain", str(described), "--vdd", "1.2"]) == 1


# simulations of the schematic chain: the negative cases, and a second reading of one figure



@pytest.fixture(scope="module")
def reversed_run(kit, tmp_path_factory):
    from adlgen import template
    chain = Chain(schedule=Schedule(bottom_slot=dict(REVERSED_BOTTOM_SLOT)), step_ns=BENCH_STEP_NS)
    folder = tmp_path_factory.mktemp("reversed")
    return sim.run_chain(folder, netlist.stages(kit, dict(template.DEFAULTS)), chain, sim.CORNERS["tt"])[0]


def test_reversed_phase_order_loses_the_zero(reversed_run):
    # DR1: with each phase two slots after the previous one, stages read precharged values
    assert reversed_run["errors"] > 0


def test_the_papers_sizing_loses_the_zero_on_the_staircase(kit, tmp_path):
    from adlgen import template
    paper = dict(template.DEFAULTS, stack="1", diode_l="0.13u", load="0f")
    found = sim.run_chain(tmp_path, netlist.stages(kit, paper), Chain(step_ns=BENCH_STEP_NS), sim.CORNERS["tt"])[0]
    assert found["errors"] > 0


def test_diode_drop_agrees_with_a_second_simulation(kit, defaults, tmp_path):
    """The post's drop against ngspice's own reading of the held highs, on a run with half the
    benches' time step: vdd less v(y) at the end of each N stage's precharge slot before every
    judged item that it holds, the greatest of them."""
    chain = Chain(step_ns=BENCH_STEP_NS)
    finer = Chain(step_ns=chain.step_ns / 2)
    cells = netlist.stages(kit, defaults)
    found, _ = sim.run_chain(tmp_path / "first", cells, chain, sim.CORNERS["tt"])
    times = {(stage, item): chain.slot_end_ns(chain.precharge_slot(stage, item))
             for item in chain.judged_items() for stage in range(0, 8, 2) if chain.expected(stage, item) == 1}
    reads = "".join(f".meas tran held_{stage}_{item} find v(y{stage + 1}) at={time:g}n\n"
                    for (stage, item), time in times.items())
    _, log = sim.run_chain(tmp_path / "second", cells, finer, sim.CORNERS["tt"], extra=reads)
    held = {name: float(value) for name, value in re.findall(r"(?m)^(held_\d+_\d+)\s*=\s*(\S+)", log)}
    assert len(held) == len(times) > 20
    second = 1e3 * (1.2 - min(held.values()))
    assert found["diode_drop_n_mv"] == pytest.approx(second, abs=5.0)
    # a drop read one slot early or late, or on the P stages, would differ by far more
    assert 150 < found["diode_drop_n_mv"] < 600


def test_the_inverter_source_drives_the_inverted_data_into_the_kits_inverter():
    cmos, inverter = Chain(), Chain(source="inverter")
    assert [(time, 1.2 - level) for time, level in cmos.input_pwl()] == inverter.input_pwl()
    lines = inverter.input_lines()
    assert lines[0].startswith(".include ") and lines[0].endswith("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    assert lines[1:3] == ["vvddin vddin 0 {vdd}", "vdinb dinb 0 pwl(" + cmos.input_lines()[0].split("pwl(", 1)[1]
                          .replace("{vdd*1}", "{vdd*x}").replace("{vdd*0}", "{vdd*1}").replace("{vdd*x}", "{vdd*0}")]
    assert lines[3] == "xdin din dinb vddin 0 sg13g2_inv_1"
    # the kit's netlist holds the inverter with the ports in that order
    text = Path(lines[0].split(None, 1)[1]).read_text()
    assert ".subckt sg13g2_inv_1 Y A VDD VSS" in text


def test_the_inverter_source_without_the_kits_netlist_fails(monkeypatch):
    from benches import chain as chain_module
    monkeypatch.setattr(chain_module, "STDCELL_NETLIST", "libs.ref/nokit/spice/nokit.spice")
    with pytest.raises(ChainError, match="standard-cell netlist is missing"):
        Chain(source="inverter").input_lines()
