"""Hardening rules measured again on a drawn slice, from its GDS and the template's limits alone."""

import argparse
import math
import os
import sys
import tempfile
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from .. import template as template_module
from ..kit import Kit, KitError
from .gds import GdsError, join_stack, read_flat

RULES = ("node_spacing", "guard_ring_width", "guard_ring_contact_pitch", "guard_ring_end_contact",
         "straight_gates")


class HardeningError(Exception):
    pass


@dataclass
class Line:
    """One rule on one subject: the measured value against its limit."""

    subject: str
    rule: str
    value: object          # um, a count, or None where the rule has nothing to measure
    limit: object
    sense: str             # "min", "max" or "n/a"
    where: str = ""
    details: list = field(default_factory=list)

    @property
    def verdict(self):
        if self.sense == "n/a":
            return "n/a"
        if self.value is None:
            return "FAIL"
        # lengths lie on the 5 nm grid, or differ from it by far more than this
        slack = 1e-9 if isinstance(self.value, float) else 0
        if self.sense == "min":
            return "pass" if self.value >= self.limit - slack else "FAIL"
        return "pass" if self.value <= self.limit + slack else "FAIL"

    def text(self):
        if self.sense == "n/a":
            return f"n/a  {self.subject} {self.rule}: {self.where}"
        bound = ">=" if self.sense == "min" else "<="
        value = _show(self.value)
        where = f"  {self.where}" if self.where else ""
        return f"{self.verdict:<4} {self.subject} {self.rule} {value} (limit {bound} {_show(self.limit)}){where}"


def _show(value):
    if value is None:
        return "none"
    if isinstance(value, int):
        return str(value)
    return f"{float(value):.3f} um"


# reading

class Drawing:
    """A flat copy of one top cell, with the kit's layers as regions in database units."""

    def __init__(self, path, kit, subject, layout, top):
        self.path = path
        self.kit = kit
        self.subject = subject
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu

    def index(self, name, purpose="drawing"):
        number, datatype = self.kit.layer(name, purpose)
        return self.layout.find_layer(number, datatype)

    def region(self, name, purpose="drawing"):
        index = self.index(name, purpose)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def needed(self, name, purpose="drawing"):
        region = self.region(name, purpose)
        if region.is_empty():
            number, datatype = self.kit.layer(name, purpose)
            raise HardeningError(f"{self.path}: {self.subject}: {name} ({number}/{datatype}) is empty")
        return region

    def labels(self):
        index = self.index("TEXT")
        if index is None:
            return []
        return [(text.string, text.position()) for text in
                db.Texts(self.top.begin_shapes_rec(index)).each()]

    def um(self, value):
        return value * self.dbu

    def steps(self, um, key):
        """A template length in database units; a length off the database grid is an error."""
        units = round(um / self.dbu)
        if abs(units * self.dbu - um) > 1e-9:
            raise HardeningError(f"{self.path}: {key} = {um} um is off the GDS grid of {self.dbu} um")
        return units


def read(path, kit, cell_name=None):
    try:
        layout, top = read_flat(path, cell_name)
    except GdsError as error:
        raise HardeningError(str(error)) from None
    return Drawing(Path(path), kit, top.name, layout, top)


def tile(drawing, columns, rows):
    """Columns by rows copies of a slice abutted on its prBoundary, every odd row mirrored in y."""
    boundary = drawing.needed("prBoundary", "boundary").bbox()
    layout = db.Layout()
    layout.dbu = drawing.dbu
    master = layout.create_cell(drawing.subject)
    for index in drawing.layout.layer_indexes():
        info = drawing.layout.get_info(index)
        master.shapes(layout.layer(info)).insert(drawing.top.shapes(index))
    top = layout.create_cell(f"{drawing.subject}_tile")
    width, height = boundary.width(), boundary.height()
    for row in range(rows):
        for column in range(columns):
            x = column * width - boundary.left
            if row % 2:
                trans = db.Trans(db.Trans.M0, x, (row + 1) * height + boundary.bottom)
            else:
                trans = db.Trans(db.Trans.R0, x, row * height - boundary.bottom)
            top.insert(db.CellInstArray(master.cell_index(), trans))
    layout.flatten(top.cell_index(), -1, True)
    return Drawing(drawing.path, drawing.kit, f"{drawing.subject}:{columns}x{rows}", layout, top)


