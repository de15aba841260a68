import dataclasses

import klayout.db as db
import pytest

from gusset import draw
from gusset.draw import DrawError, _contacts_along
from gusset.template import Template, TemplateError

TAPS = tuple(draw.TAP_VARIANTS)
GRID_NM = 5


def nm(um):
    return round(um * 1000)


def steps(centres):
    return [after - before for before, after in zip(centres, centres[1:])]


def with_value(template, key, value):
    entries = dict(template._entries)
    entries[key] = dataclasses.replace(entries[key], value=value)
    return Template(template.path, entries)


def read_tap(kit, rules, template, name, directory):
    """Frame, Cont boxes and Activ boxes of a drawn tap, in nm."""
    path = draw.draw_tap(kit, rules, template, name, directory / f"{name}.gds")
    layout = db.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(0.001)
    cell = layout.top_cell()

    def boxes(layer, purpose="drawing"):
        index = layout.find_layer(*kit.layer(layer, purpose))
        assert index is not None, f"{name}: no {layer} {purpose} shapes"
        return [shape.box for shape in cell.shapes(index).each()]

    (frame,) = boxes("prBoundary", "boundary")
    return frame, boxes("Cont"), boxes("Activ")


@pytest.fixture
def limits(rules, template):
    least = (rules.cnt + rules.cnt_space) * GRID_NM
    return least, nm(template.um("guard_ring_contact_pitch")), nm(template.um("guard_ring_end_contact"))


def check_spread(gaps, least, pitch):
    assert gaps, "no step to check"
    assert max(gaps) <= pitch
    assert min(gaps) >= least
    assert max(gaps) - min(gaps) <= GRID_NM


# horizontal bars along the slice edges

@pytest.mark.parametrize("name", TAPS)
def test_edge_bars(kit, rules, template, limits, tmp_path, name):
    least, pitch, end = limits
    frame, contacts, _ = read_tap(kit, rules, template, name, tmp_path)
    guard = nm(template.um("guard_ring_width"))
    centres = [box.center() for box in contacts]
    assert all(point.x % GRID_NM == 0 and point.y % GRID_NM == 0 for point in centres)

    bars = [sorted(point.x for point in centres if point.y < frame.bottom + guard)]
    if name == "gus_tap_row":
        bars.append(sorted(point.x for point in centres if point.y > frame.top - guard))
    for bar in bars:
        assert len(bar) >= 2
        for distance in (bar[0] - frame.left, frame.right - bar[-1]):
            assert least / 2 <= distance <= end
        check_spread(steps(bar), least, pitch)

        # a copy abutted on the right
        join = frame.width() - bar[-1] + bar[0]
        assert least <= join <= pitch
        assert join == 2 * end


def test_column_tap_steps(kit, rules, template, tmp_path):
    frame, contacts, _ = read_tap(kit, rules, template, "gus_tap_column", tmp_path)
    bar = sorted(box.center().x for box in contacts)
    assert frame.width() == 5280
    assert len(bar) == 11
    gaps = steps(bar)
    assert sorted(set(gaps)) == [475, 480]
    assert gaps.count(475) == 4


