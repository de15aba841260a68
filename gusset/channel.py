"""Channel model: Metal1 tracks, risers, poly contacts and the Metal2 and Metal3 joins of a gate-matrix slice."""

import z3

from .place import RLIMIT, STORAGE, SUPPLIES, MatrixPlacement, PlaceError, band_of_channel, band_of_row, \
    channel_zone

WIDE = "rail"

# free wordlines keep to the Metal3 track grid of the template's slice height (twelve tracks in 5.04 um)
WORDLINE_PITCH = 0.42


class ChannelModel:
    """Adds every wire of a slice to the placement's solver.

    Contacts of signal nets rise to a Metal1 track in the channel above or below their row, and a
    track reaches a column through a poly contact on the column's centre line. Supply contacts next to
    their rail run straight into it, and others take a Metal2 strap. Bitline contacts sit under their
    Metal2 track or join it on Metal3. Wordline gates join on Metal1 tracks and leave through a Metal2
    jumper to their Metal3 line, or through the spine that crosses the write wordline tracks.
    """

    def __init__(self, placement, tracks=None, wordlines=None):
        self.p = placement
        self.rules = placement.rules
        self.frame = placement.frame
        self.cell = placement.cell
        self.template = placement.template
        self.fixed_tracks = {net: self.rules.steps(x) for net, x in (tracks or {}).items()}
        self.fixed_lines = {net: self.rules.steps(y) for net, y in (wordlines or {}).items()}
        self.vias = []
        self.pad_links = []

    def build(self):
        self._classify()
        self._rails()
        self._supplies()
        self._bitlines()
        self._lines()
        self._segments()
        self._connectivity()
        self.p.spacing(self._spacing_rules())
        r = self.rules
        self.p.edges({"Activ": r.act_edge, "GatPoly": r.poly_edge, "Metal1": r.m1_edge,
                      "Metal2": r.m2_edge - r.m2_width // 2, "Metal3": r.m2_edge - r.m2_width // 2})
        return self

    # nets
    def _classify(self):
        p = self.p
        bitline_names = set(self.template.tracks("bitlines"))
        wordline_names = set(self.template.tracks("wordlines"))
        contact_nets = {region.net for region in p.regions if region.contact is not None}
        gate_nets = {column.net for column in p.columns}
        self.bitline_nets = sorted(contact_nets & bitline_names)
        self.line_nets = sorted(gate_nets & wordline_names)
        self.spine_nets = sorted(net for net in gate_nets
                                 if all(f"{net}{index}" in wordline_names for index in range(4)))
        for net in sorted(gate_nets & bitline_names):
            raise PlaceError(f"{self.cell.name}: bitline {net} drives a gate, which the channel model does not join")
        spines = {net for net in contact_nets if all(f"{net}{index}" in wordline_names for index in range(4))}
        for net in sorted(contact_nets & wordline_names | spines):
            raise PlaceError(f"{self.cell.name}: wordline {net} has a diffusion contact, which the channel model "
                             "does not join")
        for net in SUPPLIES:
            if net in gate_nets:
                raise PlaceError(f"{self.cell.name}: {net} drives a gate, which the channel model does not join")
        fixed = set(SUPPLIES) | set(self.bitline_nets)
        self.channel_nets = sorted((contact_nets | gate_nets) - fixed)
        for net in self.channel_nets:
            if net in self.cell.ports and net not in self.line_nets + self.spine_nets:
                raise PlaceError(f"{self.cell.name}: port {net} would stay on Metal1 tracks, and the channel "
                                 "model gives no pin to such a port")

    # fixed lines
    def _rails(self):
        frame = self.frame
        rail = frame.rail
        self.p.shape("Metal1", "VSS", (0, 0, frame.width, rail), zone=(band_of_channel(0),) * 2, group=WIDE + " VSS",
                     drawn=False)
        top = band_of_channel(self.p.channels - 1)
        self.p.shape("Metal1", "VDD", (0, frame.height - rail, frame.width, frame.height), zone=(top, top),
                     group=WIDE + " VDD", drawn=False)

    def _via(self, layer, net, x, y, present=None):
        size = self.rules.v1 if layer == "Via1" else self.rules.v2
        half = size // 2
        group = f"{layer} {len(self.vias)}"
        self.vias.append(self.p.shape(layer, net, (x - half, y - half, x + half, y + half), present, group=group))

    def _pad(self, net, x, y, present=None, zone=None, alone=True, group=None):
        """Metal1 under a Via1. A pad alone holds M1.d in one of a few shapes, wide or square, which the
        solver picks; one on a track is not asked to, because the track carries the area."""
        r = self.rules
        hy = max(r.v1 // 2 + r.v1_enc, r.cnt // 2)
        hx = max(r.v1 // 2 + r.v1_end, r.cnt // 2 + r.m1_end)
        if not alone:
            return self.p.shape("Metal1", net, (x - hx, y - hy, x + hx, y + hy), present, zone, group)
        area = _ceil_div(r.m1_area / r.grid ** 2, 1)
        shapes = []
        for half_y in range(hy, _ceil_sqrt(area) // 2 + 2):
            half_x = max(hx, (_ceil_div(area, 2 * half_y) + 1) // 2)
            if half_x >= half_y and (not shapes or half_x < shapes[-1][0]):
                shapes.append((half_x, half_y))
        name = f"pad_{len(self.p.shapes)}"
        width, height = self.p.int(f"{name}_x"), self.p.int(f"{name}_y")
        self.p.add(z3.Or([z3.And(width == half_x, height == half_y) for half_x, half_y in shapes]))
        return self.p.shape("Metal1", net, (x - width, y - height, x + width, y + height), present, zone)

    def exit_half(self):
        r = self.rules
        return max(r.v1 // 2 + r.v1_end, r.cnt // 2 + r.m1_end)

    @property
    def least_metal2(self):
        """Least length of a Metal2 or Metal3 piece of Mn.a width that holds Mn.d."""
        r = self.rules
        return _ceil_div(r.m2_area / r.grid ** 2, r.m2_width)

    def _join(self, net, ends, present):
        """A Metal3 join of one net over the given (condition, x) ends, each a Via2, drawn when present holds.

        It is Mn.d long at least and ends at the cap of its first or its last via, so it only grows past the
        vias where the area rule asks it to.
        """
        p = self.p
        r = self.rules
        frame = self.frame
        half = r.m2_width // 2
        cap = r.v2 // 2 + r.v2_end
        y, left, right = p.int(f"join_{net}"), p.int(f"join_left_{net}"), p.int(f"join_right_{net}")
        p.add(z3.Implies(present, z3.And(y - half >= r.m2_edge - half, y + half <= frame.height - r.m2_edge + half,
                                         left >= r.m2_edge - half, right <= frame.width - r.m2_edge + half,
                                         right - left >= self.least_metal2)))
        p.add(*[z3.Implies(condition, z3.And(left <= x - cap, right >= x + cap)) for condition, x in ends])
        p.add(z3.Implies(present, z3.Or(p.any(z3.And(condition, left == x - cap) for condition, x in ends),
                                        p.any(z3.And(condition, right == x + cap) for condition, x in ends))))
        p.shape("Metal3", net, (left, y - half, right, y + half), present)
        return y

    def _metal2(self, net, x, low, high, present=None, pin=False):
        half = self.rules.m2_width // 2
        return self.p.shape("Metal2", net, (x - half, low, x + half, high), present, pin=pin)

    def _vertical(self, name, x, ends, present):
        """A Metal2 piece at x over the given y values, each a Via end, long enough for Mn.d."""
        r = self.rules
        frame = self.frame
        cap = r.v2 // 2 + r.v2_end
        low, high = self.p.int(f"{name}_low"), self.p.int(f"{name}_high")
        least = self.least_metal2
        self.p.least_of(low, [(self.p.true(), end - cap) for end in ends])
        self.p.add(z3.Implies(present, z3.And(high - low >= least, low >= r.m2_edge - r.m2_width // 2,
                                              high <= frame.height - r.m2_edge + r.m2_width // 2)))
        self.p.add(z3.Or([high == end + cap for end in ends] + [high - low == least]))
        for end in ends:
            self.p.add(high >= end + cap)
        return low, high

    # supplies
    def _supplies(self):
        p = self.p
        r = self.rules
        frame = self.frame
        half = r.cnt // 2
        cap = half + r.m1_end
        rail_via = frame.rail - r.v1_enc - r.v1 // 2
        for region in p.regions:
            if region.contact is None or region.net not in SUPPLIES:
                continue
            x, cy, row = region.contact, region.cy, region.row
            band = band_of_row(row)
            if region.net == "VSS" and row == 0:
                p.shape("Metal1", "VSS", (x - half, 0, x + half, cy + cap), zone=(0, band), group=WIDE + " VSS")
                continue
            if region.net == "VDD" and row == p.rows - 1:
                p.shape("Metal1", "VDD", (x - half, cy - cap, x + half, frame.height), zone=(band, band + 1),
                        group=WIDE + " VDD")
                continue

            # a strap on Metal2 from a contact away from its rail
            self._pad(region.net, x, cy, zone=(band, band))
            self._via("Via1", region.net, x, cy)
            cap2 = r.v1 // 2 + r.v1_end
            if region.net == "VSS":
                y = rail_via
                self._metal2("VSS", x, y - cap2, cy + cap2)
            else:
                y = frame.height - rail_via
                self._metal2("VDD", x, cy - cap2, y + cap2)
            if y - cap2 < r.m2_edge - r.m2_width // 2:
                raise PlaceError(f"{self.cell.name}: the {region.net} rail is too narrow for a strap's Via1")
            self._via("Via1", region.net, x, y)

    # bitlines
    def _bitlines(self):
        p = self.p
        r = self.rules
        frame = self.frame
        self.track = {}
        for net in self.bitline_nets:
            track = p.int(f"track_{net}")
            if net in self.fixed_tracks:
                p.add(track == self.fixed_tracks[net])
            p.add(track >= r.m2_edge, track <= frame.width - r.m2_edge)
            self.track[net] = track
            self._metal2(net, track, 0, frame.height, pin=True)

            # a contact off its track rises to a Metal3 join that reaches the track
            contacts = [region for region in p.regions if region.net == net and region.contact is not None]
            offs = [z3.Not(p.bool(f"under_{net}_{index}")) for index in range(len(contacts))]
            joined = p.any(offs)
            join_y = self._join(net, [(joined, track)] + [(off, region.contact) for off, region in
                                                          zip(offs, contacts)], joined)
            for index, (off, region) in enumerate(zip(offs, contacts)):
                x, cy = region.contact, region.cy
                self._pad(net, x, cy, zone=(band_of_row(region.row),) * 2)
                self._via("Via1", net, x, cy)
                p.add(z3.Or(off, x == track))
                low, high = self._vertical(f"bitline_{net}_{index}", x, [cy, join_y], off)
                self._metal2(net, x, low, high, off)
                self._via("Via2", net, x, join_y, off)
            self._via("Via2", net, track, join_y, joined)

    # wordlines
    def _lines(self):
        p = self.p
        r = self.rules
        frame = self.frame
        half = r.m2_width // 2
        pitch = self.rules.steps(WORDLINE_PITCH)
        first = pitch // 2
        count = (frame.height - first) // pitch
        self.line_y = {}
        names = list(self.template.tracks("wordlines"))
        track = {}
        for name in names:
            y = p.int(f"line_{name}")
            if name in self.fixed_lines:
                p.add(y == self.fixed_lines[name])
            else:
                track[name] = p.int(f"line_track_{name}")
                p.add(track[name] >= 0, track[name] < count, y == first + pitch * track[name])
            self.line_y[name] = y
            drawn = name in self.line_nets
            p.shape("Metal3", name, (0, y - half, frame.width, y + half), pin=drawn, drawn=drawn)

        # the write wordlines of one row take neighbouring tracks in order, so the tiler's vias step evenly
        for net in self.spine_nets:
            lines = [f"{net}{index}" for index in range(4)]
            if all(name in track for name in lines):
                p.add(*[track[upper] == track[lower] + 1 for lower, upper in zip(lines, lines[1:])])

    # Metal1 channels
    def _segments(self):
        p = self.p
        r = self.rules
        frame = self.frame
        half = r.m1_width // 2
        cap = r.cnt // 2 + r.m1_end
        exit_half = self.exit_half()
        least = _ceil_div(r.m1_area / r.grid ** 2, r.m1_width)
        self.segments = {}
        self.risers = {}
        self.exits = {}
        for net in self.channel_nets:
            columns = [column for column in p.columns if column.net == net]
            contacts = [region for region in p.regions if region.net == net and region.contact is not None]
            channels = set()
            for column in columns:
                channels |= set(column.pads)
            for region in contacts:
                channels |= {region.row, region.row + 1}
            wordline = net in self.line_nets or net in self.spine_nets
            pins = {(channel, "shared"): [] for channel in channels}
            for column in columns:
                for channel, (present, y, x) in column.pads.items():
                    if not wordline:
                        pins[(channel, "shared")].append((present, x, cap, ("pad", column, y)))
                        self.pad_links.append((net, column.index, (channel, "shared"), present))
                        continue

                    # a wordline gate joins a shared track or leaves on a piece of its own
                    shared = p.bool(f"pad_shared_{column.index}_{channel}")
                    alone = p.bool(f"pad_alone_{column.index}_{channel}")
                    p.add(present == z3.Or(shared, alone), z3.Not(z3.And(shared, alone)))
                    pins[(channel, "shared")].append((shared, x, cap, ("pad", column, y)))
                    pins[(channel, column.index)] = [(alone, x, cap, ("pad", column, y))]
                    self.pad_links.append((net, column.index, (channel, "shared"), shared))
                    self.pad_links.append((net, column.index, (channel, column.index), alone))
            for index, region in enumerate(contacts):
                up, down = p.bool(f"up_{net}_{index}"), p.bool(f"down_{net}_{index}")
                p.add(z3.Or(up, down))
                self.risers[(net, index)] = (region, up, down)
                pins[(region.row + 1, "shared")].append((up, region.contact, half, ("up", region, None)))
                pins[(region.row, "shared")].append((down, region.contact, half, ("down", region, None)))

            for (channel, tag) in sorted(pins, key=lambda key: (key[0], str(key[1]))):
                name = f"{net}_{channel}_{tag}"
                present = p.bool(f"seg_{name}")
                y, left, right = p.int(f"seg_y_{name}"), p.int(f"seg_left_{name}"), p.int(f"seg_right_{name}")
                floor = frame.rail + r.m1_space if channel == 0 else p.row_y[channel - 1]
                ceiling = frame.height - frame.rail - r.m1_space if channel == p.rows else p.row_top[channel]
                p.add(z3.Implies(present, z3.And(y - half >= floor, y + half <= ceiling,
                                                 left >= r.m1_edge, right <= frame.width - r.m1_edge)))
                entries = list(pins[(channel, tag)])
                exit_present = None
                if wordline:
                    exit_present = p.bool(f"exit_{name}")
                    exit_x = p.int(f"exit_x_{name}")
                    p.add(z3.Implies(exit_present, z3.And(exit_x >= r.m2_edge, exit_x <= frame.width - r.m2_edge)))
                    entries.append((exit_present, exit_x, exit_half, ("exit", None, None)))
                    self.exits[(net, channel, tag)] = (exit_present, exit_x, y)
                p.add(present == p.any(entry[0] for entry in entries))
                p.add(z3.Implies(present, z3.PbGe([(entry[0], 1) for entry in entries], 2)))
                p.add(z3.Implies(present, right - left >= least))
                p.least_of(left, [(z3.And(present, entry[0]), entry[1] - entry[2]) for entry in entries] +
                           [(z3.Not(present), p.int(f"seg_free_left_{name}"))])
                p.greatest_of(right, [(z3.And(present, entry[0]), entry[1] + entry[2]) for entry in entries] +
                              [(z3.Not(present), p.int(f"seg_free_right_{name}"))])
                for entry in entries:
                    if entry[3][0] == "pad":
                        p.add(z3.Implies(entry[0], entry[3][2] == y))
                zone = channel_zone(channel)
                group = f"segment {name}"
                p.shape("Metal1", net, (left, y - half, right, y + half), present, zone, group)
                if exit_present is not None:
                    self._pad(net, exit_x, y, exit_present, zone, alone=False, group=group)
                    self._via("Via1", net, exit_x, y, exit_present)
                self.segments[(net, channel, tag)] = (present, y, left, right)

            # risers from each contact to its tracks
            for index, region in enumerate(contacts):
                _, up, down = self.risers[(net, index)]
                x, cy, row = region.contact, region.cy, region.row
                band = band_of_row(row)
                _, above, _, _ = self.segments[(net, row + 1, "shared")]
                _, below, _, _ = self.segments[(net, row, "shared")]
                p.add(z3.Implies(up, above + half >= cy + cap), z3.Implies(down, below - half <= cy - cap))
                upper, lower = f"segment {net}_{row + 1}_shared", f"segment {net}_{row}_shared"
                p.shape("Metal1", net, (x - half, cy - cap, x + half, above + half), up, (band, band + 2), upper)
                p.shape("Metal1", net, (x - half, below - half, x + half, cy + cap), down, (band - 2, band), lower)
                p.touching |= {(upper, lower), (lower, upper)}

        self._wordline_exits()

    def _wordline_exits(self):
        p = self.p
        r = self.rules
        frame = self.frame
        for net in self.line_nets:
            line = self.line_y[net]
            for key, (present, x, y) in sorted(self.exits.items(), key=lambda item: str(item[0])):
                if key[0] != net:
                    continue
                name = "_".join(str(part) for part in key)
                low, high = self._vertical(f"jumper_{name}", x, [y, line], present)
                self._metal2(net, x, low, high, present)
                self._via("Via2", net, x, line, present)
        for net in self.spine_nets:
            exits = [value for key, value in sorted(self.exits.items(), key=lambda item: str(item[0]))
                     if key[0] == net]
            x = p.int(f"spine_x_{net}")
            p.add(x >= r.m2_edge, x <= frame.width - r.m2_edge)
            join_y = self._join(net, [(p.true(), x)] + [(present, exit_x) for present, exit_x, _ in exits], p.true())
            for number, (present, exit_x, y) in enumerate(exits):
                low, high = self._vertical(f"stack_{net}_{number}", exit_x, [y, join_y], present)
                self._metal2(net, exit_x, low, high, present)
                self._via("Via2", net, exit_x, join_y, present)
            self._via("Via2", net, x, join_y)
            lines = [self.line_y[f"{net}{index}"] for index in range(4)]
            low, high = self._vertical(f"spine_{net}", x, [join_y] + lines, p.true())
            self._metal2(net, x, low, high, pin=True)

    # every channel net joined in one piece, or in pieces that each leave through their own jumper
    def _connectivity(self):
        p = self.p
        for net in self.channel_nets:
            columns = [column for column in p.columns if column.net == net]
            nodes = [(("column", column.index), p.true()) for column in columns]
            nodes += [(("segment", key[1:]), present) for key, (present, _, _, _) in
                      sorted(self.segments.items(), key=lambda item: str(item[0])) if key[0] == net]
            edges = [(("column", index), ("segment", segment), present)
                     for other, index, segment, present in self.pad_links if other == net]
            for (other, _), (region, up, down) in self.risers.items():
                if other == net:
                    edges.append((("segment", (region.row, "shared")), ("segment", (region.row + 1, "shared")),
                                  z3.And(up, down)))
            present_of = dict(nodes)
            rank = {key: p.int(f"rank_{net}_{key[0]}_{key[1]}") for key, _ in nodes}
            for value in rank.values():
                p.add(value >= 0, value < len(nodes))
            exits = net in self.line_nets or net in self.spine_nets
            roots = []
            for key in rank:
                root = z3.And(present_of[key], rank[key] == 0)
                roots.append(root)
                if exits:
                    exit_present = self.exits[(net,) + key[1]][0] if key[0] == "segment" else p.false()
                    p.add(z3.Implies(root, exit_present))
                links = []
                for first, second, present in edges:
                    for one, other in ((first, second), (second, first)):
                        if one == key:
                            links.append(z3.And(present, present_of[other], rank[other] < rank[key]))
                p.add(z3.Implies(present_of[key], z3.Or(rank[key] == 0, p.any(links))))
            if not exits:
                p.add(z3.PbEq([(root, 1) for root in roots], 1))

    def _spacing_rules(self):
        r = self.rules
        run = r.steps(1.0)

        def metal1(first, second):
            # M1.e holds against a rail only for a parallel run over 1 um, so a shape of a fixed, shorter
            # width keeps M1.b from it
            for one, other in ((first, second), (second, first)):
                if one.group.startswith(WIDE) and isinstance(one.box[2], int) and one.box[2] == self.frame.width:
                    length = z3.simplify(other.box[2] - other.box[0])
                    if not (z3.is_int_value(length) and length.as_long() <= run):
                        return r.m1_wide_space
            return r.m1_space

        return {"Metal1": metal1, "Metal2": r.m2_space, "Metal3": r.m2_space, "GatPoly": r.gate_space,
                "Via1": r.v1_space, "Via2": r.v2_space}


def _ceil_div(area, width):
    steps = area / width
    whole = int(steps)
    return whole if whole >= steps - 1e-9 else whole + 1


def _ceil_sqrt(area):
    side = int(area ** 0.5)
    while side * side < area - 1e-9:
        side += 1
    return side


def joint_model(cell, template, rules, floorplan, pitch=None, height=None, tracks=None, wordlines=None,
                rlimit=None, placed=None):
    """The placement and channel model of one slice in one z3 solver, ready to check."""
    placement = MatrixPlacement(cell, template, rules, floorplan, pitch, height,
                                rlimit=RLIMIT if rlimit is None else rlimit).build()
    if placed is not None:
        placement.fix(placed)
    channels = ChannelModel(placement, tracks, wordlines).build()
    return placement, channels


def solution(placement, channels):
    """Every drawn shape of a solved model, with the figures that the report and the views need."""
    model = placement.solver.model()
    value = lambda expr: placement.value(model, expr)
    shapes = []
    for shape in placement.shapes:
        if not shape.drawn or not placement.truth(model, shape.present):
            continue
        box = tuple(value(coordinate) for coordinate in shape.box)
        shapes.append(dict(layer=shape.layer, net=shape.net, box=box, pin=shape.pin))
    labels = []
    for region in placement.regions:
        if region.contact is not None and region.net in STORAGE:
            labels.append(dict(net=region.net, x=value(region.contact), y=value(region.cy)))
    segments = {}
    for (net, channel_index, tag), (present, y, left, right) in channels.segments.items():
        if placement.truth(model, present):
            segments[f"{net} {channel_index} {tag}"] = dict(net=net, channel=channel_index, y=value(y),
                                                           left=value(left), right=value(right))
    return dict(
        cell=placement.cell.name, grid_um=placement.rules.grid, width=placement.frame.width,
        height=placement.frame.height, nwell=placement.frame.nwell, psd=placement.frame.psd,
        guard=placement.frame.guard, rail=placement.frame.rail,
        kinds=placement.row_kind, rows=[value(y) for y in placement.row_y],
        tops=[value(top) for top in placement.row_top],
        bitlines={net: value(track) for net, track in channels.track.items()},
        wordlines={net: value(y) for net, y in channels.line_y.items()},
        shapes=shapes, labels=labels, segments=segments, pairs=placement.pair_report(model))


def two_stage(cell, template, rules, floorplan, pitch=None, height=None, tracks=None, wordlines=None,
              rlimit=None):
    """Placement alone with its rows packed low, then the channels on that fixed placement.

    This is the fallback for a slice whose joint model is too slow. An unsat of the placement alone is
    still a proof, because dropping the channels can only turn unsat into sat, but a second stage that
    cannot route says nothing about the size: another placement of the same floorplan may route.
    """
    limit = RLIMIT if rlimit is None else rlimit
    first = MatrixPlacement(cell, template, rules, floorplan, pitch, height, rlimit=limit).build()
    first.spacing({"GatPoly": rules.gate_space})
    if not first.check():
        return "floorplan unsat (proved)", None

    # least total row height, by bisection on the sum of the rows' y
    total = sum(first.row_y)
    high = first.value(first.solver.model(), total)
    low = sum(first.frame.bands[kind][0] for kind in first.row_kind) - 1
    while high - low > 1:
        middle = (low + high) // 2
        first.solver.push()
        first.add(total <= middle)
        if first.check():
            high = first.value(first.solver.model(), total)
        else:
            low = middle
        first.solver.pop()
    first.add(total <= high)
    if not first.check():
        raise PlaceError(f"{cell.name}: the packed placement at {first.size_text()} no longer solves")
    placed = first.placed_values(first.solver.model())

    placement, channels = joint_model(cell, template, rules, floorplan, pitch, height, tracks, wordlines, limit,
                                      placed=placed)
    if placement.check():
        return "routed", solution(placement, channels)
    return "not proved", placed
