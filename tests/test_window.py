from types import SimpleNamespace

import pytest

from gusset import window
from gusset.route import Edge, Graph, LAYERS, RouteError, Router, check_tree, route
from gusset.window import solve_window

PITCH = 20
WIDTH = 10
LIMIT = 10.0


class Lattice(Graph):
    """Metal1 wires between neighbouring points of a square grid, with a fixed pad of its net on every pin.
    Conflicts and blocked nets come from the routing graph's own code."""

    def __init__(self, columns, rows, pins, holes=(), space=10, area=0.0, spine=None):
        self.cell = "lattice"
        self.rules = SimpleNamespace(grid=0.005, m1_wide_run=10 ** 9, m2_wide_run=10 ** 9)
        self.metal = {"Metal1": dict(width=WIDTH, space=space, wide=10 ** 9, wide_space=space, area=area, hole=0.0)}
        self.cut = {}
        self.nx, self.ny = columns, rows
        self.xs = [PITCH * i for i in range(columns)]
        self.ys = [PITCH * j for j in range(rows)]
        half = WIDTH // 2
        self.nets = list(pins)
        self.pins = {net: [[self.node(1, i, j)] for i, j in points] for net, points in pins.items()}
        self.metal1_needed = {}
        self.fixed = [(net, "Metal1", (PITCH * i - half, PITCH * j - half, PITCH * i + half, PITCH * j + half))
                      for net, points in pins.items() for i, j in points]

        points = [(i, j) for i in range(columns) for j in range(rows) if (i, j) not in holes]
        self.edges = []
        self.adjacent = {self.node(1, i, j): [] for i, j in points}
        for i, j in points:
            for k, l in ((i + 1, j), (i, j + 1)):
                if (k, l) in points:
                    self._add("wire", self.node(1, i, j), self.node(1, k, l),
                              (PITCH * i - half, PITCH * j - half, PITCH * k + half, PITCH * l + half), PITCH)

        # one spine wire up a column; its members differ in cost, so the cheapest must carry the whole wire
        if spine is not None:
            net, column = spine
            virtual = len(LAYERS) * columns * rows
            self.adjacent[virtual] = []
            self.pins[net].append([virtual])
            box = (PITCH * column - half, -half, PITCH * column + half, PITCH * (rows - 1) + half)
            self.spine_net = {}
            for j in range(rows):
                self.spine_net[len(self.edges)] = net
                self._add("Spine", virtual, self.node(1, column, j), box, 100 if j == 0 else 200)
        self._positions()
        self._conflicts()
        self._halo()

    def _add(self, kind, a, b, box, cost):
        self.adjacent[a].append((len(self.edges), b))
        self.adjacent[b].append((len(self.edges), a))
        self.edges.append(Edge(kind, a, b, [("Metal1", box)], float(cost)))


def joined(graph, net, edges):
    groups = [set(group) for group in graph.pins[net]]
    reached = set(groups[0])
    while True:
        grown = set(reached)
        for index in edges:
            edge = graph.edges[index]
            if edge.a in grown or edge.b in grown:
                grown |= {edge.a, edge.b}
        for group in groups:
            if group & grown:
                grown |= group
        if grown == reached:
            return all(group <= reached for group in groups)
        reached = grown


def first_pass(graph):
    router = Router(graph)
    router.iterate(1)
    assert router.clashes()
    return router


# cross: A left to right, B bottom to top, both only through the centre
def cross():
    holes = {(0, 0), (2, 0), (0, 2), (2, 2)}
    return Lattice(3, 3, {"A": [(0, 1), (2, 1)], "B": [(1, 0), (1, 2)]}, holes=holes)


# the same on a 7 by 7 grid, which presolve alone does not settle
def wide_cross():
    return Lattice(7, 7, {"A": [(0, 3), (6, 3)], "B": [(3, 0), (3, 6)]})


# B's bottom row is cut at column 2, so B must climb through row 1 and A must move up to row 2
def detour(area=0.0):
    return Lattice(5, 3, {"A": [(0, 1), (4, 1)], "B": [(1, 0), (3, 0)]}, holes={(2, 0)}, area=area)


def along(graph, points):
    """Edge ids of a path through grid points (column, row) on Metal1."""
    edges = []
    for (i, j), (k, l) in zip(points, points[1:]):
        a, b = graph.node(1, i, j), graph.node(1, k, l)
        edges += [index for index, other in graph.adjacent[a] if other == b]
    return sorted(edges)


