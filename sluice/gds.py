"""GDS reading"""

from pathlib import Path

import klayout.db as db


def read_cell(gds, name, error):
    """Layout and cell NAME of a GDS file; raise error naming both when either is missing."""
    gds = Path(gds)
    if not gds.is_file():
        raise error(f"{name}: {gds} not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as failure:
        raise error(f"{name}: {gds} cannot be read ({failure})") from None
    cell = layout.cell(name)
    if cell is None:
        raise error(f"{name}: {gds} has no cell {name}")
    return layout, cell