# distances

def _point_segment(point, start, end):
    """Squared distance from a point to a segment, exact."""
    dx, dy = end[0] - start[0], end[1] - start[1]
    px, py = point[0] - start[0], point[1] - start[1]
    length = dx * dx + dy * dy
    along = px * dx + py * dy
    if length == 0 or along <= 0:
        return Fraction(px * px + py * py)
    if along >= length:
        qx, qy = point[0] - end[0], point[1] - end[1]
        return Fraction(qx * qx + qy * qy)
    cross = px * dy - py * dx
    return Fraction(cross * cross, length)


def _edges(polygon):
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    return list(zip(points, points[1:] + points[:1]))


def polygon_distance(first, second):
    """Squared least edge distance of two polygons, zero where they touch or overlap."""
    if not db.Region(first).interacting(db.Region(second)).is_empty():
        return Fraction(0)
    best = None
    for a0, a1 in _edges(first):
        for b0, b1 in _edges(second):
            for square in (_point_segment(a0, b0, b1), _point_segment(a1, b0, b1),
                           _point_segment(b0, a0, a1), _point_segment(b1, a0, a1)):
                if best is None or square < best:
                    best = square
    return best


# storage nodes

def dice_pairs(nodes):
    """Sensitive pairs of a DICE ring: opposite nodes in any diffusion, and each pMOS drain
    with the next node's nMOS drain."""
    count = len(nodes)
    if count != 4 or len(set(nodes)) != 4:
        raise HardeningError(f"a DICE ring has four distinct storage nodes, not {', '.join(nodes) or 'none'}")
    pairs = [((nodes[0], "any"), (nodes[2], "any")), ((nodes[1], "any"), (nodes[3], "any"))]
    for index in range(count):
        pairs.append(((nodes[index], "p"), (nodes[(index + 1) % count], "n")))
    return pairs


