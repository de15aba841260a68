"""Placement stage, from z3: the rules-only row model and the gate-matrix placement of chains and columns.

Every length is an integer number of kit grid steps, so both models are exact on the 5 nm grid.
"""

import math
import time
from dataclasses import dataclass, field

import z3

from .floorplan import chain_orientations
from .rules import Rules

RLIMIT = 200_000_000
SEED = 1

STORAGE = ("X0", "X1", "X2", "X3")
SUPPLIES = ("VSS", "VDD")
BITLINES = ("WBL", "WBL_B", "RBL", "RBL_B")


class PlaceError(Exception):
    pass


def default_sensitive_pairs():
    """The drains of X0 and X2, of X1 and X3, and the pMOS drain of Xi with the nMOS drain of X(i+1)."""
    pairs = [(("X0", "any"), ("X2", "any")), (("X1", "any"), ("X3", "any"))]
    for index in range(4):
        pairs.append(((f"X{index}", "p"), (f"X{(index + 1) % 4}", "n")))
    return pairs


def least_distance(spacing, dy):
    """Least horizontal gap between two regions dy apart in y for an edge distance of spacing."""
    if dy >= spacing:
        return 0
    square = spacing * spacing - dy * dy
    root = math.isqrt(square)
    return root if root * root == square else root + 1


@dataclass
class Frame:
    """The slice outline and the bands that rows of each kind may take, in grid steps."""

    width: int
    height: int
    guard: int
    rail: int
    nwell: int
    psd: int
    spacing: int
    bands: dict = field(default_factory=dict)


def frame_for(cell_name, template, rules, pitch=None, height=None):
    """Outline of a slice at the template's size or at another pitch and height.

    At another height the NWell and pSD edges keep their distance from the top edge,
    because the pMOS row sits under the VDD rail.
    """
    r = rules
    template_height = r.steps(template.um("slice_height"))
    width = r.steps(pitch if pitch is not None else template.um("bit_pitch"))
    tall = r.steps(height) if height is not None else template_height
    guard = r.steps(template.um("guard_ring_width"))
    rail = r.steps(template.um("rail"))
    nwell = r.steps(template.edge("nwell_edge", cell_name)) + tall - template_height
    psd = r.steps(template.edge("psd_edge", cell_name)) + tall - template_height
    spacing = r.steps(template.um("node_spacing"))
    if width <= 0 or tall <= 0:
        raise PlaceError(f"{cell_name}: slice of {width * r.grid:.3f} by {tall * r.grid:.3f} um has no area")
    bands = {
        "n": (max(guard + r.psd_tap + r.psd_ngate, guard + r.act_space),
              min(nwell - r.nw_nact, psd - r.psd_ngate)),
        "p": (max(nwell + r.nw_pact, psd + r.psd_pgate),
              min(tall - guard - r.psd_ntap - r.psd_pgate, tall - guard - r.act_space)),
    }
    return Frame(width, tall, guard, rail, nwell, psd, spacing, bands)


def _internal_nets(cell):
    """Nets with two diffusion terminals and nothing else: shared, they need no contact."""
    counts = {}
    for device in cell.devices:
        for net in (device.drain, device.source):
            counts[net] = counts.get(net, 0) + 1
    gates = {device.gate for device in cell.devices}
    return {net for net, count in counts.items() if count == 2 and net not in gates and net not in cell.ports}


class Z3Model:
    """One z3 solver on its own context, pinned to a seed and bounded by an rlimit count."""

    def _start(self, rlimit):
        self.rlimit = rlimit
        self.context = z3.Context()
        self.solver = z3.Solver(ctx=self.context)
        self.solver.set("random_seed", SEED)
        self.solver.set("rlimit", rlimit)
        self.rlimit_used = None
        self.seconds = None

    def int(self, name):
        return z3.Int(name, self.context)

    def bool(self, name):
        return z3.Bool(name, self.context)

    def true(self):
        return z3.BoolVal(True, self.context)

    def false(self):
        return z3.BoolVal(False, self.context)

    def any(self, terms):
        terms = list(terms)
        return z3.Or(terms) if terms else self.false()

    def all(self, terms):
        terms = list(terms)
        return z3.And(terms) if terms else self.true()

    def add(self, *constraints):
        self.solver.add(*constraints)

    def check(self):
        """True when sat and False when unsat; unknown, a hit limit or an exception is a PlaceError."""
        started = time.monotonic()
        try:
            result = self.solver.check()
        except z3.Z3Exception as error:
            raise PlaceError(f"{self.cell.name}: z3 failed ({error}) at {self.size_text()}") from None
        self.seconds = time.monotonic() - started
        self.rlimit_used = _statistic(self.solver.statistics(), "rlimit count")
        if result == z3.unknown:
            reason = self.solver.reason_unknown()
            raise PlaceError(f"{self.cell.name}: z3 gave unknown ({reason}) at {self.size_text()} after rlimit "
                             f"count {self.rlimit_used}; the limit is {self.rlimit}")
        return result == z3.sat

    def size_text(self):
        grid = self.rules.grid
        return f"{self.frame.width * grid:.3f} by {self.frame.height * grid:.3f} um"


