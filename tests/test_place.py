import dataclasses
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gusset import cli, floorplan, netlist, place, template as template_module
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


def test_row_one_step_too_long_for_the_pitch(template, rules):
    plan = floorplan.load(CASES / "stack.floorplan.toml", case("stack"))
    _, placed = solve(case("stack"), template, rules, pitch=round(STACK_LEAST_PITCH, 3), floorplan=plan)
    assert placed is not None
    middle = [region for region in placed["regions"] if region["net"] == "MID"]
    assert len(middle) == 1 and middle[0]["contact"] is None
    assert middle[0]["x1"] - middle[0]["x0"] == rules.plain_region
    _, placed = solve(case("stack"), template, rules, pitch=round(STACK_LEAST_PITCH - 0.005, 3), floorplan=plan)
    assert placed is None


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


def test_row_bound_refutes_a_crowded_floorplan_at_once(template, rules):
    plan = floorplan.load(CASES / "bit_one_row.floorplan.toml", bit_cell())
    model, placed = solve(bit_cell(), template, rules, floorplan=plan)
    assert placed is None
    assert model.rlimit_used < 5_000_000


# the bit cell as built, with its floorplan and the template's bitline tracks

@pytest.fixture(scope="module")
def bit_placement(template, rules):
    setup = cli.Setup("gus_bit1r1w", "templates/sg13g2.toml", ROOT)
    model = setup.model()
    placed = model.solve()
    assert placed is not None
    return setup, placed


def test_bit_cell_keeps_its_floorplan(bit_placement):
    setup, placed = bit_placement
    rows = [row["devices"] for row in placed["rows"]]
    assert rows == [list(row.order) for row in setup.floorplan().rows]


def test_bit_cell_contacts_sit_on_template_tracks_and_rails(bit_placement, rules):
    setup, placed = bit_placement
    tracks = setup.template.tracks("bitlines")
    assert placed["bitlines"] == {net: rules.steps(x) for net, x in tracks.items()}
    rows = sorted(placed["rows"], key=lambda row: row["y"])
    for region in placed["regions"]:
        if region["net"] in tracks:
            assert region["contact"] == rules.steps(tracks[region["net"]])
        if region["net"] == "VSS":
            assert region["row"] == rows[0]["slot"]
        if region["net"] == "VDD":
            assert region["row"] == rows[-1]["slot"]


def test_bit_cell_second_calculation(bit_placement, kit):
    """Pair distances and a row's length worked out again from the placed gates and strips, in um."""
    _, placed = bit_placement
    grid = placed["grid_um"]
    rows = {row["slot"]: row for row in placed["rows"]}

    # regions between strip ends and gate edges, named by the devices' own terminals
    regions = []
    for strip in placed["actives"]:
        row = rows[strip["row"]]
        gates = sorted((d for d in placed["devices"].values()
                        if d["row"] == strip["row"] and strip["x0"] < d["x"] < strip["x1"]), key=lambda d: d["x"])
        edges = [strip["x0"]] + [edge for d in gates for edge in (d["x"], d["x"] + d["l"])] + [strip["x1"]]
        nets = [gates[0]["left"]] + [d["right"] for d in gates]
        for k, net in enumerate(nets):
            regions.append((net, row["kind"], edges[2 * k] * grid, row["y"] * grid,
                            edges[2 * k + 1] * grid, (row["y"] + row["w"]) * grid))

    def least(first, first_kind, second, second_kind):
        found = []
        for a in regions:
            for b in regions:
                if a[0] == first and b[0] == second and first_kind in ("any", a[1]) and second_kind in ("any", b[1]):
                    dx = max(0.0, b[2] - a[4], a[2] - b[4])
                    dy = max(0.0, b[3] - a[5], a[3] - b[5])
                    found.append(math.hypot(dx, dy))
        return min(found)

    x0_x2 = least("X0", "any", "X2", "any")
    reported = {(p["a"], p["b"]): p["distance"] * grid for p in placed["pairs"]}
    assert x0_x2 == pytest.approx(reported[("X0", "X2")], abs=1e-5)
    assert x0_x2 >= 2.0 - 1e-9
    assert least("X3", "p", "X0", "n") == pytest.approx(reported[("X3", "X0")], abs=1e-5)

    # the pMOS row: gates, contacted regions and breaks add up to its strips, within the pitch
    p_row = next(row for row in placed["rows"] if row["kind"] == "p")
    strips = [s for s in placed["actives"] if s["row"] == p_row["slot"]]
    gates = [d for d in placed["devices"].values() if d["row"] == p_row["slot"]]
    total = sum(d["l"] for d in gates) * grid
    for net, kind, x0, _, x1, _ in regions:
        if kind == "p":
            total += x1 - x0
    span = (strips[-1]["x1"] - strips[0]["x0"]) * grid
    breaks = sum(b["x0"] - a["x1"] for a, b in zip(strips, strips[1:])) * grid
    assert total + breaks == pytest.approx(span, abs=1e-9)
    assert strips[0]["x0"] * grid >= kit.rule("Act_b") / 2 - 1e-9
    assert span <= placed["width"] * grid - kit.rule("Act_b") + 1e-9
    for net, kind, x0, _, x1, _ in regions:
        if kind == "p" and net.startswith("X"):
            assert x1 - x0 >= kit.rule("Cnt_f") + kit.rule("Cnt_a") + kit.rule("Cnt_c") - 1e-9
    for a, b in zip(strips, strips[1:]):
        assert (b["x0"] - a["x1"]) * grid >= kit.rule("Act_b") - 1e-9