def test_row_tap_vertical_bars(kit, rules, template, limits, tmp_path):
    least, pitch, end = limits
    frame, contacts, actives = read_tap(kit, rules, template, "gus_tap_row", tmp_path)
    vertical = [box for box in actives if box.height() > box.width()]
    assert len(vertical) == 2
    guard = nm(template.um("guard_ring_width"))
    for bar in vertical:
        inside = sorted(box.center().y for box in contacts if bar.contains(box.center()))
        assert inside, f"no contact on the bar {bar}"
        assert len({box.center().x for box in contacts if bar.contains(box.center())}) == 1
        check_steps = steps(inside)
        assert all(least <= step <= pitch for step in check_steps)

        # one end joins a horizontal bar, whose nearest contact is the first neighbour
        below = bar.bottom < frame.height() // 2
        joined = [box.center() for box in contacts
                  if (box.center().y < guard if below else box.center().y > frame.top - guard)]
        first = db.Point(bar.center().x, inside[0] if below else inside[-1])
        nearest = min(first.distance(point) for point in joined)
        assert least <= nearest <= pitch

        # the other end is free
        free = bar.top - inside[-1] if below else inside[0] - bar.bottom
        assert (rules.cnt // 2 + rules.cnt_act) * GRID_NM <= free <= end


def test_stem_example():
    # the row tap's well bar: 1.22 um from the top bar's contact line to its free end
    assert draw._stem_contacts("bar", 244, 100, 92, 50, 15, 68, 0.005) == [68, 136, 204]


def test_stem_steps_in_both_orders_of_the_limits():
    # the shorter of the join diagonal's limit and the pitch bounds every step
    for first, pitch in ((92, 100), (100, 92)):
        centres = draw._stem_contacts("bar", 596, pitch, first, 50, 15, 68, 0.005)
        assert max(steps([0] + centres)) <= 92
        assert 596 - centres[-1] == 50


def test_stem_with_no_count():
    with pytest.raises(DrawError, match=r"bar: no count of contacts fits a 0\.400 um bar"):
        draw._stem_contacts("bar", 80, 100, 92, 50, 15, 68, 0.005)


# spreading helper, in grid steps

def test_spread_example():
    centres = _contacts_along("gus_tap_row", 324, 100, 50, 68, 0.005)
    assert centres[0] == 50 and centres[-1] == 274
    assert sorted(set(steps(centres))) == [74, 75]


def test_count_just_past_pitch():
    at_limit = _contacts_along("bar", 1100, 100, 50, 68, 0.005)
    assert len(steps(at_limit)) == 10
    assert set(steps(at_limit)) == {100}

    past = _contacts_along("bar", 1101, 100, 50, 68, 0.005)
    assert len(steps(past)) == 11
    assert max(steps(past)) <= 100
    assert past[-1] == 1051


def test_no_count_fits():
    with pytest.raises(DrawError, match=r"gus_tap_column: .*5\.280 um"):
        _contacts_along("gus_tap_column", 1056, 60, 50, 68, 0.005)

    # one step is over the pitch and two are under Cnt.b
    with pytest.raises(DrawError, match=r"gus_tap_row: .*1\.040 um"):
        _contacts_along("gus_tap_row", 208, 100, 50, 68, 0.005)


def test_pitch_and_least_in_both_orders():
    assert len(_contacts_along("bar", 1056, 100, 50, 68, 0.005)) == 11
    with pytest.raises(DrawError):
        _contacts_along("bar", 1056, 68, 50, 100, 0.005)


# template values that break the join, and missing or garbled input

@pytest.mark.parametrize("end", [0.165, 0.255])
def test_end_contact_past_join_limits(kit, rules, template, tmp_path, end):
    changed = with_value(template, "guard_ring_end_contact", end)
    with pytest.raises(DrawError, match="gus_tap_column: .*across a join"):
        draw.draw_tap(kit, rules, changed, "gus_tap_column", tmp_path / "tap.gds")
    assert not (tmp_path / "tap.gds").exists()


def test_end_contact_at_join_limits(kit, rules, template, tmp_path):
    for end in (0.17, 0.25):
        changed = with_value(template, "guard_ring_end_contact", end)
        draw.draw_tap(kit, rules, changed, "gus_tap_column", tmp_path / "tap.gds")


def test_missing_end_contact(kit, rules, template, tmp_path):
    entries = dict(template._entries)
    del entries["guard_ring_end_contact"]
    with pytest.raises(TemplateError, match="guard_ring_end_contact"):
        draw.draw_tap(kit, rules, Template(template.path, entries), "gus_tap_column", tmp_path / "tap.gds")


def test_unknown_tap(kit, rules, template, tmp_path):
    with pytest.raises(DrawError, match="gus_tap_colum: not a tap slice"):
        draw.draw_tap(kit, rules, template, "gus_tap_colum", tmp_path / "tap.gds")