def storage_diffusions(drawing, nodes):
    """Every source or drain piece of each storage node, traced from its TEXT labels, with its kind."""
    activ = drawing.needed("Activ")
    drawing.needed("Cont")
    drawing.needed("Metal1")
    labels = [(name, point) for name, point in drawing.labels() if name in nodes]
    if not labels:
        raise HardeningError(f"{drawing.path}: {drawing.subject}: no TEXT (63/0) label names a storage node "
                             f"({', '.join(nodes)})")

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(drawing.layout, drawing.top, []))

    def layer(name, purpose="drawing"):
        index = drawing.index(name, purpose)
        label = f"{name}.{purpose}"
        return l2n.make_polygon_layer(index, label) if index is not None else l2n.make_polygon_layer(label)

    poly = layer("GatPoly")
    diffusion = layer("Activ") - poly
    l2n.register(diffusion, "diffusion")
    contacts = layer("Cont")

    # joined as the kit's LVS joins them
    metals = join_stack(l2n, layer("Metal1"), layer)
    for region in [diffusion, poly, contacts]:
        l2n.connect(region)
    l2n.connect(diffusion, contacts)
    l2n.connect(poly, contacts)
    l2n.connect(contacts, metals[0])
    l2n.extract_netlist()

    # a label names the net of the first conductor under it
    nets = {}
    for name, point in labels:
        net = None
        for region in (diffusion, poly, metals[0]):
            net = l2n.probe_net(region, point)
            if net is not None:
                break
        if net is None:
            raise HardeningError(f"{drawing.path}: {drawing.subject}: label {name} at "
                                 f"({drawing.um(point.x):.3f}, {drawing.um(point.y):.3f}) um lies on no "
                                 "diffusion, GatPoly or Metal1")
        nets.setdefault(name, {})[net.cluster_id] = net
    missing = [name for name in nodes if name not in nets]
    if missing:
        raise HardeningError(f"{drawing.path}: {drawing.subject}: no TEXT (63/0) label for {', '.join(missing)}")
    owners = {}
    for name in nodes:
        if len(nets[name]) > 1:
            raise HardeningError(f"{drawing.path}: {drawing.subject}: the labels of {name} lie on "
                                 f"{len(nets[name])} separate nets")
        (cluster,) = nets[name]
        if cluster in owners:
            raise HardeningError(f"{drawing.path}: {drawing.subject}: {owners[cluster]} and {name} are one net")
        owners[cluster] = name

    # kinds by implant and well
    pmos = drawing.region("pSD") & drawing.region("NWell")
    pieces = {}
    for name in nodes:
        (net,) = nets[name].values()
        shapes = l2n.shapes_of_net(net, diffusion, True).merged()
        found = []
        for polygon in shapes.each():
            inside = db.Region(polygon) & activ
            kind = "p" if not (inside & pmos).is_empty() else "n"
            found.append((kind, polygon))
        kinds = sorted({kind for kind, _ in found})
        if kinds != ["n", "p"]:
            raise HardeningError(f"{drawing.path}: {drawing.subject}: storage node {name} traces to "
                                 f"{' and '.join(kinds) or 'no'} diffusion only, not to an nMOS and a pMOS drain")
        pieces[name] = found
    return pieces


def node_spacing(drawing, nodes, limit_um):
    line = Line(drawing.subject, "node_spacing", None, limit_um, "min")
    pieces = storage_diffusions(drawing, nodes)
    worst = None
    for (first, first_kind), (second, second_kind) in dice_pairs(nodes):
        best = None
        for kind_a, a in pieces[first]:
            for kind_b, b in pieces[second]:
                if first_kind in ("any", kind_a) and second_kind in ("any", kind_b):
                    square = polygon_distance(a, b)
                    if best is None or square < best[0]:
                        best = (square, kind_a, kind_b)
        if best is None:
            raise HardeningError(f"{drawing.path}: {drawing.subject}: no {first_kind} diffusion of {first} or "
                                 f"no {second_kind} diffusion of {second}")
        square, kind_a, kind_b = best
        distance = drawing.um(math.sqrt(square))
        name = f"{first} {kind_a} to {second} {kind_b}"
        line.details.append((f"{first} {first_kind} / {second} {second_kind}", distance, name))
        if worst is None or square < worst[0]:
            worst = (square, distance, name)
    line.value = worst[1]
    line.where = worst[2]
    return line


# guard bars

@dataclass
class Bar:
    """One straight piece of a tie region, with the contacts whose centres lie in it."""

    kind: str
    box: db.Box
    horizontal: bool
    contacts: list = field(default_factory=list)   # doubled centres (x, y)
    joins: list = field(default_factory=list)      # (end, other bar) with end "low" or "high"

    def name(self, dbu):
        box = self.box
        return (f"{self.kind} bar ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
                f"({box.right * dbu:.3f}, {box.top * dbu:.3f})")

    def span(self):
        """Both ends along the bar, doubled like the centres."""
        if self.horizontal:
            return 2 * self.box.left, 2 * self.box.right
        return 2 * self.box.bottom, 2 * self.box.top

    def lines(self):
        """Contacts grouped into lines along the bar by their centre across it."""
        along, across = (0, 1) if self.horizontal else (1, 0)
        lines = {}
        for centre in self.contacts:
            lines.setdefault(centre[across], []).append(centre)
        return [sorted(line, key=lambda centre: centre[along]) for _, line in sorted(lines.items())]


