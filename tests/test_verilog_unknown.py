import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SHIPPED = ROOT / "verilog" / "gus_bit1r1w.v"
BENCH = Path(__file__).parent / "cases" / "verilog" / "unknown_bench.v"

# stored value first written, WWL, WBL and WBL_B of the case, and the stored value after WWL falls
UNKNOWN = {
    "unknown wordline, new data": ("0", "x", "1", "0", "x"),
    "unknown data": ("0", "1", "x", "x", "x"),
    "unknown complement": ("0", "1", "1", "x", "x"),
    "unknown wordline, parked bitlines": ("0", "x", "1", "1", "0"),
    "unknown wordline, same data": ("1", "x", "1", "0", "1"),
    "floating wordline, new data": ("1", "z", "0", "1", "x"),
    "unknown wordline, both bitlines low": ("1", "x", "0", "0", "x"),
    "unknown complement, same data": ("1", "1", "1", "x", "1"),
    "unknown data, wordline low": ("1", "0", "x", "z", "1"),
}


def known(first, wordline, data, data_b):
    """The model's answer for known levels: parked bitlines keep the value and both low is undefined."""
    if wordline == "0" or data == data_b == "1":
        return first
    return data if data != data_b else "x"


KNOWN = {f"stored {first}, WWL {wordline}, WBL {data}, WBL_B {data_b}":
         (first, wordline, data, data_b, known(first, wordline, data, data_b))
         for first, wordline, data, data_b in itertools.product("01", repeat=4)}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not on the PATH"
    output = tmp_path_factory.mktemp("unknown") / "bench.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(output), str(BENCH), str(SHIPPED)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return output


def run(compiled, first, wordline, data, data_b):
    result = subprocess.run(["vvp", "-n", str(compiled), f"+first={first}", f"+wwl={wordline}", f"+wbl={data}",
                             f"+wbl_b={data_b}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    written = re.search(r"^written (\S+)$", result.stdout, re.MULTILINE)
    applied = re.search(r"^case WWL (\S+) WBL (\S+) WBL_B (\S+)$", result.stdout, re.MULTILINE)
    after = re.search(r"^stored (\S+) RBL (\S+) RBL_B (\S+)$", result.stdout, re.MULTILINE)
    assert written and applied and after, result.stdout
    assert written.group(1) == first
    assert applied.groups() == (wordline, data, data_b)
    return after.groups()


@pytest.mark.parametrize("case", UNKNOWN, ids=list(UNKNOWN))
def test_unknown_write_input(compiled, case):
    first, wordline, data, data_b, expected = UNKNOWN[case]
    stored, read, read_b = run(compiled, first, wordline, data, data_b)
    assert stored == expected
    assert (read, read_b) == (expected, {"0": "1", "1": "0", "x": "x"}[expected])


@pytest.mark.parametrize("case", KNOWN, ids=list(KNOWN))
def test_known_write_input(compiled, case):
    first, wordline, data, data_b, expected = KNOWN[case]
    assert run(compiled, first, wordline, data, data_b)[0] == expected


def test_bench_without_its_levels(compiled):
    result = subprocess.run(["vvp", "-n", str(compiled), "+first=0"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "+first, +wwl, +wbl and +wbl_b are all needed" in result.stdout + result.stderr
