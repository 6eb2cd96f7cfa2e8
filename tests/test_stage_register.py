import pytest

from study import stage_register


def values_csv(path, samples=30, lift=60.0, worst=None):
    lines = ["row,where,value,unit,netlist"]
    for index in range(1, samples + 1):
        figures = {"errors": 0, "false_lift_mv": lift, "held_high_v": 0.75, "held_low_v": 0.40}
        if worst and index == worst[0]:
            figures.update(worst[1])
        for name, row in stage_register.MISMATCH_ROWS.items():
            lines.append(f"{row},tt sample {index},{figures[name]},,layout")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_thirty_samples_are_read(tmp_path):
    found = stage_register.samples_of(values_csv(tmp_path / "values.csv"))
    assert sorted(found) == sorted(stage_register.MISMATCH_ROWS)
    assert all(len(values) == 30 for values in found.values())
    assert stage_register.sample_misses(found) == []


def test_one_sample_past_the_lift_margin_misses(tmp_path):
    found = stage_register.samples_of(values_csv(tmp_path / "values.csv", worst=(17, {"false_lift_mv": 80.1})))
    misses = stage_register.sample_misses(found)
    assert [miss.key for miss in misses] == ["mismatch sample 17"]
    found = stage_register.samples_of(values_csv(tmp_path / "values.csv", worst=(17, {"false_lift_mv": 79.9})))
    assert stage_register.sample_misses(found) == []


@pytest.mark.parametrize("worst", [(1, {"errors": 1}), (30, {"held_low_v": 0.5401})])
def test_a_sample_with_errors_or_a_held_level_inside_the_band_misses(tmp_path, worst):
    found = stage_register.samples_of(values_csv(tmp_path / "values.csv", worst=worst))
    assert len(stage_register.sample_misses(found)) == 1


def test_fewer_samples_a_missing_file_or_a_garbled_one_fail(tmp_path):
    assert "failed" in stage_register.samples_of(values_csv(tmp_path / "values.csv", samples=29))
    assert "failed" in stage_register.samples_of(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value\nx,tt sample 1,not a number\n")
    assert "failed" in stage_register.samples_of(garbled)
    assert stage_register.sample_misses({"failed": "no values"})[0].why.startswith("no figures")
    assert stage_register.sample_misses(None)[0].why == "not run"