def _pieces(polygon):
    """Horizontal slabs of a tie polygon, each as wide as the polygon is in its band of y, with
    slabs of one x extent that touch in y joined."""
    outline = db.Region(polygon)
    frame = polygon.bbox()
    levels = sorted({point.y for point in polygon.each_point_hull()} |
                    {point.y for hole in range(polygon.holes()) for point in polygon.each_point_hole(hole)})
    boxes = []
    for low, high in zip(levels, levels[1:]):
        for piece in (outline & db.Region(db.Box(frame.left, low, frame.right, high))).merged().each():
            if not piece.is_box():
                raise HardeningError(f"guard bar piece {piece} is not a rectangle")
            boxes.append(piece.bbox())
    joined = True
    while joined:
        joined = False
        for first in boxes:
            for second in boxes:
                if first is not second and first.left == second.left and first.right == second.right \
                        and first.top == second.bottom:
                    boxes.remove(first)
                    boxes.remove(second)
                    boxes.append(db.Box(first.left, first.bottom, first.right, second.top))
                    joined = True
                    break
            if joined:
                break
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def guard_bars(drawing):
    """Every tie region of the drawing, cut into straight bars that carry their contacts."""
    activ = drawing.needed("Activ")
    contacts = drawing.needed("Cont")
    psd = drawing.region("pSD")
    nwell = drawing.region("NWell")
    poly = drawing.region("GatPoly")
    ties = {
        "ntap": ((activ - psd) & nwell).merged(),
        "ptap": ((activ & psd) - nwell).merged(),
    }
    regions = []
    for kind, region in ties.items():
        for polygon in region.each():
            if not db.Region(polygon).interacting(poly).is_empty():
                continue
            bars = [Bar(kind, box, box.width() >= box.height()) for box in _pieces(polygon)]
            for contact in contacts.each():
                box = contact.bbox()
                centre = (box.left + box.right, box.bottom + box.top)
                for bar in bars:
                    if 2 * bar.box.left <= centre[0] <= 2 * bar.box.right and \
                            2 * bar.box.bottom <= centre[1] <= 2 * bar.box.top:
                        bar.contacts.append(centre)
                        break
            for bar in bars:
                for other in bars:
                    if other is bar:
                        continue
                    if bar.horizontal:
                        touch_low = other.box.right == bar.box.left
                        touch_high = other.box.left == bar.box.right
                        overlap = min(bar.box.top, other.box.top) > max(bar.box.bottom, other.box.bottom)
                    else:
                        touch_low = other.box.top == bar.box.bottom
                        touch_high = other.box.bottom == bar.box.top
                        overlap = min(bar.box.right, other.box.right) > max(bar.box.left, other.box.left)
                    if overlap and touch_low:
                        bar.joins.append(("low", other))
                    if overlap and touch_high:
                        bar.joins.append(("high", other))
            regions.append((kind, polygon, bars))
    if not regions:
        raise HardeningError(f"{drawing.path}: {drawing.subject}: no ntap or ptap guard bar")
    return regions


def _centre_distance(first, second):
    """Distance of two doubled centres, as a doubled value."""
    return math.hypot(first[0] - second[0], first[1] - second[1])


def guard_width(drawing, regions, limit_um):
    line = Line(drawing.subject, "guard_ring_width", None, limit_um, "min")
    worst = None
    for kind, polygon, bars in regions:
        pairs = db.Region(polygon).width_check(polygon.bbox().width() + polygon.bbox().height(), False,
                                               db.Metrics.Projection)
        widths = [pair.distance() for pair in pairs.each()]
        if not widths:
            raise HardeningError(f"{drawing.path}: {drawing.subject}: no width measured on the {kind} region "
                                 f"{polygon.bbox()}")
        width = min(widths)
        name = bars[0].name(drawing.dbu) if len(bars) == 1 else \
            f"{kind} region of {len(bars)} bars around ({polygon.bbox().center().x * drawing.dbu:.3f}, " \
            f"{polygon.bbox().center().y * drawing.dbu:.3f})"
        line.details.append((name, drawing.um(width), ""))
        if worst is None or width < worst[0]:
            worst = (width, name)
    line.value = drawing.um(worst[0])
    line.where = worst[1]
    return line


