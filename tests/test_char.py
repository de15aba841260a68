from pathlib import Path

import pytest

from gusset.char import bitcell, liberty_read, run
from gusset.char.ngspice import CharError, Corner, pwl, read_corners, read_figures, read_fixture
from gusset.char.tables import (charge_over_swing, check_delay, check_energy_pair, grid, internal_energy, least,
                                worst)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
TT = Corner("tt", "tt", 1.2, 25.0)


def log(name):
    return (CASES / name).read_text()


# ngspice output

def test_figures_of_a_good_log():
    figures = read_figures(log("good.out"), "case", temp=25)
    assert figures["p0.delay_out"] == pytest.approx(1.63e-10)
    assert figures["p1.supply_charge"] == pytest.approx(-1.3e-14)
    assert len(figures) == 8


@pytest.mark.parametrize("name, message", [
    ("failed_meas.out", "failed"),
    ("garbled.out", "not a number"),
    ("error.out", "no such vector"),
    ("twice.out", "printed twice"),
    ("no_analysis.out", "no analysis"),
])
def test_bad_logs_fail(name, message):
    with pytest.raises(CharError, match=message):
        read_figures(log(name), "gus_bit1r1w, arc read, corner tt", temp=25)


def test_empty_log_fails():
    with pytest.raises(CharError, match="empty"):
        read_figures("  \n", "case")


def test_run_at_the_wrong_temperature_fails():
    with pytest.raises(CharError, match="not 25 C"):
        read_figures(log("cold.out"), "case", temp=25)


def test_missing_point_figure_names_the_point():
    arc = bitcell.read_arc(1.2)
    figures = read_figures(log("good.out"), "case")
    with pytest.raises(CharError, match=r"point 2 \(RBL fall D=0 WWL=0 WBL=0 slew 200 ps load 1 fF\): no figure delay_out"):
        bitcell.check_points(arc, figures, ("delay_out",), "case")


def test_unbracketed_search_fails():
    arc = bitcell.setup_arc(1.2)
    figures = {f"p{point.index}.{name}": 1e-11 for point in arc.points for name in ("offset", "resolution")}
    figures["p3.unbracketed_low"] = 1.0
    with pytest.raises(CharError, match="point 3 .* does not bracket"):
        bitcell.check_points(arc, figures, ("offset", "resolution"), "case")


# configuration

def test_corners_from_a_configuration_and_its_include():
    assert read_corners("corners.toml", CASES) == [TT]


@pytest.mark.parametrize("name, message", [
    ("bad_process.toml", "no corner of the kit's MOS models"),
    ("no_temp.toml", "temp: missing"),
    ("garbled.toml", "garbled.toml"),
    ("absent.toml", "no such file"),
])
def test_bad_corners_fail(name, message):
    with pytest.raises(CharError, match=message):
        read_corners(name, CASES)


def test_fixture_lines_are_read_as_written():
    lines = read_fixture("corners.toml", "gus_bit1r1w", CASES)
    assert lines[0].startswith("XRP0 RBL RBL_B") and lines[-1] == "CCOLUMN_B RBL_B VSS 5.43f"


def test_missing_fixture_fails():
    with pytest.raises(CharError, match=r"cell\[1\].fixture: missing for gus_tap_row"):
        read_fixture("corners.toml", "gus_tap_row", CASES)
    with pytest.raises(CharError, match="no \\[\\[cell\\]\\] named gus_nokit"):
        read_fixture("corners.toml", "gus_nokit", CASES)


def test_the_bench_copies_the_signoff_fixture():
    fixture = [line.lower() for line in read_fixture("signoff/slices.toml", "gus_bit1r1w", ROOT)]
    deck = [line.strip().lower().replace(" 0 ", " vss ") for line in (ROOT / "benches" / "bit_read_logic.sp").read_text().split("\n")]
    for line in fixture:
        assert line.replace(" 0 ", " vss ") in deck, line


# table building

def test_worst_and_least_in_both_orders():
    assert worst([("a", 1.0), ("b", 2.0)], "case") == (2.0, "b")
    assert worst([("b", 2.0), ("a", 1.0)], "case") == (2.0, "b")
    assert least([("a", 1.0), ("b", 2.0)], "case") == (1.0, "a")
    assert least([("b", 2.0), ("a", 1.0)], "case") == (1.0, "a")
    with pytest.raises(CharError, match="no value"):
        worst([], "case")


