import os
import pickle
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gusset import floorplan, netlist
from gusset.floorplan import FloorplanError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "floorplan"
BIT_PLAN = ROOT / "cells" / "gus_bit1r1w.floorplan.toml"


@pytest.fixture(scope="module")
def cells():
    cells = {name: netlist.read(CASES / f"{name}.spice") for name in ("grid", "lengths")}
    cells["bit"] = netlist.read(ROOT / "cells" / "gus_bit1r1w.spice")
    return cells


def refused(path, cell):
    with pytest.raises(FloorplanError) as error:
        floorplan.load(path, cell)
    return error.value


# the bit cell's own file

def test_bit_cell_file(cells):
    plan = floorplan.load(BIT_PLAN, cells["bit"])
    assert plan.path == BIT_PLAN
    assert [row.kind for row in plan.rows] == ["n", "n", "p"]
    assert [row.chains for row in plan.rows] == [
        (("MA3", "MN3", "MN0", "MA0"), ("MA1", "MN1", "MN2", "MA2")),
        (("MR2", "MR3", "MR1", "MR0"),),
        (("MP1", "MP2"), ("MP3", "MP0")),
    ]
    assert [column.net for column in plan.columns] == ["X0", "X1", "X2", "X3"]
    assert plan.columns[0].gates == ("MN3", "MR3", "MP1")


def test_path_for():
    assert floorplan.path_for(ROOT, "gus_bit1r1w") == BIT_PLAN
    assert floorplan.path_for(str(ROOT), "gus_bit1r1w") == BIT_PLAN


def test_row_of(cells):
    plan = floorplan.load(BIT_PLAN, cells["bit"])
    assert [plan.row_of(name) for name in ("MA2", "MR0", "MP3")] == [0, 1, 2]
    with pytest.raises(KeyError):
        plan.row_of("MN9")


def test_bit_cell_chain_orientation(cells):
    devices = {device.name: device for device in cells["bit"].devices}
    turns = floorplan.chain_orientations(("MA3", "MN3", "MN0", "MA0"), devices)
    assert turns == [(("WBL_B", "X3"), ("X3", "VSS"), ("VSS", "X0"), ("X0", "WBL"))]


# devices left out, first in schematic order

@pytest.mark.parametrize("case, device", [("empty", "MP0"), ("no_read_row", "MR0")])
def test_device_in_no_chain(cells, case, device):
    path = CASES / f"{case}.toml"
    assert str(refused(path, cells["bit"])) == f"{path}: row: {device} is in no chain"


# unreadable files

def test_missing_file(cells):
    path = CASES / "absent.toml"
    error = refused(path, cells["bit"])
    assert str(error) == f"{path}: no such file"
    assert error.key is None


def test_nested_too_deeply(tmp_path, cells):
    path = tmp_path / "deep.toml"
    path.write_text("row = " + "[" * 5000 + "]" * 5000 + "\n")
    error = refused(path, cells["bit"])
    assert str(error).startswith(f"{path}: not valid TOML (")
    assert error.key is None


@pytest.mark.parametrize("case, start", [
    ("not_utf8.toml", "cannot read the file ("),
    ("garbled.toml", "not valid TOML ("),
    ("", "cannot read the file ("),
])
def test_unreadable(cells, case, start):
    path = CASES / case
    error = refused(path, cells["bit"])
    assert str(error).startswith(f"{path}: {start}")
    assert error.key is None


# refusals with a fixed message

