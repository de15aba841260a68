"""Drawing of solved slices and tap slices with klayout.db."""

import os
import tempfile
from pathlib import Path

import klayout.db as db

from .solve import STORAGE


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


def _contacts_along(length, pitch, end, cnt):
    """Centres of a row of contacts over [0, length] with the given largest pitch and end distance."""
    usable = length - 2 * end
    count = max(2, -(-usable // pitch) + 1)
    step = usable // (count - 1)
    if step < cnt:
        count = max(1, usable // cnt + 1)
        step = usable // max(1, count - 1)
    return [end + k * step for k in range(count)]


def guard_bars(canvas, rules, template, width, height, bottom=True, top=True):
    """ptap bar under VSS and ntap bar under VDD, with rails and their wells."""
    g = rules.grid
    guard = round(template.um("guard_ring_width") / g)
    rail = round(template.um("rail") / g)
    pitch = round(template.um("guard_ring_contact_pitch") / g)
    end = round(template.um("guard_ring_end_contact") / g)
    cnt = rules.cnt
    end = min(end, pitch // 2)
    centres = _contacts_along(width, pitch, end, cnt + rules.cnt_space)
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


def draw_solution(solution, kit, rules, template, out_path, ports, edge_slice=None):
    r = rules
    sol = solution
    canvas = Canvas(kit, sol.cell, r.grid)
    width, height = sol.width, sol.height
    canvas.box("prBoundary", 0, 0, width, height, "boundary")
    guard_bars(canvas, r, template, width, height)

    rows = {row["name"]: row for row in sol.rows}
    track_y = [y for _, y in sol.tracks]

    # wells and implants
    p_rows = [row for row in sol.rows if row["kind"] == "p"]
    if p_rows:
        nwell = round(template.edge("nwell_edge", edge_slice or sol.cell) / r.grid)
        psd = round(template.edge("psd_edge", edge_slice or sol.cell) / r.grid)
        p_row = p_rows[0]
        n_top = max([row["y"] + row["width"] for row in sol.rows if row["kind"] == "n"], default=0)
        if not (n_top + r.nw_nact <= nwell <= p_row["y"] - r.nw_pact):
            raise DrawError(f"{template.path}: nwell_edge: {nwell * r.grid:.3f} um for {sol.cell} must lie in "
                            f"[{(n_top + r.nw_nact) * r.grid:.3f}, {(p_row['y'] - r.nw_pact) * r.grid:.3f}] um")
        if not (n_top + r.psd_ngate <= psd <= p_row["y"] - r.psd_pgate):
            raise DrawError(f"{template.path}: psd_edge: {psd * r.grid:.3f} um for {sol.cell} must lie in "
                            f"[{(n_top + r.psd_ngate) * r.grid:.3f}, {(p_row['y'] - r.psd_pgate) * r.grid:.3f}] um")
        guard = round(template.um("guard_ring_width") / r.grid)
        canvas.box("NWell", -r.nw_tap, nwell, width + r.nw_tap, height + r.nw_tap)
        canvas.box("pSD", -r.psd_pgate, psd, width + r.psd_pgate, height - guard - r.psd_nact)

    # diffusion
    for row, spans in zip(sol.rows, sol.actives):
        for x0, x1 in spans:
            canvas.box("Activ", x0, row["y"], x1, row["y"] + row["width"])

    # gates with their stubs and contacts
    by_device = sol.devices
    gate_tracks = {}
    for gate in sol.gates:
        gate_tracks.setdefault(gate["row"], []).append(gate)
    half_pad = r.poly_pad // 2
    for name, device in by_device.items():
        row = rows[device["row"]]
        x0, x1 = device["x"], device["x"] + device["l"]
        centre = (x0 + x1) // 2
        landing = [g for g in gate_tracks.get(row["name"], []) if abs(g["x"] - centre) <= 1]
        if len(landing) != 1:
            raise DrawError(f"{sol.cell}: gate of {name} has {len(landing)} landings")
        ty = track_y[landing[0]["track"]]
        y0 = row["y"] - r.gate_ext
        y1 = row["y"] + row["width"] + r.gate_ext
        if ty > row["y"]:
            y1 = max(y1, ty + half_pad)
        else:
            y0 = min(y0, ty - half_pad)
        canvas.box("GatPoly", x0, y0, x1, y1)
        canvas.box("GatPoly", centre - half_pad, ty - half_pad, centre - half_pad + r.poly_pad,
                   ty - half_pad + r.poly_pad)
        canvas.square("Cont", centre, ty, r.cnt)

    # diffusion contacts and their stubs
    cnt_half = r.cnt // 2
    for stub in sol.diff_stubs:
        row = rows[stub["row"]]
        cy = row["y"] + row["width"] // 2
        canvas.square("Cont", stub["x"], cy, r.cnt)
        x0, x1 = stub["x"] - cnt_half, stub["x"] - cnt_half + r.m1_width
        low, high = cy - cnt_half - r.m1_end, cy - cnt_half + r.cnt + r.m1_end
        if stub["track"] == -1:
            if row["kind"] == "n":
                low = 0
            else:
                high = height
        else:
            ty = track_y[stub["track"]]
            low, high = min(low, ty - r.wire // 2), max(high, ty + r.wire // 2)
        canvas.box("Metal1", x0, low, x1, high)

    # channel wires
    for branch in sol.branches:
        y = branch["y"]
        canvas.box("Metal1", branch["lo"], y - r.wire // 2, branch["hi"], y - r.wire // 2 + r.wire)

    # trunks, vias and wordlines
    half_m2 = r.m2_width // 2
    labelled = {"VDD", "VSS"} | {wire["net"] for wire in sol.m3 if wire.get("pin")}
    for trunk in sol.trunks:
        canvas.box("Metal2", trunk["x"] - half_m2, trunk["lo"], trunk["x"] - half_m2 + r.m2_width, trunk["hi"])
        if trunk["net"] in ports and trunk["net"] not in labelled:
            canvas.pin("Metal2", trunk["net"], trunk["x"] - half_m2, trunk["lo"],
                       trunk["x"] - half_m2 + r.m2_width, trunk["hi"])
            labelled.add(trunk["net"])
    for branch in sol.branches:
        if branch["net"] in ports and branch["net"] not in labelled:
            y = branch["y"]
            canvas.pin("Metal1", branch["net"], branch["lo"], y - r.wire // 2, branch["hi"], y - r.wire // 2 + r.wire)
            labelled.add(branch["net"])
    missing = [net for net in ports if net not in labelled]
    if missing:
        raise DrawError(f"{sol.cell}: no shape to label for port {', '.join(missing)}")
    for x, y, _ in sol.vias1:
        canvas.square("Via1", x, y, r.v1)
    for wire in sol.m3:
        m3 = r.m2_width
        canvas.box("Metal3", wire["x0"], wire["y"] - m3 // 2, wire["x1"], wire["y"] - m3 // 2 + m3)
        if wire.get("pin"):
            canvas.pin("Metal3", wire["net"], wire["x0"], wire["y"] - m3 // 2, wire["x1"], wire["y"] - m3 // 2 + m3)
    for x, y, _ in sol.vias2:
        canvas.square("Via2", x, y, r.v1)

    # storage node names for the hardening checker
    for row, regions in zip(sol.rows, sol.regions):
        for region in regions:
            if region["net"] in STORAGE:
                cx = (region["x0"] + region["x1"]) // 2
                canvas.text("TEXT", "drawing", region["net"], cx, row["y"] + row["width"] // 2)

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
    end = min(round(template.um("guard_ring_end_contact") / g), contact_pitch // 2)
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

    guard_bars(canvas, r, template, width, tall)
    nwell = round(template.edge("nwell_edge", name) / g)

    # vertical bars close the rings: ptap below the well, ntap inside it
    x0 = (width - guard) // 2
    ptap_top = nwell - r.nw_tap
    ntap_bottom = nwell + r.nw_tap
    canvas.box("Activ", x0, guard, x0 + guard, ptap_top)
    canvas.box("pSD", x0 - r.psd_nact, guard, x0 + guard + r.psd_nact, ptap_top + r.psd_tap)
    canvas.box("Activ", x0, ntap_bottom, x0 + guard, height - guard)
    canvas.box("NWell", -r.nw_tap, nwell, width + r.nw_tap, height + r.nw_tap)
    for low, high in ((guard, ptap_top), (ntap_bottom, height - guard)):
        span = high - low
        for y in _contacts_along(span + 2 * end, contact_pitch, end, r.cnt + r.cnt_space)[1:-1]:
            canvas.square("Cont", x0 + guard // 2, low - end + y, r.cnt)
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
