"""Drawing of placed slices and tap slices with klayout.db."""

import math
import os
import tempfile
from pathlib import Path

import klayout.db as db

from .place import STORAGE, SUPPLIES


class DrawError(Exception):
    pass


class Canvas:
    def __init__(self, kit, name, grid):
        self.kit = kit
        self.grid = grid
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.scale = round(grid / self.layout.dbu)
        self.layers = {}

    def layer(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self.layers:
            number, datatype = self.kit.layer(name, purpose)
            self.layers[key] = self.layout.layer(number, datatype)
        return self.layers[key]

    def box(self, name, x0, y0, x1, y1, purpose="drawing"):
        """A rectangle in grid steps."""
        if x1 <= x0 or y1 <= y0:
            raise DrawError(f"{self.top.name}: empty {name} box {x0} {y0} {x1} {y1}")
        s = self.scale
        self.top.shapes(self.layer(name, purpose)).insert(db.Box(x0 * s, y0 * s, x1 * s, y1 * s))

    def square(self, name, cx, cy, size):
        low = size // 2
        self.box(name, cx - low, cy - low, cx - low + size, cy - low + size)

    def text(self, name, purpose, string, x, y):
        s = self.scale
        self.top.shapes(self.layer(name, purpose)).insert(db.Text(string, db.Trans(x * s, y * s)))

    def pin(self, layer, net, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1, "pin")
        self.text(layer, "text", net, (x0 + x1) // 2, (y0 + y1) // 2)

    def write(self, path):
        """Write through a temporary file, so a failed run leaves no GDS behind."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(suffix=".gds", dir=path.parent)
        os.close(handle)
        try:
            self.layout.write(temporary)
            os.replace(temporary, path)
        finally:
            if os.path.exists(temporary):
                os.unlink(temporary)


def _contacts_along(name, length, pitch, end, least, grid):
    """Centres of a row of contacts over [0, length], the end ones at end from each side.

    The fewest steps that keep to pitch are taken and the remainder is spread over them,
    so neighbouring steps differ by at most one grid step.
    """
    usable = length - 2 * end
    count = max(1, -(-usable // pitch))
    if usable <= 0 or usable // count < least:
        raise DrawError(f"{name}: no count of contacts fits {length * grid:.3f} um with steps from "
                        f"{least * grid:.3f} to {pitch * grid:.3f} um and ends at {end * grid:.3f} um")
    return [end + k * usable // count for k in range(count + 1)]


def _stem_contacts(name, length, pitch, first, end, least_end, least, grid):
    """Distances from a join line of a vertical bar that ends free length further on.

    The first step is at most first and every other at most pitch, no step is under least,
    and the last contact lies between least_end and end from the free end. The fewest
    contacts are taken, and the last one as far out as the steps allow.
    """
    longest = min(first, pitch)
    for count in range(1, length // least + 1):
        low, high = max(length - end, count * least), min(length - least_end, count * longest)
        if low <= high:
            return [k * low // count for k in range(1, count + 1)]
    raise DrawError(f"{name}: no count of contacts fits a {length * grid:.3f} um bar with steps from "
                    f"{least * grid:.3f} to {longest * grid:.3f} um and the last contact "
                    f"{least_end * grid:.3f} to {end * grid:.3f} um from its end")


def guard_bars(canvas, rules, template, width, height, bottom=True, top=True):
    """ptap bar under VSS and ntap bar under VDD, with rails and their wells."""
    g = rules.grid
    guard = round(template.um("guard_ring_width") / g)
    rail = round(template.um("rail") / g)
    pitch = round(template.um("guard_ring_contact_pitch") / g)
    end = round(template.um("guard_ring_end_contact") / g)
    cnt = rules.cnt
    least = cnt + rules.cnt_space

    # The bar continues into the neighbour, so the join also holds to the pitch and to Cnt.b.
    if not least <= 2 * end <= pitch:
        raise DrawError(f"{canvas.top.name}: guard contacts at {end * g:.3f} um from the edge leave "
                        f"{2 * end * g:.3f} um across a join, outside {least * g:.3f} to {pitch * g:.3f} um")
    centres = _contacts_along(canvas.top.name, width, pitch, end, least, g)
    extend = max(rules.psd_nact, rules.psd_tap)
    if bottom:
        canvas.box("Activ", 0, 0, width, guard)
        canvas.box("pSD", -extend, -rules.psd_tap, width + extend, guard + rules.psd_tap)
        for x in centres:
            canvas.square("Cont", x, guard // 2, cnt)
        canvas.box("Metal1", 0, 0, width, rail)
        canvas.pin("Metal1", "VSS", 0, 0, width, rail)
    if top:
        canvas.box("Activ", 0, height - guard, width, height)
        for x in centres:
            canvas.square("Cont", x, height - guard + guard // 2, cnt)
        canvas.box("Metal1", 0, height - rail, width, height)
        canvas.pin("Metal1", "VDD", 0, height - rail, width, height)
    return centres


def poly_shapes(placement, rules):
    """(net, box) of every gate with its end caps and of every poly pad."""
    r = rules
    rows = {row["slot"]: row for row in placement["rows"]}
    half_pad = r.poly_pad // 2
    shapes = []
    for name, device in sorted(placement["devices"].items()):
        row = rows[device["row"]]
        pad = device["pad"]
        x0, x1 = device["x"], device["x"] + device["l"]
        y0, y1 = row["y"] - r.gate_ext, row["y"] + row["w"] + r.gate_ext
        if pad["side"] == "above":
            y1 = max(y1, pad["y"] + half_pad)
        else:
            y0 = min(y0, pad["y"] - half_pad)
        shapes.append((device["gate"], (x0, y0, x1, y1)))
        shapes.append((device["gate"], (pad["x"] - half_pad, pad["y"] - half_pad, pad["x"] - half_pad + r.poly_pad,
                                        pad["y"] - half_pad + r.poly_pad)))
    return shapes


def _placed_devices(placement, kit, rules, template):
    """A canvas with the frame, guard bars, wells, Activ and poly of a placement."""
    r = rules
    canvas = Canvas(kit, placement["cell"], r.grid)
    width, height = placement["width"], placement["height"]
    canvas.box("prBoundary", 0, 0, width, height, "boundary")
    guard_bars(canvas, r, template, width, height)
    rows = {row["slot"]: row for row in placement["rows"]}

    # wells and implants
    if any(row["kind"] == "p" for row in rows.values()):
        guard = placement["guard"]
        canvas.box("NWell", -r.nw_tap, placement["nwell"], width + r.nw_tap, height + r.nw_tap)
        canvas.box("pSD", -r.psd_pact, placement["psd"], width + r.psd_pact, height - guard - r.psd_ntap)

    for active in placement["actives"]:
        row = rows[active["row"]]
        canvas.box("Activ", active["x0"], row["y"], active["x1"], row["y"] + row["w"])
    for _, box in poly_shapes(placement, r):
        canvas.box("GatPoly", *box)
    return canvas


def draw_placement(placement, kit, rules, template, out_path):
    """Devices, poly contacts and their least Metal1 as placed, for looking at; no wire is routed."""
    r = rules
    canvas = _placed_devices(placement, kit, r, template)
    rows = {row["slot"]: row for row in placement["rows"]}

    # poly contacts, one for two gates that share a line
    for name, device in placement["devices"].items():
        pad = device["pad"]
        if pad["line_to"] is None or pad["side"] == "above":
            canvas.square("Cont", pad["x"], pad["y"], r.cnt)
            hx, hy = r.pad_landing
            canvas.box("Metal1", pad["x"] - hx, pad["y"] - hy, pad["x"] + hx, pad["y"] + hy)

    # diffusion contacts with their least Metal1
    for region in placement["regions"]:
        if region["contact"] is None:
            continue
        row = rows[region["row"]]
        cy = row["y"] + row["w"] // 2
        canvas.square("Cont", region["contact"], cy, r.cnt)
        hx, hy = r.contact_landing
        canvas.box("Metal1", region["contact"] - hx, cy - hy, region["contact"] + hx, cy + hy)
        if region["net"] in STORAGE:
            canvas.text("TEXT", "drawing", region["net"], region["contact"], cy)

    canvas.write(out_path)
    return out_path


TAP_VARIANTS = {
    "gus_tap_row": "row",
    "gus_tap_column": "column",
    "gus_tap_corner": "corner",
}


def draw_tap(kit, rules, template, name, out_path):
    """Tap slices: ptap and ntap bars that close the guard rings, and plain feed-throughs.

    The row end is a slice high; the column end and the corner are a VSS strip, because the
    top row of the array is mirrored and ends on VSS.
    """
    r = rules
    g = r.grid
    variant = TAP_VARIANTS.get(name)
    if variant is None:
        raise DrawError(f"{name}: not a tap slice ({', '.join(TAP_VARIANTS)})")
    pitch = round(template.um("bit_pitch") / g)
    height = round(template.um("slice_height") / g)
    guard = round(template.um("guard_ring_width") / g)
    rail = round(template.um("rail") / g)
    contact_pitch = round(template.um("guard_ring_contact_pitch") / g)
    strip = rail + 2 * r.m1_space + 2 * r.m1_width
    end_width = 2 * guard + 2 * r.act_space + 2 * r.nw_tap
    width = {"row": end_width, "column": pitch, "corner": end_width}[variant]
    tall = height if variant == "row" else strip
    canvas = Canvas(kit, name, g)
    canvas.box("prBoundary", 0, 0, width, tall, "boundary")

    if variant != "row":
        guard_bars(canvas, r, template, width, tall, top=False)
        canvas.write(out_path)
        return out_path

    centres = guard_bars(canvas, r, template, width, tall)
    nwell = round(template.edge("nwell_edge", name) / g)

    # vertical bars close the rings: ptap below the well, ntap inside it
    x0 = (width - guard) // 2
    ptap_top = nwell - r.nw_tap
    ntap_bottom = nwell + r.nw_tap
    canvas.box("Activ", x0, guard, x0 + guard, ptap_top)
    canvas.box("pSD", x0 - r.psd_nact, guard, x0 + guard + r.psd_nact, ptap_top + r.psd_tap)
    canvas.box("Activ", x0, ntap_bottom, x0 + guard, height - guard)
    canvas.box("NWell", -r.nw_tap, nwell, width + r.nw_tap, height + r.nw_tap)

    # Each vertical bar's contacts continue the contact line of the bar it joins. The nearest
    # contact of that line sits off the stem's axis, so the steps are shortened until the
    # diagonal to it keeps to the pitch.
    stem = x0 + guard // 2
    offset = min(abs(x - stem) for x in centres)
    if offset >= contact_pitch:
        raise DrawError(f"{name}: the guard contacts lie {offset * g:.3f} um beside the vertical bar")
    end = round(template.um("guard_ring_end_contact") / g)
    for join, free in ((guard // 2, ptap_top), (height - guard + guard // 2, ntap_bottom)):
        direction = 1 if free > join else -1
        for y in _stem_contacts(name, abs(free - join), contact_pitch, math.isqrt(contact_pitch ** 2 - offset ** 2),
                                end, r.cnt // 2 + r.cnt_act, r.cnt + r.cnt_space, g):
            canvas.square("Cont", stem, join + direction * y, r.cnt)
    canvas.box("Metal1", x0 + (guard - r.m1_width) // 2 - 10, 0, x0 + (guard + r.m1_width) // 2 + 10,
               ptap_top)
    canvas.box("Metal1", x0 + (guard - r.m1_width) // 2 - 10, ntap_bottom, x0 + (guard + r.m1_width) // 2 + 10,
               height)

    # wordline feed-throughs
    for net, y in sorted(template.tracks("wordlines").items()):
        y = round(y / g)
        m3 = r.m2_width
        canvas.box("Metal3", 0, y - m3 // 2, width, y - m3 // 2 + m3)
        canvas.pin("Metal3", net, 0, y - m3 // 2, width, y - m3 // 2 + m3)
    canvas.write(out_path)
    return out_path


def draw_matrix(solution, kit, rules, template, out_path):
    """A solved gate-matrix slice: frame, guard bars, wells and every shape of the model."""
    r = rules
    canvas = Canvas(kit, solution["cell"], r.grid)
    width, height = solution["width"], solution["height"]
    canvas.box("prBoundary", 0, 0, width, height, "boundary")
    guard_bars(canvas, r, template, width, height)

    # wells and implants of the pMOS rows
    if "p" in solution["kinds"]:
        guard = solution["guard"]
        canvas.box("NWell", -r.nw_tap, solution["nwell"], width + r.nw_tap, height + r.nw_tap)
        canvas.box("pSD", -r.psd_pact, solution["psd"], width + r.psd_pact, height - guard - r.psd_ntap)

    for shape in solution["shapes"]:
        canvas.box(shape["layer"], *shape["box"])
        if shape["pin"]:
            canvas.pin(shape["layer"], shape["net"], *shape["box"])
    for label in solution["labels"]:
        canvas.text("TEXT", "drawing", label["net"], label["x"], label["y"])
    canvas.write(out_path)
    return out_path