@pytest.mark.parametrize("cell, case, key, message", [
    ("bit", "unknown_key", "spacing", "unknown key"),
    ("bit", "old_row_key", "row[1].devices", "unknown key"),
    ("bit", "unknown_column_key", "column[1].net", "unknown key"),
    ("bit", "row_not_tables", "row", "must be an array of [[row]] tables"),
    ("bit", "row_single_table", "row", "must be an array of [[row]] tables"),
    ("bit", "column_not_tables", "column", "must be an array of [[column]] tables"),
    ("bit", "column_single_table", "column", "must be an array of [[column]] tables"),

    # chains
    ("bit", "chains_missing", "row[1].chains", "missing from the row"),
    ("bit", "chains_not_list", "row[0].chains", "must be a list of chains, each a list of device names"),
    ("bit", "chains_empty", "row[0].chains", "must be a list of chains, each a list of device names"),
    ("bit", "chain_not_list", "row[0].chains[0]", "must be a list of device names"),
    ("bit", "chain_not_strings", "row[0].chains[1]", "must be a list of device names"),
    ("bit", "chain_empty", "row[0].chains[1]", "must name at least one device"),
    ("bit", "unknown_device", "row[0].chains[0]", "no device MN9 in gus_bit1r1w"),
    ("bit", "wrong_case", "row[0].chains[0]", "no device mn3 in gus_bit1r1w (did you mean MN3?)"),
    ("bit", "device_twice_in_chain", "row[0].chains[0]", "MN3 is already in row[0].chains[0]"),
    ("bit", "device_twice_in_row", "row[0].chains[1]", "MN3 is already in row[0].chains[0]"),
    ("bit", "device_two_rows", "row[1].chains[1]", "MN0 is already in row[0].chains[0]"),
    ("bit", "bulk_only", "row[0].chains[0]", "MA1 and MN0 are neighbours but share no diffusion net"),
    ("bit", "unshared", "row[0].chains[0]", "MA0 and MR0 are neighbours but share no diffusion net"),
    ("bit", "unshared_reversed", "row[0].chains[0]", "MA1 and MR0 are neighbours but share no diffusion net"),
    ("bit", "unturnable", "row[0].chains[0]",
     "the devices cannot be turned so that every pair of neighbours shares a diffusion net"),
    ("bit", "mixed_chain", "row[0].chains", "a row holds devices of one kind, but MN0 is nMOS and MP0 is pMOS"),
    ("bit", "mixed_row", "row[1].chains", "a row holds devices of one kind, but MP0 is pMOS and MN0 is nMOS"),

    # columns
    ("bit", "gates_missing", "column[0].gates", "missing from the column"),
    ("bit", "gates_not_list", "column[0].gates", "must be a list of device names"),
    ("bit", "gates_empty", "column[0].gates", "must name at least one device"),
    ("bit", "one_gate", "column[0].gates",
     "must name at least two gates, because every gate is a column of its own anyway"),
    ("bit", "unknown_gate", "column[0].gates", "no device MX0 in gus_bit1r1w"),
    ("bit", "two_columns", "column[1].gates", "MN3 is already in column[0]"),
    ("bit", "two_nets", "column[0].gates", "a column carries one net, but MN3 has its gate on X0 and MP0 on X3"),
    ("bit", "two_nets_reversed", "column[0].gates",
     "a column carries one net, but MP0 has its gate on X3 and MN3 on X0"),
    ("bit", "one_row", "column[0].gates",
     "MA0 and MA3 are both in row[0], and a straight column crosses a row once"),
    ("bit", "one_row_reversed", "column[0].gates",
     "MA3 and MA0 are both in row[0], and a straight column crosses a row once"),
    ("lengths", "lengths", "column[0].gates",
     "a column has one gate length, but MN0 is 0.13 um long and MP1 0.135 um"),
    ("lengths", "lengths_reversed", "column[0].gates",
     "a column has one gate length, but MP1 is 0.135 um long and MN0 0.13 um"),

    # a column forced across row[1] between two devices of one chain
    ("grid", "crossing", "column[3].gates",
     "the column would cross the diffusion of row[1] between M11 and M13, where it is no gate"),
    ("grid", "crossing_mirrored", "column[3].gates",
     "the column would cross the diffusion of row[1] between M13 and M11, where it is no gate"),
])
def test_refused(cells, cell, case, key, message):
    path = CASES / f"{case}.toml"
    error = refused(path, cells[cell])
    assert str(error) == f"{path}: {key}: {message}"
    assert error.key == key


# passing neighbours of the refusals

def test_column_between_chains(cells):
    plan = floorplan.load(CASES / "between_chains.toml", cells["grid"])
    assert plan.rows[1].chains == (("M10", "M11"), ("M12", "M13"))
    assert plan.columns[3] == floorplan.Column(("M02", "M22"), "C")


def test_equal_lengths_in_other_units(cells):
    plan = floorplan.load(CASES / "equal_lengths.toml", cells["lengths"])
    assert plan.columns == (floorplan.Column(("MN0", "MP0"), "A"),)


# order cycles

CYCLE = re.compile(r"the chains and columns put (\S+) left of itself, so no placement exists")


def test_cycle(cells):
    error = refused(CASES / "cycle.toml", cells["bit"])
    assert error.key == "column"
    node = CYCLE.fullmatch(error.message).group(1)
    assert node in {"column[0]", "column[1]", "column[2]", "column[3]", "MA0", "MA1"}


def test_cycle_message_is_reproducible():
    script = ("import sys\n"
              "from gusset import floorplan, netlist\n"
              "cell = netlist.read(sys.argv[2])\n"
              "try:\n"
              "    floorplan.load(sys.argv[1], cell)\n"
              "except floorplan.FloorplanError as error:\n"
              "    print(error)\n")
    messages = set()
    for seed in range(6):
        environment = dict(os.environ, PYTHONHASHSEED=str(seed))
        result = subprocess.run(
            [sys.executable, "-c", script, str(CASES / "cycle.toml"), str(ROOT / "cells" / "gus_bit1r1w.spice")],
            env=environment, cwd=ROOT, capture_output=True, text=True, check=True)
        messages.add(result.stdout)
    assert len(messages) == 1


# side effects and workers

def test_reading_leaves_the_directory_alone(tmp_path, cells):
    shutil.copy(BIT_PLAN, tmp_path / "good.toml")
    shutil.copy(CASES / "two_nets.toml", tmp_path / "bad.toml")
    before = {path: (path.read_bytes(), path.stat().st_mtime_ns) for path in tmp_path.iterdir()}

    floorplan.load(tmp_path / "good.toml", cells["bit"])
    refused(tmp_path / "bad.toml", cells["bit"])
    assert {path: (path.read_bytes(), path.stat().st_mtime_ns) for path in tmp_path.iterdir()} == before


@pytest.mark.parametrize("case", ["two_nets.toml", "absent.toml"])
def test_error_pickles(cells, case):
    error = refused(CASES / case, cells["bit"])
    copy = pickle.loads(pickle.dumps(error))
    assert type(copy) is FloorplanError
    assert (copy.path, copy.key, copy.message) == (error.path, error.key, error.message)
    assert str(copy) == str(error)
