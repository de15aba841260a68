"""LEF abstract of a slice, read from its drawn GDS."""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from gusset.kit import Kit, KitError

METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "T": "OUTPUT TRISTATE", "B": "INOUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}


def kit_layers():
    """layer(name, purpose) -> (number, datatype), from the kit's layer table."""
    return Kit().layer


def read_pininfo(spice_path):
    """{port: direction letter} from the schematic's *.PININFO line."""
    path = Path(spice_path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the schematic ({error.strerror})") from None

    found = [(number, line) for number, line in enumerate(lines, 1) if re.match(r"\*\.PININFO\b", line, re.I)]
    if not found:
        raise ValueError(f"{path}: no *.PININFO line")
    if len(found) > 1:
        raise ValueError(f"{path}: *.PININFO on lines {', '.join(str(number) for number, _ in found)}; exactly one is expected")

    number, line = found[0]
    directions = {}
    for word in line.split()[1:]:
        match = re.fullmatch(r"([^:\s]+):([IOTB])", word)
        if not match:
            raise ValueError(f"{path}:{number}: *.PININFO entry {word!r} is not NAME:I, NAME:O, NAME:T or NAME:B")
        if match[1] in directions:
            raise ValueError(f"{path}:{number}: *.PININFO names port {match[1]} twice")
        directions[match[1]] = match[2]
    if not directions:
        raise ValueError(f"{path}:{number}: *.PININFO lists no port")
    return directions


def _um(value):
    """Database units (1 nm) as um with no trailing zeros."""
    whole, part = divmod(abs(value), 1000)
    text = f"{whole}.{part:03d}".rstrip("0").rstrip(".")
    return f"-{text}" if value < 0 else text


def _box_text(box):
    return f"({_um(box.left)}, {_um(box.bottom)}; {_um(box.right)}, {_um(box.top)})"


def _rectangles(region):
    boxes = [polygon.bbox() for polygon in region.merged().decompose_trapezoids_to_region().each()]
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes)


def _rect_lines(indent, rectangles):
    return [f"{indent}RECT {' '.join(_um(value) for value in rectangle)} ;" for rectangle in rectangles]


class _Drawing:
    """The shapes of one flat cell, by layer name and purpose."""

    def __init__(self, gds_path, cell_name, layer):
        self.path, self.layer = gds_path, layer
        if not Path(gds_path).is_file():
            raise ValueError(f"{gds_path}: no such GDS file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds_path))
        except RuntimeError as error:
            raise ValueError(f"{gds_path}: not a readable GDS ({str(error).splitlines()[0]})") from None

        if abs(self.layout.dbu - 0.001) > 1e-9:
            raise ValueError(f"{gds_path}: database unit is {self.layout.dbu:g} um, and 0.001 um is expected")
        self.cell = self.layout.cell(cell_name) if self.layout.has_cell(cell_name) else None
        if self.cell is None:
            tops = " ".join(cell.name for cell in self.layout.top_cells()) or "none"
            raise ValueError(f"{gds_path}: no cell {cell_name} (top cells: {tops})")

    def _index(self, name, purpose):
        number, datatype = self.layer(name, purpose)
        return self.layout.find_layer(number, datatype)

    def region(self, name, purpose):
        index = self._index(name, purpose)
        return db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))

    def texts(self, name, purpose):
        index = self._index(name, purpose)
        if index is None:
            return []
        return [(text.string, db.Point(text.x, text.y)) for text in db.Texts(self.cell.begin_shapes_rec(index)).each()]


def _size(drawing):
    number, datatype = drawing.layer("prBoundary", "boundary")
    outline = drawing.region("prBoundary", "boundary").merged()
    where = f"{drawing.path}: prBoundary ({number}/{datatype})"
    if outline.is_empty():
        raise ValueError(f"{where} holds no shape")
    if outline.count() != 1 or not outline.is_box():
        raise ValueError(f"{where} is not one rectangle")
    box = outline.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError(f"{where} starts at ({_um(box.left)}, {_um(box.bottom)}), and ORIGIN 0 0 needs (0, 0)")
    return box.width(), box.height()


