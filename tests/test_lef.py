import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from gusset.views import lef
from gusset.views.lef import read_pininfo, write_lef

CASES = Path(__file__).parent / "cases" / "lef"

LAYERS = {("prBoundary", "boundary"): (189, 4), ("TEXT", "drawing"): (63, 0)}
for metal, number in (("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50)):
    LAYERS |= {(metal, "drawing"): (number, 0), (metal, "pin"): (number, 2), (metal, "text"): (number, 25)}
LAYERS |= {("Via1", "drawing"): (19, 0), ("Via2", "drawing"): (29, 0), ("Via3", "drawing"): (49, 0)}

DIRECTIONS = {"WWL": "I", "RWL": "I", "WBL": "I", "VDD": "B", "VSS": "B"}
RWL_OUTLINE = [(3000, 600), (3000, 1800), (3200, 1800), (3200, 800), (4000, 800), (4000, 600)]


def layer(name, purpose):
    return LAYERS[name, purpose]


def slice_shapes():
    """The small slice, in nm: (layer, purpose, box or outline) and (layer, "text", name, point)."""
    return [
        ("prBoundary", "boundary", (0, 0, 5280, 5040)),
        # rails
        ("Metal1", "drawing", (0, 0, 5280, 440)),
        ("Metal1", "pin", (0, 0, 5280, 440)),
        ("Metal1", "text", "VSS", (2640, 220)),
        ("Metal1", "drawing", (0, 4600, 5280, 5040)),
        ("Metal1", "pin", (0, 4600, 5280, 5040)),
        ("Metal1", "text", "VDD", (2640, 4820)),
        ("Metal1", "drawing", (600, 1000, 1200, 1300)),
        # write bitline, pinned at the bottom edge only
        ("Metal2", "drawing", (1000, 0, 1200, 5040)),
        ("Metal2", "pin", (1000, 0, 1200, 400)),
        ("Metal2", "text", "WBL", (1100, 200)),
        ("Via1", "drawing", (1050, 1050, 1150, 1150)),
        # write wordline, pinned at both ends
        ("Metal3", "drawing", (0, 2000, 5280, 2200)),
        ("Metal3", "pin", (0, 2000, 300, 2200)),
        ("Metal3", "text", "WWL", (150, 2100)),
        ("Metal3", "pin", (4980, 2000, 5280, 2200)),
        ("Metal3", "text", "WWL", (5130, 2100)),
        # read wordline, an L wholly pinned
        ("Metal4", "drawing", RWL_OUTLINE),
        ("Metal4", "pin", RWL_OUTLINE),
        ("Metal4", "text", "RWL", (3100, 1200)),
        ("TEXT", "drawing", "X0", (2000, 2500)),
    ]


def build(path, shapes, cell="small_slice", dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)
    for shape in shapes:
        index = layout.layer(*layer(shape[0], shape[1]))
        if len(shape) == 4:
            top.shapes(index).insert(db.Text(shape[2], db.Trans(db.Point(*shape[3]))))
        elif isinstance(shape[2], list):
            top.shapes(index).insert(db.Polygon([db.Point(*point) for point in shape[2]]))
        else:
            top.shapes(index).insert(db.Box(*shape[2]))
    layout.write(str(path))
    return path


def read_rects(text):
    """{(section, layer): Region} of a written LEF, in nm; section is a pin's name or OBS."""
    found, section, metal = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"] or words[:1] == ["OBS"]:
            section = words[-1]
        elif words[:1] == ["LAYER"]:
            metal = words[1]
        elif words[:1] == ["RECT"]:
            corners = [round(float(word) * 1000) for word in words[1:5]]
            found.setdefault((section, metal), db.Region()).insert(db.Box(*corners))
    return found


def same(region, other):
    return (region ^ other).is_empty()


def drawn(shapes, metal):
    region = db.Region()
    for shape in shapes:
        if shape[:2] == (metal, "drawing"):
            outline = shape[2]
            region.insert(db.Polygon([db.Point(*point) for point in outline]) if isinstance(outline, list) else db.Box(*outline))
    return region


def write(folder, shapes, directions=DIRECTIONS, note="test slice", cell="small_slice"):
    """Write the LEF with paths relative to folder, so the first line is the same in every run."""
    gds = build(folder / "small_slice.gds", shapes, cell=cell)
    out = folder / "small_slice.lef"
    write_lef(gds.relative_to(Path.cwd()), "small_slice", out, directions, note, layer=layer)
    return out.read_text()


@pytest.fixture
def here(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return tmp_path


# normal output

def test_small_slice_matches_case(here):
    assert write(here, slice_shapes()) == (CASES / "small_slice.lef").read_text()


def test_size_from_boundary(here):
    text = write(here, slice_shapes())
    assert "  SIZE 5.28 BY 5.04 ;" in text.splitlines()


def test_numbers_have_at_most_three_decimals(here):
    shapes = slice_shapes()
    shapes[0] = ("prBoundary", "boundary", (0, 0, 5281, 5000))
    text = write(here, shapes)
    assert "  SIZE 5.281 BY 5 ;" in text.splitlines()
    numbers = [word for line in text.splitlines() if line.split()[:1] == ["RECT"] for word in line.split()[1:5]]
    assert all(re.fullmatch(r"-?\d+(\.\d{0,2}[1-9])?", number) for number in numbers)


@pytest.mark.parametrize("value, text", [(0, "0"), (1, "0.001"), (10, "0.01"), (1000, "1"), (5280, "5.28"), (-120, "-0.12"), (-1, "-0.001")])
def test_um(value, text):
    assert lef._um(value) == text


def test_pin_rects(here):
    rects = read_rects(write(here, slice_shapes()))
    assert same(rects["WBL", "Metal2"], db.Region(db.Box(1000, 0, 1200, 400)))
    assert same(rects["WWL", "Metal3"], db.Region([db.Box(0, 2000, 300, 2200), db.Box(4980, 2000, 5280, 2200)]))
    assert same(rects["RWL", "Metal4"], db.Region(db.Polygon([db.Point(*point) for point in RWL_OUTLINE])))
    assert rects["RWL", "Metal4"].count() == 2


def test_pin_header(here):
    text = write(here, slice_shapes())
    assert "  PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;\n    PORT\n      LAYER Metal1 ;\n        RECT 0 4.6 5.28 5.04 ;" in text
    assert "  PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;" in text
    assert "  PIN WBL\n    DIRECTION INPUT ;\n    USE SIGNAL ;" in text


@pytest.mark.parametrize("letter, words", [("I", "INPUT"), ("O", "OUTPUT"), ("T", "OUTPUT TRISTATE"), ("B", "INOUT")])
def test_directions(here, letter, words):
    text = write(here, slice_shapes(), DIRECTIONS | {"WBL": letter})
    assert f"  PIN WBL\n    DIRECTION {words} ;\n" in text


def test_obstruction_excludes_pins(here):
    shapes = slice_shapes()
    rects = read_rects(write(here, shapes))
    for metal in lef.METALS:
        pins = db.Region()
        for (section, where), region in rects.items():
            if where == metal and section != "OBS":
                pins += region
        blocked = rects.get(("OBS", metal), db.Region())
        assert (blocked & pins).is_empty(), metal
        assert same(blocked + pins, drawn(shapes, metal)), metal
    assert same(rects["OBS", "Metal2"], db.Region(db.Box(1000, 400, 1200, 5040)))
    assert ("OBS", "Metal4") not in rects


def test_no_vias_or_storage_labels(here):
    text = write(here, slice_shapes())
    assert "Via" not in text
    assert "X0" not in text


def test_first_lines(here):
    lines = write(here, slice_shapes(), note="directions from cells/small_slice.spice").splitlines()
    assert lines[0] == "# Generated by gusset.views.lef from small_slice.gds; do not edit."
    assert lines[1] == "# directions from cells/small_slice.spice"
    assert lines[2] == "VERSION 5.8 ;"


def test_repeatable(here):
    first = write(here, slice_shapes())
    assert write(here, slice_shapes()) == first
    assert write(here, slice_shapes()[::-1]) == first


@pytest.mark.parametrize("order", [["WBL", "WWL"], ["WWL", "WBL"]])
def test_pins_follow_directions(here, order):
    directions = {name: DIRECTIONS[name] for name in [*order, "RWL", "VDD", "VSS"]}
    text = write(here, slice_shapes(), directions)
    pins = re.findall(r"^  PIN (\S+)$", text, re.M)
    assert pins == [*order, "RWL", "VDD", "VSS"]


# limits

def test_label_on_pin_edge(here):
    shapes = slice_shapes()
    shapes[10] = ("Metal2", "text", "WBL", (1200, 400))
    assert "  PIN WBL" in write(here, shapes)


def test_label_just_off_pin(here):
    shapes = slice_shapes()
    shapes[10] = ("Metal2", "text", "WBL", (1201, 400))
    with pytest.raises(ValueError, match=r"small_slice\.gds.*label WBL on Metal2\.text at \(1\.201, 0\.4\) has no Metal2\.pin"):
        write(here, shapes)


def test_pin_just_past_metal(here):
    shapes = slice_shapes()
    shapes[9] = ("Metal2", "pin", (1000, -1, 1200, 400))
    with pytest.raises(ValueError, match=r"small_slice\.gds.*Metal2\.pin shape .* of WBL is not wholly over Metal2\.drawing"):
        write(here, shapes)


# faults: each one raises, names the file and the port or layer, and leaves nothing behind

def _drop(shapes, wanted):
    return [shape for shape in shapes if shape != wanted]


FAULTS = {
    "label without pin": (lambda shapes: _drop(shapes, ("Metal2", "pin", (1000, 0, 1200, 400))), DIRECTIONS,
                          r"label WBL on Metal2\.text .* has no Metal2\.pin shape under it"),
    "pin without label": (lambda shapes: [*shapes, ("Metal1", "pin", (600, 1000, 1200, 1300))], DIRECTIONS,
                          r"Metal1\.pin shape \(0\.6, 1; 1\.2, 1\.3\) has no label on Metal1\.text"),
    "port without label": (lambda shapes: shapes, DIRECTIONS | {"RBL": "T"}, r"port RBL has no label on Metal1\.text Metal2\.text Metal3\.text Metal4\.text"),
    "label not in directions": (lambda shapes: shapes, {name: DIRECTIONS[name] for name in ("WWL", "WBL", "VDD", "VSS")},
                                r"label RWL on Metal4\.text .* is not a port in the directions"),
    "no boundary": (lambda shapes: shapes[1:], DIRECTIONS, r"prBoundary \(189/4\) holds no shape"),
    "boundary off origin": (lambda shapes: [("prBoundary", "boundary", (-10, 0, 5270, 5040)), *shapes[1:]], DIRECTIONS,
                            r"prBoundary \(189/4\) starts at \(-0\.01, 0\), and ORIGIN 0 0 needs \(0, 0\)"),
    "boundary in two pieces": (lambda shapes: [*shapes, ("prBoundary", "boundary", (6000, 0, 6100, 100))], DIRECTIONS,
                               r"prBoundary \(189/4\) is not one rectangle"),
    "two labels on one pin": (lambda shapes: [*shapes, ("Metal2", "text", "RWL", (1100, 300))], DIRECTIONS,
                              r"Metal2\.pin shape \(1, 0; 1\.2, 0\.4\) holds the labels RWL WBL"),
    "unknown direction": (lambda shapes: shapes, DIRECTIONS | {"WBL": "X"}, r"unknown direction in WBL:X \(use I, O, T or B\)"),
    "slanted metal": (lambda shapes: [*shapes, ("Metal3", "drawing", [(0, 3000), (500, 3500), (500, 3000)])], DIRECTIONS,
                      r"Metal3 has non-rectilinear shapes at \(0, 3; 0\.5, 3\.5\), which RECT cannot describe"),
    "slanted pin": (lambda shapes: [*shapes, ("Metal2", "pin", [(1000, 400), (1200, 600), (1200, 400)])], DIRECTIONS,
                    r"Metal2 has non-rectilinear shapes at \(1, 0; 1\.2, 0\.6\), which RECT cannot describe"),
    "pin over no metal and its label": (lambda shapes: [*shapes, ("Metal4", "pin", (0, 4000, 200, 4200)), ("Metal4", "text", "RWL", (100, 4100))],
                                        DIRECTIONS, r"Metal4\.pin shape \(0, 4; 0\.2, 4\.2\) of RWL is not wholly over Metal4\.drawing"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_writes_nothing(here, fault):
    change, directions, message = FAULTS[fault]
    with pytest.raises(ValueError, match=r"^small_slice\.gds: " + message + "$"):
        write(here, change(slice_shapes()), directions)
    assert sorted(path.name for path in here.iterdir()) == ["small_slice.gds"]


def test_fault_keeps_old_output(here):
    write(here, slice_shapes())
    old = (here / "small_slice.lef").read_text()
    with pytest.raises(ValueError):
        write(here, slice_shapes()[1:])
    assert (here / "small_slice.lef").read_text() == old
    assert sorted(path.name for path in here.iterdir()) == ["small_slice.gds", "small_slice.lef"]


def test_unreadable_gds(here):
    (here / "garbled.gds").write_bytes(b"this is not a GDS stream\n" * 4)
    with pytest.raises(ValueError, match=r"^garbled\.gds: not a readable GDS"):
        write_lef("garbled.gds", "small_slice", here / "out.lef", DIRECTIONS, "", layer=layer)
    assert not (here / "out.lef").exists()


def test_missing_gds(here):
    with pytest.raises(ValueError, match=r"^absent\.gds: no such GDS file"):
        write_lef("absent.gds", "small_slice", here / "out.lef", DIRECTIONS, "", layer=layer)
    assert list(here.iterdir()) == []


def test_missing_cell(here):
    build(here / "small_slice.gds", slice_shapes(), cell="other")
    with pytest.raises(ValueError, match=r"^small_slice\.gds: no cell small_slice \(top cells: other\)"):
        write_lef("small_slice.gds", "small_slice", here / "out.lef", DIRECTIONS, "", layer=layer)
    assert not (here / "out.lef").exists()


def test_database_unit(here):
    build(here / "small_slice.gds", slice_shapes(), dbu=0.0005)
    with pytest.raises(ValueError, match=r"^small_slice\.gds: database unit is 0\.0005 um"):
        write_lef("small_slice.gds", "small_slice", here / "out.lef", DIRECTIONS, "", layer=layer)
    assert not (here / "out.lef").exists()


# the schematic's directions

def test_pininfo():
    assert read_pininfo(CASES / "small_slice.spice") == DIRECTIONS


def test_pininfo_order():
    assert list(read_pininfo(CASES / "small_slice.spice")) == ["WWL", "RWL", "WBL", "VDD", "VSS"]


@pytest.mark.parametrize("case, message", [
    ("pininfo_none", r"pininfo_none\.spice: no \*\.PININFO line"),
    ("pininfo_garbled", r"pininfo_garbled\.spice:3: \*\.PININFO entry 'Y' is not NAME:I"),
    ("pininfo_letter", r"pininfo_letter\.spice:3: \*\.PININFO entry 'Y:X' is not NAME:I"),
    ("pininfo_twice", r"pininfo_twice\.spice: \*\.PININFO on lines 3, 4"),
    ("pininfo_repeated", r"pininfo_repeated\.spice:3: \*\.PININFO names port A twice"),
    ("pininfo_empty", r"pininfo_empty\.spice:3: \*\.PININFO lists no port"),
    ("absent", r"absent\.spice: cannot read the schematic"),
])
def test_pininfo_faults(case, message):
    with pytest.raises(ValueError, match=message):
        read_pininfo(CASES / f"{case}.spice")


# command line

def test_main(here, monkeypatch):
    monkeypatch.setattr(lef, "kit_layers", lambda: layer)
    (here / "cells").mkdir()
    shutil.copy(CASES / "small_slice.spice", here / "cells")
    build(here / "small_slice.gds", slice_shapes())
    assert lef.main(["small_slice.gds", "small_slice", "lef/small_slice.lef"]) == 0
    lines = (here / "lef" / "small_slice.lef").read_text().splitlines()
    assert lines[:2] == ["# Generated by gusset.views.lef from small_slice.gds; do not edit.",
                         "# directions from cells/small_slice.spice"]
    assert re.findall(r"^  PIN (\S+)$", "\n".join(lines), re.M) == list(DIRECTIONS)


def test_main_without_schematic(here, monkeypatch, capsys):
    monkeypatch.setattr(lef, "kit_layers", lambda: layer)
    build(here / "small_slice.gds", slice_shapes())
    assert lef.main(["small_slice.gds", "small_slice", "lef/small_slice.lef"]) == 1
    assert "cells/small_slice.spice: cannot read the schematic" in capsys.readouterr().err
    assert not (here / "lef").exists()


# the kit's layer numbers are the ones these cases are drawn on

@pytest.mark.parametrize("name, purpose", [key for key in sorted(LAYERS) if key[0] in ("prBoundary", *lef.METALS)])
def test_kit_layers(name, purpose):
    assert lef.kit_layers()(name, purpose) == LAYERS[name, purpose]
