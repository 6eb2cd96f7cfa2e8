import json

import pytest

from study import energytable
from study.energytable import FIGURES, TableError, main, read_csv, rows, window

BOUND = 100.0


def figures(scale=1.0, errors=0, lift=45.0):
    """A run's figures whose parts add up: 20 + 12 + 8 = 40 fJ a bit over 64 bits, scaled."""
    return {"bits": 64, "errors": errors, "false_lift_mv": lift, "activity": 1.0, "swing_v": 0.4,
            "energy_fj_per_bit": 40.0 * scale, "energy_fj_per_stage": 10.0 * scale,
            "cells_fj_per_bit": 20.0 * scale, "phase_drive_fj_per_bit": 12.0 * scale,
            "gate_drive_fj_per_bit": 8.0 * scale, "whole_energy_ratio": 1.0}


def values_of(by_corner):
    return {(row, corner): (by_corner[corner][name], "") for corner in by_corner for name, row, _ in FIGURES}


def results_of(alternating=None, window_runs=None):
    found = {f"alternating/{corner}/50": (alternating or {}).get(corner, figures(0.75)) | {"commit": "abc1234"}
             for corner in ("tt", "ss")}
    for corner in ("tt", "ss"):
        for mhz, run in (window_runs or {1: figures(), 50: figures(), 100: figures()}).items():
            found[f"window/{corner}/{mhz}"] = run | {"commit": "abc1234"}
    return found


def test_a_passing_register_gives_four_rows_with_the_bit_count():
    found = rows(values_of({"tt": figures(), "ss": figures(0.9)}), results_of(), BOUND)
    assert [(row["data"], row["corner"]) for row in found] == [("ones", "tt"), ("ones", "ss"),
                                                               ("alternating", "tt"), ("alternating", "ss")]
    assert all(row["bits"] == 64 for row in found)
    assert found[1]["energy_fj_per_bit"] == pytest.approx(36.0)
    assert found[2]["energy_fj_per_bit"] == pytest.approx(30.0)
    assert (found[0]["fmin_mhz"], found[0]["fmax_mhz"]) == (1.0, 100.0)


@pytest.mark.parametrize("lift, passes", [(BOUND - 0.01, True), (BOUND + 0.01, False)])
def test_no_energy_is_written_for_a_run_past_the_lift_bound(lift, passes):
    values = values_of({"tt": figures(lift=lift), "ss": figures()})
    if passes:
        assert rows(values, results_of(), BOUND)[0]["false_lift_mv"] == lift
    else:
        with pytest.raises(TableError, match="no energy is written"):
            rows(values, results_of(), BOUND)


def test_no_energy_is_written_for_an_alternating_run_with_an_error():
    with pytest.raises(TableError, match="alternating at ss: 1 errors"):
        rows(values_of({"tt": figures(), "ss": figures()}), results_of({"ss": figures(errors=1)}), BOUND)


def test_parts_that_do_not_add_up_are_refused():
    wrong = figures() | {"gate_drive_fj_per_bit": 9.0}
    with pytest.raises(TableError, match="parts add up"):
        rows(values_of({"tt": wrong, "ss": figures()}), results_of(), BOUND)


def test_a_missing_row_fails():
    values = values_of({"tt": figures(), "ss": figures()})
    del values[("energy_cells", "ss")]
    with pytest.raises(TableError, match="no energy_cells at ss"):
        rows(values, results_of(), BOUND)


def test_a_missing_or_failed_study_run_fails():
    results = results_of()
    del results["alternating/tt/50"]
    with pytest.raises(TableError, match="no alternating/tt/50"):
        rows(values_of({"tt": figures(), "ss": figures()}), results, BOUND)
    results = results_of()
    results["alternating/ss/50"] = {"failed": "ngspice failed"}
    with pytest.raises(TableError, match="failed"):
        rows(values_of({"tt": figures(), "ss": figures()}), results, BOUND)


@pytest.mark.parametrize("order", [(0.3, 0.5, 50, 85, 100), (100, 85, 50, 0.5, 0.3)])
def test_the_window_is_the_least_and_greatest_passing_rate_in_either_order(order):
    runs = {0.3: figures(lift=105.0), 0.5: figures(), 50: figures(), 85: figures(), 100: figures(errors=60)}
    results = {f"window/tt/{mhz}": runs[mhz] for mhz in order}
    assert window(results, "tt", BOUND) == (0.5, False, 85)


def test_fmin_is_open_below_where_the_lower_rate_gave_no_result():
    results = {"window/tt/0.2": {"failed": "timestep too small"}, "window/tt/0.3": figures(),
               "window/tt/50": figures(), "window/tt/85": figures()}
    assert window(results, "tt", BOUND) == (0.3, True, 85)


