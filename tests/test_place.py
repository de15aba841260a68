import dataclasses
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gusset import channel, cli, netlist, place, template as template_module
from gusset.rules import RuleError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "place"
GUSSET = [sys.executable, "-m", "gusset.cli"]

# inverter: two end regions of 0.34 um, a 0.13 um gate and half of Act.b (0.105 um) at each edge
INVERTER_LEAST_PITCH = 1.02

# series pair in one row: two end regions, two gates and a 0.18 um plain region between them
STACK_LEAST_PITCH = 0.105 + 0.34 + 0.13 + 0.18 + 0.13 + 0.34 + 0.105

# drains of a sensitive pair in the VSS row: both end regions, 2.0 um between them, two edges
PAIR_LEAST_PITCH = 0.105 + 0.34 + 2.0 + 0.34 + 0.105

# the bit cell at 5.04 um under the rules alone, from gusset place --rules-only --least
BIT_LEAST_PITCH = 4.59


def with_spacing(template, spacing):
    entries = dict(template._entries)
    entries["node_spacing"] = dataclasses.replace(entries["node_spacing"], value=spacing)
    return template_module.Template(template.path, entries)


def case(name):
    return netlist.read(CASES / f"{name}.spice")


def bit_cell():
    return netlist.read(ROOT / "cells" / "gus_bit1r1w.spice")


def solve(cell, template, rules, **options):
    model = place.PlacementModel(cell, template, rules=rules, **options).build()
    return model, model.solve()


# distance tables

def test_least_distance_against_pythagoras():
    assert place.least_distance(400, 0) == 400
    assert place.least_distance(400, 400) == 0
    assert place.least_distance(400, 401) == 0
    assert place.least_distance(400, 399) == 29
    assert place.least_distance(500, 300) == 400
    for dy in range(0, 400, 7):
        gap = place.least_distance(400, dy)
        assert gap * gap + dy * dy >= 400 * 400
        assert (gap - 1) ** 2 + dy * dy < 400 * 400


def test_edge_distance_in_both_orders():
    left, right = (0, 0, 10, 10), (13, 14, 20, 20)
    assert place.edge_distance(left, right) == 5.0
    assert place.edge_distance(right, left) == 5.0
    assert place.edge_distance(left, (5, 5, 30, 30)) == 0.0


def test_sensitive_pairs_hold_the_mixed_pairs():
    pairs = place.default_sensitive_pairs()
    assert (("X0", "any"), ("X2", "any")) in pairs
    assert (("X1", "any"), ("X3", "any")) in pairs
    assert (("X3", "p"), ("X0", "n")) in pairs
    assert len(pairs) == 6


# least pitch of small cells against a count from the rule values

def test_inverter_least_pitch_matches_hand_count(rules):
    row = 2 * rules.end_region + rules.steps(0.13) + 2 * rules.act_edge
    assert row * rules.grid == pytest.approx(INVERTER_LEAST_PITCH)


def test_inverter_fits_at_least_pitch_and_not_one_step_under(template, rules):
    _, placed = solve(case("inv"), template, rules, pitch=INVERTER_LEAST_PITCH)
    assert placed is not None
    model, placed = solve(case("inv"), template, rules, pitch=INVERTER_LEAST_PITCH - 0.005)
    assert placed is None
    assert 0 < model.rlimit_used < place.RLIMIT


def test_pair_one_step_over_and_under_the_node_spacing(template, rules):
    pitch = round(PAIR_LEAST_PITCH, 3)
    _, placed = solve(case("pair"), template, rules, pitch=pitch)
    assert placed is not None
    distances = {(p["a"], p["b"]): p["distance"] for p in placed["pairs"]}
    assert distances[("X0", "X2")] == 400
    _, placed = solve(case("pair"), with_spacing(template, 2.005), rules, pitch=pitch)
    assert placed is None
    _, placed = solve(case("pair"), template, rules, pitch=round(pitch - 0.005, 3))
    assert placed is None
    _, placed = solve(case("pair"), with_spacing(template, 1.995), rules, pitch=round(pitch - 0.005, 3))
    assert placed is not None


# limits and bad input

def test_tiny_rlimit_gives_unknown_and_fails(template, rules):
    model = place.PlacementModel(case("inv"), template, rules=rules, pitch=2.0, rlimit=200).build()
    with pytest.raises(place.PlaceError, match="unknown"):
        model.solve()


def test_off_grid_pitch_fails(template, rules):
    with pytest.raises(RuleError, match="grid"):
        place.PlacementModel(case("inv"), template, rules=rules, pitch=1.0201)


def test_odd_width_fails(template, rules):
    with pytest.raises(place.PlaceError, match="odd number of grid steps"):
        place.PlacementModel(case("odd_width"), template, rules=rules)


def test_narrow_device_fails(template, rules):
    with pytest.raises(place.PlaceError, match="too narrow"):
        place.PlacementModel(case("narrow"), template, rules=rules)


