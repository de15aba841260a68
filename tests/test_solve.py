import json
import subprocess
import sys
from pathlib import Path

import pytest

from gusset import kit as kit_module, netlist, solve, template as template_module

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "solve"

# least pitch of the inverter: two end regions of 0.34 um, a 0.13 um gate and
# two half spaces of Act.b (0.105 um) at the cell edges
INVERTER_LEAST_PITCH = 1.02


@pytest.fixture(scope="module")
def kit():
    return kit_module.Kit()


@pytest.fixture(scope="module")
def template():
    return template_module.load(ROOT / "templates" / "sg13g2.toml")


def inverter():
    return netlist.read(CASES / "inv.spice")


def test_inverter_least_pitch_matches_hand_count(kit):
    rules = solve.Rules.from_kit(kit)
    row = 2 * rules.end_region + round(0.13 / rules.grid) + 2 * ((rules.act_space + 1) // 2)
    assert row * rules.grid == pytest.approx(INVERTER_LEAST_PITCH)


def test_inverter_fits_at_least_pitch(kit, template):
    model = solve.SliceModel(inverter(), template, kit, pitch=INVERTER_LEAST_PITCH).build()
    assert model.solve() != "unsat"


def test_inverter_one_step_under_least_pitch_is_unsat(kit, template):
    model = solve.SliceModel(inverter(), template, kit, pitch=INVERTER_LEAST_PITCH - 0.005).build()
    assert model.solve() == "unsat"


def test_tiny_rlimit_gives_unknown_and_fails(kit, template):
    model = solve.SliceModel(inverter(), template, kit, pitch=2.0, rlimit=200).build()
    with pytest.raises(solve.SolveError, match="unknown"):
        model.solve()


def test_off_grid_pitch_fails(kit, template):
    with pytest.raises(solve.SolveError, match="grid"):
        solve.SliceModel(inverter(), template, kit, pitch=1.0201)


def test_mixed_widths_in_one_row_fail(kit, template):
    cell = netlist.read(CASES / "mixed.spice")
    with pytest.raises(solve.SolveError, match="mixes widths"):
        solve.SliceModel(cell, template, kit, pitch=3.0)


def _overlap(a0, a1, b0, b1, space):
    return a0 < b1 + space and b0 < a1 + space


def test_solution_keeps_its_own_spacings(kit, template):
    model = solve.SliceModel(inverter(), template, kit, pitch=2.0).build()
    sol = model.solve()
    rules = model.rules
    for a in sol.branches:
        for b in sol.branches:
            if a is b or a["net"] == b["net"] or a["track"] != b["track"]:
                continue
            assert not _overlap(a["lo"], a["hi"], b["lo"], b["hi"], rules.m1_space)
    for a in sol.trunks:
        for b in sol.trunks:
            if a is b or a["net"] == b["net"]:
                continue
            if _overlap(a["lo"], a["hi"], b["lo"], b["hi"], rules.m2_space):
                assert abs(a["x"] - b["x"]) >= rules.trunk_pitch
    for spans in sol.actives:
        for x0, x1 in spans:
            assert x0 >= (rules.act_space + 1) // 2
            assert x1 <= sol.width - (rules.act_space + 1) // 2


def test_sensitive_pairs_include_neighbouring_opposite_nodes():
    pairs = solve.default_sensitive_pairs()
    assert (("X0", "any"), ("X2", "any")) in pairs
    assert (("X1", "any"), ("X3", "any")) in pairs
    assert (("X3", "p"), ("X0", "n")) in pairs
    assert len(pairs) == 6


def test_build_reports_unsat_in_a_fresh_process(tmp_path):
    """The pitch proof as the fault runs it: a fresh process, its rlimit count recorded."""
    work = tmp_path / "work"
    (work / "cells").mkdir(parents=True)
    (work / "templates").mkdir()
    (work / "cells" / "inv.spice").write_text((CASES / "inv.spice").read_text())
    (work / "templates" / "sg13g2.toml").write_text((ROOT / "templates" / "sg13g2.toml").read_text())
    result = subprocess.run([sys.executable, "-m", "gusset.cli", "build", "inv",
                             "--pitch", f"{INVERTER_LEAST_PITCH - 0.005:.3f}"],
                            cwd=work, capture_output=True, text=True)
    assert result.returncode == 2, result.stderr
    assert "unsat" in result.stdout
    report = json.loads((work / "build" / "solve" / "inv.json").read_text())
    assert report["result"] == "unsat"
    assert report["rlimit_count"] < 100_000
    assert not (work / "build" / "gds" / "inv.gds").exists()