@pytest.mark.parametrize("order", [1, -1])
def test_grid_takes_the_slowest_side_state(order):
    points = []
    for slew in bitcell.SLEWS:
        for load in bitcell.LOADS:
            sides = [("WWL=0", 1e-10), ("WWL=1", 3e-10)][::order]
            points += [({"slew": slew, "load": load}, label, value) for label, value in sides]
    table, labels = grid(points, bitcell.SLEWS, bitcell.LOADS, "slew", "load", worst, "case")
    assert table == [[3e-10, 3e-10], [3e-10, 3e-10]]
    assert {label for row in labels for label in row} == {"WWL=1"}


def test_grid_with_a_hole_fails():
    points = [({"slew": bitcell.SLEWS[0], "load": load}, "x", 1e-10) for load in bitcell.LOADS]
    with pytest.raises(CharError, match="no value"):
        grid(points, bitcell.SLEWS, bitcell.LOADS, "slew", "load", worst, "case")


@pytest.mark.parametrize("value, good", [(0.0, False), (1e-15, True), (19.999e-9, True), (20e-9, False), (-1e-12, False)])
def test_delay_limits(value, good):
    if good:
        assert check_delay(value, "delay", "case") == value
    else:
        with pytest.raises(CharError, match="outside"):
            check_delay(value, "delay", "case")


def test_charge_sign_follows_the_edge():
    assert charge_over_swing(-2.4e-15, 1.2, True, "case") == pytest.approx(2e-15)
    assert charge_over_swing(2.4e-15, 1.2, False, "case") == pytest.approx(2e-15)
    with pytest.raises(CharError, match="wrong sign for a rising edge"):
        charge_over_swing(2.4e-15, 1.2, True, "case")
    with pytest.raises(CharError, match="wrong sign for a falling edge"):
        charge_over_swing(-2.4e-15, 1.2, False, "case")


def test_internal_energy_takes_off_leakage_and_the_load():
    # 10 fC from 1.2 V is 12 fJ; 1 fF charged to 1.2 V takes 1.44 fJ; 100 pW for 1 ns is 0.1 aJ
    assert internal_energy(-10e-15, 1.2, 100e-12, 1e-9, 1e-15) == pytest.approx(12e-15 - 1.44e-15 - 1e-19)


def test_energy_pair_just_past_the_floor():
    assert check_energy_pair(-0.5e-16, -0.5e-16, "case") == pytest.approx(-1e-16)
    with pytest.raises(CharError, match="negative"):
        check_energy_pair(-0.5e-16, -0.51e-16, "case")


# fixture against the measured bitline capacitance

def capacitance(rbl, rbl_b):
    return {"rbl": {"mean": rbl, "max": rbl}, "rbl_b": {"mean": rbl_b, "max": rbl_b}}


FIXTURE = ["CCOLUMN RBL VSS 6f", "CCOLUMN_B RBL_B VSS 3f"]


def test_fixture_within_ten_percent():
    run.check_fixture(FIXTURE, capacitance(2e-15 / 1.0999, 1e-15 / 1.0999), "case")
    run.check_fixture(FIXTURE, capacitance(2e-15 / 0.9001, 1e-15 / 0.9001), "case")


@pytest.mark.parametrize("rbl, rbl_b", [(2e-15 / 1.1001, 1e-15), (2e-15, 1e-15 / 0.8999)])
def test_fixture_just_past_ten_percent_fails(rbl, rbl_b):
    with pytest.raises(CharError, match="update the fixture"):
        run.check_fixture(FIXTURE, capacitance(rbl, rbl_b), "case")


def test_fixture_without_a_column_load_fails():
    with pytest.raises(CharError, match="no column capacitance on RBL_B"):
        run.check_fixture(FIXTURE[:1], capacitance(2e-15, 1e-15), "case")
    with pytest.raises(CharError, match="is not a value"):
        run.check_fixture(["CCOLUMN RBL VSS lots", FIXTURE[1]], capacitance(2e-15, 1e-15), "case")


def test_lef_area():
    assert run.lef_area(ROOT / "lef" / "gus_bit1r1w.lef") == pytest.approx(5.28 * 5.04)
    with pytest.raises(CharError, match="no SIZE"):
        run.lef_area(CASES / "no_size.lef")
    with pytest.raises(CharError, match="no such LEF"):
        run.lef_area(CASES / "absent.lef")


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(CharError, match="no characterisation plan"):
        run.characterise("gus_nokit", root=tmp_path)


