import argparse
import math
import os
import sys
import tomllib
from collections import deque
from fractions import Fraction

import klayout.db

from gds_top import Unreadable, count, read_top

# LAYERS
TOPMETAL2 = (134, 0)
TOPVIA2 = (133, 0)
TOPMETAL1 = (126, 0)

# Each port's label sits on the pin datatype of its metal.
PORTS = {"LA": ("TopMetal2", (134, 2)), "LB": ("TopMetal1", (126, 2))}

# LIMITS
# One step of the 0.005 um grid of "SG13G2 Open Source Layout Rules" section 3.1.
# A figure passes when it lies less than one step from its description, so a
# figure drawn on the grid must match exactly.
GRID_UM = "0.005"

# The vias of one array lie 1.06 um apart (TV2.b). Grown by this much each
# they join into one cluster, while arrays 1.2 um or more apart stay separate.
CLUSTER_REACH_UM = "0.6"

FIGURES = ("s", "w", "dout", "n")



class Report:
    def __init__(self):
        self.lines = []
        self.failed = 0

    def judge(self, check, subject, passed, text):
        self.failed += 0 if passed else 1
        self.lines.append(f"  {check:<9}{subject:<10}{'pass' if passed else 'fail'}  {text}")


# READ
def read_flat(path):
    layout, top = read_top(path)
    dbu = Fraction(str(layout.dbu))
    if (Fraction(GRID_UM) / dbu).denominator != 1:
        raise Unreadable(f"GDS database unit {layout.dbu} um does not hold the {GRID_UM} um grid exactly")

    top.flatten(-1, True)
    return layout, top, dbu


def read_description(path, name):
    """The figures of the description in um, held exactly."""
    if not os.path.isfile(path):
        raise Unreadable(f"no description {path}")
    try:
        with open(path, "rb") as stream:
            description = tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise Unreadable(f"description {path} unreadable: {str(error).splitlines()[0]}")

    if description.get("name") != name:
        raise Unreadable(f"description {path} names cell {description.get('name')!r}, the GDS top cell is {name}")
    if description.get("kind") != "spiral":
        raise Unreadable(f"description {path} has kind {description.get('kind')!r}, not \"spiral\"")
    figures = {}
    for key in FIGURES:
        value = description.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise Unreadable(f"description {path} gives no positive number for {key}")
        figures[key] = Fraction(str(value))
    if (figures["n"] * 2).denominator != 1:
        raise Unreadable(f"description {path} gives n = {description['n']}, not whole or half turns")
    return figures


# MEASURE
def crossings(metal, box, along_x):
    """The spans of `metal` along a ray one database unit wide, in order."""
    pieces = (metal & klayout.db.Region(box)).merged()
    spans = [(piece.left, piece.right) if along_x else (piece.bottom, piece.top) for piece in (polygon.bbox() for polygon in pieces.each())]
    return sorted(spans)


def judge_figure(report, check, key, measured, figures, dbu):
    """Judges the measured figure farthest from the description."""
    described = figures[key] / dbu
    worst = max(measured, key=lambda value: abs(value - described))
    passed = abs(worst - described) < Fraction(GRID_UM) / dbu
    low, high = float(min(measured) * dbu), float(max(measured) * dbu)
    spread = f"{low:.3f} um" if low == high else f"{low:.3f} to {high:.3f} um"
    report.judge(check, key, passed, f"{spread} measured, {float(figures[key]):.3f} um described")


def measure(report, metal, figures, dbu):
    """Turns, width, spacing and outer size from the crossings of four rays
    out of the middle of the spiral's outer square."""
    if metal.is_empty():
        for check, key in (("turns", "n"), ("width", "w"), ("spacing", "s"), ("outer", "dout")):
            report.judge(check, key, False, "no TopMetal2 to measure")
        return

    # The LA lead hangs below the spiral, so the top and the sides bound its square.
    box = metal.bbox()
    size = box.width()
    x, y = box.left + size // 2, box.top - size // 2
    rays = {
        "left": crossings(metal, klayout.db.Box(box.left, y, x, y + 1), True),
        "right": crossings(metal, klayout.db.Box(x, y, box.right, y + 1), True),
        "down": crossings(metal, klayout.db.Box(x, box.bottom, x + 1, y), False),
        "up": crossings(metal, klayout.db.Box(x, y, x + 1, box.top), False),
    }
    middle = f"({float(x * dbu):.3f}, {float(y * dbu):.3f})"
    if not (metal & klayout.db.Region(klayout.db.Box(x, y, x + 1, y + 1))).is_empty():
        for check, key in (("turns", "n"), ("width", "w"), ("spacing", "s")):
            report.judge(check, key, False, f"the middle {middle} lies on TopMetal2, so no ray starts there")
    else:
        total = sum(len(spans) for spans in rays.values())
        turns = Fraction(total, 4)
        each = ", ".join(f"{ray} {len(spans)}" for ray, spans in rays.items())
        report.judge("turns", "n", turns == figures["n"],
                     f"{float(turns):g} measured, {float(figures['n']):g} described, {count(total, 'crossing')} from {middle} ({each})")

        widths = [high - low for spans in rays.values() for low, high in spans]
        gaps = [after[0] - before[1] for spans in rays.values() for before, after in zip(spans, spans[1:])]
        if widths:
            judge_figure(report, "width", "w", widths, figures, dbu)
        else:
            report.judge("width", "w", False, "no crossing to measure")
        if gaps:
            judge_figure(report, "spacing", "s", gaps, figures, dbu)
        else:
            report.judge("spacing", "s", False, "no two neighbouring crossings to measure")

    outer = [size]
    if rays["down"]:
        outer.append(box.top - rays["down"][0][0])
    judge_figure(report, "outer", "dout", outer, figures, dbu)


