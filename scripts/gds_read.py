"""Reading a GDS file for the project's layout checks"""

from pathlib import Path

import klayout.db as db


class CheckError(Exception):
    pass


def load_top(path, top_name=None):
    """Return (layout, top cell) of a GDS file"""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read the layout: {error}") from None
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise CheckError(f"{path}: no cell named {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), name one with --top")
    return layout, tops[0]
