import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gusset import channel, cli, floorplan, netlist, place
from gusset.place import PlaceError

from conftest import CHANNEL_CELLS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "channel"
GUSSET = [sys.executable, "-m", "gusset.cli"]

# The latch's least height, counted from the rule values in 5 nm steps. The nMOS row sits on the bottom
# of its band, 0.36 um guard + 0.03 um pSD.c1 + 0.30 um pSD.j = 0.69 um (138), and is 0.30 um tall, so its
# top is at 198. The contacts' Metal1 reaches 0.02 um under a row's edge, so a track over the VSS contact
# has its centre at least 194 + 36 (M1.b) + 16 (half M1.a) = 246. Q and QB overlap between the two gate
# columns, so the second track is one Metal1 pitch higher, at 246 + 68 = 314, and the VDD contact's Metal1
# keeps M1.b above it: the pMOS row starts at 314 + 16 + 36 - 4 = 362 and ends at 422. The pMOS band ends
# 0.36 + 0.03 (pSD.d1) + 0.30 (pSD.i) = 0.69 um (138) under the top edge, so the height is 422 + 138 = 560.
LATCH_LEAST_HEIGHT = 2.80
LATCH_PITCH = 3.0

M1_PITCH = 68


def case(name):
    cell = netlist.read(CASES / f"{name}.spice")
    return cell, floorplan.load(CASES / f"{name}.floorplan.toml", cell)


def solve(name, template, rules, pitch, height, rlimit=None):
    cell, plan = case(name)
    placement, channels = channel.joint_model(cell, template, rules, plan, pitch, height, rlimit=rlimit)
    return placement, channels, placement.check()


def segment(solved, net, number):
    return solved["segments"][f"{net} {number} shared"]


# tracks and risers

def test_overlapping_segments_take_two_tracks(template, rules):
    placement, channels, routed = solve("latch", template, rules, LATCH_PITCH, 3.2)
    assert routed
    solved = channel.solution(placement, channels)
    q, qb = segment(solved, "Q", 1), segment(solved, "QB", 1)
    assert min(q["right"], qb["right"]) > max(q["left"], qb["left"])
    assert abs(q["y"] - qb["y"]) >= M1_PITCH


def test_riser_pushes_the_other_net_beyond_its_track(template, rules):
    """A rises from the nMOS row inside B's span and B falls from the pMOS row inside A's, so B lies above A."""
    placement, channels, routed = solve("riser", template, rules, LATCH_PITCH, 3.5)
    assert routed
    solved = channel.solution(placement, channels)
    a, b = segment(solved, "A", 1), segment(solved, "B", 1)
    assert b["y"] >= a["y"] + M1_PITCH
    assert b["left"] < a["left"] < b["right"] < a["right"]

    # with both nets held in the channel and B held below A, no routing exists
    placement, channels, _ = solve("riser", template, rules, LATCH_PITCH, 3.5)
    present_a, y_a, _, _ = channels.segments[("A", 1, "shared")]
    present_b, y_b, _, _ = channels.segments[("B", 1, "shared")]
    placement.add(present_a, present_b, y_b < y_a)
    assert not placement.check()


def test_latch_least_height_is_the_hand_count(template, rules):
    placement, channels, routed = solve("latch", template, rules, LATCH_PITCH, LATCH_LEAST_HEIGHT)
    assert routed
    assert channel.solution(placement, channels)["rows"] == [138, 362]
    _, _, routed = solve("latch", template, rules, LATCH_PITCH, LATCH_LEAST_HEIGHT - 0.005)
    assert not routed