def judge_short(report, metal):
    holes = sum(polygon.holes() for polygon in metal.each())
    if holes:
        report.judge("short", "TopMetal2", False, f"{count(holes, 'hole')} in the merged TopMetal2, so a turn touches its neighbour")
    else:
        report.judge("short", "TopMetal2", True, f"no hole in the merged TopMetal2 ({count(metal.count(), 'piece')})")


# TRACE
def label(report, layout, top, port):
    metal, layer = PORTS[port]
    index = layout.layer(*layer)
    points = [shape.text.position() for shape in top.shapes(index).each() if shape.is_text() and shape.text.string == port]
    if len(points) != 1:
        where = "nowhere" if not points else f"{len(points)} times"
        report.judge("label", port, False, f"found {where} on the {metal} pin layer {layer[0]}/{layer[1]}")
        return None
    return points[0]


def trace(report, layout, top, regions, dbu):
    """LA to LB over a graph whose nodes are the metal pieces and the via
    clusters, with an edge where a cluster overlaps a piece. One path means
    LB lies in LA's part of the graph and that part holds no loop."""
    ends = {port: label(report, layout, top, port) for port in PORTS}
    if any(point is None for point in ends.values()):
        report.judge("path", "LA LB", False, "not traced without both labels")
        return

    nodes = [(name, polygon) for name in ("TopMetal2", "TopMetal1") for polygon in regions[name].each()]
    vias = regions["TopVia2"]
    reach = int(Fraction(CLUSTER_REACH_UM) / dbu)
    clusters = [vias.interacting(klayout.db.Region(grown)) for grown in vias.sized(reach).merged().each()]
    links = {number: [] for number in range(len(nodes) + len(clusters))}
    for number, cluster in enumerate(clusters, len(nodes)):
        for piece, (_, polygon) in enumerate(nodes):
            if not klayout.db.Region(polygon).overlapping(cluster).is_empty():
                links[number].append(piece)
                links[piece].append(number)

    start = {}
    for port, point in ends.items():
        metal = PORTS[port][0]
        under = [piece for piece, (name, polygon) in enumerate(nodes) if name == metal and polygon.inside(point)]
        if not under:
            report.judge("label", port, False, f"lies on no {metal} at ({float(point.x * dbu):.3f}, {float(point.y * dbu):.3f})")
        start[port] = under[0] if under else None
    if any(piece is None for piece in start.values()):
        report.judge("path", "LA LB", False, "not traced without both labels on their metal")
        return

    parent = {start["LA"]: None}
    queue = deque([start["LA"]])
    while queue:
        node = queue.popleft()
        for other in links[node]:
            if other not in parent:
                parent[other] = node
                queue.append(other)
    if start["LB"] not in parent:
        pieces = sum(1 for node in parent if node < len(nodes))
        report.judge("path", "LA LB", False, f"no path, LA reaches {count(pieces, 'metal piece')} and {count(len(parent) - pieces, 'via cluster')}")
        return
    edges = sum(len(links[node]) for node in parent) // 2
    loops = edges - len(parent) + 1
    if loops:
        report.judge("path", "LA LB", False, f"more than one path, the part joined to LA closes {count(loops, 'loop')}")
        return

    steps = []
    node = start["LB"]
    while node is not None:
        steps.append(nodes[node][0] if node < len(nodes) else f"{clusters[node - len(nodes)].count()} TopVia2")
        node = parent[node]
    report.judge("path", "LA LB", True, f"one path, LA {', '.join(reversed(steps))} LB")


# JUDGE ONE FILE
def judge(path, cells):
    report = Report()
    title = path
    try:
        layout, top, dbu = read_flat(path)
        title = f"{path} (top cell {top.name})"
        figures = read_description(os.path.join(cells, f"{top.name}.toml"), top.name)

        regions = {}
        for name, layer in (("TopMetal2", TOPMETAL2), ("TopVia2", TOPVIA2), ("TopMetal1", TOPMETAL1)):
            regions[name] = klayout.db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
        measure(report, regions["TopMetal2"], figures, dbu)
        judge_short(report, regions["TopMetal2"])
        trace(report, layout, top, regions, dbu)
    except Unreadable as error:
        report.judge("read", "", False, str(error))
    except Exception as error:
        report.judge("crash", "", False, f"{type(error).__name__}: {error}")
    return title, report


def main(arguments):
    parser = argparse.ArgumentParser(prog="readback.py")
    parser.add_argument("--cells", default="cells", help="folder of the descriptions, CELL.toml for top cell CELL")
    parser.add_argument("gds", nargs="*")
    options = parser.parse_args(arguments)
    if not options.gds:
        print("usage: readback.py [--cells FOLDER] GDS [GDS ...]")
        print("READBACK FAIL: 0 files, no GDS given")
        return 1

    failed = 0
    for path in options.gds:
        title, report = judge(path, options.cells)
        print(title)
        for line in report.lines:
            print(line)
        failed += 1 if report.failed else 0

    if failed:
        print(f"READBACK FAIL: {count(len(options.gds), 'file')}, {failed} failed")
        return 1
    print(f"READBACK PASS: {count(len(options.gds), 'file')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