def test_cell_without_well_edges_fails(rules):
    loaded = template_module.load(ROOT / "templates" / "sg13g2.toml")
    with pytest.raises(template_module.TemplateError, match="nwell_edge: no edge for slice inv"):
        place.PlacementModel(case("inv"), loaded, rules=rules)


# the bit cell as built: its floorplan, the template's tracks and the joint model at the template's size

@pytest.fixture(scope="module")
def bit_solution():
    setup = cli.Setup("gus_bit1r1w", "templates/sg13g2.toml", ROOT)
    placement, channels = setup.joint_model()
    assert placement.check()
    return setup, placement, channels, channel.solution(placement, channels)


def test_bit_cell_keeps_its_chains_and_columns(bit_solution):
    setup, placement, _, _ = bit_solution
    model = placement.solver.model()
    x = {name: placement.value(model, placement.column_of[name].x) for name in placement.devices}
    plan = setup.floorplan()
    for row in plan.rows:
        for chain in row.chains:
            assert [x[name] for name in chain] == sorted(x[name] for name in chain)
        ends = [x[chain[0]] for chain in row.chains]
        assert ends == sorted(ends)
    for column in plan.columns:
        assert len({x[name] for name in column.gates}) == 1
    rows = [placement.value(model, y) for y in placement.row_y]
    assert rows == sorted(rows)


def test_bit_cell_contacts_reach_template_tracks_and_rails(bit_solution, rules):
    setup, placement, channels, solved = bit_solution
    model = placement.solver.model()
    tracks = setup.template.tracks("bitlines")
    assert solved["bitlines"] == {net: rules.steps(x) for net, x in tracks.items()}
    lines = setup.template.tracks("wordlines")
    assert solved["wordlines"] == {net: rules.steps(y) for net, y in lines.items()}
    for region in placement.regions:
        if region.net == "VSS" and region.contact is not None:
            assert region.row in (0, 1)
        if region.net == "VDD":
            assert region.row == placement.rows - 1

    # the read row's internal nets are shared diffusion, with no contact and at least Gat.b long
    for region in placement.regions:
        if region.net in ("R0", "R1"):
            assert region.contact is None
            assert placement.value(model, region.x1) - placement.value(model, region.x0) >= rules.gate_space


def test_bit_cell_sensitive_pairs_keep_the_node_spacing(bit_solution, rules):
    _, _, _, solved = bit_solution
    assert len(solved["pairs"]) == 6
    for pair in solved["pairs"]:
        assert pair["distance"] * rules.grid >= 2.0 - 1e-9


# the proof as the fault runs it: a fresh process, no floorplan, free tracks

def _tracks_within(text, pitch):
    """Bitline tracks spread over a narrower pitch, so the template still reads; the rules-only proof frees them."""
    start = text.index("[bitlines]")
    line = text.index("tracks = ", start)
    end = text.index("\n", line)
    spread = ", ".join(f"{net} = {round(0.5 + k * 0.5, 3)}" for k, net in enumerate(("WBL", "WBL_B", "RBL", "RBL_B")))
    return text[:line] + f"tracks = {{ {spread} }}" + text[end:]



def project_copy(tmp_path, pitch=None):
    """Cells and template in a fresh folder, the pitch changed and the data tracks moved with it."""
    work = tmp_path / "work"
    shutil.copytree(ROOT / "cells", work / "cells")
    (work / "templates").mkdir()
    text = (ROOT / "templates" / "sg13g2.toml").read_text()
    if pitch is not None:
        text = text.replace("[bit_pitch]\nvalue = 5.28\n", f"[bit_pitch]\nvalue = {pitch}\n", 1)
        data = ", ".join(f"{net} = {round(3.12 + k * pitch, 3)}" for k, net in enumerate(("WD", "WD_B", "RD", "RD_B")))
        text = text.replace("tracks = { WD = 3.12, WD_B = 8.40, RD = 13.68, RD_B = 18.96 }", f"tracks = {{ {data} }}")
        assert f"value = {pitch}" in text and data in text
        text = _tracks_within(text, pitch)
    (work / "templates" / "sg13g2.toml").write_text(text)
    return work


def test_bit_cell_least_pitch_under_the_rules_alone(tmp_path):
    """Fits at 4.59 um and is unsat (proved) one grid step under, in fresh processes that run side by side."""
    fits = project_copy(tmp_path / "fits", BIT_LEAST_PITCH)
    under = project_copy(tmp_path / "under")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "pitch_too_small.patch")], cwd=under,
                   check=True, capture_output=True)
    (under / "build" / "place").mkdir(parents=True)
    (under / "build" / "place" / "gus_bit1r1w.gds").write_text("stale")
    runs = [subprocess.Popen(GUSSET + ["place", "gus_bit1r1w", "--rules-only"], cwd=work, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True) for work in (fits, under)]
    (fit_out, fit_err), (under_out, under_err) = [run.communicate() for run in runs]

    assert runs[0].returncode == 0, fit_err
    assert "rows fit" in fit_out
    assert (fits / "build" / "place" / "gus_bit1r1w.gds").exists()

    assert runs[1].returncode == 2, under_err
    assert "rows unsat (proved)" in under_out
    report = json.loads((under / "build" / "place" / "gus_bit1r1w.json").read_text())
    assert report["result"] == "unsat" and report["rules_only"] and report["floorplan"] is None
    assert report["pitch_um"] == 4.585
    assert 0 < report["rlimit_count"] < place.RLIMIT
    print(f"unsat proof at {report['pitch_um']} um: rlimit count {report['rlimit_count']}")
    assert not (under / "build" / "place" / "gus_bit1r1w.gds").exists()