def guard_contacts(drawing, regions, pitch_um, end_um):
    """Largest step between neighbouring contacts of a bar, and largest distance from a free bar end
    to its last contact. At a join the step runs to the nearest contact of the other bar."""
    pitch = Line(drawing.subject, "guard_ring_contact_pitch", None, pitch_um, "max")
    end = Line(drawing.subject, "guard_ring_end_contact", None, end_um, "max")
    worst_pitch = worst_end = None
    half = drawing.dbu / 2
    for _, _, bars in regions:
        for bar in bars:
            name = bar.name(drawing.dbu)
            lines = bar.lines()
            if not lines:
                pitch.details.append((name, None, "no contact"))
                end.details.append((name, None, "no contact"))
                worst_pitch = (math.inf, f"{name} has no contact")
                worst_end = (math.inf, f"{name} has no contact")
                continue
            along = 0 if bar.horizontal else 1
            low, high = bar.span()
            joined = {side for side, _ in bar.joins}
            for contacts in lines:
                steps = [(after[along] - before[along], before) for before, after in zip(contacts, contacts[1:])]
                for side, other in bar.joins:
                    last = contacts[0] if side == "low" else contacts[-1]
                    targets = [centre for line in other.lines() for centre in line]
                    if not targets:
                        steps.append((math.inf, last))
                    else:
                        steps.append((min(_centre_distance(last, target) for target in targets), last))
                ends = []
                if "low" not in joined:
                    ends.append((contacts[0][along] - low, contacts[0]))
                if "high" not in joined:
                    ends.append((high - contacts[-1][along], contacts[-1]))
                for step, at in steps:
                    pitch.details.append((name, step * half, f"from ({at[0] * half:.3f}, {at[1] * half:.3f})"))
                    if worst_pitch is None or step > worst_pitch[0]:
                        worst_pitch = (step, f"{name}, from the contact at ({at[0] * half:.3f}, "
                                             f"{at[1] * half:.3f})")
                for distance, at in ends:
                    end.details.append((name, distance * half, f"to ({at[0] * half:.3f}, {at[1] * half:.3f})"))
                    if worst_end is None or distance > worst_end[0]:
                        worst_end = (distance, f"{name}, to the contact at ({at[0] * half:.3f}, "
                                               f"{at[1] * half:.3f})")
    for line, worst in ((pitch, worst_pitch), (end, worst_end)):
        if worst is None:
            line.value = 0.0
            line.where = "every bar has a single contact and joins on both ends"
        else:
            line.value = None if math.isinf(worst[0]) else worst[0] * half
            line.where = worst[1]
    return pitch, end


# gates

def straight_gates(drawing):
    """Every gate is one GatPoly rectangle that crosses its diffusion from edge to edge in y."""
    line = Line(drawing.subject, "straight_gates", None, 0, "max")
    activ = drawing.needed("Activ")
    poly = drawing.region("GatPoly")
    devices = activ.interacting(poly)
    if devices.is_empty():
        return Line(drawing.subject, "straight_gates", None, 0, "n/a",
                    where="no GatPoly crosses Activ, the slice has no transistor")
    bent = []
    count = 0
    for diffusion in devices.each():
        outline = db.Region(diffusion)
        box = diffusion.bbox()
        for gate in (poly & outline).each():
            count += 1
            gate_box = gate.bbox()
            strip = outline & db.Region(db.Box(gate_box.left, box.bottom, gate_box.right, box.top))
            if not gate.is_box() or not (strip ^ db.Region(gate)).is_empty():
                bent.append(gate_box)
    line.value = len(bent)
    line.where = f"of {count} gates"
    line.details = [("bent gate", None, f"at ({gate.left * drawing.dbu:.3f}, {gate.bottom * drawing.dbu:.3f})")
                    for gate in bent]
    return line