# stimulus

def test_pwl_edges_are_centred_on_their_times():
    assert pwl([0, 1.2], [1e-9], [1e-10]) == "[ 0 0 9.5e-10 0 1.05e-09 1.2 1 1.2 ]"


def test_read_arc_starts_the_pin_at_the_other_rail():
    arc = bitcell.read_arc(1.2)
    point = next(point for point in arc.points if point.keys["pin"] == "rbl" and point.keys["edge"] == "rise")
    assert point.keys["data"] == 1
    assert any(line.startswith("alter @vgdown_rbl[pwl] = [ 0 0 ") for line in point.lines)
    assert any("targ v(rbl) val=0.6 rise=1" in line for line in point.lines)


# Liberty written from a model with every figure distinct, read back

def model():
    def table(value):
        return ([[value, value * 1.5], [value * 2, value * 3]], None)

    def outputs(base):
        return {(pin, edge): {"delay": table(base + step * 1e-12), "slew": table(base / 2), "energy": table(1e-15)}
                for step, (pin, edge) in enumerate([("RBL", "rise"), ("RBL", "fall"), ("RBL_B", "rise"), ("RBL_B", "fall")])}

    pins = {pin: {"rise": 1e-15 * number, "fall": 1.1e-15 * number, "energy_rise": 1e-16, "energy_fall": 2e-16}
            for number, pin in enumerate(("wwl", "rwl", "wbl"), 1)}
    return {
        "leakage": {"IQ": 90e-12, "!IQ": 80e-12, "cell": 85e-12},
        "bitline_capacitance": capacitance(1.9e-15, 1.8e-15),
        "inputs": pins,
        "read": outputs(100e-12), "write_through": outputs(200e-12), "data_through": outputs(300e-12),
        "disable": {(pin, "rise"): {"delay": table(50e-12), "slew": table(60e-12)} for pin in ("RBL", "RBL_B")},
        "setup": {0: table(10e-12), 1: table(20e-12)},
        "hold": {0: table(-30e-12), 1: table(-40e-12)},
    }


def test_liberty_round_trip_keeps_units_and_edges(tmp_path):
    path = tmp_path / "gusset_tt.lib"
    path.write_text(run.library_text(model(), TT, 26.6112, "case"))
    assert path.read_text().startswith("/* gusset_tt: generated by gusset char")
    cell = liberty_read.cell(liberty_read.read(path), "gus_bit1r1w")
    assert cell.number("area") == pytest.approx(26.6112)
    assert cell.number("cell_leakage_power") == pytest.approx(85)

    wbl = liberty_read.pin(cell, "WBL")
    assert wbl.number("rise_capacitance") == pytest.approx(0.003)
    setup = liberty_read.timings(wbl, "WWL", "setup_falling")[0]
    # WBL rising stores a 1, so its setup is the D=1 search; WBL_B rises for a 0
    assert liberty_read.table(setup, "rise_constraint").at(0, 0) == pytest.approx(0.020)
    assert liberty_read.table(setup, "fall_constraint").at(0, 0) == pytest.approx(0.010)
    setup_b = liberty_read.timings(liberty_read.pin(cell, "WBL_B"), "WWL", "setup_falling")[0]
    assert liberty_read.table(setup_b, "rise_constraint").at(0, 0) == pytest.approx(0.010)
    hold = liberty_read.timings(wbl, "WWL", "hold_falling")[0]
    assert liberty_read.table(hold, "rise_constraint").at(0, 0) == pytest.approx(-0.030)

    rbl = liberty_read.pin(cell, "RBL")
    enable = liberty_read.timings(rbl, "RWL", "three_state_enable")[0]
    table = liberty_read.table(enable, "cell_rise")
    assert list(table.index_1) == [0.05, 0.2] and list(table.index_2) == [0.001, 0.005]
    assert table.at(1, 1) == pytest.approx(0.300)
    assert liberty_read.table(enable, "cell_fall").at(0, 0) == pytest.approx(0.101)
    disable = liberty_read.timings(rbl, "RWL", "three_state_disable")[0]
    assert not disable.subgroups("cell_fall")
    assert rbl.attribute("three_state") == "!RWL"