def _pins_and_obstructions(drawing, directions):
    """({port: {metal: rectangles}}, {metal: rectangles}, faults)."""
    ports = {name: {} for name in directions}
    obstructions, faults, labelled = {}, [], set()

    for metal in METALS:
        pin_region, drawn = drawing.region(metal, "pin").merged(), drawing.region(metal, "drawing")
        labels = drawing.texts(metal, "text")
        labelled.update(name for name, _ in labels)
        slanted = pin_region.non_rectilinear() + drawn.non_rectilinear()
        if not slanted.is_empty():
            faults.append(f"{metal} has non-rectilinear shapes at {_box_text(slanted.bbox())}, which RECT cannot describe")
            continue
        pins = list(pin_region.each())
        owners = [set() for _ in pins]

        # labels onto pin shapes
        for name, point in labels:
            place = f"at ({_um(point.x)}, {_um(point.y)})"
            if name not in directions:
                faults.append(f"label {name} on {metal}.text {place} is not a port in the directions")
            holders = [index for index, polygon in enumerate(pins) if polygon.inside(point)]
            if not holders:
                faults.append(f"label {name} on {metal}.text {place} has no {metal}.pin shape under it")
            for index in holders:
                owners[index].add(name)

        # pin shapes to ports
        for polygon, names in zip(pins, owners):
            shape = db.Region(polygon)
            place = f"{metal}.pin shape {_box_text(polygon.bbox())}"
            if not names:
                faults.append(f"{place} has no label on {metal}.text")
                continue
            if len(names) > 1:
                faults.append(f"{place} holds the labels {' '.join(sorted(names))}")
                continue
            if not (shape - drawn).is_empty():
                faults.append(f"{place} of {next(iter(names))} is not wholly over {metal}.drawing")
                continue
            name = names.pop()
            if name in ports:
                ports[name].setdefault(metal, db.Region()).insert(shape)

        # everything else is obstruction
        rest = drawn - pin_region
        if not rest.is_empty():
            obstructions[metal] = _rectangles(rest)

    for name in directions:
        if name not in labelled:
            faults.append(f"port {name} has no label on {' '.join(f'{metal}.text' for metal in METALS)}")
    pins = {name: {metal: _rectangles(region) for metal, region in shapes.items()} for name, shapes in ports.items()}
    return pins, obstructions, faults


def lef_text(gds_path, cell_name, directions, generator_note, layer):
    """The LEF of one macro, or a ValueError naming the file and what is wrong."""
    wrong = [f"{name}:{letter}" for name, letter in directions.items() if letter not in DIRECTIONS]
    if wrong:
        raise ValueError(f"{gds_path}: unknown direction in {' '.join(wrong)} (use I, O, T or B)")

    drawing = _Drawing(gds_path, cell_name, layer)
    width, height = _size(drawing)
    pins, obstructions, faults = _pins_and_obstructions(drawing, directions)
    if faults:
        raise ValueError(f"{gds_path}: " + "; ".join(faults))

    lines = [f"# Generated by gusset.views.lef from {gds_path}; do not edit."]
    lines += [f"# {line}".rstrip() for line in generator_note.splitlines()]
    lines += [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {_um(width)} BY {_um(height)} ;",
        "  SYMMETRY X Y ;",
    ]

    for name, letter in directions.items():
        lines += [f"  PIN {name}", f"    DIRECTION {DIRECTIONS[letter]} ;", f"    USE {USES.get(name, 'SIGNAL')} ;", "    PORT"]
        for metal, rectangles in sorted(pins[name].items(), key=lambda item: METALS.index(item[0])):
            lines += [f"      LAYER {metal} ;", *_rect_lines("        ", rectangles)]
        lines += ["    END", f"  END {name}"]

    if obstructions:
        lines.append("  OBS")
        for metal, rectangles in obstructions.items():
            lines += [f"    LAYER {metal} ;", *_rect_lines("      ", rectangles)]
        lines.append("  END")

    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_path, cell_name, out_path, directions: dict[str, str], generator_note: str, layer=None) -> None:
    text = lef_text(gds_path, cell_name, directions, generator_note, layer or kit_layers())

    # Write beside the target and rename, so a failed run never leaves half a LEF behind.
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{out.name}.", dir=out.parent)
    try:
        with os.fdopen(handle, "w") as file:
            file.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, out)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gusset.views.lef", description="Write the LEF abstract of a drawn slice.")
    parser.add_argument("gds", help="drawn layout, such as build/gds/gus_bit1r1w.gds")
    parser.add_argument("cell", help="top cell, whose schematic cells/CELL.spice gives the pin directions")
    parser.add_argument("out", help="LEF to write")
    arguments = parser.parse_args(argv)

    try:
        directions = read_pininfo(Path("cells") / f"{arguments.cell}.spice")
        write_lef(arguments.gds, arguments.cell, arguments.out, directions,
                  f"directions from cells/{arguments.cell}.spice")
    except (ValueError, KitError) as error:
        print(f"gusset.views.lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
