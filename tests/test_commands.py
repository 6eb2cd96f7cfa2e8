"""The command line's refusals: each ends in one adlgen: line and exit status 1 and writes nothing,
and the case just past each is taken."""

import re
import shlex

import pytest

from adlgen.__main__ import BUILT, command_line, main
from conftest import ROOT


def tree(folder):
    """Every path under folder with the bytes of each file, to show that nothing was written."""
    return {str(path.relative_to(folder)): path.read_bytes() if path.is_file() else None
            for path in sorted(folder.rglob("*"))}


def refused(capsys, argv, message):
    """Run argv, which must be refused with message in one adlgen: line."""
    assert main(argv) == 1
    err = capsys.readouterr().err
    assert err.startswith("adlgen: ") and err.count("\n") == 1, err
    assert message in err, err
    return err


# driver --name

@pytest.mark.parametrize("name", ["adl_invn", "adl_invp", "adl_slice", "adl_array4", "adl_array16", "adl_array1",
                                  "adl_array64", "adl_driver_array1", "c2mos_latp", "gdrv_x16", "c2mos_sr", "adl_array"])
def test_driver_refuses_another_cells_name(tmp_path, capsys, name):
    refused(capsys, ["driver", "--out", str(tmp_path), "--name", name], f"driver --name: {name} is another cell")
    assert tree(tmp_path) == {}


@pytest.mark.parametrize("name", ["adl driver", "../adl_driver", "2adl", "adl-driver", ""])
def test_driver_refuses_a_name_that_is_no_cell_name(tmp_path, capsys, name):
    refused(capsys, ["driver", "--out", str(tmp_path), "--name", name], "is not a cell name")
    assert tree(tmp_path) == {}


def test_driver_takes_a_name_next_to_another_cells(tmp_path):
    assert main(["driver", "--out", str(tmp_path), "--name", "adl_invn2"]) == 0
    assert (tmp_path / "adl_invn2-default" / "gds" / "adl_invn2.gds").is_file()
    assert (tmp_path / "adl_invn2-default" / "cells" / "adl_invn2.spice").read_text().startswith(".subckt adl_invn2 ")


def test_every_cell_that_the_configurations_check_is_a_built_name():
    import tomllib

    for config in ("adl.toml", "bits.toml", "c2mos.toml"):
        cells = tomllib.loads((ROOT / "signoff" / config).read_text())["library"]["cells"]
        assert set(cells) <= set(BUILT), config


# driver --table

def test_driver_refuses_a_table_in_a_missing_folder(tmp_path, capsys):
    out = tmp_path / "out"
    refused(capsys, ["driver", "--out", str(out), "--table", str(tmp_path / "none" / "switches.rst")],
            "driver --table: the folder")
    assert tree(tmp_path) == {}


def test_driver_refuses_a_table_that_is_a_folder_or_under_a_file(tmp_path, capsys):
    (tmp_path / "table").mkdir()
    (tmp_path / "file").write_text("kept\n")
    before = tree(tmp_path)
    refused(capsys, ["driver", "--out", str(tmp_path / "out"), "--table", str(tmp_path / "table")], "is a folder, not a file")
    refused(capsys, ["driver", "--out", str(tmp_path / "out"), "--table", str(tmp_path / "file" / "t.rst")],
            "is a file, not a folder")
    assert tree(tmp_path) == before


def test_driver_writes_a_table_into_a_folder_that_exists(tmp_path):
    assert main(["driver", "--out", str(tmp_path / "out"), "--table", str(tmp_path / "switches.rst")]) == 0
    assert (tmp_path / "switches.rst").read_text() == (ROOT / "doc" / "driver_switches.rst").read_text()
    assert (tmp_path / "out" / "adl_driver-default" / "gds" / "adl_driver.gds").is_file()


# an output folder that is a file

