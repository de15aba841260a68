"""Placement and routing of one slice as a z3 model.

Devices sit in horizontal diffusion rows with vertical poly. z3 picks each row's
device order, flips and diffusion sharing, and routes every net as M1 branches on
channel tracks joined by a vertical M2 trunk, or by two trunks tied on Metal3.
All lengths are integers in kit grid steps, so a model is exact and a result is
repeatable.
"""

import math
from dataclasses import dataclass, field

import z3

RLIMIT = 400_000_000
SEED = 1

STORAGE = ("X0", "X1", "X2", "X3")
SUPPLIES = ("VDD", "VSS")


class SolveError(Exception):
    pass


@dataclass
class Rules:
    """Kit rule values and the dimensions derived from them, in grid steps."""

    grid: float
    act_space: int
    act_ext: int
    gate_space: int
    gate_ext: int
    gate_act: int
    cnt: int
    cnt_space: int
    cnt_act: int
    cnt_gate: int
    cnt_poly_enc: int
    cnt_poly_act: int
    m1_width: int
    m1_space: int
    m1_end: int
    m1_area: float
    v1: int
    v1_space: int
    v1_enc: int
    v1_end: int
    m2_width: int
    m2_space: int
    m2_area: float
    v2_end: int
    psd_tap: int
    psd_nact: int
    psd_pgate: int
    psd_ngate: int
    nw_pact: int
    nw_nact: int
    nw_tap: int

    @classmethod
    def from_kit(cls, kit):
        g = kit.grid

        def steps(key):
            return kit.grid_units(kit.rule(key))

        return cls(
            grid=g,
            act_space=steps("Act_b"),
            act_ext=steps("Act_c"),
            gate_space=steps("Gat_b"),
            gate_ext=steps("Gat_c"),
            gate_act=steps("Gat_d"),
            cnt=steps("Cnt_a"),
            cnt_space=steps("Cnt_b"),
            cnt_act=steps("Cnt_c"),
            cnt_gate=steps("Cnt_f"),
            cnt_poly_enc=steps("Cnt_d"),
            cnt_poly_act=steps("Cnt_e"),
            m1_width=steps("M1_a"),
            m1_space=steps("M1_b"),
            m1_end=steps("M1_c1"),
            m1_area=kit.rule("M1_d"),
            v1=steps("V1_a"),
            v1_space=steps("V1_b"),
            v1_enc=steps("V1_c"),
            v1_end=steps("V1_c1"),
            m2_width=steps("Mn_a"),
            m2_space=steps("Mn_b"),
            m2_area=kit.rule("Mn_d"),
            v2_end=steps("Vn_c1"),
            psd_tap=steps("pSD_c1"),
            psd_nact=steps("pSD_d"),
            psd_pgate=steps("pSD_i"),
            psd_ngate=steps("pSD_j"),
            nw_pact=steps("NW_c"),
            nw_nact=steps("NW_d"),
            nw_tap=steps("NW_e"),
        )

    # derived sizes
    @property
    def end_region(self):
        return max(self.cnt_act + self.cnt + self.cnt_gate, self.act_ext)

    @property
    def contact_region(self):
        return self.cnt + 2 * self.cnt_gate

    @property
    def plain_region(self):
        return self.gate_space

    @property
    def poly_pad(self):
        return self.cnt + 2 * self.cnt_poly_enc

    @property
    def wire(self):
        """Channel M1 width, wide enough to hold a Via1."""
        return max(self.m1_width, self.v1 + 2 * self.v1_enc)

    @property
    def track_pitch(self):
        return max(self.wire + self.m1_space, self.v1 + self.v1_space)

    def near(self, row_width):
        """Least distance from a row's Activ edge to the centre of a channel track."""
        poly = self.cnt_poly_act + (self.cnt + 1) // 2
        pad_top = (self.cnt + 1) // 2 + self.m1_end - row_width // 2
        metal = pad_top + self.m1_space + (self.wire + 1) // 2
        return max(poly, metal)

    @property
    def via_reach(self):
        """M1 or M2 beyond a via centre along a wire."""
        return self.v1 // 2 + max(self.v1_end, self.v2_end) + (self.v1 % 2)

    @property
    def m1_min_length(self):
        return math.ceil(self.m1_area / (self.wire * self.grid) / self.grid)

    @property
    def m2_min_length(self):
        return math.ceil(self.m2_area / (self.m2_width * self.grid) / self.grid)

    @property
    def trunk_pitch(self):
        return self.m2_width + self.m2_space


@dataclass
class Row:
    name: str
    kind: str
    devices: list
    y: int = 0
    width: int = 0


