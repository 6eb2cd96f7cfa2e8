import re
import sys
import tomllib

import pytest

from adlgen import driver, template
from benches import driver as drive
from benches import sim
from benches.driver import Drive, DriveError, crossing, main, nonoverlap, phase_load, read_waveforms
from adlgen.schedule import PHASES, SLOTS
from adlgen.stage import Rules
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

import drive_waves  # noqa: E402


def spec_row(name):
    rows = tomllib.loads((ROOT / "signoff" / "adl.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


def case(name):
    bench = drive_waves.crossing_drive() if name.startswith("drive_crossing") else drive_waves.nonoverlap_drive()
    return bench, read_waveforms(CASES / f"{name}.dat", bench.columns())


@pytest.fixture(scope="module")
def sized(kit):
    return driver.sizes(Rules(kit), 4.0)


# the stimulus

def test_controls_of_one_phase_are_never_asserted_together(sized):
    bench = Drive(senses=drive.senses(sized), load_ff=100.0)
    pulses = bench.pulses()
    for phase in PHASES:
        on_phase = sorted((start, end, name) for switch in driver.switches() if phase in switch.nets
                          for name in [switch.name] for start, end in pulses[name])
        for (_, end, first), (start, _, second) in zip(on_phase, on_phase[1:]):
            assert start - end == pytest.approx(bench.gap_ns), (phase, first, second)


def test_a_control_follows_its_switch_sense(sized):
    bench = Drive(senses=drive.senses(sized), load_ff=100.0)
    lines = {line.split()[0]: line for line in bench.control_lines()}
    # Z1 has one inverter, so it closes while its control is low, and M13 two, closing while high
    assert lines["vc_z1"].split("pwl(")[1].startswith("0n {vdd*1}")
    assert lines["vc_m13"].split("pwl(")[1].startswith("0n {vdd*0}")
    assert drive.senses(sized)["Z1"] is False and drive.senses(sized)["M13"] is True


def test_a_held_switch_gets_a_gate_source_and_a_quiet_control(sized):
    bench = Drive(senses=drive.senses(sized), load_ff=100.0, held_open=["M13"])
    lines = {line.split()[0]: line for line in bench.control_lines()}
    assert lines["vc_m13"].endswith("pwl(0n {vdd*0})")
    assert lines["vg_m13"].count("{vdd*1}") == 2 * len(bench.pulses()["M13"])


@pytest.mark.parametrize("change, field", [
    ({"kind": "ring"}, "kind"),
    ({"judged_from": 0}, "judged_from"),
    ({"judged_from": 3}, "judged_from"),
    ({"gap_ns": 0.04}, "gap_ns"),
    ({"gap_ns": 1.0}, "gap_ns"),
    ({"senses": {"Z1": True}}, "senses"),
    ({"held_open": ["M99"]}, "held_open"),
    ({"load_ff": -1.0}, "load_ff"),
])
def test_a_bad_description_is_refused_by_field(sized, change, field):
    values = {"senses": drive.senses(sized), "load_ff": 100.0} | change
    with pytest.raises(DriveError, match=field):
        Drive(**values)


def test_the_run_lasts_until_the_last_step_is_read():
    bench = drive_waves.crossing_drive()
    last = max(bench.judged_slots())
    assert bench.read_ns(last) < bench.stop_ns()
    assert bench.stop_ns() == pytest.approx(bench.schedule.period_ns * bench.periods + 4.0)


def test_the_description_survives_its_saved_form(sized):
    bench = Drive("nonoverlap", senses=drive.senses(sized), load_ff=368.0)
    assert Drive.from_json(bench.to_json()) == bench
    with pytest.raises(DriveError, match="garbled"):
        Drive.from_json('{"kind": "crossing", "schedule": {}}')


# crossing

def test_a_meeting_level_just_past_the_bound_fails_and_one_just_inside_passes():
    bound = spec_row("crossings")["max"]
    assert crossing(*case("drive_crossing_60p5mv"), 1.2)["crossing_error_mv"] == pytest.approx(60.5)
    assert crossing(*case("drive_crossing_59p5mv"), 1.2)["crossing_error_mv"] == pytest.approx(59.5)
    assert 59.5 < bound < 60.5


@pytest.mark.parametrize("name, quarter, three_quarter", [("drive_crossing_40_50", 40.0, 50.0),
                                                          ("drive_crossing_50_40", 50.0, 40.0)])
def test_the_worse_of_two_phases_is_reported_in_either_order(name, quarter, three_quarter):
    figures = crossing(*case(name), 1.2)
    assert figures["crossing_error_mv"] == pytest.approx(50.0)
    assert figures["crossing_quarter_mv"] == pytest.approx(quarter)
    assert figures["crossing_three_quarter_mv"] == pytest.approx(three_quarter)
    assert figures["crossing_half_mv"] == pytest.approx(0.0, abs=1e-6)


def test_a_level_is_read_before_the_next_step_moves_it():
    bench, data = case("drive_crossing_60p5mv")
    found = [one for one in drive.meeting_levels(bench, data, 1.2) if one.slot == 16 and one.phase == "PH2"]
    assert [round(one.volts, 4) for one in found] == [0.6605]


# non-overlap

@pytest.mark.parametrize("name", ["drive_gaps_40_70", "drive_gaps_70_40"])
def test_the_least_gap_is_reported_in_either_order(name):
    # 100 ps less 60 ps, moved by under a picosecond where each gate's 1 ps edge meets its threshold
    assert nonoverlap(*case(name), 1.2)["nonoverlap_ps"] == pytest.approx(40.0, abs=1.0)


def test_an_overlap_just_past_the_bound_fails_and_a_gap_just_inside_passes():
    bound = spec_row("non_overlap")["min"]
    assert nonoverlap(*case("drive_gap_minus_2ps"), 1.2)["nonoverlap_ps"] < bound
    assert nonoverlap(*case("drive_gap_plus_2ps"), 1.2)["nonoverlap_ps"] > bound
    assert nonoverlap(*case("drive_gap_minus_2ps"), 1.2)["nonoverlap_ps"] == pytest.approx(-1.67, abs=0.05)


def test_thresholds_are_read_from_the_probes():
    figures = nonoverlap(*case("drive_gaps_40_70"), 1.2)
    expected = {f"threshold_{device}{quarter}_v": volts for device, levels in drive_waves.THRESHOLDS.items()
                for quarter, volts in levels.items()}
    assert {name: figures[name] for name in expected} == pytest.approx(expected, abs=1e-6)


def test_a_gate_edge_is_timed_at_its_threshold_not_at_the_rail():
    bench, data = case("drive_gaps_40_70")
    # M13 closes into slot 10 from PH1 at vdd/4 and PH3 at 3vdd/4: its source is at vdd/4, so it
    # conducts once its gate passes 0.3 + 0.5 V, two thirds of the way up its 1 ps edge
    limits = drive.thresholds(bench, data, 1.2)
    times, values = data
    switch = next(one for one in driver.switches() if one.name == "M13")
    on = drive.crossing_time(times, drive.overdrive(bench, data, switch, limits, 1.2),
                               bench.boundary_ns(10) - 1.0, bench.boundary_ns(10) + 1.0, True)
    assert on == pytest.approx(bench.boundary_ns(10) + drive_waves.GATE_ON_NS + 0.8 / 1.2 * 0.001, abs=1e-5)


# faults in the waveforms

def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(DriveError, match="no waveform file"):
        read_waveforms(tmp_path / "drive.dat", drive_waves.crossing_drive().columns())


def test_a_truncated_run_fails(tmp_path):
    lines = (CASES / "drive_crossing_59p5mv.dat").read_text().splitlines()
    (tmp_path / "drive.dat").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    bench = drive_waves.crossing_drive()
    with pytest.raises(DriveError, match="truncated"):
        crossing(bench, read_waveforms(tmp_path / "drive.dat", bench.columns()), 1.2)


def test_a_garbled_line_fails(tmp_path):
    lines = (CASES / "drive_crossing_59p5mv.dat").read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    (tmp_path / "drive.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(DriveError, match="not a number"):
        read_waveforms(tmp_path / "drive.dat", drive_waves.crossing_drive().columns())


def test_a_probe_that_never_reaches_its_current_fails(tmp_path):
    bench = drive_waves.nonoverlap_drive()
    text = (CASES / "drive_gaps_40_70.dat").read_text().splitlines()
    header = text[1].split()
    column = header.index("i(vprobe_n1_d)")
    rows = [text[0], text[1]]
    for line in text[2:]:
        words = line.split()
        words[column] = "0.0"
        rows.append(" ".join(words))
    (tmp_path / "drive.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(DriveError, match="threshold current"):
        nonoverlap(bench, read_waveforms(tmp_path / "drive.dat", bench.columns()), 1.2)


def test_the_command_fails_without_its_description(tmp_path, capsys):
    assert main(["measure", str(CASES / "drive_crossing_59p5mv.dat"), "--bench", str(tmp_path / "none.json"),
                 "--vdd", "1.2"]) == 1
    assert "no bench description" in capsys.readouterr().err


def test_the_command_prints_the_figures(tmp_path, capsys):
    drive.write_bench(tmp_path, "case", drive_waves.crossing_drive())
    assert main(["measure", str(CASES / "drive_crossing_60p5mv.dat"), "--bench", str(tmp_path / "case.json"),
                 "--vdd", "1.2"]) == 0
    assert "crossing_error_mv = 60.5" in capsys.readouterr().out


# the phase load, against a second simulation

def test_the_phase_load_of_linear_capacitors_is_their_capacitance(tmp_path):
    """The load bench's measurement on 100 fF on PH1 to PH4 and 250 fF more on PH3, driven by the
    same ideal staircase as the array: every step and every half period must read the capacitor
    (to 1%), so a factor of 2, a swapped sign or a swapped phase shows."""
    bench = Drive("load", periods=3, judged_from=2, step_ns=0.02)
    body = "\n".join(line for line in bench.stimulus().splitlines() if not line.startswith("*"))
    caps = "\n".join(f"c{phase.lower()} {phase.lower()} 0 {350 if phase == 'PH3' else 100}f" for phase in PHASES)
    sim.run(tmp_path, "load", "vvdd vdd 0 1.2\n" + caps + "\n" + body, sim.CORNERS["tt"])
    figures = phase_load(bench, read_waveforms(tmp_path / drive.DATA_FILE, bench.columns()), 1.2)
    assert figures["ph1_rise_ff"] == pytest.approx(100.0, rel=0.01)
    assert figures["ph2_fall_ff"] == pytest.approx(100.0, rel=0.01)
    assert figures["ph3_up0_ff"] == pytest.approx(350.0, rel=0.01)
    assert figures["ph3_down4_ff"] == pytest.approx(350.0, rel=0.01)
    assert figures["phase_ff"] == pytest.approx(350.0, rel=0.01)


def test_the_load_energy_of_a_resistor_is_its_v_squared_over_r(tmp_path):
    """The load bench's energy a period against a hand sum: 100 kOhm from PH2 to 0 V and 50 kOhm
    from VDD to 0 V take, by hand, the sum over the slots of (the slot's level)^2 / R times its
    length, and 1.2^2 / 50 kOhm times the period, to 2% (the staircase's edges are left out of the
    hand sum). A linear capacitor on every phase, as in the test above, adds nothing."""
    bench = Drive("load", periods=3, judged_from=2, step_ns=0.02)
    body = "\n".join(line for line in bench.stimulus().splitlines() if not line.startswith("*"))
    caps = "\n".join(f"c{phase.lower()} {phase.lower()} 0 100f" for phase in PHASES)
    sim.run(tmp_path, "load", "vvdd vdd 0 1.2\nrvdd vdd 0 50k\nrph2 ph2 0 100k\n" + caps + "\n" + body,
            sim.CORNERS["tt"])
    figures = phase_load(bench, read_waveforms(tmp_path / drive.DATA_FILE, bench.columns()), 1.2)
    schedule = bench.schedule
    lengths = schedule.slot_lengths_ns()
    # fJ: V^2 / Ohm x ns is 1e-9 J, 1e6 fJ
    hand = sum((schedule.quarter("PH2", slot) * 0.3) ** 2 / 100e3 * lengths[slot] for slot in range(SLOTS)) * 1e6
    hand += 1.2 ** 2 / 50e3 * schedule.period_ns * 1e6
    assert figures["energy_fj"] == pytest.approx(hand, rel=0.02)


def test_the_driver_energy_is_the_supply_and_the_sequencer_a_period():
    # 1 mA for 1 ns from 1.2 V in each period, and nothing from the controls
    assert crossing(*case("drive_crossing_59p5mv"), 1.2)["energy_fj"] == pytest.approx(1200.0, rel=1e-3)


def test_a_run_at_another_supply_fails():
    with pytest.raises(DriveError, match="ideal sources peak at 1.200 V"):
        crossing(*case("drive_crossing_59p5mv"), 1.08)


def test_a_driver_that_misses_vdd_reads_as_a_miss_not_as_a_bad_run():
    bench, (times, values) = case("drive_crossing_59p5mv")
    sagged = {column: ([min(volts, 1.13) for volts in series] if column == "v(ph1)" else series)
              for column, series in values.items()}
    figures = crossing(bench, (times, sagged), 1.2)
    assert figures["rail_error_mv"] == pytest.approx(70.0)
