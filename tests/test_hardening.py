import math
import tomllib
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from gusset.check import hardening
from gusset.check.hardening import HardeningError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "hardening"
TEMPLATE = ROOT / "templates" / "sg13g2.toml"
TABLES = ("shape", "bar", "node", "label", "expect")


def load_case(name):
    """A case file merged over its base; an entry of the case replaces the base's entry whole."""
    data = tomllib.loads((CASES / name).read_text())
    base = data.pop("base", None)
    if base is None:
        return data
    merged = load_case(base)
    merged.pop("error", None)
    for key, value in data.items():
        if key in TABLES:
            merged.setdefault(key, {}).update(value)
        elif key != "remove":
            merged[key] = value
    if "error" in data:
        merged.pop("expect", None)
    for entry in data.get("remove", []):
        table, name = entry.split(".", 1)
        del merged[table][name]
    return merged


def draw_case(kit, case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")

    def layer(name):
        base, _, purpose = name.partition(".")
        return layout.layer(*kit.layer(base, purpose or "drawing"))

    def box(name, x0, y0, x1, y1):
        top.shapes(layer(name)).insert(db.Box(x0, y0, x1, y1))

    def square(name, x, y, size):
        box(name, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    for shape in case.get("shape", {}).values():
        box(shape["layer"], *shape["box"])
    for bar in case.get("bar", {}).values():
        box("Activ", *bar["box"])
        x0, y0, x1, y1 = bar["box"]
        for along in bar["contacts"]:
            if x1 - x0 >= y1 - y0:
                square("Cont", along, bar["line"], 160)
            else:
                square("Cont", bar["line"], along, 160)
    for node in case.get("node", {}).values():
        (nx, ny), (px, py), track = node["n"], node["p"], node["track"]
        for x, y in ((nx, ny), (px, py)):
            square("Cont", x, y, 160)
            square("Metal1", x, y, 240)
            square("Via1", x, y, 190)
        if node.get("joined", True):
            box("Metal2", nx - 50, ny, nx + 50, track + 50)
            box("Metal2", px - 50, track - 50, px + 50, py)
            box("Metal1", min(nx, px) - 100, track - 50, max(nx, px) + 100, track + 50)
            square("Via1", nx, track, 190)
            square("Via1", px, track, 190)
    for name, label in case.get("label", {}).items():
        top.shapes(layer("TEXT")).insert(db.Text(name, db.Trans(*label["at"])))
    layout.write(str(path))
    return path


def run_case(kit, name, tmp_path, template=TEMPLATE):
    case = load_case(name)
    gds = draw_case(kit, case, tmp_path / f"{Path(name).stem}.gds")
    nodes = tuple(case["nodes"].split(",")) if case["nodes"] else None
    return case, lambda: hardening.check(gds, template, nodes, kit=kit)


def by_rule(lines):
    return {line.rule: line for line in lines}


CASE_FILES = sorted(path.name for path in CASES.glob("*.toml"))


@pytest.mark.parametrize("name", [name for name in CASE_FILES if "error" not in load_case(name)])
def test_case_figures(kit, tmp_path, name):
    case, check = run_case(kit, name, tmp_path)
    lines = by_rule(check())
    for rule, expected in case["expect"].items():
        line = lines[rule]
        assert line.verdict == expected[0], f"{rule}: {line.text()}"
        if len(expected) > 1:
            if expected[1] == "none":
                assert line.value is None
            else:
                assert line.value == pytest.approx(expected[1], abs=0.0005), line.text()
        if len(expected) > 2:
            assert expected[2] in line.where, line.text()


@pytest.mark.parametrize("name", [name for name in CASE_FILES if "error" in load_case(name)])
def test_case_errors(kit, tmp_path, name):
    case, check = run_case(kit, name, tmp_path)
    with pytest.raises(HardeningError, match=case["error"]):
        check()


# the limits come from the template, one grid step each side of the drawn value

def template_with(tmp_path, key, value):
    text = TEMPLATE.read_text()
    start = text.index(f"[{key}]")
    line = text.index("value =", start)
    end = text.index("\n", line)
    path = tmp_path / "template.toml"
    path.write_text(text[:line] + f"value = {value}" + text[end:])
    return path


@pytest.mark.parametrize("key, rule, value, verdict", [
    ("guard_ring_contact_pitch", "guard_ring_contact_pitch", 0.495, "FAIL"),
    ("guard_ring_contact_pitch", "guard_ring_contact_pitch", 0.505, "pass"),
    ("node_spacing", "node_spacing", 2.005, "FAIL"),
    ("node_spacing", "node_spacing", 1.995, "pass"),
    ("guard_ring_end_contact", "guard_ring_end_contact", 0.245, "FAIL"),
    ("guard_ring_width", "guard_ring_width", 0.365, "FAIL"),
])
def test_template_limit_either_side(kit, tmp_path, key, rule, value, verdict):
    _, check = run_case(kit, "dice.toml", tmp_path, template_with(tmp_path, key, value))
    line = by_rule(check())[rule]
    assert line.limit == value
    assert line.verdict == verdict, line.text()


def test_template_missing_key(kit, tmp_path):
    text = TEMPLATE.read_text()
    start = text.index("[node_spacing]")
    end = text.index("[guard_ring_width]")
    path = tmp_path / "template.toml"
    path.write_text(text[:start] + text[end:])
    _, check = run_case(kit, "dice.toml", tmp_path, path)
    with pytest.raises(HardeningError, match="template.toml: node_spacing: missing"):
        check()


# unreadable input

def test_missing_gds(kit, tmp_path):
    with pytest.raises(HardeningError, match="no such GDS file"):
        hardening.check(tmp_path / "none.gds", TEMPLATE, None, kit=kit)


def test_garbled_gds(kit, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    with pytest.raises(HardeningError, match="cannot read the GDS"):
        hardening.check(path, TEMPLATE, None, kit=kit)


def test_empty_activ(kit, tmp_path):
    case = load_case("dice.toml")
    case["shape"] = {"frame": case["shape"]["frame"]}
    case["bar"], case["node"], case["label"] = {}, {}, {}
    gds = draw_case(kit, case, tmp_path / "empty.gds")
    with pytest.raises(HardeningError, match=r"Activ \(1/0\) is empty"):
        hardening.check(gds, TEMPLATE, None, kit=kit)


@pytest.mark.parametrize("nodes", [("X0", "X1", "X2"), ("X0", "X1", "X2", "X2")])
def test_not_a_dice(nodes):
    with pytest.raises(HardeningError, match="four distinct storage nodes"):
        hardening.dice_pairs(nodes)


def test_pair_list_order():
    pairs = hardening.dice_pairs(("X0", "X1", "X2", "X3"))
    assert (("X0", "p"), ("X1", "n")) in pairs
    assert (("X3", "p"), ("X0", "n")) in pairs
    assert (("X1", "p"), ("X0", "n")) not in pairs
    assert len(pairs) == 6


# distances

def polygon(x0, y0, x1, y1):
    return db.Polygon(db.Box(x0, y0, x1, y1))


@pytest.mark.parametrize("first, second, square", [
    (polygon(0, 0, 10, 10), polygon(13, 14, 20, 20), 25),
    (polygon(13, 14, 20, 20), polygon(0, 0, 10, 10), 25),
    (polygon(0, 0, 10, 10), polygon(10, 0, 20, 10), 0),
    (polygon(0, 0, 10, 10), polygon(2, 2, 4, 4), 0),
    (polygon(0, 0, 10, 10), polygon(0, 17, 10, 20), 49),
])
def test_polygon_distance(first, second, square):
    assert hardening.polygon_distance(first, second) == square


def test_polygon_distance_slanted():
    triangle = db.Polygon([db.Point(0, 0), db.Point(10, 0), db.Point(0, 10)])
    point = polygon(10, 10, 12, 12)
    assert hardening.polygon_distance(triangle, point) == Fraction(50)
    assert math.isclose(math.sqrt(hardening.polygon_distance(triangle, point)), 5 * math.sqrt(2))


# command line

def test_command_writes_report_and_fails_on_a_miss(kit, tmp_path):
    gds = draw_case(kit, load_case("spacing_under.toml"), tmp_path / "case.gds")
    report = tmp_path / "report.txt"
    status = hardening.main([str(gds), "--template", str(TEMPLATE), "--nodes", "X0,X1,X2,X3",
                             "--report", str(report)])
    assert status == 1
    text = report.read_text()
    assert "FAIL case node_spacing 1.995 um (limit >= 2.000 um)" in text
    assert "X1 p / X2 n: 2.100 um" in text


def test_command_error_leaves_no_report(kit, tmp_path, capsys):
    gds = draw_case(kit, load_case("label_missing.toml"), tmp_path / "case.gds")
    report = tmp_path / "report.txt"
    report.write_text("an old report\n")
    status = hardening.main([str(gds), "--template", str(TEMPLATE), "--nodes", "X0,X1,X2,X3",
                             "--report", str(report)])
    assert status == 1
    assert not report.exists()
    assert capsys.readouterr().out.startswith("FAIL case: ")


def test_tile_joins_bars_across_abutment(kit, tmp_path):
    gds = draw_case(kit, load_case("dice.toml"), tmp_path / "case.gds")
    lines = hardening.check(gds, TEMPLATE, ("X0", "X1", "X2", "X3"), tile_size=(3, 2), kit=kit)
    tile = {line.rule: line for line in lines if line.subject == "case:3x2"}
    assert tile["guard_ring_contact_pitch"].value == pytest.approx(0.500)
    assert tile["guard_ring_width"].value == pytest.approx(0.360)
    assert tile["guard_ring_end_contact"].value == pytest.approx(0.250)


def test_tile_finds_a_short_edge_gap(kit, tmp_path):
    case = load_case("dice.toml")
    case["bar"]["ptap"]["contacts"] = [300] + case["bar"]["ptap"]["contacts"][1:]
    gds = draw_case(kit, case, tmp_path / "case.gds")
    lines = hardening.check(gds, TEMPLATE, ("X0", "X1", "X2", "X3"), tile_size=(3, 2), kit=kit)
    tile = {line.rule: line for line in lines if line.subject == "case:3x2"}
    alone = {line.rule: line for line in lines if line.subject == "case"}
    assert alone["guard_ring_contact_pitch"].value == pytest.approx(0.500)
    assert tile["guard_ring_contact_pitch"].value == pytest.approx(0.550)
    assert tile["guard_ring_contact_pitch"].verdict == "FAIL"


def test_bar_between_two_stems_stays_whole():
    # two mirrored row taps: the double well bar with a vertical bar above and below it
    region = db.Region()
    for box in (db.Box(630, 3640, 990, 4680), db.Box(0, 4680, 1620, 5400), db.Box(630, 5400, 990, 6440)):
        region.insert(box)
    (polygon,) = region.merged().each()
    assert hardening._pieces(polygon) == [db.Box(630, 3640, 990, 4680), db.Box(0, 4680, 1620, 5400),
                                          db.Box(630, 5400, 990, 6440)]
