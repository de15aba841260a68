from pathlib import Path

import klayout.db as db
import pytest

from gusset import draw, netlist, place, route

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "place"


def placed(name, template, rules, pitch):
    cell = netlist.read(CASES / f"{name}.spice")
    placement = place.PlacementModel(cell, template, rules=rules, pitch=pitch).build().solve()
    assert placement is not None
    placement["cell"] = name
    return cell, placement


@pytest.fixture(scope="module")
def inverter(template, rules):
    cell, placement = placed("inv", template, rules, 2.0)
    return cell, placement, route.Graph(placement, rules, template, cell.ports)


@pytest.fixture(scope="module")
def routed_inverter(inverter, kit, rules, template, tmp_path_factory):
    cell, placement, graph = inverter
    result = route.route(graph)
    gds = tmp_path_factory.mktemp("route") / "inv.gds"
    draw.draw_routed(placement, graph, result.trees, kit, rules, template, gds)
    return graph, result, gds


def drawn(gds, kit, name, purpose="drawing"):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    number, datatype = kit.layer(name, purpose)
    return db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()


# checks of one tree alone
def test_lone_stacked_via_is_refused(inverter):
    """Via1 and Via2 stacked on a contact and nothing else: both metal islands are under the least area."""
    _, _, graph = inverter
    contact = graph.pins["Y"][0][0]
    vias = [index for index, other in graph.adjacent[contact] if graph.edges[index].kind == "Via1"][:1]
    upper = graph.edges[vias[0]].b
    vias += [index for index, other in graph.adjacent[upper] if graph.edges[index].kind == "Via2"][:1]
    assert len(vias) == 2
    problems = route.check_tree(graph, "Y", vias)
    areas = {layer for layer, kind, _, _ in problems if kind == "area"}
    assert {"Metal2", "Metal3"} <= areas


def test_tree_with_its_wires_is_accepted(routed_inverter):
    graph, result, _ = routed_inverter
    for net, edges in result.trees.items():
        assert route.check_tree(graph, net, edges) == []


def test_same_net_notch_is_refused(inverter):
    """Two Metal1 wires of one net on neighbouring rows a few steps apart leave a gap under M1.b."""
    _, _, graph = inverter
    close = None
    for index, edge in enumerate(graph.edges):
        if edge.kind != "wire" or not graph.usable(index, "Y") or edge.shapes[0][0] != "Metal1":
            continue
        for other in graph.near[index]:
            if graph.edges[other].kind == "wire" and graph.edges[other].shapes[0][0] == "Metal1" \
                    and graph.usable(other, "Y"):
                close = (index, other)
                break
        if close:
            break
    assert close is not None
    kinds = {kind for _, kind, _, _ in route.check_tree(graph, "Y", list(close))}
    assert "space" in kinds


# the router
def test_router_gives_up_with_a_clear_message(inverter):
    """One iteration, no legalising pass and no exact window leave clashes: the build fails naming the cell and
    the nets."""
    _, _, graph = inverter
    with pytest.raises(route.RouteError, match=r"inv: router gave up after 1 iterations, 0 legalising passes "
                                               r"and 0 exact windows; nets left unrouted: \w"):
        route.route(graph, iterations=1, rounds=0, passes=0)


@pytest.fixture(scope="module")
def routed_nand(template, rules, kit, tmp_path_factory):
    cell, placement = placed("nand2", template, rules, 2.5)
    graph = route.Graph(placement, rules, template, cell.ports)
    result = route.route(graph)
    gds = tmp_path_factory.mktemp("route") / "nand2.gds"
    draw.draw_routed(placement, graph, result.trees, kit, rules, template, gds)
    return graph, result, gds


