"""A flat copy of one top cell of a GDS file, for the checkers."""

from pathlib import Path

import klayout.db as db


class GdsError(Exception):
    pass


def read_flat(path, cell_name=None):
    """The layout and its top cell, flattened so that labels in subcells are read too."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"{path}: cannot read the GDS ({str(error).splitlines()[0]})") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise GdsError(f"{path}: expected one top cell, found {names} (name one with --cell)")
        top = tops[0]
    else:
        top = layout.cell(cell_name)
        if top is None:
            raise GdsError(f"{path}: no cell {cell_name}")
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


# the kit's metal stack above Metal1, each metal joined to the next through its via
UPPER_METALS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


def join_stack(l2n, metal1, layer):
    """Connect Metal1 up to TopMetal2 in a LayoutToNetlist; layer(name) makes each layer's region.

    Returns the metals, Metal1 first.
    """
    metals = [metal1] + [layer(name) for name in UPPER_METALS]
    vias = [layer(name) for name in VIAS]
    for region in metals + vias:
        l2n.connect(region)
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    return metals
