import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from gusset.check import ties

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "signoff" / "slices.benches.toml"
SUPPLY = {"ntap": "VDD", "ptap": "VSS"}
BAR_WIDTH = 360
CONTACT = 160
STEP = 500
GRID = 5


def tie_rows(measure):
    spec = tomllib.loads(BENCHES.read_text())
    benches = {bench["name"] for bench in spec["bench"] if "gusset.check.ties" in bench.get("command", "")}
    rows = []
    for row in spec["spec"]:
        bench, figure = row["figure"].split(".")
        kind, _, what = figure.partition("_")
        if bench in benches and what == measure:
            rows.append(pytest.param(kind, row.get("min"), row.get("max"), id=row["name"]))
    assert rows, f"{BENCHES}: no tie rows of {measure}"
    return rows


class Drawing:
    """A flat cell with tie bars drawn on the kit's layers, in nm."""

    def __init__(self, kit, name="tie_case"):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1, purpose="drawing"):
        index = self.layout.layer(*self.kit.layer(layer, purpose))
        self.top.shapes(index).insert(db.Box(x0, y0, x1, y1))

    def label(self, net, x, y):
        index = self.layout.layer(*self.kit.layer("Metal1", "text"))
        self.top.shapes(index).insert(db.Text(net, db.Trans(x, y)))

    def bar(self, kind, contacts, length=None, y=0, rail=True, label=True, net=None):
        length = length if length is not None else max(contacts, 1) * STEP
        self.box("Activ", 0, y, length, y + BAR_WIDTH)
        if kind == "ptap":
            self.box("pSD", -180, y - 30, length + 180, y + BAR_WIDTH + 30)
        else:
            self.box("NWell", -240, y - 240, length + 240, y + BAR_WIDTH + 240)
        for index in range(contacts):
            x = STEP // 2 + index * STEP
            self.box("Cont", x - CONTACT // 2, y + 100, x + CONTACT // 2, y + 100 + CONTACT)
        if rail:
            self.box("Metal1", 0, y, length, y + BAR_WIDTH)
        if label:
            self.label(net or SUPPLY[kind], length // 2, y + BAR_WIDTH // 2)

    def write(self, path):
        self.layout.write(str(path))
        return path


def run(capsys, path, *kinds):
    arguments = [str(path)]
    for kind in kinds:
        arguments += [f"--{kind}", SUPPLY[kind]]
    status = ties.main(arguments)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def meets(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


# just past each limit

@pytest.mark.parametrize("kind, low, high", tie_rows("contacts"))
def test_contacts_at_and_under_limit(kit, tmp_path, capsys, kind, low, high):
    assert low is not None and low >= 1
    for count, passes in ((int(low), True), (int(low) - 1, False)):
        drawing = Drawing(kit)
        drawing.bar(kind, count, length=int(low) * STEP)
        path = drawing.write(tmp_path / f"{kind}_{count}.gds")
        status, figures, _ = run(capsys, path, kind)
        assert status == 0
        assert figures[f"{kind}_contacts"] == count
        assert meets(figures[f"{kind}_contacts"], low, high) is passes


@pytest.mark.parametrize("kind, low, high", tie_rows("area"))
def test_area_at_and_under_limit(kit, tmp_path, capsys, kind, low, high):
    length = round(low * 1e6 / BAR_WIDTH)
    assert length * BAR_WIDTH == round(low * 1e6), "limit is no whole bar length on the grid"
    for drawn, passes in ((length, True), (length - GRID, False)):
        drawing = Drawing(kit)
        drawing.bar(kind, 2, length=drawn)
        path = drawing.write(tmp_path / f"{kind}_{drawn}.gds")
        status, figures, _ = run(capsys, path, kind)
        assert status == 0
        assert figures[f"{kind}_area"] == pytest.approx(drawn * BAR_WIDTH * 1e-6, abs=1e-9)
        assert meets(figures[f"{kind}_area"], low, high) is passes


@pytest.mark.parametrize("kind, low, high", tie_rows("unjoined"))
def test_floating_piece_over_limit(kit, tmp_path, capsys, kind, low, high):
    for floating, passes in ((0, True), (1, False)):
        drawing = Drawing(kit)
        drawing.bar(kind, 4)
        if floating:
            drawing.bar(kind, 2, y=2000, rail=False, label=False)
        path = drawing.write(tmp_path / f"{kind}_{floating}.gds")
        status, figures, _ = run(capsys, path, kind)
        assert status == 0
        assert figures[f"{kind}_unjoined"] == floating
        assert figures[f"{kind}_contacts"] == 4
        assert meets(figures[f"{kind}_unjoined"], low, high) is passes


# what counts as a joining contact

def test_contact_without_metal_or_off_tie_is_not_counted(kit, tmp_path, capsys):
    drawing = Drawing(kit)
    drawing.bar("ptap", 4, rail=False, label=False)
    drawing.box("Metal1", 0, 0, 1500, 360)
    drawing.box("Metal1", 0, 400, 2600, 600)
    drawing.box("Metal1", 2000, 0, 2600, 600)
    drawing.box("Cont", 2250 - 80, 100, 2250 + 80, 260)
    drawing.label("VSS", 750, 180)
    path = drawing.write(tmp_path / "extra.gds")
    status, figures, _ = run(capsys, path, "ptap")
    assert status == 0
    assert figures["ptap_contacts"] == 3


def test_contact_drawn_twice_counts_once(kit, tmp_path, capsys):
    drawing = Drawing(kit)
    drawing.bar("ptap", 3)
    drawing.box("Cont", STEP // 2 - CONTACT // 2, 100, STEP // 2 + CONTACT // 2, 260)
    path = drawing.write(tmp_path / "twice.gds")
    assert run(capsys, path, "ptap")[1]["ptap_contacts"] == 3


def test_tie_under_gate_poly_is_no_tie(kit, tmp_path, capsys):
    drawing = Drawing(kit)
    drawing.bar("ptap", 4)
    drawing.box("GatPoly", 900, -200, 1100, 560)
    path = drawing.write(tmp_path / "poly.gds")
    status, figures, _ = run(capsys, path, "ptap")
    assert status == 0
    assert figures["ptap_area"] == pytest.approx((4 * STEP - 200) * BAR_WIDTH * 1e-6)


def test_ntap_on_the_wrong_supply(kit, tmp_path, capsys):
    drawing = Drawing(kit)
    drawing.bar("ptap", 4)
    drawing.bar("ntap", 4, y=4000, net="VSS")
    drawing.box("Metal1", 0, 5000, 2000, 5400)
    drawing.label("VDD", 1000, 5200)
    path = drawing.write(tmp_path / "wrong.gds")
    status, figures, _ = run(capsys, path, "ntap", "ptap")
    assert status == 0
    assert figures["ntap_contacts"] == 0
    assert figures["ntap_unjoined"] == 1
    assert figures["ptap_contacts"] == 4


def test_joined_through_metal2(kit, tmp_path, capsys):
    drawing = Drawing(kit)
    drawing.bar("ptap", 3, label=False)
    drawing.box("Via1", 100, 100, 290, 290)
    drawing.box("Metal2", 0, 0, 400, 3000)
    drawing.box("Via1", 100, 2700, 290, 2890)
    drawing.box("Metal1", 0, 2600, 400, 3000)
    drawing.label("VSS", 200, 2800)
    path = drawing.write(tmp_path / "metal2.gds")
    status, figures, _ = run(capsys, path, "ptap")
    assert status == 0
    assert figures["ptap_contacts"] == 3


# bad input

def test_missing_gds(tmp_path, capsys):
    path = tmp_path / "gone.gds"
    status, figures, error = run(capsys, path, "ptap")
    assert status == 1 and not figures
    assert str(path) in error and "no such GDS" in error


@pytest.mark.parametrize("content", [b"\x00\x06\x00\x02\x02\x58not a stream", b""], ids=["garbled", "empty"])
def test_garbled_gds(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    status, figures, error = run(capsys, path, "ptap")
    assert status == 1 and not figures
    assert str(path) in error and "cannot read" in error


def test_missing_label(kit, tmp_path, capsys):
    drawing = Drawing(kit)
    drawing.bar("ptap", 4, label=False)
    path = drawing.write(tmp_path / "unlabelled.gds")
    status, figures, error = run(capsys, path, "ptap")
    assert status == 1 and not figures
    assert str(path) in error and "no VSS label" in error


def test_label_off_metal(kit, tmp_path, capsys):
    drawing = Drawing(kit)
    drawing.bar("ptap", 4, label=False)
    drawing.label("VSS", 500, 3000)
    path = drawing.write(tmp_path / "off_metal.gds")
    status, figures, error = run(capsys, path, "ptap")
    assert status == 1 and not figures
    assert str(path) in error and "on no Metal1" in error


@pytest.mark.parametrize("layer", ["Cont", "Metal1", "Activ", "pSD"])
def test_empty_layer(kit, tmp_path, capsys, layer):
    drawing = Drawing(kit)
    drawing.bar("ptap", 4)
    drawing.layout.clear_layer(drawing.layout.find_layer(*kit.layer(layer)))
    path = drawing.write(tmp_path / f"no_{layer}.gds")
    status, figures, error = run(capsys, path, "ptap")
    assert status == 1 and not figures
    assert str(path) in error and f"{layer} (" in error and "empty" in error


def test_empty_nwell(kit, tmp_path, capsys):
    drawing = Drawing(kit)
    drawing.bar("ptap", 4)
    drawing.bar("ntap", 4, y=4000)
    drawing.layout.clear_layer(drawing.layout.find_layer(*kit.layer("NWell")))
    path = drawing.write(tmp_path / "no_nwell.gds")
    status, figures, error = run(capsys, path, "ntap", "ptap")
    assert status == 1 and not figures
    assert str(path) in error and "NWell (31/0) is empty" in error


def test_no_ntap_under_the_well(kit, tmp_path, capsys):
    drawing = Drawing(kit)
    drawing.bar("ptap", 4)
    drawing.bar("ntap", 4, y=4000)
    drawing.box("pSD", -100, 3900, 2100, 4460)
    path = drawing.write(tmp_path / "no_ntap.gds")
    status, figures, error = run(capsys, path, "ntap", "ptap")
    assert status == 1 and not figures
    assert str(path) in error and "no ntap diffusion" in error


def test_supplies_shorted(kit, tmp_path, capsys):
    drawing = Drawing(kit)
    drawing.bar("ptap", 4)
    drawing.bar("ntap", 4, y=4000)
    drawing.box("Metal1", 0, 0, 300, 4360)
    path = drawing.write(tmp_path / "short.gds")
    status, figures, error = run(capsys, path, "ntap", "ptap")
    assert status == 1 and not figures
    assert str(path) in error and "VDD and VSS are one net" in error


def test_no_tie_kind_asked(kit, tmp_path, capsys):
    drawing = Drawing(kit)
    drawing.bar("ptap", 4)
    path = drawing.write(tmp_path / "bar.gds")
    status, figures, error = run(capsys, path)
    assert status == 1 and not figures
    assert str(path) in error


# the extracted netlist beside the GDS

def write_netlist(path, text):
    path.write_text(text)
    return path


def test_supplies_are_ports_of_the_netlist(kit, tmp_path, capsys):
    drawing = Drawing(kit)
    drawing.bar("ptap", 4)
    drawing.bar("ntap", 4, y=4000)
    path = drawing.write(tmp_path / "both.gds")
    netlist = write_netlist(tmp_path / "cells.spice", "* extracted\n.subckt tie_case vss\n+ VDD\n.ends tie_case\n")
    status = ties.main([str(path), "--netlist", str(netlist), "--ntap", "VDD", "--ptap", "VSS"])
    assert status == 0
    assert "ntap_contacts = 4" in capsys.readouterr().out


def test_supply_not_a_port(kit, tmp_path, capsys):
    drawing = Drawing(kit)
    drawing.bar("ptap", 4)
    drawing.bar("ntap", 4, y=4000)
    path = drawing.write(tmp_path / "both.gds")
    netlist = write_netlist(tmp_path / "cells.spice", ".subckt tie_case VSS\n.ends tie_case\n")
    status = ties.main([str(path), "--netlist", str(netlist), "--ntap", "VDD", "--ptap", "VSS"])
    captured = capsys.readouterr()
    assert status == 1 and not captured.out
    assert str(netlist) in captured.err and "VDD is no port of tie_case" in captured.err


@pytest.mark.parametrize("text, message", [
    (None, "no such netlist"),
    (".subckt other_cell VSS\n.ends other_cell\n", "no .subckt tie_case"),
    (b"\xff\xfe\x00garbled", "cannot read the netlist"),
])
def test_bad_netlist(kit, tmp_path, capsys, text, message):
    drawing = Drawing(kit)
    drawing.bar("ptap", 4)
    path = drawing.write(tmp_path / "bar.gds")
    netlist = tmp_path / "cells.spice"
    if isinstance(text, bytes):
        netlist.write_bytes(text)
    elif text is not None:
        netlist.write_text(text)
    status = ties.main([str(path), "--netlist", str(netlist), "--ptap", "VSS"])
    captured = capsys.readouterr()
    assert status == 1 and not captured.out
    assert str(netlist) in captured.err and message in captured.err


def test_bar_in_a_subcell(kit, tmp_path, capsys):
    drawing = Drawing(kit, "tie_bar")
    drawing.bar("ptap", 5)
    child = drawing.top
    parent = drawing.layout.create_cell("tie_case")
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(1000, 2000))))
    path = drawing.write(tmp_path / "nested.gds")
    status, figures, _ = run(capsys, path, "ptap")
    assert status == 0
    assert figures["ptap_contacts"] == 5


def test_two_top_cells(kit, tmp_path, capsys):
    drawing = Drawing(kit)
    drawing.bar("ptap", 4)
    drawing.layout.create_cell("stray")
    path = drawing.write(tmp_path / "two_tops.gds")
    status, figures, error = run(capsys, path, "ptap")
    assert status == 1 and not figures
    assert str(path) in error and "one top cell" in error
