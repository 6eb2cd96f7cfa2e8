import pytest

from adlgen import params, template
from benches import driver as drive
from benches.chain import BENCH_STEP_NS, BENCHES
from adlgen.driver import sizes
from adlgen.stage import Rules
from benches.stepcheck import Pair, StepCheckError, figures, main, pairs, read_record, read_values
from conftest import ROOT

RECORD = ROOT / "tests" / "cases" / "time_step_values.csv"
CONFIG = ROOT / "signoff" / "adl.toml"
# the coarser step of the record; a bench moved to another step needs a record of its own
RECORDED_STEP_NS = 0.1


def test_the_recorded_runs_agree_at_both_steps():
    found = read_record(RECORD)
    assert all(pair.agrees() for pair in found), [pair for pair in found if not pair.agrees()]
    chain = {(pair.row, pair.where) for pair in found if pair.figure.startswith("adl_chain.")}
    assert {("zero_propagates", "tt"), ("zero_propagates", "ss"), ("held_low", "ss"),
            ("no_false_trigger_mismatch", "tt sample 30")} <= chain
    # the stress case's errors at ss, a failing row, are the same count at both steps
    follow = next(pair for pair in found if (pair.row, pair.where) == ("zero_propagates_follow", "ss"))
    assert follow.fine == follow.coarse > 0


def test_the_benches_run_at_the_recorded_step(kit):
    assert BENCH_STEP_NS == RECORDED_STEP_NS
    assert all(make().step_ns == RECORDED_STEP_NS for make in BENCHES.values())
    sized = sizes(Rules(kit), params.check_driver(kit, dict(template.DRIVER_DEFAULTS))["w"])
    assert drive.benches(sized, template.DESIGN_LOAD_FF)["array16_load"].step_ns == RECORDED_STEP_NS


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("unit, figure, fine, step, agrees", [
    ("mV", "adl_chain.false_lift_mv", 55.0, 0.999, True),
    ("mV", "adl_chain.false_lift_mv", 55.0, 1.001, False),
    ("V", "adl_chain.held_low_v", 0.4166, 0.000999, True),
    ("V", "adl_chain.held_low_v", 0.4166, 0.001001, False),
    ("fF", "array16_load.phase_ff", 300.0, 2.99, True),
    ("fF", "array16_load.phase_ff", 300.0, 3.01, False),
    ("fJ", "register.phase_energy_fj", 3300.0, 33.1, False),
    ("", "adl_chain.errors", 7.0, 1.0, False),
    ("ps", "driver_nonoverlap.nonoverlap_ps", 140.667, 0.001, False),
    ("", "register.gate_energy_ratio", 0.88, 0.0001, False),
])
def test_a_case_just_past_each_tolerance_misses_in_either_sense(unit, figure, fine, step, agrees, sign):
    pair = Pair("row", "tt", unit, figure, fine, fine + sign * step)
    assert pair.agrees() is agrees


def test_an_equal_count_and_an_unchanged_figure_agree():
    assert Pair("zero_propagates", "tt", "", "adl_chain.errors", 0.0, 0.0).agrees()
    assert Pair("non_overlap", "ss", "ps", "driver_nonoverlap.nonoverlap_ps", 123.787, 123.787).agrees()


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},{unit},layout\n"
                                                             for row, where, value, unit in rows))
    return path


def test_the_command_fails_on_a_miss_and_passes_otherwise(tmp_path, capsys):
    fine = write_values(tmp_path / "fine.csv", [("held_low", "ss", 0.446359, "V"), ("zero_propagates", "tt", 0.0, "")])
    coarse = write_values(tmp_path / "coarse.csv", [("held_low", "ss", 0.4460, "V"), ("zero_propagates", "tt", 0.0, "")])
    record = tmp_path / "record.csv"
    assert main([str(fine), str(coarse), "--config", str(CONFIG), "--record", str(record), "--about", "a test"]) == 0
    assert [pair.coarse for pair in read_record(record)] == [0.446, 0.0]
    wrong = write_values(tmp_path / "wrong.csv", [("held_low", "ss", 0.4440, "V"), ("zero_propagates", "tt", 0.0, "")])
    assert main([str(fine), str(wrong), "--config", str(CONFIG)]) == 1
    assert "1 of 2 values miss: held_low at ss" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("row,where,value\nheld_low,ss,0.4\n", "not a values.csv"),
    ("row,where,value,unit,netlist\nheld_low,ss,abc,V,layout\n", "not a number"),
    ("row,where,value,unit,netlist\nheld_low,ss,nan,V,layout\n", "not finite"),
    ("row,where,value,unit,netlist\nheld_low,ss,0.4,V,layout\nheld_low,ss,0.4,V,layout\n", "given twice"),
    ("row,where,value,unit,netlist\n", "holds no value"),
])
def test_a_garbled_values_file_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(StepCheckError, match=message):
        read_values(path)


def test_a_missing_file_or_a_value_in_one_run_only_fails(tmp_path):
    with pytest.raises(StepCheckError, match="no such file"):
        read_values(tmp_path / "none.csv")
    named = figures(CONFIG)
    one = {("held_low", "ss"): (0.4, "V")}
    with pytest.raises(StepCheckError, match="different values"):
        pairs(one, {}, named)
    with pytest.raises(StepCheckError, match="in one run and"):
        pairs(one, {("held_low", "ss"): (400.0, "mV")}, named)
    with pytest.raises(StepCheckError, match="no \\[\\[spec\\]\\] row"):
        pairs({("unknown_row", "tt"): (1.0, "")}, {("unknown_row", "tt"): (1.0, "")}, named)
    with pytest.raises(StepCheckError, match="no such record"):
        read_record(tmp_path / "none.csv")


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text("# a test\nrow,where,unit,figure,fine,coarse\nheld_low,ss,V,adl_chain.held_low_v,0.4\n")
    with pytest.raises(StepCheckError, match="6 columns expected"):
        read_record(path)
    path.write_text("row,where,fine,coarse\n")
    with pytest.raises(StepCheckError, match="the header is"):
        read_record(path)