@pytest.mark.parametrize("routed", ["routed_inverter", "routed_nand"])
def test_routed_wires_keep_the_kit_spacing(routed, request, kit, rules):
    graph, _, gds = request.getfixturevalue(routed)
    for layer, width, space in (("Metal1", rules.m1_width, rules.m1_space),
                                ("Metal2", rules.m2_width, rules.m2_space),
                                ("GatPoly", rules.gate_width, rules.gate_space)):
        region = drawn(gds, kit, layer)
        scale = round(rules.grid / 0.001)
        assert region.space_check(space * scale, False, db.Region.Euclidian).is_empty(), layer
        assert region.width_check(width * scale, False, db.Region.Euclidian).is_empty(), layer
    for layer, least in (("Metal1", rules.m1_area), ("Metal2", rules.m2_area)):
        for polygon in drawn(gds, kit, layer).each():
            assert polygon.area() * 1e-6 >= least - 1e-9, layer


def test_drawn_length_of_a_net_matches_its_tree(routed_inverter, kit, rules):
    """Second calculation: Metal1 wire length of Y summed over its tree edges, against the drawn area over the
    wire width, with the contact landings taken off."""
    graph, result, gds = routed_inverter
    wires = [graph.edges[index] for index in result.trees["Y"] if graph.edges[index].kind == "wire"
             and graph.edges[index].shapes[0][0] == "Metal1"]
    assert wires
    length = 0
    for edge in wires:
        _, x0, y0 = graph.xy(edge.a)
        _, x1, y1 = graph.xy(edge.b)
        length += abs(x1 - x0) + abs(y1 - y0)
    scale = round(rules.grid / 0.001)
    metal = drawn(gds, kit, "Metal1")
    landings = db.Region()
    for net, layer, box in graph.fixed:
        if net == "Y" and layer == "Metal1":
            landings.insert(db.Box(*[value * scale for value in box]))
    net_metal = metal.interacting(landings)
    extra = (net_metal - landings).area() / (rules.m1_width * scale)
    assert abs(extra - length * scale) <= 2 * rules.m1_width * scale


def test_tree_that_leaves_pins_apart_is_refused(inverter, routed_inverter):
    _, _, graph = inverter
    _, result, _ = routed_inverter
    assert not any(kind == "open" for _, kind, _, _ in route.check_tree(graph, "Y", result.trees["Y"]))
    kinds = {kind for _, kind, _, _ in route.check_tree(graph, "Y", result.trees["Y"][:1])}
    assert "open" in kinds


def test_gates_of_a_poly_port_are_joined_not_each_taken_to_metal1(routed_nand):
    """B has two gates on separate poly and no template line. A Metal1 stub on each gate reaches Metal1 but
    leaves the gates apart, which the kit's LVS found in a NAND drawn before this check existed."""
    graph, result, _ = routed_nand
    assert "B" in graph.metal1_needed
    assert len(graph.pins["B"]) == 2
    assert route.check_tree(graph, "B", result.trees["B"]) == []

    stubs = []
    for group in graph.pins["B"]:
        stubs += [index for node in group for index, _ in graph.adjacent[node]
                  if graph.edges[index].kind == "Cont" and graph.usable(index, "B")][:1]
    assert len(stubs) == 2
    kinds = {kind for _, kind, _, _ in route.check_tree(graph, "B", stubs)}
    assert "open" in kinds


def test_poly_port_that_never_reaches_metal1_is_refused(inverter, routed_inverter):
    """The inverter's input is one poly line. Poly wire beside it joins no new pin but reaches no Metal1 for the
    label either, so the tree is open, while the routed tree is whole."""
    _, _, graph = inverter
    _, result, _ = routed_inverter
    assert graph.pins["A"] and "A" in graph.metal1_needed
    assert route._open_pins(graph, "A", result.trees["A"]) == 0
    poly = sorted({index for group in graph.pins["A"] for node in group for index, _ in graph.adjacent[node]
                   if graph.edges[index].kind == "wire" and graph.edges[index].shapes[0][0] == "GatPoly"
                   and graph.usable(index, "A")})
    assert poly
    assert route._open_pins(graph, "A", poly) == 1
    assert any(kind == "open" for _, kind, _, _ in route.check_tree(graph, "A", poly))