def clashing_detour(graph):
    """The detour's nets both on row 1, as a router that minds no other net would leave them."""
    router = Router(graph)
    router.trees["A"] = along(graph, [(0, 1), (1, 1), (2, 1), (3, 1), (4, 1)])
    router.trees["B"] = along(graph, [(1, 0), (1, 1), (2, 1), (3, 1), (3, 0)])
    router.rebuild()
    assert router.clashes()
    return router


def test_cross_is_infeasible():
    graph = cross()
    outcome = solve_window(graph, first_pass(graph), LIMIT)
    assert outcome["status"] == "INFEASIBLE"
    assert outcome["nets"] == ["A", "B"]


def test_cross_fails_the_route():
    outcomes = []

    def recorded(graph, router, limit):
        outcomes.append(solve_window(graph, router, limit))
        return outcomes[-1]

    with pytest.raises(RouteError, match="nets left unrouted: A, B"):
        route(cross(), iterations=2, rounds=2, solve_window=recorded)
    assert [outcome["status"] for outcome in outcomes] == ["INFEASIBLE", "INFEASIBLE"]


def test_detour_is_solved():
    graph = detour()
    router = clashing_detour(graph)
    outcome = solve_window(graph, router, LIMIT)
    assert outcome["status"] == "OPTIMAL"
    router.trees.update(outcome["trees"])
    assert router.clashes() == []
    for net in graph.nets:
        assert joined(graph, net, router.trees[net])
        assert check_tree(graph, net, router.trees[net]) == []
    assert len(outcome["trees"]["A"]) == 6


def test_tiny_limit_is_not_a_result():
    graph = detour()
    outcome = solve_window(graph, clashing_detour(graph), 1e-9)
    assert outcome["status"] not in ("OPTIMAL", "FEASIBLE", "INFEASIBLE")
    with pytest.raises(RouteError, match="ended UNKNOWN"):
        route(wide_cross(), iterations=1, rounds=1, window_limit=1e-9, solve_window=solve_window)


# 0.025 um2 of Metal1 is 1000 steps2; B's shortest tree has 900, so it needs a stub at one end
def test_refused_tree_is_cut():
    graph = detour(area=0.025)
    outcome = solve_window(graph, clashing_detour(graph), LIMIT)
    assert outcome["status"] == "OPTIMAL"
    assert outcome["cuts"] >= 1
    assert len(outcome["trees"]["B"]) == 5
    for net in graph.nets:
        assert joined(graph, net, outcome["trees"][net])
        assert check_tree(graph, net, outcome["trees"][net]) == []


def test_cuts_run_out(monkeypatch):
    monkeypatch.setattr(window, "CUT_ROUNDS", 0)
    graph = detour(area=0.025)
    outcome = solve_window(graph, clashing_detour(graph), LIMIT)
    assert outcome["status"] == "INFEASIBLE"
    assert "trees" not in outcome
    assert outcome["refused"].keys() == {"B"}
    assert "check_tree refused" in outcome["note"]


def test_spine_joins_its_whole_column():
    graph = Lattice(3, 4, {"S": [(2, 3)]}, spine=("S", 0))
    spines = [index for index, edge in enumerate(graph.edges) if edge.kind == "Spine"]

    # a clash of the top member with itself opens the window
    router = SimpleNamespace(trees={"S": [spines[-1]]}, failed={}, clashes=lambda: [(spines[-1], spines[-1])])
    outcome = solve_window(graph, router, LIMIT)
    assert outcome["status"] == "OPTIMAL"
    tree = [graph.edges[index] for index in outcome["trees"]["S"]]
    assert [edge.cost for edge in tree if edge.kind == "Spine"] == [100]
    assert sum(edge.cost for edge in tree) == 100 + 2 * PITCH


def test_cliques_cover_every_conflict():
    graph = Lattice(4, 4, {"A": [(0, 0)]}, space=12)
    neighbours = {index: set(found) - {index} for index, found in enumerate(graph.conflicts)}
    cliques = window._cliques(neighbours)
    for clique in cliques:
        assert all(b in neighbours[a] for a in clique for b in clique if a != b)
    covered = {(a, b) for clique in cliques for a in clique for b in clique}
    assert all((a, b) in covered for a, others in neighbours.items() for b in others)


def test_spine_is_open_to_its_own_net_only():
    """Any other net could otherwise pass through the spine's node from one column to another."""
    graph = Lattice(3, 4, {"S": [(2, 3)], "T": [(1, 0), (1, 3)]}, spine=("S", 0))
    spines = [index for index, edge in enumerate(graph.edges) if edge.kind == "Spine"]
    assert spines
    assert all(graph.usable(index, "S") for index in spines)
    assert not any(graph.usable(index, "T") for index in spines)
