import subprocess

import pytest

from study import driver_load, stage_register, stage_sizing, tree


def git(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *arguments], cwd=folder,
                   check=True, capture_output=True)


@pytest.fixture
def repository(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "study").mkdir()
    (tmp_path / "study" / "runs.py").write_text("RATES = (25, 50)\n")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "table.rst").write_text("old\n")
    git(tmp_path, "add", "-A")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def head(folder):
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True, text=True).stdout.strip()


def test_a_committed_tree_is_named_by_its_commit(repository):
    assert tree.describe(repository) == head(repository)
    assert tree.describe(repository, trial=True) == head(repository)


@pytest.mark.parametrize("change", ["modified", "untracked", "staged"])
def test_an_uncommitted_change_is_refused(repository, change):
    if change == "untracked":
        (repository / "study" / "more.py").write_text("")
    else:
        (repository / "study" / "runs.py").write_text("RATES = (25, 50, 70)\n")
        if change == "staged":
            git(repository, "add", "-A")
    with pytest.raises(tree.TreeError, match="uncommitted changes.*--trial"):
        tree.describe(repository)
    assert tree.describe(repository, trial=True) == head(repository) + "-dirty"


def test_the_documents_do_not_make_a_trial(repository):
    # the study writes its tables under doc/ between its parts
    (repository / "doc" / "table.rst").write_text("new\n")
    assert tree.describe(repository) == head(repository)


def test_a_folder_that_is_no_repository_fails(tmp_path):
    with pytest.raises(tree.TreeError, match="failed"):
        tree.describe(tmp_path)


def test_a_trial_is_marked():
    assert tree.stamp({"errors": 0}, "abc1234-dirty") == {"errors": 0, "commit": "abc1234-dirty", "trial": True}
    assert tree.stamp({"errors": 0}, "abc1234") == {"errors": 0, "commit": "abc1234"}


@pytest.mark.parametrize("figures, kept", [
    ({"commit": "abc1234"}, True),
    ({"commit": "abc1234-dirty", "trial": True}, False),
    ({"commit": "abc1234", "trial": True}, False),
    # results recorded before trials were marked, and the first part's old wording
    ({"commit": "0c6272a-dirty"}, False),
    ({"commit": "450d42d with uncommitted changes"}, False),
    ({"commit": "unknown"}, False),
    ({"commit": ""}, False),
    ({}, False),
])
def test_only_committed_results_stand_in_a_table(figures, kept):
    assert tree.committed(figures) is kept


def test_split_counts_what_it_leaves_out():
    results = {"a": {"commit": "abc1234"}, "b": {"commit": "abc1234-dirty", "trial": True}, "c": {"commit": "def5678"}}
    kept, left_out = tree.split(results)
    assert sorted(kept) == ["a", "c"] and left_out == 1
    assert tree.provenance(kept, left_out) == [
        ".. the 2 results were run 1 on commit abc1234, 1 on commit def5678.",
        ".. 1 results from trees with uncommitted changes are not in this table."]


@pytest.mark.parametrize("garbled", [[], {"a": 1}, "text", {"a": ["commit"]}])
def test_garbled_results_fail(garbled):
    with pytest.raises(tree.TreeError):
        tree.split(garbled)


def test_the_driver_study_table_leaves_a_trial_out():
    results = {"alternating/tt/50": {"commit": "abc1234", "failed": "x"},
               "alternating/ss/50": {"commit": "abc1234-dirty", "trial": True, "failed": "y"}}
    text = driver_load.table(results, "no run")
    assert ".. the 1 results were run 1 on commit abc1234." in text
    assert "1 results from trees with uncommitted changes" in text


def test_the_stage_study_tables_leave_a_trial_out():
    energy = {"today/extracted/chain/25/1.08/tt": {"commit": "abc1234-dirty", "trial": True, "failed": "x"}}
    text = stage_sizing.energy_table(energy, "no run")
    assert ".. the 0 results were run on no commit." in text and "1 results from trees" in text
    text = stage_sizing.table({"today/schematic/staircase/50/tt": {"commit": "abc1234", "failed": "x"}}, "abc1234")
    assert ".. the 1 results were run 1 on commit abc1234." in text


@pytest.mark.parametrize("script, argv", [
    (stage_sizing, ["--trial", "--energy-table", "doc/stage_energy.rst"]),
    (stage_register, ["today", "--trial", "--bits-table", "doc/register_bits.rst"]),
    (driver_load, ["--trial", "--table", "doc/driver_study.rst"]),
])
def test_a_trial_writes_no_table(script, argv):
    with pytest.raises(SystemExit) as stopped:
        script.main(argv)
    assert stopped.value.code == 2