@pytest.mark.parametrize("command", ["build", "bits", "variants", "driver-variants", "row-variants"])
@pytest.mark.parametrize("under", ["", "deeper"])
def test_an_output_folder_that_is_a_file_is_refused(tmp_path, capsys, command, under):
    (tmp_path / "README.md").write_text("kept\n")
    before = tree(tmp_path)
    out = tmp_path / "README.md" / under if under else tmp_path / "README.md"
    refused(capsys, [command, "--out", str(out)], f"{command} --out: {tmp_path / 'README.md'} is a file, not a folder")
    assert tree(tmp_path) == before


def test_a_cells_folder_that_is_a_file_is_refused(tmp_path, capsys):
    (tmp_path / "gds").write_text("kept\n")
    before = tree(tmp_path)
    refused(capsys, ["bits", "--out", str(tmp_path)], f"bits --out: {tmp_path / 'gds'} is a file, not a folder")
    assert tree(tmp_path) == before


def test_bits_and_build_make_an_output_folder_that_does_not_exist(tmp_path):
    assert main(["bits", "--out", str(tmp_path / "new" / "bits")]) == 0
    assert (tmp_path / "new" / "bits" / "gds" / "adl_array64.gds").is_file()


def test_a_configuration_in_a_missing_folder_is_refused_before_any_set_is_drawn(tmp_path, capsys):
    for command in ("variants", "driver-variants", "row-variants"):
        refused(capsys, [command, "--out", str(tmp_path / "out"), "--config", str(tmp_path / "none" / "c.toml")],
                f"{command} --config: the folder")
    assert tree(tmp_path) == {}


# the sets of a --cases file

def write_sets(path, values):
    text = ", ".join(f'{name} = "{value}"' for name, value in values.items())
    path.write_text(f'[[set]]\nname = "drawn1"\nvalues = {{wn = "0.4u"}}\n\n'
                    f'[[set]]\nname = "wide"\nvalues = {{{text}}}\n')
    return path


@pytest.mark.parametrize("values, message", [
    ({"wn": "0.565u"}, "wn: 0.565u is above the template's room"),
    ({"wp": "0.295u"}, "wp: 0.295u is below the least value"),
    ({"wn": "wide"}, "wn: 'wide' is not a number with a unit"),
    ({"wx": "0.4u"}, "unknown parameter: wx"),
])
def test_row_variants_name_the_set_and_the_file_and_draw_nothing(tmp_path, capsys, values, message):
    cases = write_sets(tmp_path / "sets.toml", values)
    err = refused(capsys, ["row-variants", "--out", str(tmp_path / "out"), "--cases", str(cases)], message)
    assert f"adlgen: {cases}: set wide: " in err
    assert not (tmp_path / "out").exists()


def test_row_variants_draw_a_set_at_the_end_of_the_room(tmp_path):
    cases = write_sets(tmp_path / "sets.toml", {"wn": "0.56u"})
    assert main(["row-variants", "--out", str(tmp_path / "out"), "--cases", str(cases)]) == 0
    assert (tmp_path / "out" / "gds" / "gdrv_x16_wide.gds").is_file()


def test_a_garbled_cases_file_draws_nothing(tmp_path, capsys):
    cases = tmp_path / "sets.toml"
    cases.write_text('[[set]]\nname = "wide"\nvalues = {wn = "0.4u"\n')
    refused(capsys, ["row-variants", "--out", str(tmp_path / "out"), "--cases", str(cases)],
            f"parameter sets unreadable: {cases}")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("command, values, message", [
    ("variants", '{spacing = "1.205u"}', "spacing: 1.205u is above the template's room"),
    ("driver-variants", '{w = "12.005u"}', "w: 12.005u is above the template's room"),
])
def test_stage_and_driver_variants_name_the_set_and_the_file_and_draw_nothing(tmp_path, capsys, command, values,
                                                                              message):
    cases = tmp_path / "sets.toml"
    cases.write_text(f'[[set]]\nname = "wide"\nvalues = {values}\n')
    refused(capsys, [command, "--out", str(tmp_path / "out"), "--cases", str(cases)], f"{cases}: set wide: {message}")
    assert not (tmp_path / "out").exists()