# the proof as the fault runs it: a fresh process, no floorplan, free tracks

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
    (work / "templates" / "sg13g2.toml").write_text(text)
    return work


def test_bit_cell_fits_at_its_least_pitch(tmp_path):
    work = project_copy(tmp_path, BIT_LEAST_PITCH)
    result = subprocess.run(GUSSET + ["place", "gus_bit1r1w", "--rules-only"], cwd=work,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "rows fit" in result.stdout
    assert (work / "build" / "place" / "gus_bit1r1w.gds").exists()


def test_bit_cell_one_step_under_least_pitch_is_unsat(tmp_path):
    work = project_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "pitch_too_small.patch")], cwd=work,
                   check=True, capture_output=True)
    (work / "build" / "place").mkdir(parents=True)
    (work / "build" / "place" / "gus_bit1r1w.gds").write_text("stale")
    result = subprocess.run(GUSSET + ["place", "gus_bit1r1w", "--rules-only"], cwd=work,
                            capture_output=True, text=True)
    assert result.returncode == 2, result.stderr
    assert "rows unsat (proved)" in result.stdout
    report = json.loads((work / "build" / "place" / "gus_bit1r1w.json").read_text())
    assert report["result"] == "unsat" and report["rules_only"] and report["floorplan"] is None
    assert 0 < report["rlimit_count"] < place.RLIMIT
    print(f"unsat proof at {report['pitch_um']} um: rlimit count {report['rlimit_count']}")
    assert not (work / "build" / "place" / "gus_bit1r1w.gds").exists()


def test_build_fails_on_unsat_at_the_template_size(tmp_path):
    work = project_copy(tmp_path, 4.52)
    result = subprocess.run(GUSSET + ["build", "gus_bit1r1w"], cwd=work, capture_output=True, text=True)
    assert result.returncode == 1
    assert "rows with pin access unsat at the template's size 4.520 by 5.040 um" in result.stderr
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
    ("unknown_device", "row[0].devices: no device MN9"),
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
    model = setup.model(rules_only=True)
    assert model.floorplan is None and model.fixed_tracks == {}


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
    with pytest.raises(cli.BuildError, match="rows fit at the lower end"):
        cli.least_pitch(setup, 5.04, True, 1.10, 1.30)
    with pytest.raises(cli.BuildError, match="do not fit at the upper end"):
        cli.least_pitch(setup, 5.04, True, 0.90, 1.00)


def test_search_runs_the_size_list_in_order_of_area(tmp_path, template, capsys, monkeypatch):
    """Four sizes of the list, given in an order that is not the order of area."""
    monkeypatch.setattr(cli, "SEARCH_PITCHES", (5.76, 5.28))
    monkeypatch.setattr(cli, "SEARCH_HEIGHTS", (5.04, 5.46))
    setup = inverter_setup(tmp_path, template)
    rows = cli.run_search(setup, jobs=2)
    areas = [row["pitch_um"] * row["height_um"] for row in rows]
    assert areas == sorted(areas) and len(rows) == 4
    assert {row["result"] for row in rows} == {"routed"}
    output = capsys.readouterr().out
    assert "routed: 4" in output and "router gave up (not proved): 0" in output
    assert json.loads((setup.root / "build" / "route" / "inv.search.json").read_text()) == rows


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
        result = subprocess.run(GUSSET + ["place", "nor2", "--pitch", "2.0"], cwd=work, capture_output=True,
                                text=True, env={**os.environ, "PYTHONHASHSEED": seed})
        assert result.returncode == 0, result.stderr
        counts.append(json.loads((work / "build" / "place" / "nor2.json").read_text())["rlimit_count"])
    assert counts[0] == counts[1]