# the slice

def check(path, template_path, nodes=None, tile_size=None, kit=None, cell_name=None):
    """Every rule on the slice, and the contact rules again on its tile."""
    try:
        template = template_module.load(template_path)
    except template_module.TemplateError as error:
        raise HardeningError(str(error)) from None
    try:
        kit = kit or Kit()
    except KitError as error:
        raise HardeningError(f"{path}: {error}") from None
    drawing = read(path, kit, cell_name)

    limits = {key: template.um(key) for key in ("node_spacing", "guard_ring_width",
                                                "guard_ring_contact_pitch", "guard_ring_end_contact")}
    for key, value in limits.items():
        drawing.steps(value, key)

    lines = []
    if nodes:
        lines.append(node_spacing(drawing, nodes, limits["node_spacing"]))
    else:
        stray = sorted({name for name, _ in drawing.labels() if name not in ("well", "sub!")})
        if stray:
            raise HardeningError(f"{path}: {drawing.subject}: TEXT (63/0) labels {', '.join(stray)} but no "
                                 "storage node is named for this slice")
        lines.append(Line(drawing.subject, "node_spacing", None, limits["node_spacing"], "n/a",
                          where="no storage node in this slice"))

    subjects = [drawing]
    if tile_size:
        subjects.append(tile(drawing, *tile_size))
    for subject in subjects:
        regions = guard_bars(subject)
        lines.append(guard_width(subject, regions, limits["guard_ring_width"]))
        lines.extend(guard_contacts(subject, regions, limits["guard_ring_contact_pitch"],
                                    limits["guard_ring_end_contact"]))
    lines.append(straight_gates(drawing))
    return lines


def report_text(path, lines):
    out = [f"# hardening rules of {path}, from python -m gusset.check.hardening", ""]
    out.extend(line.text() for line in lines)
    for line in lines:
        if not line.details:
            continue
        out.extend(["", f"## {line.subject} {line.rule}"])
        for name, value, note in line.details:
            shown = "none" if value is None else f"{value:.3f} um"
            out.append(f"{name}: {shown} {note}".rstrip())
    return "\n".join(out) + "\n"


def write_report(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".txt")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)


def _tile_size(text):
    try:
        columns, rows = (int(part) for part in text.lower().split("x"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not COLUMNSxROWS") from None
    if columns < 1 or rows < 1:
        raise argparse.ArgumentTypeError(f"{text!r} has no copy")
    return columns, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gusset.check.hardening",
                                     description="Measure the hardening rules on a drawn slice.")
    parser.add_argument("gds")
    parser.add_argument("--template", default="templates/sg13g2.toml")
    parser.add_argument("--nodes", help="storage nodes of a DICE in ring order, e.g. X0,X1,X2,X3")
    parser.add_argument("--tile", type=_tile_size, help="also check the guard contacts on a tile, e.g. 3x2")
    parser.add_argument("--cell", help="top cell (default: the only one)")
    parser.add_argument("--report", help="report file (default: build/check/CELL.txt)")
    args = parser.parse_args(argv)
    nodes = tuple(args.nodes.split(",")) if args.nodes else None
    report = Path(args.report) if args.report else Path("build/check") / f"{Path(args.gds).stem}.txt"
    if report.exists():
        report.unlink()
    try:
        if nodes:
            dice_pairs(nodes)
        lines = check(args.gds, args.template, nodes, args.tile, cell_name=args.cell)
    except HardeningError as error:
        print(f"FAIL {Path(args.gds).stem}: {error}")
        return 1
    for line in lines:
        print(line.text())
    write_report(report, report_text(args.gds, lines))
    return 1 if any(line.verdict == "FAIL" for line in lines) else 0


if __name__ == "__main__":
    sys.exit(main())
