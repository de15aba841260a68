from pathlib import Path

import pytest

from gusset.kit import LAYERS_FILE, RULES_FILE, Kit, KitError

CASES = Path(__file__).parent / "cases" / "kit"


def case_kit(case):
    return Kit(pdk_root=str(CASES / case))


def rules_path(case):
    return CASES / case / "ihp-sg13g2" / RULES_FILE


def layers_path(case):
    return CASES / case / "ihp-sg13g2" / LAYERS_FILE


# installed kit

def test_real_kit_rules_and_layers():
    kit = Kit()
    assert kit.name == "ihp-sg13g2"
    assert kit.grid == 0.005
    assert kit.rule("Cnt_a") == 0.16
    assert kit.layer("Activ") == (1, 0)
    assert kit.layer("TEXT", "drawing") == (63, 0)


def test_real_kit_missing_rule():
    kit = Kit()
    with pytest.raises(KitError, match="Cnt_zz: no such rule") as error:
        kit.rule("Cnt_zz")
    assert str(error.value).startswith(f"{kit.rules_path}: ")


def test_real_kit_missing_layer():
    kit = Kit()
    with pytest.raises(KitError, match="Metal9.drawing: no such layer") as error:
        kit.layer("Metal9")
    assert str(error.value).startswith(f"{kit.layers_path}: ")


def test_grid_units():
    kit = Kit()
    assert kit.grid_units(5.28) == 1056
    assert kit.grid_units(0.005) == 1
    assert kit.grid_units(-0.005) == -1
    assert kit.grid_units(0) == 0


@pytest.mark.parametrize("um", [5.2825, 5.2801, 0.0049])
def test_grid_units_off_grid(um):
    with pytest.raises(KitError, match="off the 0.005 um grid|finer than"):
        Kit().grid_units(um)


def test_unknown_kit():
    with pytest.raises(KitError, match="^nokit: unknown kit"):
        Kit("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()


# small kits of our own

def test_tiny_kit():
    kit = case_kit("tiny")
    assert kit.rule("Mn_a") == 0.2
    assert kit.layer("Activ") == (1, 0)
    assert kit.layer("Metal2") == (10, 0)
    assert kit.layer("NWell") == (31, 0)


@pytest.mark.parametrize("method, argument, message, layers", [
    ("rule", "LBE_h", "LBE_h: rule value 'No value' is not a number", False),
    ("layer", "Cont", "Cont.drawing: source '6-0' is not layer/datatype", True),
    ("layer", "pSD", "pSD.drawing: listed with sources 14/0, 15/0", True),
])
def test_tiny_kit_bad_entry(method, argument, message, layers):
    kit = case_kit("tiny")
    path = layers_path("tiny") if layers else rules_path("tiny")
    with pytest.raises(KitError) as error:
        getattr(kit, method)(argument)
    assert str(error.value) == f"{path}: {message}"


@pytest.mark.parametrize("case, path, message", [
    ("garbled_json", rules_path("garbled_json"), "drc_rules: not valid JSON"),
    ("no_rule_table", rules_path("no_rule_table"), "drc_rules: no drc_rules table"),
    ("no_grid", rules_path("no_grid"), "grid: no such rule"),
    ("garbled_xml", layers_path("garbled_xml"), "layer-properties: not valid XML"),
    ("no_layers", layers_path("no_layers"), "layer-properties: no such file"),
    ("absent", rules_path("absent"), "drc_rules: no such file"),
])
def test_broken_kit_files(case, path, message):
    with pytest.raises(KitError) as error:
        case_kit(case)
    assert str(error.value).startswith(f"{path}: {message}")
