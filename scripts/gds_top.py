import os

import klayout.db

GDS_HEADER = b"\x00\x06\x00\x02"


class Unreadable(Exception):
    pass


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def read_top(path):
    """The layout of a GDS file and its one top cell, or Unreadable."""
    if not os.path.isfile(path):
        raise Unreadable("no such GDS")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise Unreadable("GDS unreadable: no HEADER record at the start")

    layout = klayout.db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"GDS unreadable: {str(error).splitlines()[0]}")

    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise Unreadable(f"GDS needs one top cell, found {len(tops)} ({names})")
    return layout, tops[0]
