import os

import pytest

from benches import benchtimes
from benches.benchtimes import BenchTimesError, bench_times, main

START = 1_800_000_000


def run_folder(root, bench, run, seconds, post=None, command=False):
    """A run folder as signoff leaves it: the deck's command line and log, or a command's, and a
    post script's log, each file dated as the run wrote it."""
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    first = "command" if command else "run"
    files = {f"{first}.log.cmd": START, f"{first}.log": START + seconds}
    if post is not None:
        files.update({"post.log.cmd": START + seconds, "post.log": START + seconds + post})
    for name, when in files.items():
        (folder / name).write_text("")
        os.utime(folder / name, (when, when))
    return folder


def test_a_run_lasts_from_its_command_line_to_its_post_scripts_log(tmp_path):
    run_folder(tmp_path, "adl_chain", "tt", 29, post=4)
    run_folder(tmp_path, "driver_ideal", "tt", 2, command=True)
    assert bench_times(tmp_path) == {"adl_chain": {"tt": [33]}, "driver_ideal": {"tt": [2]}}


@pytest.mark.parametrize("first, second", [(20, 26), (26, 20)])
def test_samples_are_summed_and_the_longest_is_kept_in_either_order(tmp_path, capsys, first, second):
    run_folder(tmp_path, "adl_chain", "tt", 30, post=1)
    run_folder(tmp_path, "adl_chain", "tt_sample_1", first, post=0)
    run_folder(tmp_path, "adl_chain", "tt_sample_2", second, post=0)
    found = bench_times(tmp_path)
    assert sorted(found["adl_chain"]["tt samples"]) == [20, 26]
    assert main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    samples = next(line for line in lines if "tt samples" in line).split()
    assert samples[-3:] == ["2", "46", "26"]
    assert lines[-1].split()[-1] == "77"


def test_a_missing_folder_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none")]) == 1
    assert "no such folder" in capsys.readouterr().err
    (tmp_path / "spec").mkdir()
    with pytest.raises(BenchTimesError, match="holds no bench"):
        bench_times(tmp_path)


def test_a_run_without_its_command_line_or_its_log_fails(tmp_path):
    folder = run_folder(tmp_path, "register", "ss", 280, post=2)
    (folder / "run.log.cmd").unlink()
    with pytest.raises(BenchTimesError, match="start is unknown"):
        bench_times(tmp_path)
    (folder / "run.log.cmd").write_text("")
    for log in folder.glob("*.log"):
        log.unlink()
    with pytest.raises(BenchTimesError, match="did not end"):
        bench_times(tmp_path)


def test_a_bench_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "register").mkdir(parents=True)
    with pytest.raises(BenchTimesError, match="holds no run"):
        bench_times(tmp_path)


def test_a_log_older_than_its_command_line_fails(tmp_path):
    folder = run_folder(tmp_path, "register", "tt", 10)
    os.utime(folder / "run.log", (START - 1, START - 1))
    with pytest.raises(BenchTimesError, match="older than"):
        benchtimes.run_seconds(folder)
