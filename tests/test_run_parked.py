import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "run_parked"

spec = importlib.util.spec_from_file_location("run_parked", ROOT / "benches" / "run_parked.py")
run_parked = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_parked)

Bound, Point, ParkedError = run_parked.Bound, run_parked.Point, run_parked.ParkedError
NAMES = ["hold_d0", "hold_d1", "low_d0", "low_d1"]
HOT = Point("fs", 1.2, 125)
COLD = Point("sf", 1.2, -40)


@pytest.fixture
def bounds():
    return run_parked.read_bounds()


def good_values(bounds, **changes):
    values = {}
    for bound in bounds:
        values[bound.figure] = bound.low + 0.3 if bound.low is not None else bound.high - 0.2
    return values | changes


# configured bounds

def test_bounds_cover_both_states(bounds):
    assert {bound.state for bound in bounds} == {0, 1}
    assert sorted(bound.figure for bound in bounds) == NAMES


def test_bounds_file_missing():
    with pytest.raises(ParkedError, match="no such file"):
        run_parked.read_bounds(CASES / "absent.toml")


def test_bound_without_min_or_max():
    with pytest.raises(ParkedError, match="bit_parked_hold_d0: neither min nor max"):
        run_parked.read_bounds(CASES / "no_bound.toml")


def test_figure_without_state():
    with pytest.raises(ParkedError, match="names no state"):
        run_parked.read_bounds(CASES / "no_state.toml")


# parser

def test_parse_good_log():
    values = run_parked.parse((CASES / "fs_125.txt").read_text(), NAMES, "fs_125.txt")
    assert values == {"hold_d0": 1.199988, "hold_d1": 1.199988, "low_d0": 0.227303, "low_d1": 0.227303}
    assert run_parked.read_run((CASES / "fs_125.txt").read_text(), NAMES, 125, "fs_125.txt") == values


@pytest.mark.parametrize("case, words", [
    ("missing_figure.txt", "no line 'hold_d1 = number'"),
    ("garbled.txt", "hold_d0 = '1.19c' is not a number"),
    ("failed_measure.txt", "ngspice: Error: measure  hold_d1"),
    ("aborted.txt", "Timestep too small"),
    ("empty.txt", "empty ngspice output"),
])
def test_parse_refuses(case, words):
    with pytest.raises(ParkedError, match=words.replace("(", r"\(").replace(")", r"\)")) as caught:
        run_parked.parse((CASES / case).read_text(), NAMES, case)
    assert case in str(caught.value)


def test_run_at_other_temperature():
    with pytest.raises(ParkedError, match="hot_run.txt: ran at 27 C, not 125 C"):
        run_parked.read_run((CASES / "hot_run.txt").read_text(), NAMES, 125, "hot_run.txt")


# verdict

@pytest.mark.parametrize("figure", NAMES)
def test_just_past_each_bound_fails(bounds, figure):
    bound = next(bound for bound in bounds if bound.figure == figure)
    past = bound.low - 0.001 if bound.low is not None else bound.high + 0.001
    lines, passed, least = run_parked.judge([(HOT, good_values(bounds, **{figure: past}))], bounds)
    assert not passed
    assert least[0] == pytest.approx(-0.001)
    assert least[1] == f"{figure} at {HOT}"
    failing = [line for line in lines if line.endswith("FAIL")]
    assert len(failing) == 1 and f"D={bound.state}" in failing[0]


@pytest.mark.parametrize("figure", NAMES)
def test_just_inside_each_bound_passes(bounds, figure):
    bound = next(bound for bound in bounds if bound.figure == figure)
    inside = bound.low + 0.001 if bound.low is not None else bound.high - 0.001
    lines, passed, least = run_parked.judge([(HOT, good_values(bounds, **{figure: inside}))], bounds)
    assert passed
    assert least[0] == pytest.approx(0.001)
    assert lines[-1].startswith("least margin 0.0010 V")


@pytest.mark.parametrize("order", [(HOT, COLD), (COLD, HOT)])
def test_least_margin_in_either_order(bounds, order):
    low = next(bound for bound in bounds if bound.figure == "low_d0")
    values = {HOT: good_values(bounds, low_d0=low.high - 0.02), COLD: good_values(bounds, low_d0=low.high - 0.15)}
    lines, passed, least = run_parked.judge([(point, values[point]) for point in order], bounds)
    assert passed
    assert least[0] == pytest.approx(0.02)
    assert least[1] == f"low_d0 at {HOT}"
    assert len(lines) == 2 * 2 + 1


def test_missing_figure_in_results(bounds):
    values = good_values(bounds)
    del values["hold_d1"]
    with pytest.raises(ParkedError, match="hold_d1 is missing"):
        run_parked.judge([(COLD, values)], bounds)


# inputs of a run

def test_missing_netlist():
    with pytest.raises(ParkedError, match="absent.spice: no such netlist"):
        run_parked.cell_text(CASES / "absent.spice")


def test_m_cards_become_subcircuit_calls():
    text = run_parked.cell_text(CASES / "m_cards.spice")
    assert "\nXMP0 X0 X3 VDD VDD sg13_lv_pmos" in text
    assert "\nXMN0 X0 X1" in text and "XXMN0" not in text
    assert "\nC0 X0 VSS 0.1f" in text


def test_missing_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "nokit"))
    with pytest.raises(ParkedError, match="cornerMOSlv.lib: no such file"):
        run_parked.models_folder()


def test_unset_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ParkedError, match="PDK_ROOT is not set"):
        run_parked.models_folder()


def test_deck_with_own_models():
    with pytest.raises(ParkedError, match="own_models.sp: '.lib cornerMOSlv.lib mos_tt'"):
        run_parked.bench_body(CASES / "own_models.sp")


def test_deck_leaves_vdd_to_runner():
    body = run_parked.bench_body()
    assert ".param vdd" not in body.lower() and ".end\n" not in body
    text = run_parked.deck_text(COLD, Path("/kit"), ".subckt gus_bit1r1w\n.ends", body)
    assert text.count(".param vdd=1.2") == 1
    assert ".lib /kit/models/cornerMOSlv.lib mos_sf" in text and ".temp -40" in text


def test_main_fails_on_missing_netlist(monkeypatch, capsys):
    monkeypatch.setitem(run_parked.NETLISTS, "extracted", CASES / "absent.spice")
    assert run_parked.main([]) == 2
    assert "absent.spice: no such netlist" in capsys.readouterr().out
