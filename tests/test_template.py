import re
from pathlib import Path

import pytest

from gusset.template import FORMS, TRACK_NAMES, TemplateError, load

REAL = Path(__file__).parents[1] / "templates" / "sg13g2.toml"
CASES = Path(__file__).parent / "cases" / "template"
HEADER = re.compile(r"^\[\s*([A-Za-z0-9_-]+)", re.MULTILINE)


def split_tables(text):
    starts = [(match.start(), match.group(1)) for match in HEADER.finditer(text)]
    preamble = text[:starts[0][0]] if starts else text
    tables = {}
    for (start, key), (end, _) in zip(starts, starts[1:] + [(len(text), None)]):
        tables[key] = tables.get(key, "") + text[start:end]
    return preamble, tables


def patched(tmp_path, case=None, drop=()):
    """The real template with each table of the case file in place of its own, written to tmp_path."""
    preamble, tables = split_tables(REAL.read_text())
    loose = ""
    if case:
        loose, changes = split_tables((CASES / f"{case}.toml").read_text())
        tables.update(changes)
    for key in drop:
        del tables[key]
    path = tmp_path / f"{case or 'template'}.toml"
    path.write_text(loose + preamble + "".join(tables.values()))
    return path


# real template

def test_real_template():
    template = load(REAL)
    assert template.path == REAL
    assert template.um("bit_pitch") == 5.28
    assert template.um("rail") == 0.44
    assert template.entry("rail").layer == "Metal1"
    assert template.entry("straps").value == "Metal4"
    assert template.entry("tap_policy").value == "bars"
    assert template.tracks("bitlines") == {"WBL": 3.795, "WBL_B": 4.205, "RBL": 2.015, "RBL_B": 0.7}
    assert list(template.tracks("predecode_tracks")) == list(TRACK_NAMES["predecode_tracks"])
    assert template.edge("nwell_edge", "gus_bit1r1w") == 3.40
    for key in FORMS:
        assert template.entry(key).reason.strip()


def test_unchanged_copy_loads(tmp_path):
    assert load(patched(tmp_path)).um("slice_height") == load(REAL).um("slice_height")


@pytest.mark.parametrize("call, key, message", [
    (lambda template: template.um("straps"), "straps", "is not a single length in um"),
    (lambda template: template.um("nwell_edge"), "nwell_edge", "is not a single length in um"),
    (lambda template: template.tracks("rail"), "rail", "has no tracks"),
    (lambda template: template.edge("nwell_edge", "gus_rmux4"), "nwell_edge", "no edge for slice gus_rmux4"),
    (lambda template: template.edge("bit_pitch", "gus_bit1r1w"), "bit_pitch", "is not an edge key"),
    (lambda template: template.entry("bit_height"), "bit_height", "no such key"),
])
def test_lookup_errors(call, key, message):
    with pytest.raises(TemplateError) as error:
        call(load(REAL))
    assert str(error.value).startswith(f"{REAL}: {key}: {message}")


# unreadable files

def test_missing_file():
    path = CASES / "absent.toml"
    with pytest.raises(TemplateError) as error:
        load(path)
    assert str(error.value) == f"{path}: no such file"


def test_garbled_file():
    path = CASES / "garbled.toml"
    with pytest.raises(TemplateError) as error:
        load(path)
    assert str(error.value).startswith(f"{path}: not valid TOML (")


# one key changed