# picture

@pytest.mark.parametrize("name", ["adl_array1", "adl_array64", "adl_driver_array1"])
def test_picture_of_a_bits_cell_names_the_bits_command_and_its_folder(tmp_path, capsys, name):
    err = refused(capsys, ["picture", name, "--gds", str(tmp_path / "gds"), "--out", str(tmp_path / "p.png")],
                  "no layout to render")
    assert "python -m adlgen bits" in err and "--gds build/bits/gds" in err and "make cells" not in err
    assert tree(tmp_path) == {}


def test_picture_of_a_built_cell_names_make_cells_and_of_an_unknown_one_its_folder(tmp_path, capsys):
    assert "run make cells first" in refused(
        capsys, ["picture", "adl_slice", "--gds", str(tmp_path), "--out", str(tmp_path / "p.png")], "no layout")
    assert "give --gds the folder that holds adl slice.gds" in refused(
        capsys, ["picture", "adl slice", "--gds", str(tmp_path), "--out", str(tmp_path / "p.png")], "no layout")
    assert tree(tmp_path) == {}


@pytest.fixture(scope="module")
def bits_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bits")
    assert main(["bits", "--out", str(folder)]) == 0
    return folder


def test_picture_of_a_bits_cell_from_its_folder(bits_folder, tmp_path):
    assert main(["picture", "adl_array1", "--gds", str(bits_folder / "gds"), "--out", str(tmp_path / "a.png"),
                 "--width", "1"]) == 0
    assert (tmp_path / "a.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("width, message", [
    ("0", "picture --width: 0 is less than 1 pixel"),
    ("-5", "picture --width: -5 is less than 1 pixel"),
    ("1.5", "picture --width: '1.5' is not a whole number of pixels"),
    ("wide", "picture --width: 'wide' is not a whole number of pixels"),
])
def test_picture_refuses_a_width_below_one_pixel(bits_folder, tmp_path, capsys, width, message):
    refused(capsys, ["picture", "adl_array1", "--gds", str(bits_folder / "gds"), "--out", str(tmp_path / "a.png"),
                     "--width", width], message)
    assert tree(tmp_path) == {}


def test_picture_refuses_an_output_that_is_a_folder_or_under_a_file(bits_folder, tmp_path, capsys):
    (tmp_path / "file").write_text("kept\n")
    before = tree(tmp_path)
    gds = str(bits_folder / "gds")
    refused(capsys, ["picture", "adl_array1", "--gds", gds, "--out", str(tmp_path)], "is a folder, not a file")
    refused(capsys, ["picture", "adl_array1", "--gds", gds, "--out", str(tmp_path / "file" / "a.png")],
            "is a file, not a folder")
    assert tree(tmp_path) == before


# help and README

def test_vectors_help_names_every_kind_it_takes(capsys):
    with pytest.raises(SystemExit):
        main(["--help"])
    assert "signoff logic vectors of a stage, the slice or an array" in " ".join(capsys.readouterr().out.split())


def readme_commands():
    """The python -m adlgen command lines of the README's generator table."""
    text = (ROOT / "README.md").read_text()
    return [match.group(1) for match in re.finditer(r"^\| `python -m adlgen ([^`]*)` \|", text, re.M)]


def test_the_readmes_commands_parse_and_write_no_committed_picture():
    commands = readme_commands()
    assert len(commands) >= 10
    # the sets that make variants passes, which the variant commands draw only when given them
    cases = {"variants": "stage_sets", "driver-variants": "driver_sets", "row-variants": "row_sets"}
    for command in commands:
        arguments = command_line().parse_args(shlex.split(command))
        if arguments.command in cases:
            assert arguments.cases == [f"tests/cases/{cases[arguments.command]}.toml"], command
        if arguments.command == "picture":
            assert not arguments.out.startswith("doc/"), command
