import shutil

import pytest

from adlgen import kit as kit_module
from adlgen import template
from adlgen.kit import LAYER_MAP, TECH_JSON, Kit, KitError


@pytest.fixture
def copied_kit(tmp_path, monkeypatch, kit):
    """A copy of the two kit files that the generator reads, under a PDK_ROOT of its own."""
    root = tmp_path / "pdk" / "ihp-sg13g2"
    for relative in (LAYER_MAP, TECH_JSON):
        (root / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit.root / relative, root / relative)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return root


def test_layers_and_rules_are_read_from_the_kit(kit):
    assert kit.layer("Activ") == (1, 0)
    assert kit.layer("Metal1", "text") == (8, 25)
    assert kit.layer("prBoundary", "boundary") == (189, 4)
    assert kit.rule("Cnt_a") == pytest.approx(0.16)
    assert kit.rule("nmos_minL") == pytest.approx(0.13)


def test_a_kit_that_is_not_there_fails_by_name(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="kit nokit not found"):
        Kit("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()


def test_copied_kit_files_are_enough(copied_kit):
    assert Kit().layer("GatPoly") == (5, 0)


def test_missing_layer_map_fails_by_name(copied_kit):
    (copied_kit / LAYER_MAP).unlink()
    with pytest.raises(KitError, match="layer map missing: .*sg13g2.lyp"):
        Kit()


def test_garbled_layer_map_fails_by_name(copied_kit):
    (copied_kit / LAYER_MAP).write_text("<layer-properties><properties><name>Activ")
    with pytest.raises(KitError, match="layer map unreadable: .*sg13g2.lyp"):
        Kit()


def test_layer_map_with_a_bad_source_fails(copied_kit):
    (copied_kit / LAYER_MAP).write_text(
        "<layer-properties><properties><name>Activ.drawing</name><source>one/0</source></properties></layer-properties>")
    with pytest.raises(KitError, match="bad source 'one/0' for Activ.drawing"):
        Kit()


def test_missing_technology_file_fails_by_name(copied_kit):
    (copied_kit / TECH_JSON).unlink()
    with pytest.raises(KitError, match="technology file missing: .*sg13g2_tech.json"):
        Kit()


def test_garbled_technology_file_fails_by_name(copied_kit):
    (copied_kit / TECH_JSON).write_text('{"techParams": {"Cnt_a": 0.16,')
    with pytest.raises(KitError, match="technology file unreadable: .*sg13g2_tech.json"):
        Kit()


def test_missing_rule_fails_by_name(copied_kit):
    (copied_kit / TECH_JSON).write_text('{"techParams": {"Cnt_a": 0.16}}')
    with pytest.raises(KitError, match="rule Cnt_b not in .*sg13g2_tech.json"):
        Kit().rule("Cnt_b")


def test_rule_that_is_not_a_number_fails(copied_kit):
    (copied_kit / TECH_JSON).write_text('{"techParams": {"Cnt_a": "wide"}}')
    with pytest.raises(KitError, match="rule Cnt_a is not a length"):
        Kit().rule("Cnt_a")


def test_missing_layer_fails_by_name(kit):
    with pytest.raises(KitError, match="layer Nolayer.drawing not in"):
        kit.layer("Nolayer")


def test_row_site_is_read_from_the_kit():
    assert template.row_site() == (0.48, 3.78)


def test_row_site_of_a_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit_module.load.cache_clear()
    try:
        with pytest.raises(KitError, match="kit nokit not found"):
            template.row_site("nokit")
    finally:
        kit_module.load.cache_clear()