def test_build_fails_on_unsat_at_the_template_size(tmp_path):
    work = project_copy(tmp_path, 4.52)
    result = subprocess.run(GUSSET + ["build", "gus_bit1r1w"], cwd=work, capture_output=True, text=True)
    assert result.returncode == 1
    assert "floorplan unsat (proved) at the template's size 4.520 by 5.040 um with its tracks" in result.stderr
    assert not (work / "build" / "gds" / "gus_bit1r1w.gds").exists()


def test_place_with_tiny_rlimit_fails_and_leaves_no_report(tmp_path):
    work = project_copy(tmp_path)
    result = subprocess.run(GUSSET + ["place", "gus_bit1r1w", "--rlimit", "1000"], cwd=work,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "z3 gave unknown" in result.stderr and "the limit is 1000" in result.stderr
    assert not (work / "build" / "place" / "gus_bit1r1w.json").exists()


@pytest.mark.parametrize("name, message", [
    ("garbled", "not valid TOML"),
    ("unknown_device", "row[0].chains[0]: no device MN9"),
])
def test_place_with_bad_floorplan_fails_naming_file_and_key(tmp_path, name, message):
    work = project_copy(tmp_path)
    shutil.copy(CASES / f"{name}.floorplan.toml", work / "cells" / "gus_bit1r1w.floorplan.toml")
    result = subprocess.run(GUSSET + ["place", "gus_bit1r1w"], cwd=work, capture_output=True, text=True)
    assert result.returncode == 1
    assert "cells/gus_bit1r1w.floorplan.toml" in result.stderr and message in result.stderr
    assert not (work / "build" / "place" / "gus_bit1r1w.json").exists()


def test_rules_only_ignores_a_bad_floorplan(tmp_path, template, rules):
    work = project_copy(tmp_path)
    shutil.copy(CASES / "garbled.floorplan.toml", work / "cells" / "gus_bit1r1w.floorplan.toml")
    setup = cli.Setup("gus_bit1r1w", "templates/sg13g2.toml", work)
    assert len(setup.rules_model().devices) == 16


# search and bisection on the inverter

def inverter_setup(tmp_path, template):
    work = tmp_path / "inv"
    (work / "cells").mkdir(parents=True)
    shutil.copy(CASES / "inv.spice", work / "cells" / "inv.spice")
    return cli.Setup("inv", root=work, template=template)


def test_least_pitch_bisection_finds_the_hand_count(tmp_path, template):
    setup = inverter_setup(tmp_path, template)
    pitch, runs = cli.least_pitch(setup, 5.04, True, 0.90, 1.30)
    assert pitch == INVERTER_LEAST_PITCH
    assert (1.015, False) in {(round(value, 3), fits) for value, fits, _, _ in runs}
    with pytest.raises(cli.BuildError, match="it fits at the lower end"):
        cli.least_pitch(setup, 5.04, True, 1.10, 1.30)
    with pytest.raises(cli.BuildError, match="it does not fit at the upper end"):
        cli.least_pitch(setup, 5.04, True, 0.90, 1.00)


def test_z3_exception_is_a_clear_failure(template, rules):
    model = place.PlacementModel(case("inv"), template, rules=rules).build()

    class Broken:
        def check(self):
            raise place.z3.Z3Exception("out of memory")

    model.solver = Broken()
    with pytest.raises(place.PlaceError, match="inv: z3 failed"):
        model.solve()


def test_placement_does_not_depend_on_the_hash_seed(tmp_path):
    """The NOR's pull-downs can share Y or VSS; under these two seeds Python orders such a pair differently."""
    counts = []
    for seed in ("0", "3"):
        work = project_copy(tmp_path / seed)
        shutil.copy(CASES / "nor2.spice", work / "cells" / "nor2.spice")
        template = work / "templates" / "sg13g2.toml"
        text = template.read_text()
        assert text.count("gus_bit1r1w = 3.40,") == 2
        template.write_text(text.replace("gus_bit1r1w = 3.40,", "gus_bit1r1w = 3.40, nor2 = 3.40,"))
        result = subprocess.run(GUSSET + ["place", "nor2", "--rules-only", "--pitch", "2.0"], cwd=work,
                                capture_output=True, text=True, env={**os.environ, "PYTHONHASHSEED": seed})
        assert result.returncode == 0, result.stderr
        counts.append(json.loads((work / "build" / "place" / "nor2.json").read_text())["rlimit_count"])
    assert counts[0] == counts[1]