def project(tmp_path, name):
    """A folder with the project's template, the channel case as a cell and its wells in the template."""
    work = tmp_path / name
    (work / "cells").mkdir(parents=True)
    (work / "templates").mkdir()
    shutil.copy(CASES / f"{name}.spice", work / "cells" / f"{name}.spice")
    shutil.copy(CASES / f"{name}.floorplan.toml", work / "cells" / f"{name}.floorplan.toml")
    text = (ROOT / "templates" / "sg13g2.toml").read_text()
    for key in ("nwell_edge", "psd_edge"):
        start = text.index(f"[{key}]\nvalue = {{ ")
        opening = text.index("{ ", start) + 2
        text = text[:opening] + f"{name} = {CHANNEL_CELLS[name]}, " + text[opening:]
    (work / "templates" / "sg13g2.toml").write_text(text)
    return work


def test_channel_one_step_low_is_unsat_in_a_fresh_process(tmp_path):
    work = project(tmp_path, "latch")
    low = round(LATCH_LEAST_HEIGHT - 0.005, 3)
    result = subprocess.run(GUSSET + ["place", "latch", "--pitch", str(LATCH_PITCH), "--height", str(low)],
                            cwd=work, capture_output=True, text=True)
    assert result.returncode == 2, result.stderr
    assert "floorplan unsat (proved) at 3.000 by 2.795 um" in result.stdout
    report = json.loads((work / "build" / "place" / "latch.json").read_text())
    assert report["result"] == "floorplan unsat" and 0 < report["rlimit_count"] < place.RLIMIT
    print(f"latch unsat at {low} um: rlimit count {report['rlimit_count']}")
    assert not (work / "build" / "place" / "latch.gds").exists()

    result = subprocess.run(GUSSET + ["place", "latch", "--pitch", str(LATCH_PITCH), "--height",
                                      str(LATCH_LEAST_HEIGHT)], cwd=work, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "routed at 3.000 by 2.800 um" in result.stdout
    assert (work / "build" / "place" / "latch.gds").exists()


def test_tiny_rlimit_gives_unknown_and_fails(template, rules):
    with pytest.raises(PlaceError, match=r"latch: z3 gave unknown .* at 3\.000 by 2\.800 um after rlimit count "
                                         r"\d+; the limit is 1000"):
        solve("latch", template, rules, LATCH_PITCH, LATCH_LEAST_HEIGHT, rlimit=1000)


# fixed placement against the joint model (design review H1)

def test_first_placement_too_low_routes_in_the_joint_model(template, rules):
    cell, plan = case("latch")
    label, placed = channel.two_stage(cell, template, rules, plan, LATCH_PITCH, LATCH_LEAST_HEIGHT)
    assert label == "not proved"
    assert placed["rows"] == [138, 334]
    _, _, routed = solve("latch", template, rules, LATCH_PITCH, LATCH_LEAST_HEIGHT)
    assert routed


@pytest.mark.parametrize("order", [1, -1])
def test_search_labels_that_size_routed_and_never_proved(tmp_path, monkeypatch, capsys, order):
    heights = (LATCH_LEAST_HEIGHT, round(LATCH_LEAST_HEIGHT - 0.005, 3))
    monkeypatch.setattr(cli, "SEARCH_PITCHES", (LATCH_PITCH,))
    monkeypatch.setattr(cli, "SEARCH_HEIGHTS", heights[::order])
    setup = cli.Setup("latch", root=project(tmp_path, "latch"))
    rows = cli.run_search(setup, jobs=1)
    results = {(row["pitch_um"], row["height_um"]): row["result"] for row in rows}
    assert results == {(3.0, 2.8): "routed", (3.0, 2.795): "floorplan unsat (proved)"}
    assert [row["height_um"] for row in rows] == [2.795, 2.8]
    assert "least routed size 3.00 by 2.80 um" in capsys.readouterr().out


def test_search_stops_on_unknown(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "SEARCH_PITCHES", (LATCH_PITCH,))
    monkeypatch.setattr(cli, "SEARCH_HEIGHTS", (LATCH_LEAST_HEIGHT,))
    setup = cli.Setup("latch", root=project(tmp_path, "latch"))
    with pytest.raises(PlaceError, match=r"latch: z3 gave unknown .* at 3\.000 by 2\.800 um after rlimit count"):
        cli.run_search(setup, rlimit=20_000, jobs=1)
    assert not (setup.root / "build" / "place" / "latch.search.json").exists()


# the least routed size of a search

def row(pitch, height, result):
    return dict(pitch_um=pitch, height_um=height, result=result)


@pytest.mark.parametrize("order", [1, -1])
def test_least_routed_takes_the_least_area(order):
    rows = [row(5.76, 5.04, "routed"), row(5.28, 5.46, "routed"), row(5.28, 5.04, "floorplan unsat (proved)")]
    assert cli.least_routed(rows[::order]) == rows[1]


@pytest.mark.parametrize("order", [1, -1])
def test_least_routed_breaks_an_area_tie_by_height(order):
    rows = [row(5.04, 5.28, "routed"), row(5.28, 5.04, "routed")]
    assert cli.least_routed(rows[::order]) == rows[1]


def test_least_routed_of_nothing_routed():
    assert cli.least_routed([row(5.28, 5.04, "rows unsat (proved)")]) is None
    assert cli.least_routed([]) is None


def test_search_list_is_in_order_of_area():
    sizes = cli.search_sizes((5.76, 5.28), (5.46, 5.04))
    assert sizes == [(5.28, 5.04), (5.28, 5.46), (5.76, 5.04), (5.76, 5.46)]


# nets the channel model refuses

def refused(tmp_path, template, rules, text, message):
    (tmp_path / "cell.spice").write_text(text)
    cell = netlist.read(tmp_path / "cell.spice")
    plan_text = "[[row]]\nchains = [[" + ", ".join(f'"{device.name}"' for device in cell.devices) + "]]\n"
    (tmp_path / "cell.floorplan.toml").write_text(plan_text)
    plan = floorplan.load(tmp_path / "cell.floorplan.toml", cell)
    with pytest.raises(PlaceError, match=message):
        channel.joint_model(cell, template, rules, plan, LATCH_PITCH, LATCH_LEAST_HEIGHT)


def test_port_on_metal1_alone_is_refused(tmp_path, template, rules):
    text = ".subckt latch A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n.ends latch\n"
    refused(tmp_path, template, rules, text, "port A would stay on Metal1 tracks")


def test_bitline_on_a_gate_is_refused(tmp_path, template, rules):
    text = ".subckt latch WBL Y VDD VSS\nMN0 Y WBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n.ends latch\n"
    refused(tmp_path, template, rules, text, "bitline WBL drives a gate")


def test_wordline_on_a_contact_is_refused(tmp_path, template, rules):
    text = ".subckt latch RWL VDD VSS\nMN0 RWL Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n.ends latch\n"
    refused(tmp_path, template, rules, text, "wordline RWL has a diffusion contact")


def test_joint_model_does_not_depend_on_the_hash_seed(tmp_path):
    counts = []
    for seed in ("0", "3"):
        work = project(tmp_path / seed, "riser")
        result = subprocess.run(GUSSET + ["place", "riser", "--pitch", str(LATCH_PITCH), "--height", "3.5"],
                                cwd=work, capture_output=True, text=True, env={**os.environ, "PYTHONHASHSEED": seed})
        assert result.returncode == 0, result.stderr
        counts.append(json.loads((work / "build" / "place" / "riser.json").read_text())["rlimit_count"])
    assert counts[0] == counts[1]


def test_z3_exception_names_the_cell_and_size(template, rules):
    cell, plan = case("latch")
    placement, _ = channel.joint_model(cell, template, rules, plan, LATCH_PITCH, LATCH_LEAST_HEIGHT)

    class Broken:
        def check(self):
            raise place.z3.Z3Exception("out of memory")

    placement.solver = Broken()
    with pytest.raises(PlaceError, match=r"latch: z3 failed \(out of memory\) at 3\.000 by 2\.800 um"):
        placement.check()
