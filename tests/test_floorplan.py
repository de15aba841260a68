import pickle
from pathlib import Path

import pytest

from gusset import floorplan, netlist
from gusset.floorplan import FloorplanError, FloorRow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "floorplan"


@pytest.fixture(scope="module")
def bit():
    return netlist.read(ROOT / "cells" / "gus_bit1r1w.spice")


def refused(path, cell):
    with pytest.raises(FloorplanError) as error:
        floorplan.load(path, cell)
    return error.value


# good files

def test_good_file(bit):
    path = CASES / "good.toml"
    plan = floorplan.load(path, bit)
    assert plan.path == path
    assert len(plan.rows) == 2

    access = plan.rows[0]
    assert access.devices == ("MA3", "MN3", "MN1", "MA1")
    assert access.order == ("MA3", "MN1")
    assert access.band == (0.60, 1.20)
    assert access.kind == "n"

    pull_ups = plan.rows[1]
    assert pull_ups == FloorRow(("MP0", "MP1", "MP2", "MP3"), None, None, "p")


def test_no_rows(bit):
    assert floorplan.load(CASES / "empty.toml", bit).rows == ()


def test_bit_cell_file(bit):
    path = floorplan.path_for(ROOT, "gus_bit1r1w")
    assert path == ROOT / "cells" / "gus_bit1r1w.floorplan.toml"
    assert [row.kind for row in floorplan.load(path, bit).rows] == ["n", "n", "n", "p"]


def test_reading_leaves_the_directory_alone(bit):
    before = {path: path.stat().st_mtime_ns for path in CASES.iterdir()}
    floorplan.load(CASES / "good.toml", bit)
    assert {path: path.stat().st_mtime_ns for path in CASES.iterdir()} == before


# unreadable files

def test_missing_file(bit):
    path = CASES / "absent.toml"
    error = refused(path, bit)
    assert str(error) == f"{path}: no such file"
    assert error.key is None


def test_directory(tmp_path, bit):
    assert str(refused(tmp_path, bit)).startswith(f"{tmp_path}: cannot read the file (")


def test_not_utf8(bit):
    path = CASES / "not_utf8.toml"
    assert str(refused(path, bit)).startswith(f"{path}: cannot read the file (")


def test_garbled(bit):
    path = CASES / "garbled.toml"
    assert str(refused(path, bit)).startswith(f"{path}: not valid TOML (")


def test_nested_too_deeply(tmp_path, bit):
    path = tmp_path / "deep.toml"
    path.write_text("row = " + "[" * 5000 + "]" * 5000 + "\n")
    assert str(refused(path, bit)).startswith(f"{path}: not valid TOML (")


def test_error_pickles(bit):
    error = refused(CASES / "unknown_device.toml", bit)
    copy = pickle.loads(pickle.dumps(error))
    assert (copy.path, copy.key, copy.message) == (error.path, error.key, error.message)
    assert str(copy) == str(error)


# bad content

@pytest.mark.parametrize("case, key, message", [
    ("unknown_key", "spacing", "unknown key"),
    ("row_not_tables", "row", "must be an array of [[row]] tables"),
    ("row_single_table", "row", "must be an array of [[row]] tables"),
    ("unknown_row_key", "row[0].waive", "unknown key"),
    ("devices_missing", "row[1].devices", "missing from the row"),
    ("devices_empty", "row[0].devices", "must name at least one device"),
    ("devices_not_list", "row[0].devices", "must be a list of device names"),
    ("devices_not_strings", "row[0].devices", "must be a list of device names"),
    ("unknown_device", "row[0].devices", "no device MN9 in gus_bit1r1w"),
    ("wrong_case", "row[0].devices", "no device mn0 in gus_bit1r1w (did you mean MN0?)"),
    ("mixed_kinds", "row[0].devices", "a row holds devices of one kind, but MN0 is nMOS and MP0 is pMOS"),
    ("device_twice", "row[0].devices", "MN0 appears twice"),
    ("device_two_rows", "row[1].devices", "MN1 is already in row[0]"),
    ("order_not_list", "row[0].order", "must be a list of device names"),
    ("order_one_name", "row[0].order", "must name at least two devices"),
    ("order_not_subset", "row[0].order", "MN2 is not among the row's devices"),
    ("order_twice", "row[0].order", "MN0 appears twice"),
    ("band_not_list", "row[0].band", "must be a list of two numbers"),
    ("band_one_number", "row[0].band", "must be a list of two numbers"),
    ("band_three_numbers", "row[0].band", "must be a list of two numbers"),
    ("band_string", "row[0].band", "greatest y must be a number, not '1.20'"),
    ("band_bool", "row[0].band", "least y must be a number, not True"),
    ("band_off_grid", "row[0].band", "least y 0.6025 um is off the 5 nm grid"),
    ("band_negative", "row[0].band", "least y must not be negative, not -0.6"),
    ("band_infinite", "row[0].band", "greatest y inf um is not a finite length"),
    ("band_reversed", "row[0].band", "least y 1.2 um is above greatest y 0.6 um"),
])
def test_error_names_file_and_key(bit, case, key, message):
    path = CASES / f"{case}.toml"
    error = refused(path, bit)
    assert str(error).startswith(f"{path}: {key}: {message}")
    assert error.key == key


# band on the lower limit

def test_band_at_zero(bit):
    assert floorplan.load(CASES / "band_at_zero.toml", bit).rows[0].band == (0.0, 0.0)


def test_band_below_zero(bit):
    error = refused(CASES / "band_below_zero.toml", bit)
    assert error.key == "row[0].band"
    assert error.message == "least y must not be negative, not -0.005"