@dataclass
class Terminal:
    row: str
    kind: str  # "diff" or "gate"
    net: object  # z3 Int expression
    x: object  # z3 Int expression, centre
    exists: object  # z3 Bool expression
    track: object = None  # z3 Int, index into the cell's track list
    label: str = ""
    device: str = ""


@dataclass
class Solution:
    cell: str
    width: int
    height: int
    rows: list
    tracks: list  # (channel index, y)
    devices: dict  # name -> {row, x, flip, l, w}
    regions: list  # per row: list of dict(x0, x1, net, contact)
    actives: list  # per row: list of (x0, x1)
    gates: list  # dict(device, row, x, l, net, track)
    diff_stubs: list  # dict(row, x, net, track or rail)
    branches: list  # dict(net, track, lo, hi)
    trunks: list  # dict(net, x, lo, hi)
    vias1: list  # (x, y)
    m3: list  # dict(net, y, x0, x1)
    vias2: list
    stats: dict = field(default_factory=dict)
    grid: float = 0.005


def _um(rules, value):
    steps = round(value / rules.grid)
    if abs(steps * rules.grid - value) > 1e-9:
        raise SolveError(f"{value} um is not on the {rules.grid} um grid")
    return steps


def _row_plan(cell):
    """Assign devices to rows: pMOS on top, nMOS that touch a storage node or a
    write bitline at the bottom, other nMOS in a middle row."""
    top, bottom, middle = [], [], []
    for device in cell.devices:
        if device.kind == "p":
            top.append(device)
        elif {device.drain, device.source} & set(STORAGE):
            bottom.append(device)
        else:
            middle.append(device)
    rows = []
    if bottom:
        rows.append(Row("n", "n", bottom))
    if middle:
        rows.append(Row("r", "n", middle))
    if top:
        rows.append(Row("p", "p", top))
    return rows


