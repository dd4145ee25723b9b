from pathlib import Path

import klayout.db as db


class LayoutError(Exception):
    pass


def read_layout(path, top):
    """The layout of a GDS file and its cell `top`, or LayoutError."""
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from error
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{path}: no cell {top}")
    return layout, cell
