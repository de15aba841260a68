"""Figures of the bit cell's Liberty that the sign-off does not simulate again, each against a
hand calculation or a second simulation at one point. They read build/, so make char comes first."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from gusset.char import bitcell, liberty_read
from gusset.char.ngspice import models_folder, read_fixture

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "gus_bit1r1w.spice"
LIBRARY = ROOT / "build" / "lib" / "tt" / "gusset_tt.lib"
VDD = 1.2


@pytest.fixture(scope="module")
def cell():
    for path in (NETLIST, LIBRARY):
        if not path.exists():
            pytest.fail(f"{path} is missing: run make char first")
    return liberty_read.cell(liberty_read.read(LIBRARY), "gus_bit1r1w")


def column_loads():
    loads = {}
    for line in read_fixture("signoff/slices.toml", "gus_bit1r1w", ROOT):
        words = line.split()
        if words[0].upper().startswith("C"):
            loads[words[1].upper()] = float(words[3].lower().removesuffix("f")) * 1e-15
    return loads


def ngspice(folder, body):
    """One tt run of a deck written here, with its 'name = value' lines."""
    models = models_folder()
    (folder / ".spiceinit").write_text((models / ".spiceinit").read_text() + "\nset num_threads=1\n")
    deck = "\n".join([
        "* second simulation of gus_bit1r1w",
        f".lib {models}/models/cornerMOSlv.lib mos_tt",
        ".temp 25",
        NETLIST.read_text(),
        body,
        ".end",
    ])
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    text = done.stdout + done.stderr
    assert done.returncode == 0, text[-2000:]
    assert not re.search(r"(?im)^.*(error|failed!)", text.replace("Dynamic gmin stepping failed", "")), text[-2000:]
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", text)}


def test_turn_off_delay_against_an_rc_charge(cell):
    """RWL falling with RBL driven low: the release pull then charges RBL alone.

    In the hand calculation, RBL rises through 1/RELEASE_PULL into the load, the column and the cell's own
    three-state capacitance, so its 50% point comes R C ln 2 after the stack lets go. The pair's
    capacitance is left out, and RBL starts a little above VSS, where the stack held it against the
    pull, so the two differ by several percent (279 ps in the table against 302 ps at 0da18d3)."""
    rbl = liberty_read.pin(cell, "RBL")
    disable = liberty_read.timings(rbl, "RWL", "three_state_disable")[0]
    table = liberty_read.table(disable, "cell_rise")
    load = table.index_2[0] * 1e-12
    capacitance = load + column_loads()["RBL"] + rbl.number("capacitance") * 1e-12
    calculated = capacitance / bitcell.RELEASE_PULL * math.log(2)
    assert table.at(0, 0) * 1e-9 == pytest.approx(calculated, rel=0.25)


def test_read_energy_against_a_second_simulation(cell, tmp_path):
    """RWL rising with RBL pulled low beforehand and D=1 stored, in each of the three side states.

    The energy from VDD, integrated as power, less leakage and the load's C V^2, of the side state
    that takes the most must be the table's."""
    rbl = liberty_read.pin(cell, "RBL")
    power = next(group for group in rbl.subgroups("internal_power") if group.attribute("related_pin") == "RWL")
    table = liberty_read.table(power, "rise_power")
    leakage = cell.number("cell_leakage_power") * 1e-12
    load = 1e-15
    fixture = "\n".join(read_fixture("signoff/slices.toml", "gus_bit1r1w", ROOT))
    energies = []
    for wwl, wbl in ((0, 0), (0, 1), (1, 1)):
        folder = tmp_path / f"side_{wwl}{wbl}"
        folder.mkdir()
        level = lambda bit: VDD * bit
        body = f"""
xdut wwl rwl wbl wbl_b rbl rbl_b vdd vss gus_bit1r1w
{fixture}
vvdd vdd 0 {VDD}
vvss vss 0 0
* D=1 written from the start, then the side state
vwwl wwl 0 pwl(0 {VDD} 0.3n {VDD} 0.33n {level(wwl)})
vwbl wbl 0 pwl(0 {VDD} 0.5n {VDD} 0.53n {level(wbl)})
vwbl_b wbl_b 0 pwl(0 0 0.5n 0 0.53n {level(1 - wbl)})
* RBL held low through 10 kohm until 2.6 ns, then RWL rises with a 50 ps slew
spull rbl 0 release 0 opened
vrelease release 0 pwl(0 1 2.6n 1 2.63n 0)
.model opened sw vt=0.5 ron=10k roff=1e15
cload rbl 0 {load}
cload_b rbl_b 0 {load}
vrwl rwl 0 pwl(0 0 2.9583n 0 3.0417n {VDD})
.option method=gear reltol=1e-4
.tran 2p 6.0833n
.meas tran supplied integ par('-v(vdd)*i(vvdd)') from=2.9167n to=6.0833n
"""
        figures = ngspice(folder, body)
        energies.append(figures["supplied"] - leakage * 3.1667e-9 - load * VDD * VDD)
    assert table.at(0, 0) * 1e-12 == pytest.approx(max(energies), rel=0.10)


def test_three_state_capacitance_against_an_ac_run(cell, tmp_path):
    """RBL with both stacks off, biased at VDD/2: C from the imaginary part of its current at 10 MHz."""
    body = f"""
xdut 0 0 wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vvdd vdd 0 {VDD}
vwbl wbl 0 {VDD}
vwbl_b wbl_b 0 0
vrbl rbl 0 dc {VDD / 2} ac 1
vrbl_b rbl_b 0 {VDD / 2}
.nodeset v(xdut.x0)={VDD} v(xdut.x1)=0 v(xdut.x2)={VDD} v(xdut.x3)=0
.control
ac lin 1 10meg 10meg
let reactive = imag(i(vrbl))
echo "reactive = $&reactive"
.endc
"""
    figures = ngspice(tmp_path, body)
    by_ac = abs(figures["reactive"]) / (2 * math.pi * 10e6)
    charged = liberty_read.pin(cell, "RBL").number("capacitance") * 1e-12
    assert charged == pytest.approx(by_ac, rel=0.20)