@pytest.mark.parametrize("case, drop, key, message", [
    ("unknown_key", (), "bit_height", "unknown key"),
    ("not_a_table", ("bit_pitch",), "bit_pitch", "must be a table with value, unit and reason"),
    (None, ("rail",), "rail", "missing from the template"),
    ("missing_value", (), "bit_pitch", "value is missing"),
    ("missing_unit", (), "bit_pitch", "unit is missing"),
    ("missing_reason", (), "bit_pitch", "reason is missing"),
    ("empty_reason", (), "node_spacing", "reason must be a sentence"),
    ("blank_reason", (), "node_spacing", "reason must be a sentence"),
    ("wrong_unit", (), "bit_pitch", "unit must be 'um', not 'nm'"),
    ("wrong_unit_layer", (), "straps", "unit must be 'layer', not 'um'"),
    ("string_value", (), "bit_pitch", "value must be a number, not '5.28'"),
    ("bool_value", (), "node_spacing", "value must be a number, not True"),
    ("negative_length", (), "guard_ring_width", "value must be a positive length, not -0.36"),
    ("zero_length", (), "node_spacing", "value must be a positive length, not 0.0"),
    ("off_grid", (), "bit_pitch", "value 5.2825 um is off the 5 nm grid"),
    ("off_grid_fine", (), "bit_pitch", "value 5.2801 um is off the 5 nm grid"),
    ("bad_layer", (), "straps", "value 'Metal6' is not one of Metal1, Metal2, Metal3, Metal4, Metal5"),
    ("bad_rail_layer", (), "rail", "layer 'metal1' is not one of"),
    ("missing_rail_layer", (), "rail", "layer is missing"),
    ("unexpected_field", (), "bit_pitch", "unexpected field tracks"),
    ("missing_tracks", (), "bitlines", "tracks is missing"),
    ("bad_policy", (), "tap_policy", "value 'rings' is not a known policy"),
    ("track_missing_name", (), "bitlines", "tracks lack RBL_B"),
    ("track_extra_name", (), "bitlines", "unknown tracks WBL2"),
    ("track_not_number", (), "bitlines", "track WBL must be a number, not '0.72'"),
    ("track_equal", (), "wordlines", "tracks WWL0 and WWL3 share the position 1.05 um"),
    ("track_off_grid", (), "bitlines", "track WBL 0.7225 um is off the 5 nm grid"),
    ("track_table_not_table", (), "select_tracks", "tracks must be a table"),
    ("bitline_past_limit", (), "bitlines", "track WBL_B at 5.285 um is outside [0, 5.28] um"),
    ("bitline_below_zero", (), "bitlines", "track WBL at -0.005 um is outside [0, 5.28] um"),
    ("wordline_past_limit", (), "wordlines", "track WWL3 at 5.045 um is outside [0, 5.04] um"),
    ("select_past_limit", (), "select_tracks", "track S3 at 5.045 um is outside [0, 5.04] um"),
    ("data_past_limit", (), "data_tracks", "track RD_B at 21.125 um is outside [0, 21.12] um"),
    ("predecode_below_zero", (), "predecode_tracks", "track RSEL0 at -0.005 um is outside 0 um or more"),
    ("edge_past_limit", (), "nwell_edge", "edge of gus_bit1r1w at 5.045 um is outside [0, 5.04] um"),
    ("edge_off_grid", (), "nwell_edge", "edge of gus_bit1r1w 3.4025 um is off the 5 nm grid"),
    ("edge_not_number", (), "nwell_edge", "edge of gus_bit1r1w must be a number"),
    ("edge_not_table", (), "nwell_edge", "value must be a table of slice names"),
    ("edge_slices_differ", (), "psd_edge", "slices gus_tap_corner are not in both"),
])
def test_error_names_file_and_key(tmp_path, case, drop, key, message):
    path = patched(tmp_path, case, drop)
    with pytest.raises(TemplateError) as error:
        load(path)
    assert str(error.value).startswith(f"{path}: {key}: {message}")
    assert error.value.key == key


# positions on the limit

@pytest.mark.parametrize("case, key, expected", [
    ("bitline_at_limit", "bitlines", {"WBL": 0.0, "WBL_B": 5.28}),
    ("wordline_at_limit", "wordlines", {"RWL": 5.04, "WWL0": 0.0}),
    ("select_at_limit", "select_tracks", {"S0": 0.0, "S3": 5.04}),
    ("data_at_limit", "data_tracks", {"WD": 0.0, "RD_B": 21.12}),
])
def test_track_on_limit_loads(tmp_path, case, key, expected):
    tracks = load(patched(tmp_path, case)).tracks(key)
    assert {name: tracks[name] for name in expected} == expected


def test_edge_on_limit_loads(tmp_path):
    template = load(patched(tmp_path, "edge_at_limit"))
    assert template.edge("nwell_edge", "gus_bit1r1w") == 5.04
    assert template.edge("nwell_edge", "gus_tap_row") == 0.0