class PlacementModel(Z3Model):
    def __init__(self, cell, template, kit=None, rules=None, pitch=None, height=None, sensitive=None,
                 rlimit=RLIMIT):
        if rules is None:
            rules = Rules.from_kit(kit)
        self.cell = cell
        self.rules = rules
        self.frame = frame_for(cell.name, template, rules, pitch, height)
        self.sensitive = sensitive if sensitive is not None else default_sensitive_pairs()
        self.devices = list(cell.devices)
        if not self.devices:
            raise PlaceError(f"{cell.name}: no devices to place")
        for device in self.devices:
            if device.m != 1:
                raise PlaceError(f"{cell.name}: {device.name} has m = {device.m}; draw each finger as a device")
        self.length = [rules.steps(d.l) for d in self.devices]
        self.width = [rules.steps(d.w) for d in self.devices]
        for device, w in zip(self.devices, self.width):
            if w < rules.cnt + 2 * rules.cnt_act:
                raise PlaceError(f"{cell.name}: {device.name} is {device.w} um wide, too narrow for a "
                                 "diffusion contact")
            if w % 2:
                raise PlaceError(f"{cell.name}: {device.name} is {device.w} um wide, an odd number of grid "
                                 "steps, so its contacts cannot be centred on the grid")
        self.internal = _internal_nets(cell)
        self._start(rlimit)
        self._slots()

    # row slots
    def _slots(self):
        r = self.rules
        frame = self.frame
        self.slots = []
        for kind in ("n", "p"):
            members = [i for i, d in enumerate(self.devices) if d.kind == kind]
            if not members:
                continue
            low, high = frame.bands[kind]
            w = min(self.width[i] for i in members)
            count = 0
            if high - low >= w:
                count = 1 + (high - low - w) // (w + r.row_gap)
            if count == 0:
                raise PlaceError(f"{self.cell.name}: no {kind}MOS row fits between y "
                                 f"{low * r.grid:.3f} and {high * r.grid:.3f} um")
            for _ in range(min(count, len(members))):
                self.slots.append(kind)
        self.slots_of = {kind: [s for s, k in enumerate(self.slots) if k == kind] for kind in ("n", "p")}

    # model
    def build(self):
        self._rows()
        self._devices()
        self._sharing()
        self._regions()
        self._pads()
        self._landings()
        self._supplies()
        self._bitlines()
        self._hardening()
        self._redundant()
        return self

    def _rows(self):
        r = self.rules
        frame = self.frame
        slots = self.slots
        self.y = [self.int(f"y_{s}") for s in range(len(slots))]
        self.row_w = [self.int(f"w_{s}") for s in range(len(slots))]
        self.used = [self.bool(f"used_{s}") for s in range(len(slots))]

        # used n slots from the bottom and used p slots from the top, so no empty slot sits between
        for kind in ("n", "p"):
            group = self.slots_of[kind]
            for lower, upper in zip(group, group[1:]):
                if kind == "n":
                    self.add(z3.Implies(self.used[upper], self.used[lower]))
                else:
                    self.add(z3.Implies(self.used[lower], self.used[upper]))
        for s, kind in enumerate(slots):
            low, high = frame.bands[kind]
            self.add(z3.Implies(self.used[s], z3.And(self.y[s] >= low, self.y[s] + self.row_w[s] <= high)))

        # neighbours: used slots with no used slot between
        count = len(slots)
        self.neighbour = {}
        for a in range(count):
            for b in range(a + 1, count):
                between = [z3.Not(self.used[k]) for k in range(a + 1, b)]
                nb = self.bool(f"nb_{a}_{b}")
                self.add(nb == self.all([self.used[a], self.used[b]] + between))
                self.neighbour[(a, b)] = nb
                self.add(z3.Implies(nb, self.y[b] >= self.y[a] + self.row_w[a] + r.row_gap))
        self.top = [self.all([self.used[s]] + [z3.Not(self.used[k]) for k in range(s + 1, count)])
                    for s in range(count)]
        self.bottom = [self.all([self.used[s]] + [z3.Not(self.used[k]) for k in range(s)])
                       for s in range(count)]

    def _devices(self):
        devices = self.devices
        count = len(devices)
        self.inrow = []
        self.x = [self.int(f"x_{d.name}") for d in devices]
        self.flip = [self.bool(f"flip_{d.name}") for d in devices]
        self.row_y = [self.int(f"rowy_{d.name}") for d in devices]
        for i, device in enumerate(devices):
            slots = self.slots_of[device.kind]
            membership = {s: self.bool(f"in_{device.name}_{s}") for s in slots}
            self.inrow.append(membership)
            self.add(z3.PbEq([(b, 1) for b in membership.values()], 1))
            for s, b in membership.items():
                self.add(z3.Implies(b, z3.And(self.used[s], self.row_y[i] == self.y[s],
                                                self.row_w[s] == self.width[i])))
        for s in range(len(self.slots)):
            members = [self.inrow[i][s] for i in range(count) if s in self.inrow[i]]
            self.add(self.used[s] == self.any(members))

        # same row, and one chain of neighbours from left to right in every used row
        self.same = {}
        for i in range(count):
            for j in range(count):
                if i == j or devices[i].kind != devices[j].kind:
                    continue
                if (j, i) in self.same:
                    self.same[(i, j)] = self.same[(j, i)]
                    continue
                same = self.bool(f"same_{devices[i].name}_{devices[j].name}")
                self.add(same == self.any(z3.And(self.inrow[i][s], self.inrow[j][s]) for s in self.inrow[i]))
                self.same[(i, j)] = same
        self.adjacent = {}
        for (i, j), same in self.same.items():
            adjacent = self.bool(f"adj_{devices[i].name}_{devices[j].name}")
            self.add(z3.Implies(adjacent, z3.And(same, self.x[i] + self.length[i] < self.x[j])))
            self.adjacent[(i, j)] = adjacent
        self.first = []
        for i in range(count):
            following = [b for (low, _), b in self.adjacent.items() if low == i]
            leading = [b for (_, high), b in self.adjacent.items() if high == i]
            if following:
                self.add(z3.PbLe([(b, 1) for b in following], 1))
            if leading:
                self.add(z3.PbLe([(b, 1) for b in leading], 1))
            self.first.append(z3.Not(self.any(leading)))
        for s in range(len(self.slots)):
            heads = [z3.And(self.first[i], self.inrow[i][s]) for i in range(count) if s in self.inrow[i]]
            self.add(z3.Implies(self.used[s], z3.PbEq([(head, 1) for head in heads], 1)))

    def net_of(self, i, side, flipped):
        """Net of a device's left (0) or right (1) diffusion; an unflipped device has its drain on the left."""
        device = self.devices[i]
        left, right = (device.source, device.drain) if flipped else (device.drain, device.source)
        return left if side == 0 else right

    def side_is(self, i, side, net):
        """The condition under which a device's diffusion on one side carries a net."""
        terms = []
        for flipped in (False, True):
            if self.net_of(i, side, flipped) == net:
                terms.append(self.flip[i] if flipped else z3.Not(self.flip[i]))
        return self.any(terms)

    def side_nets(self, i, side):
        """Nets a side can carry, in a fixed order, so the model is the same whatever Python's hash seed."""
        nets = (self.net_of(i, side, False), self.net_of(i, side, True))
        return nets[:1] if nets[0] == nets[1] else nets

    def _sharing(self):
        devices = self.devices
        count = len(devices)
        self.share = {}
        self.plain = {}
        for (i, j), adjacent in self.adjacent.items():
            nets = [net for net in self.side_nets(i, 1) if net in self.side_nets(j, 0)]
            if not nets:
                continue
            share = self.bool(f"share_{devices[i].name}_{devices[j].name}")
            match = self.any(z3.And(self.side_is(i, 1, net), self.side_is(j, 0, net)) for net in nets)
            self.add(z3.Implies(share, z3.And(adjacent, match)))
            self.share[(i, j)] = share
            plain_nets = [net for net in nets if net in self.internal]
            if plain_nets:
                plain = self.bool(f"plain_{devices[i].name}_{devices[j].name}")
                self.add(z3.Implies(plain, z3.And(share, self.any(
                    z3.And(self.side_is(i, 1, net), self.side_is(j, 0, net)) for net in plain_nets))))
                self.plain[(i, j)] = plain
        self.shared_left = [self.any(self.share[(j, i)] for j in range(count) if (j, i) in self.share)
                            for i in range(count)]
        self.shared_right = [self.any(self.share[(i, j)] for j in range(count) if (i, j) in self.share)
                             for i in range(count)]
        self.plain_left = [self.any(self.plain[(j, i)] for j in range(count) if (j, i) in self.plain)
                           for i in range(count)]
        self.plain_right = [self.any(self.plain[(i, j)] for j in range(count) if (i, j) in self.plain)
                            for i in range(count)]

    def _regions(self):
        """Each device's left diffusion [a, x] and right diffusion [x + l, b], with a contact in each."""
        r = self.rules
        frame = self.frame
        devices = self.devices
        count = len(devices)
        half = r.cnt // 2
        self.a = [self.int(f"a_{d.name}") for d in devices]
        self.b = [self.int(f"b_{d.name}") for d in devices]
        self.contact = [(self.int(f"cl_{d.name}"), self.int(f"cr_{d.name}")) for d in devices]
        self.has_contact = [(z3.Not(self.plain_left[i]), z3.Not(self.plain_right[i])) for i in range(count)]
        for i in range(count):
            x, a, b, length = self.x[i], self.a[i], self.b[i], self.length[i]
            left, right = self.contact[i]
            self.add(a >= r.act_edge, b <= frame.width - r.act_edge)

            # an unshared end holds its contact inside Activ
            self.add(z3.Implies(z3.Not(self.shared_left[i]),
                                 z3.And(x - a >= r.end_region, left >= a + r.cnt_act + half,
                                        left <= x - r.cnt_gate - half)))
            self.add(z3.Implies(z3.Not(self.shared_right[i]),
                                 z3.And(b - x - length >= r.end_region, right <= b - r.cnt_act - half,
                                        right >= x + length + r.cnt_gate + half)))
            self.add(z3.Implies(z3.And(self.shared_left[i], z3.Not(self.plain_left[i])),
                                 z3.And(left >= a + r.cnt_gate + half, left <= x - r.cnt_gate - half)))
            self.add(z3.Implies(z3.And(self.shared_right[i], z3.Not(self.plain_right[i])),
                                 z3.And(right >= x + length + r.cnt_gate + half, right <= b - r.cnt_gate - half)))

        for (i, j), adjacent in self.adjacent.items():
            share = self.share.get((i, j), self.false())
            plain = self.plain.get((i, j), self.false())
            gap = self.x[j] - self.x[i] - self.length[i]
            self.add(z3.Implies(z3.And(adjacent, z3.Not(share)), self.a[j] >= self.b[i] + r.act_space))
            self.add(z3.Implies(share, z3.And(self.b[i] == self.x[j], self.a[j] == self.x[i] + self.length[i])))
            self.add(z3.Implies(z3.And(share, z3.Not(plain)),
                                 z3.And(gap >= r.contact_region, self.contact[i][1] == self.contact[j][0])))
            self.add(z3.Implies(plain, gap >= r.plain_region))

    # poly contacts
    def _pads(self):
        r = self.rules
        frame = self.frame
        devices = self.devices
        count = len(devices)
        pad = r.poly_pad
        clear = r.pad_clearance
        landing_x, landing_y = r.pad_landing
        _, via_half = r.via_landing
        self.up = [self.bool(f"up_{d.name}") for d in devices]
        self.pad_y = [self.int(f"py_{d.name}") for d in devices]
        self.pad_left = [self.x[i] + (self.length[i] - pad) // 2 for i in range(count)]
        self.pad_x = [self.pad_left[i] + pad // 2 for i in range(count)]
        for i in range(count):
            self.add(self.pad_left[i] >= r.poly_edge, self.pad_left[i] + pad <= frame.width - r.poly_edge)
            self.add(self.pad_x[i] - landing_x >= r.m1_edge, self.pad_x[i] + landing_x <= frame.width - r.m1_edge)

            # Cnt.e from the row, and M1.b from the contact Metal1 of the row in y
            top = self.row_y[i] + self.width[i]
            mid = self.row_y[i] + self.width[i] // 2
            self.add(z3.Implies(self.up[i], z3.And(self.pad_y[i] >= top + clear,
                                                    self.pad_y[i] - landing_y >= mid + via_half + r.m1_space)))
            self.add(z3.Implies(z3.Not(self.up[i]),
                                 z3.And(self.pad_y[i] <= self.row_y[i] - clear,
                                        self.pad_y[i] + landing_y <= mid - via_half - r.m1_space)))
            for s in self.inrow[i]:
                # the gap's far side: the neighbouring row, or the guard bar and rail
                for (low, high), nb in self.neighbour.items():
                    if low == s:
                        self.add(z3.Implies(z3.And(self.inrow[i][s], self.up[i], nb), z3.And(
                            self.pad_y[i] + clear <= self.y[high],
                            2 * (self.pad_y[i] + landing_y + r.m1_space + via_half)
                            <= 2 * self.y[high] + self.row_w[high])))
                    if high == s:
                        self.add(z3.Implies(z3.And(self.inrow[i][s], z3.Not(self.up[i]), nb), z3.And(
                            self.pad_y[i] - clear >= self.y[low] + self.row_w[low],
                            2 * (self.pad_y[i] - landing_y - r.m1_space - via_half)
                            >= 2 * self.y[low] + self.row_w[low])))
                self.add(z3.Implies(z3.And(self.inrow[i][s], self.up[i], self.top[s]),
                                     z3.And(self.pad_y[i] + clear <= frame.height - frame.guard,
                                            self.pad_y[i] + landing_y + r.m1_space <= frame.height - frame.rail)))
                self.add(z3.Implies(z3.And(self.inrow[i][s], z3.Not(self.up[i]), self.bottom[s]),
                                     z3.And(self.pad_y[i] - clear >= frame.guard,
                                            self.pad_y[i] - landing_y - r.m1_space >= frame.rail)))

        # one straight poly line for two gates of one net in neighbouring rows
        self.shared_poly = {}
        for i in range(count):
            for j in range(count):
                if i == j or devices[i].gate != devices[j].gate or self.length[i] != self.length[j]:
                    continue
                line = self.bool(f"line_{devices[i].name}_{devices[j].name}")
                rows = self.any(z3.And(self.inrow[i][a], self.inrow[j][b], self.neighbour[(a, b)])
                                for a in self.inrow[i] for b in self.inrow[j] if a < b)
                self.add(z3.Implies(line, z3.And(rows, self.up[i], z3.Not(self.up[j]),
                                                  self.x[i] == self.x[j], self.pad_y[i] == self.pad_y[j])))
                self.shared_poly[(i, j)] = line
        for i in range(count):
            partners = [b for (low, high), b in self.shared_poly.items() if i in (low, high)]
            if partners:
                self.add(z3.PbLe([(b, 1) for b in partners], 1))

        # poly in the gap above and below every gate: the line to its pad, or an end cap
        self.up_end = [self.int(f"ue_{d.name}") for d in devices]
        self.down_end = [self.int(f"de_{d.name}") for d in devices]
        for i in range(count):
            top = self.row_y[i] + self.width[i]
            above = [(b, j) for (low, j), b in self.shared_poly.items() if low == i]
            below = [(b, j) for (j, high), b in self.shared_poly.items() if high == i]
            alone_up = self.all(z3.Not(b) for b, _ in above)
            alone_down = self.all(z3.Not(b) for b, _ in below)
            self.add(z3.Implies(z3.Not(self.up[i]), self.up_end[i] == top + r.gate_ext))
            self.add(z3.Implies(z3.And(self.up[i], alone_up), self.up_end[i] == self.pad_y[i]))
            for b, j in above:
                self.add(z3.Implies(b, self.up_end[i] == self.row_y[j]))
            self.add(z3.Implies(self.up[i], self.down_end[i] == self.row_y[i] - r.gate_ext))
            self.add(z3.Implies(z3.And(z3.Not(self.up[i]), alone_down), self.down_end[i] == self.pad_y[i]))
            for b, j in below:
                self.add(z3.Implies(b, self.down_end[i] == top))

        # poly shapes of one gap keep Gat.b
        space = r.gate_space
        for i in range(count):
            for j in range(i + 1, count):
                if (i, j) in self.shared_poly or (j, i) in self.shared_poly:
                    pair_line = self.any([self.shared_poly.get((i, j), self.false()),
                                          self.shared_poly.get((j, i), self.false())])
                else:
                    pair_line = self.false()
                if (i, j) in self.same:
                    for side in ("up", "down"):
                        self._gap_pair(i, j, side, side, self.same[(i, j)], space, lines=False)
                for low, high in ((i, j), (j, i)):
                    facing = self._facing(low, high)
                    if facing is None:
                        continue
                    self._gap_pair(low, high, "up", "down", z3.And(facing, z3.Not(pair_line)), space, lines=True)

    def _facing(self, low, high):
        """The row of device high is the neighbour above the row of device low."""
        key = ("facing", low, high)
        if key in self.__dict__.setdefault("_cache", {}):
            return self._cache[key]
        terms = [z3.And(self.inrow[low][a], self.inrow[high][b], self.neighbour[(a, b)])
                 for a in self.inrow[low] for b in self.inrow[high] if a < b]
        result = None
        if terms:
            result = self.bool(f"facing_{self.devices[low].name}_{self.devices[high].name}")
            self.add(result == self.any(terms))
        self._cache[key] = result
        return result

    def _shapes(self, i, side):
        """Line and pad rectangles of a gate in the gap on one side, with the pad's condition."""
        pad = self.rules.poly_pad
        x0, x1 = self.x[i], self.x[i] + self.length[i]
        if side == "up":
            line = (x0, self.row_y[i] + self.width[i], x1, self.up_end[i])
            present = self.up[i]
        else:
            line = (x0, self.down_end[i], x1, self.row_y[i])
            present = z3.Not(self.up[i])
        half = pad // 2
        box = (self.pad_left[i], self.pad_y[i] - half, self.pad_left[i] + pad, self.pad_y[i] - half + pad)
        return line, box, present

    @staticmethod
    def _apart(first, second, space):
        ax0, ay0, ax1, ay1 = first
        bx0, by0, bx1, by1 = second
        return z3.Or(bx0 >= ax1 + space, ax0 >= bx1 + space, by0 >= ay1 + space, ay0 >= by1 + space)

    def _gap_pair(self, i, j, side_i, side_j, condition, space, lines):
        line_i, pad_i, has_i = self._shapes(i, side_i)
        line_j, pad_j, has_j = self._shapes(j, side_j)
        if lines:
            self.add(z3.Implies(condition, self._apart(line_i, line_j, space)))
        self.add(z3.Implies(z3.And(condition, has_i), self._apart(pad_i, line_j, space)))
        self.add(z3.Implies(z3.And(condition, has_j), self._apart(line_i, pad_j, space)))
        self.add(z3.Implies(z3.And(condition, has_i, has_j), self._apart(pad_i, pad_j, space)))

    # Metal1 landings
    def _pad_landing(self, i):
        hx, hy = self.rules.pad_landing
        return (self.pad_x[i] - hx, self.pad_y[i] - hy, self.pad_x[i] + hx, self.pad_y[i] + hy)

    def _landings(self):
        r = self.rules
        devices = self.devices
        count = len(devices)
        space = r.m1_space

        # poly contacts of one gap, unless one net
        for i in range(count):
            for j in range(i + 1, count):
                if devices[i].gate == devices[j].gate:
                    continue
                pair = []
                if (i, j) in self.same:
                    pair.append(z3.And(self.same[(i, j)], self.up[i] == self.up[j]))
                for low, high in ((i, j), (j, i)):
                    facing = self._facing(low, high)
                    if facing is not None:
                        pair.append(z3.And(facing, self.up[low], z3.Not(self.up[high])))
                if pair:
                    self.add(z3.Implies(self.any(pair),
                                         self._apart(self._pad_landing(i), self._pad_landing(j), space)))

    # supplies and bitlines
    def _supplies(self):
        """Supply contacts in the row next to their rail, with a Metal1 strap to it."""
        r = self.rules
        devices = self.devices
        count = len(devices)
        self.straps = []
        for i in range(count):
            for side in (0, 1):
                for net in [net for net in self.side_nets(i, side) if net in SUPPLIES]:
                    carries = self.side_is(i, side, net)
                    beside_rail = [z3.And(member, self.bottom[s] if net == "VSS" else self.top[s])
                                   for s, member in self.inrow[i].items()]
                    self.add(z3.Implies(carries, self.any(beside_rail)))
                    self.straps.append((i, side, net, carries))

        # a strap crosses the gap between its row and the rail, so pads there stay clear
        hx, _ = r.pad_landing
        strap_half = r.cnt // 2
        for i, side, net, carries in self.straps:
            for j in range(count):
                if devices[j].gate == net:
                    continue
                same = self.true() if i == j else self.same.get((i, j))
                if same is None:
                    continue
                toward = z3.Not(self.up[j]) if net == "VSS" else self.up[j]
                centre = self.contact[i][side]
                self.add(z3.Implies(z3.And(carries, same, toward),
                                     z3.Or(self.pad_x[j] - hx >= centre + strap_half + r.m1_space,
                                           centre - strap_half >= self.pad_x[j] + hx + r.m1_space)))

    def _bitlines(self):
        r = self.rules
        frame = self.frame
        nets = sorted({net for i in range(len(self.devices)) for side in (0, 1)
                       for net in self.side_nets(i, side) if net in BITLINES})
        self.tracks = {net: self.int(f"track_{net}") for net in nets}
        for net, track in self.tracks.items():
            self.add(track >= r.m2_edge, track <= frame.width - r.m2_edge)
        names = list(self.tracks)
        for k, first in enumerate(names):
            for second in names[k + 1:]:
                t1, t2 = self.tracks[first], self.tracks[second]
                self.add(z3.Or(t1 - t2 >= r.m2_pitch, t2 - t1 >= r.m2_pitch))
        for i in range(len(self.devices)):
            for side in (0, 1):
                for net in [net for net in self.side_nets(i, side) if net in self.tracks]:
                    self.add(z3.Implies(self.side_is(i, side, net), self.contact[i][side] == self.tracks[net]))

    # hardening
    def _hardening(self):
        frame = self.frame
        spacing = frame.spacing
        slots = len(self.slots)

        # least horizontal gap for regions in each pair of rows
        self.need = {}
        for a in range(slots):
            self.need[(a, a)] = z3.IntVal(spacing, self.context)
            for b in range(a + 1, slots):
                need = self.int(f"need_{a}_{b}")
                self.add(need >= 0)
                dy = self.y[b] - self.y[a] - self.row_w[a]
                steps = [least_distance(spacing, t) for t in range(spacing)]
                for t in range(spacing):
                    if t == spacing - 1 or steps[t] != steps[t + 1]:
                        self.add(z3.Implies(dy <= t, need >= steps[t]))
                self.need[(a, b)] = need
                self.need[(b, a)] = need

        count = len(self.devices)
        self.pair_checks = []
        for i in range(count):
            for j in range(i, count):
                sides = [(si, sj) for si in (0, 1) for sj in (0, 1) if i != j or si < sj]
                for si, sj in sides:
                    conditions = self._pair_conditions(i, si, j, sj)
                    if not conditions:
                        continue
                    need = self._pair_need(i, j)
                    lo_i, hi_i = self._extent(i, si)
                    lo_j, hi_j = self._extent(j, sj)
                    apart = z3.Or(lo_j >= hi_i + need, lo_i >= hi_j + need)
                    self.add(z3.Implies(z3.And(self.any(conditions), need > 0), apart))
                    self.pair_checks.append((i, si, j, sj))

    def _extent(self, i, side):
        if side == 0:
            return self.a[i], self.x[i]
        return self.x[i] + self.length[i], self.b[i]

    def _pair_need(self, i, j):
        key = ("need", i, j)
        cache = self.__dict__.setdefault("_cache", {})
        if key in cache:
            return cache[key]
        if i == j:
            cache[key] = z3.IntVal(self.frame.spacing, self.context)
            return cache[key]
        need = self.int(f"need_{self.devices[i].name}_{self.devices[j].name}")
        for a in self.inrow[i]:
            for b in self.inrow[j]:
                self.add(z3.Implies(z3.And(self.inrow[i][a], self.inrow[j][b]), need == self.need[(a, b)]))
        cache[key] = need
        return need

    def _pair_conditions(self, i, si, j, sj):
        kind_i, kind_j = self.devices[i].kind, self.devices[j].kind
        conditions = []
        for fi in (False, True):
            for fj in (False, True):
                if i == j and fi != fj:
                    continue
                net_i = self.net_of(i, si, fi)
                net_j = self.net_of(j, sj, fj)
                if not self._sensitive(net_i, kind_i, net_j, kind_j):
                    continue
                flips = [self.flip[i] if fi else z3.Not(self.flip[i])]
                if i != j:
                    flips.append(self.flip[j] if fj else z3.Not(self.flip[j]))
                conditions.append(self.all(flips))
        return conditions

    def _sensitive(self, net_a, kind_a, net_b, kind_b):
        for (first, first_kind), (second, second_kind) in self.sensitive:
            for (na, ka), (nb, kb) in (((first, first_kind), (second, second_kind)),
                                       ((second, second_kind), (first, first_kind))):
                if na == net_a and nb == net_b and ka in ("any", kind_a) and kb in ("any", kind_b):
                    return True
        return False

    # sound bounds that let z3 refute a short pitch without trying every order
    def _redundant(self):
        r = self.rules
        frame = self.frame
        count = len(self.devices)
        plains = len(self.internal)
        for s in range(len(self.slots)):
            members = [i for i in range(count) if s in self.inrow[i]]
            n = sum(z3.If(self.inrow[i][s], 1, 0) for i in members)
            gates = sum(z3.If(self.inrow[i][s], self.length[i], 0) for i in members)
            least = (gates + 2 * r.end_region + 2 * r.act_edge + r.contact_region * (n - 1)
                     - (r.contact_region - r.plain_region) * plains)
            self.add(z3.Implies(self.used[s], least <= frame.width))
        tracks = self.tracks
        self.add(z3.BoolVal(len(tracks) * r.m2_pitch <= frame.width, self.context))

        # a mirrored placement is as good as the original when nothing fixes the x direction
        mirror_free = all((length - r.poly_pad) % 2 == 0 for length in self.length)
        if mirror_free and tracks:
            first = tracks[sorted(tracks)[0]]
            self.add(2 * first <= frame.width)

    # solving
    def solve(self):
        if not self.check():
            return None
        return self._extract(self.solver.model())

    def _extract(self, model):
        def value(expr):
            if isinstance(expr, int):
                return expr
            return model.eval(expr, model_completion=True).as_long()

        def truth(expr):
            return z3.is_true(model.eval(expr, model_completion=True))

        r = self.rules
        devices = self.devices
        count = len(devices)
        row_of = {}
        for i in range(count):
            row_of[i] = next(s for s, b in self.inrow[i].items() if truth(b))
        rows = []
        for s, kind in enumerate(self.slots):
            members = sorted((i for i in range(count) if row_of[i] == s), key=lambda i: value(self.x[i]))
            if not members:
                continue
            rows.append(dict(slot=s, kind=kind, y=value(self.y[s]), w=value(self.row_w[s]),
                             devices=[devices[i].name for i in members]))
        partner = {}
        for (low, high), b in self.shared_poly.items():
            if truth(b):
                partner[low] = devices[high].name
                partner[high] = devices[low].name
        placed = {}
        for i, d in enumerate(devices):
            flipped = truth(self.flip[i])
            placed[d.name] = dict(
                row=row_of[i], kind=d.kind, x=value(self.x[i]), l=self.length[i], w=self.width[i],
                flip=flipped, gate=d.gate, left=self.net_of(i, 0, flipped), right=self.net_of(i, 1, flipped),
                pad=dict(x=value(self.pad_x[i]), y=value(self.pad_y[i]),
                         side="above" if truth(self.up[i]) else "below", line_to=partner.get(i)))

        # diffusion strips, and every region once (a shared region is both neighbours' side)
        actives, regions = [], []
        for row in rows:
            members = [next(i for i in range(count) if devices[i].name == name) for name in row["devices"]]
            start = None
            for k, i in enumerate(members):
                if start is None:
                    start = value(self.a[i])
                    regions.append(dict(row=row["slot"], net=placed[devices[i].name]["left"], x0=start,
                                        x1=value(self.x[i]), contact=value(self.contact[i][0])))
                following = members[k + 1] if k + 1 < len(members) else None
                shared = following is not None and truth(self.share.get((i, following), self.false()))
                plain = shared and truth(self.plain.get((i, following), self.false()))
                regions.append(dict(row=row["slot"], net=placed[devices[i].name]["right"],
                                    x0=value(self.x[i]) + self.length[i], x1=value(self.b[i]),
                                    contact=None if plain else value(self.contact[i][1])))
                if not shared:
                    actives.append(dict(row=row["slot"], x0=start, x1=value(self.b[i])))
                    start = None
        pairs = self._pair_report(placed, rows, regions)
        return dict(
            cell=self.cell.name, grid_um=r.grid, width=self.frame.width, height=self.frame.height,
            nwell=self.frame.nwell, psd=self.frame.psd, guard=self.frame.guard, rail=self.frame.rail,
            rows=rows, devices=placed, actives=actives, regions=regions,
            bitlines={net: value(track) for net, track in self.tracks.items()}, pairs=pairs)

    def _pair_report(self, placed, rows, regions):
        """Least edge distance of every sensitive pair, measured on the placed regions."""
        y_of = {row["slot"]: (row["y"], row["y"] + row["w"]) for row in rows}
        kind_of = {row["slot"]: row["kind"] for row in rows}
        report = []
        for (first, first_kind), (second, second_kind) in self.sensitive:
            least = None
            for ra in regions:
                if ra["net"] != first or first_kind not in ("any", kind_of[ra["row"]]):
                    continue
                for rb in regions:
                    if rb["net"] != second or second_kind not in ("any", kind_of[rb["row"]]):
                        continue
                    distance = edge_distance((ra["x0"], *y_of[ra["row"]][:1], ra["x1"], y_of[ra["row"]][1]),
                                             (rb["x0"], *y_of[rb["row"]][:1], rb["x1"], y_of[rb["row"]][1]))
                    least = distance if least is None else min(least, distance)
            if least is not None:
                report.append(dict(a=first, a_kind=first_kind, b=second, b_kind=second_kind,
                                   distance=round(least, 3)))
        return report


def edge_distance(first, second):
    """Euclidean distance between two boxes (x0, y0, x1, y1), zero where they touch or overlap."""
    ax0, ay0, ax1, ay1 = first
    bx0, by0, bx1, by1 = second
    dx = max(0, bx0 - ax1, ax0 - bx1)
    dy = max(0, by0 - ay1, ay0 - by1)
    return math.hypot(dx, dy)


def _statistic(stats, key):
    for name, value in stats:
        if name == key:
            return value
    return None


# gate-matrix placement

def band_of_row(row):
    return 2 * row + 1


def band_of_channel(channel):
    return 2 * channel


def channel_zone(channel):
    """Bands that a channel's wires can reach: the channel and the rows on either side."""
    return (2 * channel - 1, 2 * channel + 1)


@dataclass
class Shape:
    """One rectangle of the model, in grid steps, with the condition under which it is drawn.

    The zone is the range of bands (channel c is band 2c, row r band 2r + 1) that the shape can reach,
    so that shapes of bands that a whole row keeps apart need no spacing constraint.
    """

    layer: str
    net: str
    box: tuple
    present: object = None
    zone: tuple | None = None
    group: str | None = None
    pin: bool = False
    drawn: bool = True

    def key(self):
        return self.group if self.group is not None else self.net


@dataclass
class Region:
    net: str
    row: int
    chain: int
    index: int
    x0: object
    x1: object
    contact: object
    cy: int | object
    kind: str


@dataclass
class MatrixColumn:
    index: int
    net: str
    gates: tuple
    rows: tuple
    length: int
    x: object
    low: object = None
    high: object = None
    pads: dict = field(default_factory=dict)     # channel to (present, y)

    @property
    def centre(self):
        return self.x + self.length // 2


def plain_nets(cell):
    """Nets with two diffusion terminals and nothing else, which a shared region joins without a contact."""
    return _internal_nets(cell)


class MatrixPlacement(Z3Model):
    """Rows, chains and columns of a gate-matrix slice, with the shapes that they draw.

    The channel model adds its wires to the same solver, so that rows and channel tracks are
    chosen together.
    """

    def __init__(self, cell, template, rules, floorplan, pitch=None, height=None, sensitive=None,
                 rlimit=RLIMIT):
        self.cell = cell
        self.rules = rules
        self.template = template
        self.floorplan = floorplan
        self.frame = frame_for(cell.name, template, rules, pitch, height)
        self.sensitive = sensitive if sensitive is not None else default_sensitive_pairs()
        self.devices = {device.name: device for device in cell.devices}
        for device in cell.devices:
            if device.m != 1:
                raise PlaceError(f"{cell.name}: {device.name} has m = {device.m}; draw each finger as a device")
            width = rules.steps(device.w)
            if width < rules.cnt + 2 * rules.cnt_act:
                raise PlaceError(f"{cell.name}: {device.name} is {device.w} um wide, too narrow for a "
                                 "diffusion contact")
            if width % 2 or rules.steps(device.l) % 2:
                raise PlaceError(f"{cell.name}: {device.name} is {device.w} by {device.l} um, an odd number of "
                                 "grid steps, so its contacts cannot be centred on the grid")
        self.plain = plain_nets(cell)
        self._start(rlimit)
        self.shapes = []
        self.touching = set()
        self.rows = len(floorplan.rows)
        self.channels = self.rows + 1

    def shape(self, layer, net, box, present=None, zone=None, group=None, pin=False, drawn=True):
        """A shape of the model; shapes of one group may touch, every other pair keeps its layer's space."""
        if group is None:
            group = f"{layer} {len(self.shapes)}"
        shape = Shape(layer, net, tuple(box), present, zone, group, pin, drawn)
        self.shapes.append(shape)
        return shape

    def least_of(self, target, candidates):
        """target is the least of the present candidates, given as (present, value) pairs."""
        self.add(*[z3.Implies(present, target <= value) for present, value in candidates])
        self.add(self.any(z3.And(present, target == value) for present, value in candidates))

    def greatest_of(self, target, candidates):
        self.add(*[z3.Implies(present, target >= value) for present, value in candidates])
        self.add(self.any(z3.And(present, target == value) for present, value in candidates))

    # model
    def build(self):
        self._rows()
        self._columns()
        self._chains()
        self._poly()
        self._hardening()
        return self

    def _rows(self):
        r = self.rules
        frame = self.frame
        self.row_y = []
        self.row_top = []
        self.row_kind = []
        for index, row in enumerate(self.floorplan.rows):
            widths = set()
            for chain in row.chains:
                chain_widths = {r.steps(self.devices[name].w) for name in chain}
                if len(chain_widths) > 1:
                    raise PlaceError(f"{self.cell.name}: the chain {' '.join(chain)} mixes device widths, and a "
                                     "chain's diffusion is one rectangle")
                widths |= chain_widths
            y = self.int(f"row_{index}")
            top = y + max(widths)
            low, high = frame.bands[row.kind]
            self.add(y >= low, top <= high)
            self.row_y.append(y)
            self.row_top.append(top)
            self.row_kind.append(row.kind)
        for lower in range(self.rows - 1):
            self.add(self.row_y[lower + 1] >= self.row_top[lower] + r.act_space)

    def channel_floor(self, channel):
        """Lowest y that a channel's wires may take: the bottom of the row below, beside whose diffusion they
        may pass, or the guard bar."""
        return self.row_y[channel - 1] if channel > 0 else self.frame.guard

    def channel_ceiling(self, channel):
        return self.row_top[channel] if channel < self.rows else self.frame.height - self.frame.guard

    def _columns(self):
        r = self.rules
        frame = self.frame
        self.columns = []
        self.column_of = {}
        listed = [(column.net, column.gates) for column in self.floorplan.columns]
        listed_gates = {name for _, gates in listed for name in gates}
        for chain_row in self.floorplan.rows:
            for chain in chain_row.chains:
                for name in chain:
                    if name not in listed_gates:
                        listed.append((self.devices[name].gate, (name,)))
        for index, (net, gates) in enumerate(listed):
            rows = tuple(sorted(self.floorplan.row_of(name) for name in gates))
            length = r.steps(self.devices[gates[0]].l)
            column = MatrixColumn(index, net, tuple(gates), rows, length, self.int(f"col_{index}"))
            self.add(column.x >= r.poly_edge, column.x + length <= frame.width - r.poly_edge)
            self.columns.append(column)
            for name in gates:
                self.column_of[name] = column

    def _chains(self):
        r = self.rules
        frame = self.frame
        half = r.cnt // 2
        self.regions = []
        self.chains = []
        for row_index, row in enumerate(self.floorplan.rows):
            previous_end = None
            for chain_index, chain in enumerate(row.chains):
                turns = chain_orientations(chain, self.devices)[0]
                name = f"{row_index}_{chain_index}"
                start, end = self.int(f"a_{name}"), self.int(f"b_{name}")
                width = r.steps(self.devices[chain[0]].w)
                y = self.row_y[row_index]
                cy = y + width // 2
                gates = [self.column_of[device].x for device in chain]
                lengths = [r.steps(self.devices[device].l) for device in chain]
                bounds = [start]
                for gate, length in zip(gates, lengths):
                    bounds += [gate, gate + length]
                bounds.append(end)
                nets = [turns[0][0]] + [turn[1] for turn in turns]
                for index, net in enumerate(nets):
                    x0, x1 = bounds[2 * index], bounds[2 * index + 1]
                    outer = index in (0, len(nets) - 1)
                    contact = None
                    if outer or net not in self.plain:
                        contact = self.int(f"c_{name}_{index}")
                        self.add(contact - half >= x0 + (r.cnt_act if index == 0 else r.cnt_gate),
                                 contact + half <= x1 - (r.cnt_act if index == len(nets) - 1 else r.cnt_gate))
                        if outer:
                            self.add(x1 - x0 >= r.end_region)
                        self.shape("Cont", net, (contact - half, cy - half, contact + half, cy + half),
                                   zone=(band_of_row(row_index),) * 2)
                    else:
                        self.add(x1 - x0 >= r.plain_region)
                    self.regions.append(Region(net, row_index, chain_index, index, x0, x1, contact, cy,
                                               self.row_kind[row_index]))
                self.add(start >= r.act_edge, end <= frame.width - r.act_edge)
                if previous_end is not None:
                    self.add(start >= previous_end + r.act_space)
                previous_end = end
                activ = self.shape("Activ", "", (start, y, end, y + width), zone=(band_of_row(row_index),) * 2)
                self.chains.append(dict(row=row_index, index=chain_index, devices=chain, start=start, end=end,
                                        y=y, width=width, activ=activ))

    def _poly(self):
        """Each column is one straight GatPoly line; its poly contacts sit in channels on its centre line."""
        r = self.rules
        frame = self.frame
        pad = r.poly_pad // 2
        half = r.cnt // 2
        clearance = r.pad_clearance
        for column in self.columns:
            low_row, high_row = column.rows[0], column.rows[-1]
            column.low = self.int(f"col_low_{column.index}")
            column.high = self.int(f"col_high_{column.index}")
            ends_low = [(self.true(), self.row_y[low_row] - r.gate_ext)]
            ends_high = [(self.true(), self.row_top[high_row] + r.gate_ext)]
            for channel in range(low_row, high_row + 2):
                present = self.bool(f"pad_{column.index}_{channel}")
                y = self.int(f"pad_y_{column.index}_{channel}")
                self.add(z3.Implies(present, z3.And(y >= self.channel_floor(channel) + clearance,
                                                    y <= self.channel_ceiling(channel) - clearance)))
                # the pad may sit off the line's centre as long as it still covers the whole line
                x = self.int(f"pad_x_{column.index}_{channel}")
                self.add(x - pad <= column.x, x + pad >= column.x + column.length,
                         x - pad >= r.poly_edge, x + pad <= frame.width - r.poly_edge)
                column.pads[channel] = (present, y, x)
                ends_low.append((present, y - pad))
                ends_high.append((present, y + pad))
                zone = channel_zone(channel)
                self.shape("GatPoly", column.net, (x - pad, y - pad, x + pad, y + pad), present, zone,
                           group=f"column {column.index}")
                contact = self.shape("Cont", column.net, (x - half, y - half, x + half, y + half), present, zone)
                for chain in self.chains:
                    if _zones_meet(zone, chain["activ"].zone):
                        self.add(z3.Implies(present, apart(contact.box, chain["activ"].box, r.cnt_poly_act)))
            self.add(self.any(present for present, _, _ in column.pads.values()))
            self.least_of(column.low, ends_low)
            self.greatest_of(column.high, ends_high)
            self.add(column.low >= frame.guard + r.gate_act, column.high <= frame.height - frame.guard - r.gate_act)
            column.shape = self.shape("GatPoly", column.net, (column.x, column.low, column.x + column.length,
                                                              column.high),
                                      zone=(band_of_row(low_row) - 2, band_of_row(high_row) + 2),
                                      group=f"column {column.index}")

        # a column crosses diffusion only as a gate, and keeps Gat.d from every other chain
        for column in self.columns:
            gate_chains = {(self.floorplan.row_of(name), _chain_index(self.floorplan, name)) for name in column.gates}
            for chain in self.chains:
                if (chain["row"], chain["index"]) in gate_chains:
                    continue
                if not _zones_meet(column.shape.zone, chain["activ"].zone):
                    continue
                self.add(apart(column.shape.box, chain["activ"].box, r.gate_act))

    def _hardening(self):
        spacing = self.frame.spacing
        need = {}
        for a in range(self.rows):
            need[(a, a)] = z3.IntVal(spacing, self.context)
            for b in range(a + 1, self.rows):
                value = self.int(f"need_{a}_{b}")
                self.add(value >= 0)
                dy = self.row_y[b] - self.row_top[a]
                steps = [least_distance(spacing, t) for t in range(spacing)]
                for t in range(spacing):
                    if t == spacing - 1 or steps[t] != steps[t + 1]:
                        self.add(z3.Implies(dy <= t, value >= steps[t]))
                need[(a, b)] = need[(b, a)] = value
        self.pair_regions = []
        for (first, first_kind), (second, second_kind) in self.sensitive:
            ones = [region for region in self.regions if region.net == first and first_kind in ("any", region.kind)]
            others = [region for region in self.regions
                      if region.net == second and second_kind in ("any", region.kind)]
            for one in ones:
                for other in others:
                    if one is other:
                        continue
                    gap = need[(one.row, other.row)]
                    self.add(z3.Implies(gap > 0, z3.Or(other.x0 >= one.x1 + gap, one.x0 >= other.x1 + gap)))
            self.pair_regions.append(((first, first_kind), (second, second_kind), ones, others))

    # shapes near the slice outline keep half their layer's space from it, so that neighbours abut cleanly
    def edges(self, margins):
        frame = self.frame
        for shape in self.shapes:
            if shape.layer not in margins or not shape.drawn:
                continue
            margin = margins[shape.layer]
            x0, y0, x1, y1 = shape.box
            terms = []
            if not _is_value(x0, 0):
                terms.append(x0 >= margin)
            if not _is_value(x1, frame.width):
                terms.append(x1 <= frame.width - margin)
            if not _is_value(y0, 0):
                terms.append(y0 >= margin)
            if not _is_value(y1, frame.height):
                terms.append(y1 <= frame.height - margin)
            if terms:
                self.add(z3.Implies(shape.present, z3.And(terms)) if shape.present is not None else z3.And(terms))

    # spacing of every pair of shapes on one layer, once all shapes are in
    def spacing(self, rules_by_layer):
        by_layer = {}
        for shape in self.shapes:
            if shape.layer in rules_by_layer:
                by_layer.setdefault(shape.layer, []).append(shape)
        for layer, shapes in by_layer.items():
            space = rules_by_layer[layer]
            for index, first in enumerate(shapes):
                for second in shapes[index + 1:]:
                    if first.key() == second.key() or (first.key(), second.key()) in self.touching:
                        continue
                    if not _zones_meet(first.zone, second.zone):
                        continue
                    distance = space(first, second) if callable(space) else space
                    condition = self.all(shape.present for shape in (first, second) if shape.present is not None)
                    self.add(z3.Implies(condition, apart(first.box, second.box, distance)))

    # solving
    def value(self, model, expr):
        if isinstance(expr, int):
            return expr
        return model.eval(expr, model_completion=True).as_long()

    def truth(self, model, expr):
        if expr is None:
            return True
        return z3.is_true(model.eval(expr, model_completion=True))

    def placed_values(self, model):
        """Rows and gate positions of a solution, to fix them in a later stage."""
        return dict(rows=[self.value(model, y) for y in self.row_y],
                    columns=[self.value(model, column.x) for column in self.columns],
                    chains=[(self.value(model, chain["start"]), self.value(model, chain["end"]))
                            for chain in self.chains])

    def fix(self, values):
        self.add(*[y == value for y, value in zip(self.row_y, values["rows"])])
        self.add(*[column.x == value for column, value in zip(self.columns, values["columns"])])
        for chain, (start, end) in zip(self.chains, values["chains"]):
            self.add(chain["start"] == start, chain["end"] == end)

    def pair_report(self, model):
        """Least edge distance of every sensitive pair, measured on the solved regions."""
        report = []
        for (first, first_kind), (second, second_kind), ones, others in self.pair_regions:
            least = None
            for one in ones:
                for other in others:
                    if one is other:
                        continue
                    distance = edge_distance(self._region_box(model, one), self._region_box(model, other))
                    least = distance if least is None else min(least, distance)
            if least is not None:
                report.append(dict(a=first, a_kind=first_kind, b=second, b_kind=second_kind,
                                   distance=round(least, 3)))
        return report

    def _region_box(self, model, region):
        chain = next(chain for chain in self.chains
                     if chain["row"] == region.row and chain["index"] == region.chain)
        y = self.value(model, self.row_y[region.row])
        return (self.value(model, region.x0), y, self.value(model, region.x1), y + chain["width"])


def apart(first, second, space):
    """Two boxes keep space between them in x or in y."""
    ax0, ay0, ax1, ay1 = first
    bx0, by0, bx1, by1 = second
    return z3.Or(bx0 >= ax1 + space, ax0 >= bx1 + space, by0 >= ay1 + space, ay0 >= by1 + space)


def _is_value(expr, value):
    if isinstance(expr, int):
        return expr == value
    simple = z3.simplify(expr)
    return z3.is_int_value(simple) and simple.as_long() == value


def _zones_meet(first, second):
    if first is None or second is None:
        return True
    return first[0] <= second[1] + 1 and second[0] <= first[1] + 1


def _chain_index(floorplan, name):
    for row in floorplan.rows:
        for index, chain in enumerate(row.chains):
            if name in chain:
                return index
    raise KeyError(name)
