"""GDS files as the own checks read them: a file that cannot be judged raises GdsError."""

from pathlib import Path

import klayout.db as db

# first record of every GDS stream: HEADER, 6 bytes long, two-byte integer
GDS_HEADER = b"\x00\x06\x00\x02"


class GdsError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise GdsError("file does not exist")
    with open(path, "rb") as handle:
        head = handle.read(len(GDS_HEADER))
    if not head:
        raise GdsError("file is empty")
    if head != GDS_HEADER:
        raise GdsError("file is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"file cannot be read: {error}") from None
    return layout


def top_cell(layout, name=None):
    """The cell named, or else the file's one top cell."""
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise GdsError(f"file has no cell {name}")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise GdsError("file has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise GdsError(f"file has {len(tops)} top cells ({names}), expected exactly one")
    return tops[0]
