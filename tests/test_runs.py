import shutil

import pytest

from adlgen import configs, netlist, runs, template
from adlgen.__main__ import build_stage


def one_stage_project(kit, root, names):
    """A project of its own under root: adl_invn in build/NAME and a configuration signoff/NAME.toml
    that lists it, for each name."""
    values = dict(template.DEFAULTS)
    for name in names:
        folder = root / "build" / name
        build_stage(kit, "adl_invn", values, folder / "gds", None)
        (folder / "cells").mkdir(parents=True)
        (folder / "cells" / "adl_invn.spice").write_text(netlist.stage(kit, "n", values, "adl_invn"))
        (root / "signoff").mkdir(exist_ok=True)
        (root / "signoff" / f"{name}.toml").write_text(
            configs.cells_config("variants", "a test project", name, f"build/{name}", [("adl_invn", netlist.PORTS)]))
    return [f"signoff/{name}.toml" for name in names]


def test_the_runner_fails_when_one_run_fails_and_passes_when_all_pass(kit, tmp_path, monkeypatch, capsys):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the runner cannot be tried")
    monkeypatch.chdir(tmp_path)
    given = one_stage_project(kit, tmp_path, ["first", "second"])

    assert runs.main([*given, "--jobs", "2", "--", "--only", "lvs"]) == 0
    shown = capsys.readouterr()
    assert "ok" in shown.out and "FAIL" not in shown.out
    assert (tmp_path / "build" / "signoff" / "first" / "report.json").is_file()
    assert (tmp_path / "build" / "signoff" / "second" / "report.json").is_file()

    # the second copy's diode a little wider in its schematic than in its layout
    schematic = tmp_path / "build" / "second" / "cells" / "adl_invn.spice"
    text = schematic.read_text()
    assert "w=0.6u l=0.5u" in text
    schematic.write_text(text.replace("w=0.6u l=0.5u", "w=0.8u l=0.5u"))
    assert runs.main([*given, "--jobs", "2", "--", "--only", "lvs"]) == 1
    shown = capsys.readouterr()
    assert "1 of 2 failed: signoff/second.toml" in shown.err
    assert "ok  " in shown.out and "FAIL" in shown.out


def test_a_run_that_cannot_start_fails(tmp_path):
    config = tmp_path / "one.toml"
    config.write_text("")
    failed = runs.run_all(runs.plan([str(config)]), signoff=str(tmp_path / "nokit-signoff"), show=lambda text: None)
    assert len(failed) == 1 and failed[0].status != 0


@pytest.mark.parametrize("given, message", [
    ([], "no configuration given"),
    (["none.toml"], "none.toml: no such configuration"),
])
def test_a_missing_configuration_fails(tmp_path, monkeypatch, capsys, given, message):
    monkeypatch.chdir(tmp_path)
    assert runs.main(given) == 1
    assert message in capsys.readouterr().err


def test_jobs_below_one_are_refused(tmp_path):
    with pytest.raises(SystemExit):
        runs.main([str(tmp_path / "one.toml"), "--jobs", "0"])
