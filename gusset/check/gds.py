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