@pytest.mark.parametrize("order", [(0.3, 0.5, 1, 2, 50, 85, 100), (100, 85, 50, 2, 1, 0.5, 0.3)])
def test_the_window_stops_at_the_first_failing_rate_on_either_side_of_the_design_rate(order):
    # 0.3 and 0.5 MHz pass below a failing 1 MHz, and 100 MHz passes above a failing 85 MHz: neither
    # belongs to the window, in either order of the results
    runs = {0.3: figures(), 0.5: figures(), 1: figures(errors=2), 2: figures(), 50: figures(),
            85: figures(lift=BOUND + 0.01), 100: figures()}
    results = {f"window/tt/{mhz}": runs[mhz] for mhz in order}
    assert window(results, "tt", BOUND) == (2, False, 50)


def test_a_window_with_no_passing_rate_fails():
    with pytest.raises(TableError, match="no rate"):
        window({"window/tt/50": figures(errors=3)}, "tt", BOUND)


def test_a_window_that_fails_or_was_not_run_at_the_design_rate_fails():
    with pytest.raises(TableError, match="design rate"):
        window({"window/tt/30": figures(), "window/tt/50": figures(errors=1), "window/tt/70": figures()}, "tt", BOUND)
    with pytest.raises(TableError, match="design rate"):
        window({"window/tt/30": figures(), "window/tt/70": figures()}, "tt", BOUND)


def write_inputs(tmp_path, values):
    lines = ["row,where,value,unit"] + [f"{row},{corner},{value},{unit}" for (row, corner), (value, unit) in values.items()]
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    (tmp_path / "results.json").write_text(json.dumps(results_of()))


def test_the_command_writes_the_csv_and_the_table_and_reads_the_csv_back(tmp_path):
    write_inputs(tmp_path, values_of({"tt": figures(), "ss": figures(0.9)}))
    assert main(["table", str(tmp_path / "values.csv"), str(tmp_path / "results.json"), "--values-run", "a run",
                 "--csv", str(tmp_path / "e.csv"), "--rst", str(tmp_path / "e.rst")]) == 0
    text = (tmp_path / "e.csv").read_text()
    assert text.startswith("# generated by python3 -m study.energytable table; do not edit\n")
    assert "on commit abc1234" in text
    found = read_csv(tmp_path / "e.csv")
    assert found[1]["energy_fj_per_bit"] == pytest.approx(36.0)
    assert "   * - all ones" in (tmp_path / "e.rst").read_text()


@pytest.mark.parametrize("text, match", [(None, "no such file"), ("data,corner\nones,tt\n", "header"),
                                         ("#\n" + ",".join(energytable.COLUMNS) + "\n" +
                                          ",".join(["ones", "tt"] + ["x"] * (len(energytable.COLUMNS) - 2)) + "\n",
                                          "not a number")])
def test_a_missing_or_garbled_csv_fails(tmp_path, text, match):
    path = tmp_path / "e.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(TableError, match=match):
        read_csv(path)


def test_a_trial_result_of_the_study_is_not_taken(tmp_path, capsys):
    write_inputs(tmp_path, values_of({"tt": figures(), "ss": figures(0.9)}))
    results = results_of()
    results["alternating/ss/50"] |= {"commit": "abc1234-dirty", "trial": True}
    (tmp_path / "results.json").write_text(json.dumps(results))
    assert main(["table", str(tmp_path / "values.csv"), str(tmp_path / "results.json"), "--values-run", "a run",
                 "--csv", str(tmp_path / "e.csv"), "--rst", str(tmp_path / "e.rst")]) == 1
    assert "alternating" in capsys.readouterr().err and not (tmp_path / "e.csv").exists()


def test_the_chart_is_drawn_from_the_csv(tmp_path):
    write_inputs(tmp_path, values_of({"tt": figures(), "ss": figures(0.9)}))
    main(["table", str(tmp_path / "values.csv"), str(tmp_path / "results.json"), "--values-run", "a run",
          "--csv", str(tmp_path / "e.csv"), "--rst", str(tmp_path / "e.rst")])
    assert main(["chart", str(tmp_path / "e.csv"), "--out", str(tmp_path / "e.png")]) == 0
    assert (tmp_path / "e.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_the_table_names_the_run_of_its_values(tmp_path):
    write_inputs(tmp_path, values_of({"tt": figures(), "ss": figures()}))
    assert main(["table", str(tmp_path / "values.csv"), str(tmp_path / "results.json"), "--values-run", " ",
                 "--csv", str(tmp_path / "e.csv"), "--rst", str(tmp_path / "e.rst")]) == 1
    assert not (tmp_path / "e.csv").exists()
