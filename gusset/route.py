"""Routing stage: a graph from the placement, a negotiated-congestion router and exact CP-SAT windows.

Lengths are in grid steps of the kit (5 nm), as in the placement.
"""

import heapq
import math
import re
import time
from dataclasses import dataclass, field

import klayout.db as db
import numpy

from .draw import poly_shapes
from .place import STORAGE, SUPPLIES

METALS = ("Metal1", "Metal2", "Metal3")
LAYERS = ("GatPoly",) + METALS
CUTS = {"Cont": ("GatPoly", "Metal1"), "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}

# via landings: end caps of the lower and upper metal along x or y
ORIENTATIONS = {"Via1": (("x", "y"), ("y", "y")), "Via2": (("y", "x"), ("y", "y"))}

# grid: near columns and rows merge, and gaps are filled
MERGE = 12
FILL_X = 60
FILL_Y = 50

# router settings, all counts
ITERATIONS = 12
LEGAL_PASSES = 30
ROUNDS = 1
ROUND_ITERATIONS = 6
WINDOW_LIMIT = 60.0
TREE_ATTEMPTS = 4
AREA_STEPS = 8
PATH_MEMORY = 6
SEARCH_LABELS = 40000
GUESS_WEIGHT = 1.5

# negotiation
PRESENT_START = 0.5
PRESENT_GROWTH = 1.5
PRESENT_LIMIT = 100.0
HISTORY_STEP = 1.0
HISTORY_WEIGHT = 60.0
LEGAL_HISTORY = 2.0
WINDOW_HISTORY = 4.0
CHECK_PENALTY = 300.0

# base costs: a cut is worth about 0.3 um of Metal1, poly costs twice and Metal2 across three times
VIA_COST = 60
CONT_COST = 150
SPINE_COST = 200
NEAR_COST = 200
HALO_PIN = 40
HALO_COST = 150
WIRE_FACTOR = {("GatPoly", "h"): 2.0, ("GatPoly", "v"): 2.0, ("Metal1", "h"): 1.0, ("Metal1", "v"): 1.0,
               ("Metal2", "v"): 1.2, ("Metal2", "h"): 3.0, ("Metal3", "h"): 2.0, ("Metal3", "v"): 6.0}


class RouteError(Exception):
    pass


@dataclass
class Edge:
    kind: str            # "wire", "Cont", "Via1", "Via2" or "Spine"
    a: int
    b: int
    shapes: list         # [(layer, (x0, y0, x1, y1))]
    cost: float
    blocked: frozenset = frozenset()
    near: frozenset = frozenset()     # nets whose fixed shapes it comes near without touching
    near_poly: frozenset = frozenset()


@dataclass
class RouteResult:
    cell: str
    trees: dict                      # net -> sorted edge ids
    iterations: int
    rounds: list = field(default_factory=list)
    seconds: float = 0.0


def _fill(values, low, high, gap):
    """Sorted unique values with extra points so that no two neighbours are more than gap apart."""
    points = sorted({value for value in values if low <= value <= high} | {low, high})
    filled = []
    for a, b in zip(points, points[1:]):
        filled.append(a)
        count = math.ceil((b - a) / gap)
        filled.extend(a + round(k * (b - a) / count) for k in range(1, count))
    filled.append(points[-1])
    return sorted(set(filled))


def _merge(groups, distance):
    """Values of the groups in order of precedence, leaving out any closer than distance to one kept."""
    kept = []
    for group in groups:
        for value in sorted(set(group)):
            if all(abs(value - other) >= distance for other in kept):
                kept.append(value)
    return kept


def _gap(a, b):
    """The rectangle between two boxes that do not touch."""
    x0, x1 = (a[2], b[0]) if a[2] <= b[0] else (b[2], a[0]) if b[2] <= a[0] else (max(a[0], b[0]), min(a[2], b[2]))
    y0, y1 = (a[3], b[1]) if a[3] <= b[1] else (b[3], a[1]) if b[3] <= a[1] else (max(a[1], b[1]), min(a[3], b[3]))
    return (x0, y0, x1, y1)


def _covers(box, gap):
    return box[0] <= gap[0] and box[1] <= gap[1] and box[2] >= gap[2] and box[3] >= gap[3]


def box_distance(a, b):
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return math.hypot(dx, dy)


class Graph:
    """Nodes on columns and rows of the slice, on GatPoly and Metal1 to Metal3, with wires and cuts as edges."""

    def __init__(self, placement, rules, template, ports):
        self.cell = placement["cell"]
        self.rules = rules
        self.width, self.height = placement["width"], placement["height"]
        self.placement = placement
        r = rules
        g = rules.grid
        self.metal = {
            "GatPoly": dict(width=r.gate_width, space=r.gate_space, wide=10 ** 9, wide_space=r.gate_space,
                            area=r.gate_area, hole=0.0),
            "Metal1": dict(width=r.m1_width, space=r.m1_space, wide=r.m1_wide, wide_space=r.m1_wide_space,
                           area=r.m1_area, hole=r.m1_hole),
            "Metal2": dict(width=r.m2_width, space=r.m2_space, wide=r.m2_wide, wide_space=r.m2_wide_space,
                           area=r.m2_area, hole=r.m2_hole),
            "Metal3": dict(width=r.m2_width, space=r.m2_space, wide=r.m2_wide, wide_space=r.m2_wide_space,
                           area=r.m2_area, hole=r.m2_hole),
        }
        self.cut = {
            "Cont": dict(size=r.cnt, space=r.cnt_space, lower_enc=r.cnt_poly_enc, upper_enc=0, end=r.m1_end),
            "Via1": dict(size=r.v1, space=r.v1_space, lower_enc=r.v1_enc, upper_enc=r.m2_enc, end=r.v1_end),
            "Via2": dict(size=r.v2, space=r.v2_space, lower_enc=r.v2_enc, upper_enc=r.m2_enc, end=r.v2_end),
        }
        self.fixed = []          # (net, layer, box)
        self.pins = {}           # net -> [sorted node ids of one pin]
        self.labels = {}         # net -> (layer, box) where the port label goes
        self.metal1_needed = {}  # port net with poly pins alone -> the Metal1 nodes, any one of which it must reach
        self.nets_of_cell = sorted({n for d in placement["devices"].values() for n in (d["gate"], d["left"],
                                                                                         d["right"])}
                                   | {region["net"] for region in placement["regions"]})
        self.ports = list(ports)
        self._lines(template)
        self._grid()
        self._nodes()
        self._edges()
        self._pins()
        self._conflicts()
        self._halo()

    # fixed wires of the template and the placement's own Metal1
    def _lines(self, template):
        r, g = self.rules, self.rules.grid
        width, height = self.width, self.height
        rail = self.placement["rail"]
        nets = set(self.nets_of_cell)
        if "VSS" in nets:
            self.fixed.append(("VSS", "Metal1", (0, 0, width, rail)))
            self.labels["VSS"] = ("Metal1", (0, 0, width, rail))
        if "VDD" in nets:
            self.fixed.append(("VDD", "Metal1", (0, height - rail, width, height)))
            self.labels["VDD"] = ("Metal1", (0, height - rail, width, height))
        half2 = r.m2_width // 2
        self.bitlines = dict(self.placement.get("bitlines", {}))
        for net, x in sorted(self.bitlines.items()):
            box = (x - half2, 0, x - half2 + r.m2_width, height)
            self.fixed.append((net, "Metal2", box))
            self.labels[net] = ("Metal2", box)

        # wordlines: a cell net on a track is a Metal3 line across the slice; numbered tracks of a
        # cell port are reached by a via that the tiler places on a Metal2 spine of that port
        self.wordlines = {}
        self.spines = {}
        tracks = template.tracks("wordlines") if template is not None else {}
        for name, y in sorted(tracks.items()):
            y = round(y / g)
            box = (0, y - half2, width, y - half2 + r.m2_width)
            if name in nets:
                self.wordlines[name] = y
                self.fixed.append((name, "Metal3", box))
                self.labels[name] = ("Metal3", box)
                continue
            base = re.sub(r"\d+$", "", name)
            if base != name and base in nets:
                self.spines.setdefault(base, []).append(y)
            self.fixed.append((f"<{name}>", "Metal3", box))

        # placed contacts and their least Metal1
        hx, hy = r.contact_landing
        rows = {row["slot"]: row for row in self.placement["rows"]}
        self.contacts = []
        for region in self.placement["regions"]:
            if region["contact"] is None:
                continue
            row = rows[region["row"]]
            cy = row["y"] + row["w"] // 2
            cx = region["contact"]
            self.contacts.append((region["net"], cx, cy))
            self.fixed.append((region["net"], "Metal1", (cx - hx, cy - hy, cx + hx, cy + hy)))
            self.fixed.append((region["net"], "Cont", (cx - r.cnt // 2, cy - r.cnt // 2, cx - r.cnt // 2 + r.cnt,
                                                       cy - r.cnt // 2 + r.cnt)))
        self.pads = []
        for name, device in sorted(self.placement["devices"].items()):
            pad = device["pad"]
            if pad["line_to"] is not None and pad["side"] != "above":
                continue
            self.pads.append((device["gate"], pad["x"], pad["y"]))

        # placed poly, and Activ that a poly wire keeps Gat.d from
        for net, box in poly_shapes(self.placement, r):
            self.fixed.append((net, "GatPoly", box))
        guard = self.placement["guard"]
        self.fixed.append(("<Activ>", "Activ", (0, 0, self.width, guard)))
        self.fixed.append(("<Activ>", "Activ", (0, self.height - guard, self.width, self.height)))
        for active in self.placement["actives"]:
            row = rows[active["row"]]
            self.fixed.append(("<Activ>", "Activ", (active["x0"], row["y"], active["x1"], row["y"] + row["w"])))
        self.gate_ends = []
        reach = r.gate_act + r.gate_width // 2
        for name, device in sorted(self.placement["devices"].items()):
            row = rows[device["row"]]
            self.gate_ends.append((device["x"] + device["l"] // 2, row["y"] - reach, row["y"] + row["w"] + reach))

    def _grid(self):
        """Columns and rows at the fixed lines, contacts, poly contacts and gate ends, in that order of
        precedence where two lie closer than MERGE, then filled to at most FILL apart."""
        rail = self.placement["rail"]
        xs = [list(self.bitlines.values()), [x for _, x, _ in self.contacts], [x for _, x, _ in self.pads],
              [x for x, _, _ in self.gate_ends]]
        ys = [list(self.wordlines.values()) + [rail // 2, self.height - rail // 2],
              [y for _, _, y in self.contacts], [y for _, _, y in self.pads],
              [y for _, low, high in self.gate_ends for y in (low, high)]]
        low_x = self.rules.m1_edge + self.rules.m1_width // 2
        self.xs = _fill(_merge(xs, MERGE), low_x, self.width - low_x, FILL_X)
        self.ys = _fill(_merge(ys, MERGE), rail // 2, self.height - rail // 2, FILL_Y)
        self.snap_x = {x: min(self.xs, key=lambda c: (abs(c - x), c)) for group in xs for x in group}
        self.snap_y = {y: min(self.ys, key=lambda c: (abs(c - y), c)) for group in ys for y in group}

    # nodes on every layer at every column and row, and one node for each spine
    def _nodes(self):
        self.nx, self.ny = len(self.xs), len(self.ys)
        self.col = {x: i for i, x in enumerate(self.xs)}
        self.row = {y: j for j, y in enumerate(self.ys)}
        self.exists = set()
        for i in range(self.nx):
            for j in range(self.ny):
                for k in range(len(LAYERS)):
                    self.exists.add(self.node(k, i, j))
        self._positions()
        self.spine_nodes = {}
        for number, net in enumerate(sorted(self.spines)):
            self.spine_nodes[net] = len(LAYERS) * self.nx * self.ny + number
            self.exists.add(self.spine_nodes[net])

    def _positions(self):
        self.plain_nodes = len(LAYERS) * self.nx * self.ny
        self.node_x = [0] * self.plain_nodes
        self.node_y = [0] * self.plain_nodes
        for node in range(self.plain_nodes):
            _, i, j = self.where(node)
            self.node_x[node], self.node_y[node] = self.xs[i], self.ys[j]

    def target_boxes(self, targets):
        """Bounding boxes of the target nodes by layer-free position, for the search's distance guess."""
        groups = {}
        for node, group in targets.items():
            if node >= self.plain_nodes:
                return [(-10 ** 9, -10 ** 9, 10 ** 9, 10 ** 9)]
            groups.setdefault(group, []).append(node)
        boxes = []
        for nodes in groups.values():
            xs = [self.node_x[node] for node in nodes]
            ys = [self.node_y[node] for node in nodes]
            boxes.append((min(xs), min(ys), max(xs), max(ys)))
        return boxes or [(-10 ** 9, -10 ** 9, 10 ** 9, 10 ** 9)]

    def node(self, layer, i, j):
        return (layer * self.nx + i) * self.ny + j

    def where(self, node):
        layer, rest = divmod(node, self.nx * self.ny)
        i, j = divmod(rest, self.ny)
        return layer, i, j

    def xy(self, node):
        layer, i, j = self.where(node)
        return LAYERS[layer], self.xs[i], self.ys[j]

    def _inside(self, layer, box):
        """Routed shapes stay half a space inside the slice, so any neighbour may abut."""
        if layer in self.metal:
            margin = math.ceil(self.metal[layer]["space"] / 2)
        else:
            margin = math.ceil(self.cut[layer]["space"] / 2)
        return (box[0] >= margin and box[1] >= margin and box[2] <= self.width - margin
                and box[3] <= self.height - margin)

    def _edges(self):
        self.edges = []
        self.adjacent = {node: [] for node in self.exists}

        def add(kind, a, b, shapes, cost):
            if not all(self._inside(layer, box) for layer, box in shapes):
                return
            index = len(self.edges)
            self.edges.append(Edge(kind, a, b, shapes, cost))
            self.adjacent[a].append((index, b))
            self.adjacent[b].append((index, a))

        for k, layer in ((0, "GatPoly"), (1, "Metal1"), (2, "Metal2"), (3, "Metal3")):
            half = self.metal[layer]["width"] // 2
            w = self.metal[layer]["width"]
            for i in range(self.nx):
                for j in range(self.ny):
                    a = self.node(k, i, j)
                    if a not in self.exists:
                        continue
                    x, y = self.xs[i], self.ys[j]
                    if i + 1 < self.nx and self.node(k, i + 1, j) in self.exists:
                        x1 = self.xs[i + 1]
                        add("wire", a, self.node(k, i + 1, j),
                            [(layer, (x - half, y - half, x1 - half + w, y - half + w))],
                            (x1 - x) * WIRE_FACTOR[(layer, "h")])
                    if j + 1 < self.ny and self.node(k, i, j + 1) in self.exists:
                        y1 = self.ys[j + 1]
                        add("wire", a, self.node(k, i, j + 1),
                            [(layer, (x - half, y - half, x - half + w, y1 - half + w))],
                            (y1 - y) * WIRE_FACTOR[(layer, "v")])

        # poly contacts anywhere, with the poly pad and the Metal1 end caps along x or y
        r = self.rules
        half, pad_half = r.cnt // 2, r.poly_pad // 2
        for i, x in enumerate(self.xs):
            for j, y in enumerate(self.ys):
                cut_box = (x - half, y - half, x - half + r.cnt, y - half + r.cnt)
                pad = (x - pad_half, y - pad_half, x - pad_half + r.poly_pad, y - pad_half + r.poly_pad)
                for long in ("x", "y"):
                    add("Cont", self.node(0, i, j), self.node(1, i, j),
                        [("Cont", cut_box), ("GatPoly", pad), ("Metal1", _landing(cut_box, 0, r.m1_end, long))],
                        CONT_COST)

        self._spine_edges(add)

        # vias in four orientations: each landing has its end caps along x or along y
        for kind, (lower, upper) in (("Via1", ("Metal1", "Metal2")), ("Via2", ("Metal2", "Metal3"))):
            cut = self.cut[kind]
            k_low, k_up = LAYERS.index(lower), LAYERS.index(upper)
            half = cut["size"] // 2
            for i in range(self.nx):
                for j in range(self.ny):
                    a, b = self.node(k_low, i, j), self.node(k_up, i, j)
                    if a not in self.exists or b not in self.exists:
                        continue
                    x, y = self.xs[i], self.ys[j]
                    cut_box = (x - half, y - half, x - half + cut["size"], y - half + cut["size"])
                    for low_long, up_long in ORIENTATIONS[kind]:
                        if True:
                            shapes = [(kind, cut_box),
                                      (lower, _landing(cut_box, cut["lower_enc"], cut["end"], low_long)),
                                      (upper, _landing(cut_box, cut["upper_enc"], cut["end"], up_long))]
                            add(kind, a, b, shapes, VIA_COST)

    def _spine_edges(self, add):
        """A port reached by the tiler's vias gets a Metal2 spine across its numbered tracks; each column is a
        candidate, so the router chooses it."""
        r = self.rules
        via = self.cut["Via2"]
        self.spine_net = {}
        for net, node in sorted(self.spine_nodes.items()):
            low = min(self.spines[net]) - via["size"] // 2 - via["end"]
            high = max(self.spines[net]) + via["size"] // 2 + via["end"]
            half = r.m2_width // 2
            for i, x in enumerate(self.xs):
                box = (x - half, low, x - half + r.m2_width, high)
                for j, y in enumerate(self.ys):
                    if low + half <= y <= high - half:
                        add("Spine", node, self.node(2, i, j), [("Metal2", box)], SPINE_COST)
                        if self.edges and self.edges[-1].a == node:
                            self.spine_net[len(self.edges) - 1] = net

    def _pins(self):
        pins = {net: [[node]] for net, node in sorted(self.spine_nodes.items())}
        for net, x, y in self.contacts:
            pins.setdefault(net, []).append([self.node(1, self.col[self.snap_x[x]], self.row[self.snap_y[y]])])
        poly = db.Region()
        for net, layer, box in self.fixed:
            if layer == "GatPoly":
                poly.insert(db.Box(*box))
        for polygon in poly.merged().each():
            nodes = [self.node(0, i, j) for i, x in enumerate(self.xs) for j, y in enumerate(self.ys)
                     if polygon.inside(db.Point(x, y))]
            nets = {net for net, layer, box in self.fixed if layer == "GatPoly"
                    and polygon.bbox().overlaps(db.Box(*box))}
            if len(nets) != 1:
                raise RouteError(f"{self.cell}: placed poly of nets {', '.join(sorted(nets))} touches")
            if nodes:
                pins.setdefault(nets.pop(), []).append(sorted(nodes))
        for net, layer, box in self.fixed:
            if net.startswith("<") or layer not in LAYERS or layer in ("Metal1", "GatPoly") and not (
                    net in SUPPLIES and box[2] - box[0] == self.width):
                continue
            k = LAYERS.index(layer)
            nodes = [self.node(k, i, j) for i, x in enumerate(self.xs) for j, y in enumerate(self.ys)
                     if box[0] <= x <= box[2] and box[1] <= y <= box[3] and self.node(k, i, j) in self.exists]
            if nodes:
                pins.setdefault(net, []).append(sorted(nodes))
        # A port with poly alone must reach Metal1 somewhere, to carry its label. Any one Metal1 node will do,
        # so the nodes are a target of their own and never a pin group, which would join the gates through it.
        metal1 = frozenset(node for node in self.exists if self.nx * self.ny <= node < 2 * self.nx * self.ny)
        for net in self.ports:
            groups = pins.get(net, [])
            if net in self.labels or not groups:
                continue
            if all(self.where(node)[0] == 0 for group in groups for node in group):
                self.metal1_needed[net] = metal1
        self.pins = {net: groups for net, groups in sorted(pins.items())
                     if len(groups) >= 2 or groups and net in self.metal1_needed}
        self.nets = sorted(self.pins, key=lambda net: (-max(len(group) for group in self.pins[net]), net))

    def _conflicts(self):
        """Edges whose shapes come closer than the kit's spacing, and fixed wires each edge runs into."""
        bucket = 64
        shapes = {}
        for index, edge in enumerate(self.edges):
            for layer, box in edge.shapes:
                shapes.setdefault(layer, []).append((index, box))
        self.conflicts = [set() for _ in self.edges]
        self.near = [set() for _ in self.edges]
        self.near_cut = [set() for _ in self.edges]
        blocked = [set() for _ in self.edges]
        near_fixed = [set() for _ in self.edges]
        near_poly = [set() for _ in self.edges]
        for layer, items in sorted(shapes.items()):
            owners = numpy.array([index for index, _ in items])
            kinds = numpy.array([self.edges[index].kind for index, _ in items])
            boxes = numpy.array([box for _, box in items])
            space, wide, wide_space = self._space_rule(layer)
            least = numpy.minimum(boxes[:, 2] - boxes[:, 0], boxes[:, 3] - boxes[:, 1])
            is_wide = least > wide
            cells = {}
            for k, box in enumerate(boxes):
                for bx in range(box[0] // bucket, box[2] // bucket + 1):
                    for by in range(box[1] // bucket, box[3] // bucket + 1):
                        cells.setdefault((bx, by), []).append(k)
            for (bx, by), members in cells.items():
                near = sorted({k for dx in (-1, 0, 1) for dy in (-1, 0, 1) for k in cells.get((bx + dx, by + dy), ())})
                members, near = numpy.array(members), numpy.array(near)
                a, b = boxes[members][:, None, :], boxes[near][None, :, :]
                dx = numpy.maximum(0, numpy.maximum(a[..., 0] - b[..., 2], b[..., 0] - a[..., 2]))
                dy = numpy.maximum(0, numpy.maximum(a[..., 1] - b[..., 3], b[..., 1] - a[..., 3]))
                limit = numpy.where(is_wide[members][:, None] | is_wide[near][None, :], wide_space, space)
                distance = dx * dx + dy * dy
                hits = numpy.nonzero(distance < limit * limit)
                if layer in self.cut:
                    same = numpy.all(a == b, axis=-1)
                    apart = ~same[hits]
                else:
                    apart = distance[hits] > 0
                for m, n, gap in zip(owners[members][hits[0]].tolist(), owners[near][hits[1]].tolist(),
                                     apart.tolist()):
                    self.conflicts[m].add(n)
                    if gap and m != n:
                        self.near[m].add(n)
                        if layer in self.cut:
                            self.near_cut[m].add(n)

            fixed = [(net, box) for net, fixed_layer, box in self.fixed if fixed_layer == layer]
            if layer == "GatPoly":
                self._block_activ(owners, boxes, blocked)
            if not fixed:
                continue
            fixed_boxes = numpy.array([box for _, box in fixed])
            fixed_wide = numpy.minimum(fixed_boxes[:, 2] - fixed_boxes[:, 0], fixed_boxes[:, 3] - fixed_boxes[:, 1]) > wide
            a, b = boxes[:, None, :], fixed_boxes[None, :, :]
            dx = numpy.maximum(0, numpy.maximum(a[..., 0] - b[..., 2], b[..., 0] - a[..., 2]))
            dy = numpy.maximum(0, numpy.maximum(a[..., 1] - b[..., 3], b[..., 1] - a[..., 3]))

            # the wide-metal space holds for a parallel run over M1.e's length, and for any wire that runs
            # along a wide line, because wires in a row join into one run
            run_x = numpy.minimum(a[..., 2], b[..., 2]) - numpy.maximum(a[..., 0], b[..., 0])
            run_y = numpy.minimum(a[..., 3], b[..., 3]) - numpy.maximum(a[..., 1], b[..., 1])
            along_x = (kinds == "wire")[:, None] & ((a[..., 2] - a[..., 0]) > (a[..., 3] - a[..., 1])) & (
                (b[..., 2] - b[..., 0]) > (b[..., 3] - b[..., 1]))
            along_y = (kinds == "wire")[:, None] & ((a[..., 3] - a[..., 1]) > (a[..., 2] - a[..., 0])) & (
                (b[..., 3] - b[..., 1]) > (b[..., 2] - b[..., 0]))
            long_run = (numpy.maximum(run_x, run_y) > self._wide_run(layer)) | along_x | along_y
            limit = numpy.where((is_wide[:, None] | fixed_wide[None, :]) & long_run, wide_space, space)
            distance = dx * dx + dy * dy
            hits = numpy.nonzero(distance < limit * limit)
            for m, n, gap in zip(owners[hits[0]].tolist(), hits[1].tolist(), (distance[hits] > 0).tolist()):
                blocked[m].add(fixed[n][0])
                if gap or layer in self.cut:
                    near_fixed[m].add(fixed[n][0])
                    if layer == "GatPoly":
                        near_poly[m].add(fixed[n][0])
        self.conflicts = [sorted(found) for found in self.conflicts]
        self.near = [sorted(found) for found in self.near]
        self.near_cut = [frozenset(found) for found in self.near_cut]
        self.near_set = [frozenset(found) for found in self.near]
        for edge, nets, close, poly in zip(self.edges, blocked, near_fixed, near_poly):
            edge.blocked = frozenset(nets)
            edge.near = frozenset(close)
            edge.near_poly = frozenset(poly)

    def _halo(self):
        """Nets whose small pins an edge crowds: it clashes with an edge that leaves one of their pin nodes."""
        first = [set() for _ in self.edges]
        for net, groups in self.pins.items():
            for group in groups:
                if len(group) > HALO_PIN:
                    continue
                for node in group:
                    for index, _ in self.adjacent[node]:
                        first[index].add(net)
        spread = [set() for _ in self.edges]
        for index, nets in enumerate(first):
            for other in self.conflicts[index] if nets else ():
                spread[other] |= nets
        self.halo = [frozenset(nets) for nets in spread]

    def _block_activ(self, owners, boxes, blocked):
        activ = numpy.array([box for _, layer, box in self.fixed if layer == "Activ"])
        a, b = boxes[:, None, :], activ[None, :, :]
        dx = numpy.maximum(0, numpy.maximum(a[..., 0] - b[..., 2], b[..., 0] - a[..., 2]))
        dy = numpy.maximum(0, numpy.maximum(a[..., 1] - b[..., 3], b[..., 1] - a[..., 3]))
        hits = numpy.nonzero(dx * dx + dy * dy < self.rules.gate_act ** 2)
        for m in owners[hits[0]].tolist():
            blocked[m].add("<Activ>")

    def _wide_run(self, layer):
        return {"Metal1": self.rules.m1_wide_run, "Metal2": self.rules.m2_wide_run,
                "Metal3": self.rules.m2_wide_run}.get(layer, 0)

    def _space_rule(self, layer):
        if layer in self.metal:
            rule = self.metal[layer]
            return rule["space"], rule["wide"], rule["wide_space"]
        if layer in self.cut:
            space = self.cut[layer]["space"]
            return space, 10 ** 9, space
        return 0, 10 ** 9, 0

    def label_of(self, net, edges):
        """(layer, box) for a port's label: its template line, else its spine, else its widest routed metal."""
        if net in self.labels:
            return self.labels[net]
        spines = [self.edges[index].shapes[0] for index in edges if self.edges[index].kind == "Spine"]
        if spines:
            return min(spines, key=lambda shape: shape[1])
        metals = [(layer, box) for layer, box in self.shapes_of(net, edges) if layer in METALS]
        if not metals:
            return None
        return max(metals, key=lambda shape: ((shape[1][2] - shape[1][0]) * (shape[1][3] - shape[1][1]),
                                              shape[1]))

    def allowed(self, net):
        """usable() of every edge for one net, as a list."""
        cache = self.__dict__.setdefault("_allowed", {})
        if net not in cache:
            cache[net] = [self.usable(index, net) for index in range(len(self.edges))]
        return cache[net]

    def usable(self, index, net):
        """Free of other nets' fixed wires, and leaving no poly notch against the net's own gates."""
        edge = self.edges[index]
        if edge.kind == "Spine" and self.spine_net.get(index) != net:
            return False
        return edge.blocked <= {net} and net not in edge.near_poly

    def shapes_of(self, net, edges):
        shapes = [(layer, box) for fixed_net, layer, box in self.fixed if fixed_net == net]
        for index in edges:
            shapes.extend(self.edges[index].shapes)
        return shapes


def _landing(cut, enclosure, end, long):
    if long == "x":
        return (cut[0] - end, cut[1] - enclosure, cut[2] + end, cut[3] + enclosure)
    return (cut[0] - enclosure, cut[1] - end, cut[2] + enclosure, cut[3] + end)


# checks of one tree alone
def _region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*box))
    return region.merged()


class Joins:
    """Union-find over node ids; the least id of a part is its root, so the roots do not depend on order."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        parent = self.parent
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)


def touches_metal1_needed(graph, net, edges):
    """The edges that reach the Metal1 a poly-only port needs for its label; empty for other nets."""
    needed = graph.metal1_needed.get(net, ())
    return [index for index in edges if graph.edges[index].a in needed or graph.edges[index].b in needed]


def _open_pins(graph, net, edges):
    """Pin groups of the net that its edges leave apart, counted beyond the first; spine edges of one column
    are one wire."""
    groups = graph.pins.get(net, [])
    missing = int(net in graph.metal1_needed and not touches_metal1_needed(graph, net, edges))
    if len(groups) < 2:
        return missing
    joins = Joins()
    for group in groups:
        for node in group[1:]:
            joins.join(group[0], node)
    for index in edges:
        edge = graph.edges[index]
        joins.join(edge.a, edge.b)
        if edge.kind == "Spine":
            for other_index, other in graph.adjacent[edge.a]:
                if graph.edges[other_index].shapes == edge.shapes:
                    joins.join(edge.b, other)
    return len({joins.find(group[0]) for group in groups}) - 1 + missing


def check_tree(graph, net, edges):
    """Problems of one net's tree with its fixed pads and lines: area, holes, width, same-net spacing and via
    enclosure. An empty list means the tree is accepted."""
    problems = []
    opened = _open_pins(graph, net, edges)
    if opened:
        problems.append(("graph", "open", db.Box(), f"{net}: {opened} pin groups not joined by the tree"))
    by_layer = {}
    for layer, box in graph.shapes_of(net, edges):
        by_layer.setdefault(layer, []).append(box)
    area_unit = graph.rules.grid ** 2
    for layer, rule in graph.metal.items():
        if layer not in by_layer:
            continue
        region = _region(by_layer[layer])
        for polygon in region.each():
            area = polygon.area() * area_unit
            if area < rule["area"] - 1e-9:
                problems.append((layer, "area", polygon.bbox(), f"{layer} island of {area:.4f} um2 "
                                 f"under {rule['area']} um2"))
            for hole in range(polygon.holes()):
                hole_area = db.Polygon(list(polygon.each_point_hole(hole))).area() * area_unit
                if hole_area < rule["hole"] - 1e-9:
                    problems.append((layer, "hole", polygon.bbox(), f"{layer} hole of {hole_area:.4f} um2"))
        for pair in region.space_check(rule["space"], False, db.Region.Euclidian).each():
            problems.append((layer, "space", pair.bbox(), f"{layer} same-net space under {rule['space']} steps"))
        for pair in region.width_check(rule["width"], False, db.Region.Euclidian).each():
            problems.append((layer, "width", pair.bbox(), f"{layer} width under {rule['width']} steps"))
    routed_cuts = {}
    for index in edges:
        for layer, box in graph.edges[index].shapes:
            if layer in CUTS:
                routed_cuts.setdefault(layer, []).append(box)
    for kind, (lower, upper) in CUTS.items():
        if kind not in by_layer:
            continue
        cut = graph.cut[kind]
        cuts = _region(by_layer[kind])
        for pair in cuts.space_check(cut["space"], False, db.Region.Euclidian).each():
            problems.append((kind, "space", pair.bbox(), f"{kind} same-net space under {cut['space']} steps"))
        for layer, enclosure in ((lower, cut["lower_enc"]), (upper, cut["upper_enc"])):
            metal = _region(by_layer.get(layer, []))
            for box in sorted(set(routed_cuts.get(kind, []))):
                box = db.Box(*box)
                ends = [db.Box(box.left - cut["end"], box.bottom - enclosure, box.right + cut["end"],
                               box.top + enclosure),
                        db.Box(box.left - enclosure, box.bottom - cut["end"], box.right + enclosure,
                               box.top + cut["end"])]
                if not any((db.Region(end) - metal).is_empty() for end in ends):
                    problems.append((kind, "enclosure", box, f"{kind} without its {layer} end caps"))
    return problems


class Router:
    """Negotiated congestion (PathFinder): every net is ripped up and routed again each iteration, with a
    present cost on edges that clash with other nets and a history cost on edges that clashed before."""

    def __init__(self, graph, trace=False):
        self.graph = graph
        self.trace = trace
        count = len(graph.edges)
        self.history = [0.0] * count
        self.pressure = [0] * count
        self.penalty = {net: {} for net in graph.nets}
        self.trees = {net: [] for net in graph.nets}
        self.present = PRESENT_START
        self.failed = {}
        self.used = 0
        self.hard = False
        self.passes = 0
        self.stuck = []

    def _occupy(self, net, sign):
        for index in self.trees[net]:
            for other in self.graph.conflicts[index]:
                self.pressure[other] += sign

    def rebuild(self):
        self.pressure = [0] * len(self.graph.edges)
        for net in self.graph.nets:
            self._occupy(net, +1)

    def _cost(self, index, net):
        edge = self.graph.edges[index]
        base = edge.cost + 1.0
        return (base + self.history[index] * HISTORY_WEIGHT) * (1 + self.present * self.pressure[index]) + \
            self.penalty[net].get(index, 0.0)

    def _search(self, net, sources, targets, taboo=frozenset(), avoid=frozenset(), notch=True):
        """Cheapest path from any source node to any target node, as a list of edge ids. A label is a node
        with the edge it was reached by, so the two landing orientations of a cut keep a label each."""
        graph = self.graph
        hard = self.hard
        start = -1
        boxes = graph.target_boxes(targets)
        allowed = graph.allowed(net)
        near_any = graph.near_set

        def guess(node):
            if node >= graph.plain_nodes:
                return 0.0
            x, y = graph.node_x[node], graph.node_y[node]
            return GUESS_WEIGHT * min(max(0, x0 - x, x - x1) + max(0, y0 - y, y - y1) for x0, y0, x1, y1 in boxes)

        best = {(node, start): 0.0 for node in sources}
        back = {}
        heap = [(guess(node), 0.0, node, start) for node in sorted(sources)]
        heapq.heapify(heap)
        pops = 0
        while heap:
            _, cost, node, arrived = heapq.heappop(heap)
            if cost > best.get((node, arrived), math.inf):
                continue
            pops += 1
            if notch and pops > SEARCH_LABELS:
                break
            if node in targets:
                path = []
                state = (node, arrived)
                while state in back:
                    path.append(state[1])
                    state = back[state]
                return path, cost
            recent = []
            state = (node, arrived)
            while notch and state in back and len(recent) < PATH_MEMORY:
                recent.append(state[1])
                state = back[state]
            for index, other in graph.adjacent[node]:
                if index == arrived or not allowed[index] or index in taboo or index in avoid:
                    continue
                if hard and self.pressure[index]:
                    continue
                edge = graph.edges[index]
                if notch and (net in edge.near or not near_any[index].isdisjoint(recent)
                              and self._notch(index, recent)):
                    continue
                total = cost + self._cost(index, net)
                if net in edge.near:
                    total += NEAR_COST
                if edge.kind != "Spine" and len(graph.halo[index] - {net}):
                    total += HALO_COST
                if total < best.get((other, index), math.inf):
                    best[(other, index)] = total
                    back[(other, index)] = (node, arrived)
                    heapq.heappush(heap, (total + guess(other), total, other, index))
        return None, math.inf

    def _notch(self, index, recent):
        """True when the edge comes near an earlier edge of the path and the edges between leave the gap open."""
        graph = self.graph
        near = graph.near_set[index]
        for position, earlier in enumerate(recent):
            if earlier not in near:
                continue
            if index in graph.near_cut[earlier]:
                return True
            between = recent[:position]
            for layer, box in graph.edges[index].shapes:
                if layer not in graph.metal:
                    continue
                space = graph.metal[layer]["space"]
                for other_layer, other in graph.edges[earlier].shapes:
                    if other_layer != layer:
                        continue
                    distance = box_distance(box, other)
                    if not 0 < distance < space:
                        continue
                    gap = _gap(box, other)
                    if not any(_covers(shape, gap) for step in between for shape_layer, shape in graph.edges[step].shapes
                               if shape_layer == layer):
                        return True
        return False

    def route_net(self, net):
        """The net's tree; one refused alone for spacing is built again around its offending edges."""
        avoid = set()
        tree = None
        for _ in range(TREE_ATTEMPTS):
            tree = self._tree(net, avoid)
            if tree is None:
                return None
            problems = check_tree(self.graph, net, tree)
            if not problems:
                return tree
            before = len(avoid)
            for layer, _, bbox, _ in problems:
                for index in tree:
                    for shape_layer, box in self.graph.edges[index].shapes:
                        if shape_layer == layer and box_distance(box, (bbox.left, bbox.bottom, bbox.right,
                                                                        bbox.top)) <= 0:
                            avoid.add(index)
            if len(avoid) == before:
                return tree
        return tree

    def _tree(self, net, avoid):
        graph = self.graph
        groups = graph.pins[net]
        order = sorted(range(len(groups)), key=lambda k: (-len(groups[k]), k))
        tree_nodes = set(groups[order[0]])
        edges = []
        left = {k: set(groups[k]) for k in order[1:]}
        needed = graph.metal1_needed.get(net)
        while left or needed is not None and not needed & tree_nodes:
            if not left:
                left = {len(groups): set(needed)}
            targets = {}
            for k, nodes in left.items():
                for node in nodes:
                    targets.setdefault(node, k)
            taboo = set()
            for index in edges:
                taboo.update(graph.near[index])
            taboo.difference_update(edges)
            path, _ = self._search(net, tree_nodes, targets, taboo, avoid)
            if path is None:
                path, _ = self._search(net, tree_nodes, targets, frozenset(), avoid)
            if path is None:
                path, _ = self._search(net, tree_nodes, targets, notch=False)
            if path is None:
                return None
            edges.extend(path)
            for index in path:
                edge = graph.edges[index]
                tree_nodes.add(edge.a)
                tree_nodes.add(edge.b)
                if edge.kind == "Spine":
                    tree_nodes.update(other for other_index, other in graph.adjacent[edge.a]
                                      if graph.edges[other_index].shapes == edge.shapes)
                    avoid = set(avoid) | {other_index for other_index, _ in graph.adjacent[edge.a]
                                          if graph.edges[other_index].shapes != edge.shapes}
            reached = [k for k, nodes in left.items() if nodes & tree_nodes]
            for k in reached:
                tree_nodes |= left.pop(k)
        edges = sorted(set(edges))
        return self._grow(net, edges)

    def _grow(self, net, edges):
        """Lengthen islands under the kit's least area with the cheapest wire beside them that leaves no new
        spacing problem."""
        graph = self.graph
        chosen = set(edges)
        for _ in range(AREA_STEPS):
            problems = check_tree(graph, net, sorted(chosen))
            small = [problem for problem in problems if problem[1] == "area"]
            if not small:
                break
            others = len([problem for problem in problems if problem[1] != "area"])
            grown = False
            for layer, _, bbox, _ in small:
                k = LAYERS.index(layer)
                candidates = set()
                nodes = {graph.edges[index].a for index in chosen} | {graph.edges[index].b for index in chosen}
                nodes |= {node for group in graph.pins[net] for node in group}
                for node in nodes:
                    if node >= len(LAYERS) * graph.nx * graph.ny or graph.where(node)[0] != k:
                        continue
                    _, x, y = graph.xy(node)
                    if not (bbox.left <= x <= bbox.right and bbox.bottom <= y <= bbox.top):
                        continue
                    for other_index, _ in graph.adjacent[node]:
                        other = graph.edges[other_index]
                        if other.kind == "wire" and other_index not in chosen and graph.usable(other_index, net) \
                                and not (self.hard and self.pressure[other_index]):
                            candidates.add(other_index)
                for candidate in sorted(candidates, key=lambda index: (self._cost(index, net), index)):
                    trial = sorted(chosen | {candidate})
                    if len([p for p in check_tree(graph, net, trial) if p[1] != "area"]) <= others:
                        chosen.add(candidate)
                        grown = True
                        break
            if not grown:
                break
        return sorted(chosen)

    def clashes(self):
        """Pairs of edges of different nets closer than the kit allows."""
        owner = {}
        for net in self.graph.nets:
            for index in self.trees[net]:
                owner.setdefault(index, set()).add(net)
        found = set()
        for index, nets in owner.items():
            for other in self.graph.conflicts[index]:
                for net in nets:
                    for other_net in owner.get(other, ()):
                        if other_net != net:
                            found.add((min(index, other), max(index, other)))
        return sorted(found)

    def iterate(self, count):
        graph = self.graph
        for _ in range(count):
            self.used += 1
            for net in graph.nets:
                self._occupy(net, -1)
                tree = self.route_net(net)
                if tree is None:
                    raise RouteError(f"{graph.cell}: net {net} has no path at all on the routing graph")
                self.trees[net] = tree
                self._occupy(net, +1)
            self.failed = {}
            for net in graph.nets:
                problems = check_tree(graph, net, self.trees[net])
                if problems:
                    self.failed[net] = problems
                    self._punish(net, problems)
            clashes = self.clashes()
            if self.trace:
                print(f"  iteration {self.used}: {len(clashes)} clashes, trees refused {sorted(self.failed)}",
                      flush=True)
            if not clashes and not self.failed:
                return True
            for a, b in clashes:
                self.history[a] += HISTORY_STEP
                self.history[b] += HISTORY_STEP
            self.present = min(self.present * PRESENT_GROWTH, PRESENT_LIMIT)
        return False

    def legalize(self, passes):
        """Nets one at a time, each kept clear of the ones before it, with the history costs learnt so far.
        A net that finds no legal tree moves to the front and the pass starts again."""
        graph = self.graph
        order = sorted(graph.nets, key=lambda net: (net in STORAGE, -sum(self.history[index]
                                                                         for index in self.trees[net]), net))
        negotiated = {net: list(tree) for net, tree in self.trees.items()}
        self.hard = True
        try:
            for _ in range(passes):
                self.passes += 1
                self.pressure = [0] * len(graph.edges)
                trees = {}
                failed = None
                for net in order:
                    self.trees[net] = []
                    tree = self.route_net(net)
                    problems = ["no path"] if tree is None else check_tree(graph, net, tree)
                    if problems:
                        failed = net
                        if self.trace:
                            print(f"    {net} after {len(trees)} nets: {problems[:3]}", flush=True)
                        break
                    trees[net] = tree
                    self.trees[net] = tree
                    self._occupy(net, +1)
                if self.trace:
                    print(f"  pass {self.passes}: {'legal' if failed is None else 'stopped at ' + failed}",
                          flush=True)
                if failed is None:
                    self.trees.update(trees)
                    self.failed = {}
                    return True
                # the failed net's tree with the others merely costed shows where it was shut out
                self.hard = False
                wanted = self.route_net(failed) or []
                self.hard = True
                for index in wanted:
                    if self.pressure[index]:
                        self.history[index] += LEGAL_HISTORY
                        for other in graph.conflicts[index]:
                            self.history[other] += LEGAL_HISTORY
                self.stuck = sorted(set(self.stuck) | {failed})
                order.remove(failed)
                order.insert(0, failed)
            self.trees.update(negotiated)
            return False
        finally:
            self.hard = False
            self.rebuild()

    def _punish(self, net, problems):
        graph = self.graph
        for layer, _, bbox, _ in problems:
            for index in self.trees[net]:
                for shape_layer, box in graph.edges[index].shapes:
                    if shape_layer == layer and box_distance(box, (bbox.left, bbox.bottom, bbox.right,
                                                                    bbox.top)) <= 0:
                        self.penalty[net][index] = self.penalty[net].get(index, 0.0) + CHECK_PENALTY


def route(graph, iterations=ITERATIONS, rounds=ROUNDS, window_limit=WINDOW_LIMIT, solve_window=None, trace=False,
          passes=LEGAL_PASSES):
    """Route every net; clashes left by the router go to exact windows. Anything short of a legal set of
    accepted trees raises RouteError naming the cell and the nets left."""
    started = time.monotonic()
    router = Router(graph, trace)
    done = router.iterate(iterations) or router.legalize(passes)
    report = []
    for _ in range(rounds):
        if done or solve_window is None:
            break
        outcome = solve_window(graph, router, window_limit)
        report.append(outcome)
        status = outcome["status"]
        if status in ("OPTIMAL", "FEASIBLE"):
            router.trees.update(outcome["trees"])
            router.rebuild()
            done = not router.clashes() and not any(check_tree(graph, net, router.trees[net])
                                                    for net in graph.nets)
            if done:
                break
        elif status in ("INFEASIBLE", "REFUSED"):
            for index in outcome.get("conflicts", []):
                router.history[index] += WINDOW_HISTORY
            for net, problems in sorted(outcome.get("refused", {}).items()):
                router._punish(net, problems)
        else:
            raise RouteError(f"{graph.cell}: exact window {outcome['window']} ended {status} "
                             f"within {window_limit} units of deterministic time; nets left unrouted: "
                             f"{', '.join(outcome['nets'])}")
        done = router.iterate(ROUND_ITERATIONS) or router.legalize(passes)
    if not done:
        left = {net for a, b in router.clashes() for net in graph.nets
                if a in router.trees[net] or b in router.trees[net]}
        left |= set(router.failed) | set(router.stuck) | {net for net in graph.nets if not router.trees[net]}
        if report:
            left |= set(report[-1]["nets"])
        raise RouteError(f"{graph.cell}: router gave up after {router.used} iterations, {router.passes} "
                         f"legalising passes and {len(report)} exact windows; nets left unrouted: "
                         f"{', '.join(sorted(left))}")
    return RouteResult(graph.cell, {net: sorted(router.trees[net]) for net in graph.nets}, router.used, report,
                       round(time.monotonic() - started, 1))