class SliceModel:
    def __init__(self, cell, template, kit, rules=None, pitch=None, height=None,
                 sensitive=None, tracks_per_channel=None, rlimit=RLIMIT):
        self.cell = cell
        self.template = template
        self.kit = kit
        self.rules = rules or Rules.from_kit(kit)
        r = self.rules
        self.width = _um(r, pitch if pitch is not None else template.um("bit_pitch"))
        self.height = _um(r, height if height is not None else template.um("slice_height"))
        self.rail = _um(r, template.um("rail"))
        self.guard = _um(r, template.um("guard_ring_width"))
        self.spacing = _um(r, template.um("node_spacing"))
        self.sensitive = sensitive if sensitive is not None else default_sensitive_pairs()
        self.tracks_per_channel = tracks_per_channel or (3, 2)
        self.rlimit = rlimit
        self.rows = _row_plan(cell)
        self.nets = sorted(cell.nets())
        self.net_id = {name: i for i, name in enumerate(self.nets)}
        self.solver = z3.Solver()
        self.solver.set("random_seed", SEED)
        self.solver.set("rlimit", rlimit)
        self._layout_rows()

    # vertical plan
    def _layout_rows(self):
        r = self.rules
        pitch = r.track_pitch
        n_rows = [row for row in self.rows if row.kind == "n"]
        p_rows = [row for row in self.rows if row.kind == "p"]
        for row in self.rows:
            widths = {d.w for d in row.devices}
            if len(widths) != 1:
                raise SolveError(f"{self.cell.name}: row {row.name} mixes widths {sorted(widths)}; "
                                 "devices of one diffusion row share one w")
            row.width = _um(r, widths.pop())
        y = max(self.guard + r.psd_tap + r.psd_ngate, self.guard + r.act_space)
        self.tracks = []
        ordered = n_rows + p_rows
        for index, row in enumerate(n_rows):
            row.y = y
            following = ordered[index + 1] if index + 1 < len(ordered) else None
            if following is None:
                break
            count = self.tracks_per_channel[index] if index < len(self.tracks_per_channel) else 2
            first = row.y + row.width + r.near(row.width)
            for k in range(count):
                self.tracks.append((index, first + k * pitch))
            y = first + (count - 1) * pitch + r.near(following.width)
        if p_rows:
            row = p_rows[0]
            tap_bottom = self.height - self.guard
            row.y = tap_bottom - r.psd_nact - r.psd_pgate - row.width
            lowest = y
            if n_rows:
                last = n_rows[-1]
                lowest = max(lowest, last.y + last.width + r.nw_nact + r.nw_pact,
                             last.y + last.width + r.psd_ngate + r.psd_pgate)
            if row.y < lowest:
                need = lowest + row.width + r.psd_pgate + r.psd_nact + self.guard
                raise SolveError(f"{self.cell.name}: rows and channel tracks need {need * r.grid:.3f} um "
                                 f"of height, the slice has {self.height * r.grid:.3f} um")
        self.channel_of_row = {}
        for index, row in enumerate(self.rows):
            self.channel_of_row[row.name] = (index - 1 if index > 0 else None,
                                             index if index < len(self.rows) - 1 else None)

    # model
    def build(self):
        self._place()
        self._route()
        self._hardening()
        return self

    def _net_expr(self, names, choice):
        return z3.If(choice, self.net_id[names[1]], self.net_id[names[0]])

    def _place(self):
        r = self.rules
        s = self.solver
        self.place = {}
        self.terminals = []
        self.regions = {}
        for row in self.rows:
            devices = row.devices
            n = len(devices)
            pos = {d.name: z3.Int(f"pos_{d.name}") for d in devices}
            flip = {d.name: z3.Bool(f"flip_{d.name}") for d in devices}
            for d in devices:
                s.add(pos[d.name] >= 0, pos[d.name] < n)
            s.add(z3.Distinct(*pos.values()))
            at = [[z3.Bool(f"at_{row.name}_{k}_{d.name}") for d in devices] for k in range(n)]
            for k in range(n):
                for j, d in enumerate(devices):
                    s.add(at[k][j] == (pos[d.name] == k))

            def pick(k, values):
                expr = values[-1]
                for j in range(len(devices) - 2, -1, -1):
                    expr = z3.If(at[k][j], values[j], expr)
                return expr

            left = [pick(k, [self._net_expr((d.drain, d.source), flip[d.name]) for d in devices]) for k in range(n)]
            right = [pick(k, [self._net_expr((d.source, d.drain), flip[d.name]) for d in devices]) for k in range(n)]
            length = [pick(k, [_um(r, d.l) for d in devices]) for k in range(n)]
            gate = [pick(k, [self.net_id[d.gate] for d in devices]) for k in range(n)]
            x = [z3.Int(f"x_{row.name}_{k}") for k in range(n)]
            share = [z3.Bool(f"share_{row.name}_{k}") for k in range(n - 1)]
            plain = [z3.Bool(f"plain_{row.name}_{k}") for k in range(n - 1)]
            internal = [self.net_id[name] for name in self._internal_nets()]
            for k in range(n - 1):
                s.add(z3.Implies(share[k], right[k] == left[k + 1]))
                is_internal = z3.Or([right[k] == i for i in internal]) if internal else z3.BoolVal(False)
                s.add(plain[k] == z3.And(share[k], is_internal))
                step = z3.If(plain[k], r.plain_region, r.contact_region)
                s.add(z3.Implies(share[k], x[k + 1] == x[k] + length[k] + step))
                s.add(z3.Implies(z3.Not(share[k]),
                                 x[k + 1] >= x[k] + length[k] + 2 * r.end_region + r.act_space))
            margin = (r.act_space + 1) // 2
            s.add(x[0] >= margin + r.end_region)
            s.add(x[n - 1] + length[n - 1] + r.end_region + margin <= self.width)

            # redundant bound: the row can be no shorter than its gates plus the most sharing
            total_gate = sum(_um(r, d.l) for d in devices)
            shares = sum(z3.If(b, 1, 0) for b in share)
            least = total_gate + 2 * r.end_region + 2 * margin + (n - 1) * r.plain_region
            s.add(z3.BoolVal(self.width >= least))
            s.add(x[n - 1] - x[0] >= total_gate - length[n - 1]
                  + r.plain_region * shares + (n - 1 - shares) * (2 * r.end_region + r.act_space)
                  - (n - 1) * 0)

            # contact regions as terminals
            regions = []
            for k in range(n + 1):
                if k == 0:
                    regions.append(dict(x0=x[0] - r.end_region, x1=x[0], net=left[0], exists=z3.BoolVal(True),
                                        contact=z3.BoolVal(True), cx=x[0] - r.cnt_gate - r.cnt // 2))
                    continue
                if k == n:
                    end = x[n - 1] + length[n - 1]
                    regions.append(dict(x0=end, x1=end + r.end_region, net=right[n - 1], exists=z3.BoolVal(True),
                                        contact=z3.BoolVal(True), cx=end + r.cnt_gate + r.cnt // 2))
                    continue
                end = x[k - 1] + length[k - 1]
                regions.append(dict(x0=end, x1=x[k], net=right[k - 1], exists=share[k - 1],
                                    contact=z3.Not(plain[k - 1]), cx=end + r.cnt_gate + r.cnt // 2))
                regions.append(dict(x0=end, x1=end + r.end_region, net=right[k - 1], exists=z3.Not(share[k - 1]),
                                    contact=z3.BoolVal(True), cx=end + r.cnt_gate + r.cnt // 2))
                regions.append(dict(x0=x[k] - r.end_region, x1=x[k], net=left[k], exists=z3.Not(share[k - 1]),
                                    contact=z3.BoolVal(True), cx=x[k] - r.cnt_gate - r.cnt // 2))
            self.regions[row.name] = regions
            for region in regions:
                self.terminals.append(Terminal(row.name, "diff", region["net"], region["cx"],
                                               z3.And(region["exists"], region["contact"])))
            for k in range(n):
                self.terminals.append(Terminal(row.name, "gate", gate[k], x[k] + length[k] / 2,
                                               z3.BoolVal(True), label=f"{row.name}{k}"))
            self.place[row.name] = dict(pos=pos, flip=flip, x=x, share=share, plain=plain,
                                        length=length, gate=gate, left=left, right=right)

            # gate centres on the grid
            for k in range(n):
                s.add(x[k] >= 0)

    def _internal_nets(self):
        """Nets with two diffusion terminals, no gate and no port: they can be plain diffusion."""
        counts = {}
        for d in self.cell.devices:
            for net in (d.drain, d.source):
                counts[net] = counts.get(net, 0) + 1
        gates = {d.gate for d in self.cell.devices}
        return [net for net, count in counts.items()
                if count == 2 and net not in gates and net not in self.cell.ports]

    def _route(self):
        r = self.rules
        s = self.solver
        tracks = self.tracks
        row_index = {row.name: i for i, row in enumerate(self.rows)}
        supply_rail = {"n": self.net_id.get("VSS"), "p": self.net_id.get("VDD")}
        self.rail_stub = []

        # each terminal lands on a track of a neighbouring channel, or on its row's rail
        for t in self.terminals:
            t.track = z3.Int(f"track_{len(self.rail_stub)}_{t.row}_{t.kind}_{t.label}")
            below, above = self.channel_of_row[t.row]
            allowed = [i for i, (channel, _) in enumerate(tracks) if channel in (below, above)]
            row = self.rows[row_index[t.row]]
            on_rail = z3.BoolVal(False)
            if t.kind == "diff" and (row is self.rows[0] and row.kind == "n" or row is self.rows[-1] and row.kind == "p"):
                rail_net = supply_rail[row.kind]
                if rail_net is not None:
                    on_rail = t.net == rail_net
            choices = z3.Or([t.track == i for i in allowed]) if allowed else z3.BoolVal(False)
            s.add(z3.Implies(t.exists, z3.If(on_rail, t.track == -1, choices)))
            s.add(z3.Implies(z3.Not(t.exists), t.track == -2))
            self.rail_stub.append(on_rail)

        # trunks: up to two M2 trunks a net, the second joined to the first on Metal3
        self.trunk_x, self.trunk_lo, self.trunk_hi, self.trunk_on = {}, {}, {}, {}
        self.join_track = {}
        bitlines = self.template.tracks("bitlines")
        fixed = {name: _um(r, x) for name, x in bitlines.items() if name in self.net_id}
        reach = r.via_reach
        low_edge = r.m2_width // 2 + (r.m2_space + 1) // 2
        wordlines = self.template.tracks("wordlines")
        taken = {_um(r, y) for y in wordlines.values()}
        m3_pitch = r.m2_width + r.m2_space
        count = self.height // _um(r, 0.42)
        step = self.height // count
        self.m3_tracks = [step // 2 + k * step for k in range(count)]
        self.m3_tracks = [y for y in self.m3_tracks if all(abs(y - t) >= m3_pitch for t in taken)]
        for net, i in self.net_id.items():
            for k in (0, 1):
                key = (i, k)
                tx = z3.Int(f"trunk_x_{net}_{k}")
                lo = z3.Int(f"trunk_lo_{net}_{k}")
                hi = z3.Int(f"trunk_hi_{net}_{k}")
                self.trunk_x[key], self.trunk_lo[key], self.trunk_hi[key] = tx, lo, hi
                if net in fixed:
                    if k == 0:
                        s.add(tx == fixed[net], lo == 0, hi == self.height)
                        self.trunk_on[key] = z3.BoolVal(True)
                    else:
                        self.trunk_on[key] = z3.Bool(f"trunk_on_{net}_{k}")
                elif net in SUPPLIES and net not in self._supply_needing_trunk():
                    self.trunk_on[key] = z3.BoolVal(False)
                elif net in SUPPLIES and k == 1:
                    self.trunk_on[key] = z3.BoolVal(False)
                else:
                    self.trunk_on[key] = z3.Bool(f"trunk_on_{net}_{k}")
                if not (net in fixed and k == 0):
                    s.add(tx >= low_edge, tx <= self.width - low_edge)
                    s.add(z3.Implies(self.trunk_on[key], hi - lo >= r.m2_min_length))
                    s.add(lo >= 0, hi <= self.height)
            second = self.trunk_on[(i, 1)]
            s.add(z3.Implies(second, self.trunk_on[(i, 0)]))
            jt = z3.Int(f"join_{net}")
            self.join_track[i] = jt
            s.add(z3.Implies(second, z3.Or([jt == k for k in range(len(self.m3_tracks))])))
            jy = self._m3_y(jt)
            for k in (0, 1):
                s.add(z3.Implies(second, z3.And(self.trunk_lo[(i, k)] <= jy - reach,
                                                 self.trunk_hi[(i, k)] >= jy + reach)))
            if len(self.m3_tracks) == 0:
                s.add(z3.Not(second))

        # landings on a trunk of the net, and M1 branches
        self.branch = []
        self.use_second = []
        for t in self.terminals:
            lo = z3.Int(f"br_lo_{len(self.branch)}")
            hi = z3.Int(f"br_hi_{len(self.branch)}")
            second = z3.Bool(f"use2_{len(self.branch)}")
            self.branch.append((lo, hi))
            self.use_second.append(second)
            on_track = z3.And(t.exists, t.track >= 0)
            ty = self._track_y(t.track)
            for i in self.net_id.values():
                is_net = t.net == i
                for k, use in ((0, z3.Not(second)), (1, second)):
                    key = (i, k)
                    s.add(z3.Implies(z3.And(on_track, is_net, self.trunk_on[(i, 0)], use),
                                     z3.And(self.trunk_on[key],
                                            lo <= self.trunk_x[key] - reach, hi >= self.trunk_x[key] + reach,
                                            self.trunk_lo[key] <= ty - reach, self.trunk_hi[key] >= ty + reach)))
            pad = (r.cnt + 1) // 2 + r.m1_end
            # a gate's contact needs the M1 area rule from its branch alone; a diffusion stub brings its own
            s.add(z3.Implies(on_track, z3.And(lo <= t.x - pad, hi >= t.x + pad)))
            if t.kind == "gate":
                s.add(z3.Implies(on_track, hi - lo >= r.m1_min_length))
            s.add(lo >= (r.m1_space + 1) // 2, hi <= self.width - (r.m1_space + 1) // 2)

        # a net whose terminals use two tracks needs its trunk
        for i in self.net_id.values():
            terms = self.terminals
            for a in range(len(terms)):
                for b in range(a + 1, len(terms)):
                    ta, tb = terms[a], terms[b]
                    s.add(z3.Implies(z3.And(ta.exists, tb.exists, ta.net == i, tb.net == i,
                                            ta.track >= 0, tb.track >= 0, ta.track != tb.track),
                                     self.trunk_on[(i, 0)]))
        for net, i in self.net_id.items():
            if net in fixed:
                continue
            users = [z3.And(t.exists, t.net == i, t.track >= 0) for t in self.terminals]
            if net in SUPPLIES:
                if (i, 0) in self.trunk_on and not z3.is_false(self.trunk_on[(i, 0)]):
                    for user in users:
                        s.add(z3.Implies(user, self.trunk_on[(i, 0)]))
                continue
            for a in range(len(self.terminals)):
                for b in range(a + 1, len(self.terminals)):
                    la, ha = self.branch[a]
                    lb, hb = self.branch[b]
                    s.add(z3.Implies(z3.And(z3.Not(self.trunk_on[(i, 0)]), users[a], users[b]),
                                     z3.And(la == lb, ha == hb)))

        self._pin_requirements()
        self._conflicts()

    def _supply_needing_trunk(self):
        return {"VSS"} if any(row.kind == "n" for row in self.rows[1:]) else set()

    def _m3_y(self, index):
        expr = z3.IntVal(0)
        for i, y in enumerate(self.m3_tracks):
            expr = z3.If(index == i, y, expr)
        return expr

    def _track_y(self, index):
        expr = z3.IntVal(0)
        for i, (_, y) in enumerate(self.tracks):
            expr = z3.If(index == i, y, expr)
        return expr

    def _pin_requirements(self):
        r = self.rules
        s = self.solver
        reach = r.via_reach
        wordlines = self.template.tracks("wordlines")
        if "WWL" in self.net_id:
            key = (self.net_id["WWL"], 0)
            ys = [_um(r, y) for name, y in wordlines.items() if name.startswith("WWL")]
            s.add(self.trunk_on[key], self.trunk_lo[key] <= min(ys) - reach, self.trunk_hi[key] >= max(ys) + reach)
        if "RWL" in self.net_id:
            key = (self.net_id["RWL"], 0)
            y = _um(r, wordlines["RWL"])
            s.add(self.trunk_on[key], self.trunk_lo[key] <= y - reach, self.trunk_hi[key] >= y + reach)
        if "VSS" in self.net_id and "VSS" in self._supply_needing_trunk():
            key = (self.net_id["VSS"], 0)
            s.add(z3.Implies(self.trunk_on[key], self.trunk_lo[key] <= self.rail // 2 - reach))

    def _conflicts(self):
        r = self.rules
        s = self.solver
        terms = self.terminals
        space = r.m1_space
        half_stub = r.m1_width // 2

        for a, ta in enumerate(terms):
            la, ha = self.branch[a]
            for b, tb in enumerate(terms):
                if b <= a:
                    continue
                lb, hb = self.branch[b]
                both = z3.And(ta.exists, tb.exists, ta.track >= 0, tb.track >= 0)
                differ = ta.net != tb.net

                # branches on one track keep their spacing
                s.add(z3.Implies(z3.And(both, differ, ta.track == tb.track),
                                 z3.Or(ha + space <= lb, hb + space <= la)))

                # poly stubs and pads of one row's gates going to one channel
                if ta.kind == tb.kind == "gate" and ta.row == tb.row:
                    same_side = z3.And(both, self._side(ta) == self._side(tb))
                    dx = z3.If(ta.x >= tb.x, ta.x - tb.x, tb.x - ta.x)
                    s.add(z3.Implies(same_side, dx >= r.poly_pad + r.gate_space))

                # a diffusion stub crossing another net's branch
                for stub, other, lo, hi in ((ta, tb, lb, hb), (tb, ta, la, ha)):
                    if stub.kind != "diff":
                        continue
                    crossing = self._crosses(stub, other)
                    s.add(z3.Implies(z3.And(both, differ, crossing),
                                     z3.Or(stub.x + half_stub + space <= lo, hi + space <= stub.x - half_stub)))

                # stubs from the two sides of one channel
                if ta.kind == tb.kind == "diff" and ta.row != tb.row:
                    dx = z3.If(ta.x >= tb.x, ta.x - tb.x, tb.x - ta.x)
                    meet = self._stubs_overlap(ta, tb)
                    s.add(z3.Implies(z3.And(both, differ, meet), dx >= r.m1_width + space))

        # trunks apart where they overlap in y
        keys = list(self.trunk_x)
        for a in range(len(keys)):
            for b in range(a + 1, len(keys)):
                ka, kb = keys[a], keys[b]
                if ka[0] == kb[0]:
                    continue
                overlap = z3.And(self.trunk_on[ka], self.trunk_on[kb],
                                 self.trunk_lo[ka] < self.trunk_hi[kb] + r.m2_space,
                                 self.trunk_lo[kb] < self.trunk_hi[ka] + r.m2_space)
                dx = z3.If(self.trunk_x[ka] >= self.trunk_x[kb], self.trunk_x[ka] - self.trunk_x[kb],
                           self.trunk_x[kb] - self.trunk_x[ka])
                s.add(z3.Implies(overlap, dx >= r.trunk_pitch))
        for i in self.net_id.values():
            same = z3.And(self.trunk_on[(i, 0)], self.trunk_on[(i, 1)])
            dx = self.trunk_x[(i, 0)] - self.trunk_x[(i, 1)]
            s.add(z3.Implies(same, z3.Or(dx >= r.trunk_pitch, -dx >= r.trunk_pitch)))

        # Metal3 joins apart on one track
        ids = list(self.net_id.values())
        for a in range(len(ids)):
            for b in range(a + 1, len(ids)):
                i, j = ids[a], ids[b]
                both = z3.And(self.trunk_on[(i, 1)], self.trunk_on[(j, 1)], self.join_track[i] == self.join_track[j])
                li, hi_ = self._join_span(i)
                lj, hj = self._join_span(j)
                s.add(z3.Implies(both, z3.Or(hi_ + r.m2_space <= lj, hj + r.m2_space <= li)))

        # redundant bound: trunks that cross the middle of the slice fit side by side
        full = [n for n in self.template.tracks("bitlines") if n in self.net_id]
        s.add(z3.BoolVal(len(full) * r.trunk_pitch <= self.width))

    def _join_span(self, i):
        reach = self.rules.via_reach
        x0, x1 = self.trunk_x[(i, 0)], self.trunk_x[(i, 1)]
        return z3.If(x0 <= x1, x0, x1) - reach, z3.If(x0 <= x1, x1, x0) + reach

    def _side(self, t):
        """1 when the terminal's track lies above its row, 0 below."""
        below, above = self.channel_of_row[t.row]
        above_ids = [i for i, (channel, _) in enumerate(self.tracks) if channel == above]
        return z3.If(z3.Or([t.track == i for i in above_ids]) if above_ids else z3.BoolVal(False), 1, 0)

    def _crosses(self, stub, other):
        """The stub's M1 runs past the track of the other terminal's branch."""
        below, above = self.channel_of_row[stub.row]
        terms = []
        for i, (channel, y) in enumerate(self.tracks):
            for j, (channel_j, y_j) in enumerate(self.tracks):
                if channel_j != channel:
                    continue
                if channel == above and y_j < y:
                    terms.append(z3.And(stub.track == i, other.track == j))
                if channel == below and y_j > y:
                    terms.append(z3.And(stub.track == i, other.track == j))
        return z3.Or(terms) if terms else z3.BoolVal(False)

    def _stubs_overlap(self, ta, tb):
        """Two diffusion stubs entering one channel from its two sides overlap in y."""
        terms = []
        for i, (ci, yi) in enumerate(self.tracks):
            for j, (cj, yj) in enumerate(self.tracks):
                if ci != cj:
                    continue
                below_a, above_a = self.channel_of_row[ta.row]
                below_b, above_b = self.channel_of_row[tb.row]
                if above_a == ci and below_b == ci and yi + self.rules.track_pitch > yj:
                    terms.append(z3.And(ta.track == i, tb.track == j))
                if above_b == cj and below_a == ci and yj + self.rules.track_pitch > yi:
                    terms.append(z3.And(ta.track == i, tb.track == j))
        return z3.Or(terms) if terms else z3.BoolVal(False)

    def _hardening(self):
        """Sensitive diffusions at least the node spacing apart, and storage order."""
        s = self.solver
        entries = []
        for row in self.rows:
            for region in self.regions[row.name]:
                entries.append((row, region))
        for a in range(len(entries)):
            row_a, ra = entries[a]
            for b in range(a + 1, len(entries)):
                row_b, rb = entries[b]
                dy = max(0, max(row_a.y, row_b.y) - min(row_a.y + row_a.width, row_b.y + row_b.width))
                if dy >= self.spacing:
                    continue
                need = math.ceil(math.sqrt(self.spacing ** 2 - dy ** 2))
                pairs = []
                for (net_a, kind_a), (net_b, kind_b) in self.sensitive:
                    if net_a not in self.net_id or net_b not in self.net_id:
                        continue
                    for (na, ka), (nb, kb) in (((net_a, kind_a), (net_b, kind_b)), ((net_b, kind_b), (net_a, kind_a))):
                        if ka in ("any", row_a.kind) and kb in ("any", row_b.kind):
                            pairs.append(z3.And(ra["net"] == self.net_id[na], rb["net"] == self.net_id[nb]))
                if not pairs:
                    continue
                apart = z3.Or(ra["x0"] >= rb["x1"] + need, rb["x0"] >= ra["x1"] + need)
                s.add(z3.Implies(z3.And(ra["exists"], rb["exists"], z3.Or(pairs)), apart))

        # storage nodes in order X0 X1 X2 X3 across the bottom row
        bottom = self.rows[0]
        if all(n in self.net_id for n in STORAGE):
            centre = {}
            for name in STORAGE:
                centre[name] = z3.Int(f"centre_{name}")
                hits = [z3.And(reg["exists"], reg["net"] == self.net_id[name], centre[name] == reg["cx"])
                        for reg in self.regions[bottom.name]]
                s.add(z3.Or(hits))
            for a, b in zip(STORAGE, STORAGE[1:]):
                s.add(centre[a] < centre[b])

    # solving
    def solve(self):
        result = self.solver.check()
        stats = self.solver.statistics()
        self.rlimit_used = _stat(stats, "rlimit count")
        if result == z3.unsat:
            return "unsat"
        if result == z3.unknown:
            reason = self.solver.reason_unknown()
            raise SolveError(f"{self.cell.name}: z3 gave unknown ({reason}) after rlimit count "
                             f"{self.rlimit_used}; the limit is {self.rlimit}")
        return self._extract(self.solver.model())

    def _extract(self, m):
        r = self.rules

        def val(expr):
            if isinstance(expr, int):
                return expr
            return m.eval(expr, model_completion=True).as_long()

        def truth(expr):
            if isinstance(expr, bool):
                return expr
            return z3.is_true(m.eval(expr, model_completion=True))

        names = self.nets
        rows, devices, regions, actives, gates = [], {}, [], [], []
        for row in self.rows:
            p = self.place[row.name]
            n = len(row.devices)
            order = sorted(row.devices, key=lambda d: val(p["pos"][d.name]))
            row_regions = []
            for region in self.regions[row.name]:
                if truth(region["exists"]):
                    row_regions.append(dict(x0=val(region["x0"]), x1=val(region["x1"]),
                                            net=names[val(region["net"])], contact=truth(region["contact"]),
                                            cx=val(region["cx"])))
            regions.append(row_regions)
            xs = [val(p["x"][k]) for k in range(n)]
            ls = [val(p["length"][k]) for k in range(n)]
            shares = [truth(p["share"][k]) for k in range(n - 1)]
            start = xs[0] - r.end_region
            spans = []
            for k in range(n):
                if k == n - 1 or not shares[k]:
                    spans.append((start, xs[k] + ls[k] + r.end_region))
                    if k < n - 1:
                        start = xs[k + 1] - r.end_region
            actives.append(spans)
            for k, d in enumerate(order):
                devices[d.name] = dict(row=row.name, x=xs[k], l=ls[k], flip=truth(p["flip"][d.name]),
                                       gate=d.gate, w=row.width)
            rows.append(dict(name=row.name, kind=row.kind, y=row.y, width=row.width,
                             order=[d.name for d in order]))
        stubs, branches, vias1 = [], [], []
        for t, (lo, hi), rail in zip(self.terminals, self.branch, self.rail_stub):
            if not truth(t.exists):
                continue
            net = names[val(t.net)]
            track = val(t.track)
            x = m.eval(t.x, model_completion=True)
            x = x.as_long() if z3.is_int_value(x) else round(float(x.as_fraction()))
            entry = dict(row=t.row, x=x, net=net, track=track, kind=t.kind)
            if t.kind == "gate":
                gates.append(entry)
            else:
                stubs.append(entry)
            if track >= 0:
                branches.append(dict(net=net, track=track, y=self.tracks[track][1], lo=val(lo), hi=val(hi)))
        trunks, vias1, m3, vias2 = [], [], [], []
        for net, i in self.net_id.items():
            for k in (0, 1):
                key = (i, k)
                if truth(self.trunk_on[key]):
                    trunks.append(dict(net=net, index=k, x=val(self.trunk_x[key]), lo=val(self.trunk_lo[key]),
                                       hi=val(self.trunk_hi[key])))
            if truth(self.trunk_on[(i, 1)]):
                y = self.m3_tracks[val(self.join_track[i])]
                x0, x1 = val(self.trunk_x[(i, 0)]), val(self.trunk_x[(i, 1)])
                reach = r.via_reach
                m3.append(dict(net=net, y=y, x0=min(x0, x1) - reach, x1=max(x0, x1) + reach, pin=False))
                vias2.append((x0, y, net))
                vias2.append((x1, y, net))
        trunk_at = {(t["net"], t["index"]): t for t in trunks}
        for t, (lo, hi), second in zip(self.terminals, self.branch, self.use_second):
            if not truth(t.exists) or val(t.track) < 0:
                continue
            net = names[val(t.net)]
            k = 1 if truth(second) else 0
            if (net, k) in trunk_at:
                vias1.append((trunk_at[(net, k)]["x"], self.tracks[val(t.track)][1], net))
        vias1 = sorted(set(vias1))
        wordlines = self.template.tracks("wordlines")
        if ("RWL", 0) in trunk_at:
            y = _um(r, wordlines["RWL"])
            m3.append(dict(net="RWL", y=y, x0=0, x1=self.width, pin=True))
            vias2.append((trunk_at[("RWL", 0)]["x"], y, "RWL"))
        if ("VSS", 0) in trunk_at:
            vias1.append((trunk_at[("VSS", 0)]["x"], self.rail // 2, "VSS"))
        # merge branches of one net on one track
        merged = {}
        for b in branches:
            key = (b["net"], b["track"])
            if key in merged:
                merged[key]["lo"] = min(merged[key]["lo"], b["lo"])
                merged[key]["hi"] = max(merged[key]["hi"], b["hi"])
            else:
                merged[key] = dict(b)
        return Solution(cell=self.cell.name, width=self.width, height=self.height, rows=rows,
                        tracks=list(self.tracks), devices=devices, regions=regions, actives=actives,
                        gates=gates, diff_stubs=stubs, branches=list(merged.values()), trunks=trunks,
                        vias1=vias1, m3=m3, vias2=vias2,
                        stats=dict(rlimit=self.rlimit_used), grid=r.grid)


def _stat(stats, key):
    for k, v in stats:
        if k == key:
            return v
    return None


def default_sensitive_pairs():
    """Same-valued storage pairs, and the pMOS drain of Xi with the nMOS drain of X(i+1)."""
    pairs = [(("X0", "any"), ("X2", "any")), (("X1", "any"), ("X3", "any"))]
    for i in range(4):
        pairs.append(((f"X{i}", "p"), (f"X{(i + 1) % 4}", "n")))
    return pairs


def solve_cell(cell, template, kit, **options):
    model = SliceModel(cell, template, kit, **options).build()
    return model, model.solve()
