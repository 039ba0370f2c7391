import math
import os
import sys
from bisect import bisect_left, bisect_right

import klayout.db

from gds_top import Unreadable, count, read_top

# LAYERS
# Layer and datatype of each drawing layer in the kit's layer map.
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "SalBlock": (28, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "TEXT": (63, 0),
}

# RULE VALUES
# "SG13G2 Open Source Layout Rules" sections 5.16, 5.17 and 5.25, in um: rule,
# layer, line wider than, parallel run longer than, least space.
SPACING_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# "SG13G2 Open Source Layout Rules" section 7.2.2, LU.b, in um.
TIE_REACH = 20.0

# The reach of a tie is a polygon inscribed in the 20 um circle. With 256 sides
# it falls at most 1.5 nm short of the circle, which errs toward failing.
CIRCLE_SIDES = 256

SIDES = ("up", "down", "left", "right")
FACING = {"up": "down", "down": "up", "left": "right", "right": "left"}



class Verdict:
    def __init__(self, rule, passed, summary, details=()):
        self.rule = rule
        self.passed = passed
        self.summary = summary
        self.details = list(details)


# READ
def to_dbu(layout, value_um):
    dbu = round(value_um / layout.dbu)
    if abs(dbu * layout.dbu - value_um) > 1e-9:
        raise Unreadable(f"database unit {layout.dbu} um does not hold {value_um} um exactly")
    return dbu


def layer_region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return klayout.db.Region()
    return klayout.db.Region(top.begin_shapes_rec(index)).merged()


def um(value, layout):
    return f"{value * layout.dbu:.3f}"


def place(box, layout):
    return f"({um(box.left, layout)}, {um(box.bottom, layout)}) to ({um(box.right, layout)}, {um(box.top, layout)})"


# EDGES BY SIDE
def boundary(region):
    """Manhattan edges of a merged region as side -> line -> sorted intervals,
    the side being where the outside lies, and the slanted edges apart."""
    edges = {side: {} for side in SIDES}
    slanted = klayout.db.Edges()
    for edge in region.edges().each():
        dx, dy = edge.dx(), edge.dy()
        if dx and dy:
            slanted.insert(edge)
            continue

        # KLayout keeps the inside of every polygon on the right of its edges.
        if dy == 0:
            side = "up" if dx > 0 else "down"
            line, low, high = edge.y1, min(edge.x1, edge.x2), max(edge.x1, edge.x2)
        else:
            side = "left" if dy > 0 else "right"
            line, low, high = edge.x1, min(edge.y1, edge.y2), max(edge.y1, edge.y2)
        edges[side].setdefault(line, []).append((low, high))

    for lines in edges.values():
        for intervals in lines.values():
            intervals.sort()
    return edges, slanted


def overlapping(intervals, low, high):
    """Parts of sorted disjoint intervals that overlap (low, high) by more than a point."""
    start = max(bisect_left(intervals, (low,)) - 1, 0)
    for other_low, other_high in intervals[start:]:
        if other_low >= high:
            break
        if other_high > low:
            yield max(low, other_low), min(high, other_high)


def on_boundary(edges, metal_edges):
    """Pieces of `edges` that lie on an edge of the metal with the same outside."""
    pieces = []
    for side in SIDES:
        for line, intervals in edges[side].items():
            metal = metal_edges[side].get(line, [])
            for low, high in intervals:
                pieces.extend((side, line, a, b) for a, b in overlapping(metal, low, high))
    return pieces


def subtract(covered, low, high):
    """Parts of (low, high) that the sorted, disjoint `covered` leaves free."""
    free = []
    cursor = low
    for a, b in covered:
        if b <= cursor:
            continue
        if a >= high:
            break
        if a > cursor:
            free.append((cursor, a))
        cursor = max(cursor, b)
    if cursor < high:
        free.append((cursor, high))
    return free


def free_space(piece, metal_edges, metal_lines, reach):
    """The space in front of one boundary piece out to `reach`, as (low, high,
    space) pieces, each taken from the nearest metal edge that faces it."""
    side, line, low, high = piece
    facing = FACING[side]
    lines = metal_lines[facing]
    if side in ("up", "right"):
        found = lines[bisect_right(lines, line):bisect_right(lines, line + reach)]
        distances = [(other - line, other) for other in found]
    else:
        found = lines[bisect_left(lines, line - reach):bisect_left(lines, line)]
        distances = [(line - other, other) for other in found]

    # NEAREST METAL FIRST
    # Metal nearer to the piece hides whatever lies behind it.
    covered = []
    painted = []
    for space, other in sorted(distances):
        for a, b in overlapping(metal_edges[facing][other], low, high):
            for c, d in subtract(covered, a, b):
                painted.append((c, d, space))
                covered.append((c, d))
        covered.sort()
    painted.sort()
    return painted


def space_box(side, line, low, high, space):
    if side == "up":
        return klayout.db.Box(low, line, high, line + space)
    if side == "down":
        return klayout.db.Box(low, line - space, high, line)
    if side == "right":
        return klayout.db.Box(line, low, line + space, high)
    return klayout.db.Box(line - space, low, line, high)


# WIDE-LINE SPACING
def wide_spacing(layout, top, rule, layer, wider_um, run_um, space_um):
    metal = layer_region(layout, top, layer)
    wider = to_dbu(layout, wider_um)
    run_limit = to_dbu(layout, run_um)
    space_limit = to_dbu(layout, space_um)
    if wider % 2:
        raise Unreadable(f"database unit {layout.dbu} um does not halve {wider_um} um exactly")

    # TOPMETAL2 OUTSIDE IND
    # The kit's TM2.bR is not checked within IND, so wide lines there are left
    # out here too. TopMetal2 under IND still counts as a neighbour.
    judged = metal
    note = ""
    if layer == "TopMetal2":
        ind = layer_region(layout, top, "IND")
        judged = metal - ind
        left_out = (metal & ind).sized(-wider // 2).sized(wider // 2).count()
        note = f", TopMetal2 under IND (27/0) left out as the kit's TM2.bR does, {count(left_out, 'wide shape')} there"

    # A line wider than the limit survives shrinking by half the limit, and a
    # line at the limit vanishes.
    wide = judged.sized(-wider // 2).sized(wider // 2).merged()
    metal_edges, slanted = boundary(metal)
    metal_lines = {side: sorted(metal_edges[side]) for side in SIDES}

    failures = []
    near = slanted.interacting(wide.sized(space_limit))
    if not near.is_empty():
        failures.append(f"{count(near.count(), 'slanted edge')} within reach of wide {layer} at {place(near.bbox(), layout)}, and this script measures Manhattan shapes only")

    # PIECES IN FRONT OF WIDE LINES
    pieces = []
    for polygon in wide.each():
        own, _ = boundary(klayout.db.Region(polygon))
        found = on_boundary(own, metal_edges)
        if not found:
            failures.append(f"wide shape at {place(polygon.bbox(), layout)} has no edge on the {layer} outline, so nothing was judged")
        pieces.extend(found)

    # RUNS UNDER THE SPACE
    pairs = set()
    runs = {}
    for piece in pieces:
        side, line = piece[0], piece[1]
        painted = free_space(piece, metal_edges, metal_lines, space_limit)
        pairs.update(space_box(side, line, low, high, space).to_s() for low, high, space in painted)

        close = [(low, high, space) for low, high, space in painted if space < space_limit]
        merged = []
        for low, high, space in close:
            if merged and merged[-1][1] == low:
                merged[-1] = (merged[-1][0], high, min(merged[-1][2], space), max(merged[-1][3], space))
            else:
                merged.append((low, high, space, space))
        for low, high, least, most in merged:
            if high - low > run_limit:
                box = space_box(side, line, low, high, most)
                runs[box.to_s()] = (least, high - low, box)

    for least, length, box in sorted(runs.values(), key=lambda r: (r[2].left, r[2].bottom)):
        failures.append(f"space {um(least, layout)} um over a {um(length, layout)} um run at {place(box, layout)}")

    summary = (
        f"{count(wide.count(), 'wide shape')} (wider than {wider_um:g} um), {count(len(pairs), 'facing pair')} "
        f"within {space_um:g} um, {len(runs)} under {space_um:g} um over a run above {run_um:g} um{note}"
    )
    return Verdict(rule, not failures, summary, failures)


# LATCH-UP
def reach_polygon(radius):
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        points.append(klayout.db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return klayout.db.Polygon(points)


def latchup(layout, top):
    activ = layer_region(layout, top, "Activ")
    psd = layer_region(layout, top, "pSD")
    nwell = layer_region(layout, top, "NWell")
    cont = layer_region(layout, top, "Cont")

    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        return Verdict("LU.b", True, f"no N+ Activ outside NWell, so LU.b has nothing to judge ({count(ties.count(), 'substrate tie')})")

    # Every part of the N+ area is judged, not its centre.
    reach = ties.minkowski_sum(reach_polygon(to_dbu(layout, TIE_REACH))).merged()
    beyond = nplus - reach
    failures = [f"N+ Activ beyond {TIE_REACH:g} um of every substrate tie at {place(p.bbox(), layout)}" for p in beyond.each()]
    summary = (
        f"{count(nplus.count(), 'N+ area')} judged against {count(ties.count(), 'substrate tie')}, "
        f"{count(beyond.count(), 'part')} beyond {TIE_REACH:g} um"
    )
    return Verdict("LU.b", not failures, summary, failures)


# GUARD RING
def encloses(region, devices):
    """Whether one hole of one polygon of `region` holds every device."""
    for polygon in region.each():
        for hole in range(polygon.holes()):
            inside = klayout.db.Region(klayout.db.Polygon(list(polygon.each_point_hole(hole))))
            if (devices - inside).is_empty():
                return True
    return False


def inductor_markers(layout, top):
    """IND shapes that carry the TEXT label inductor2, as the kit's LVS deck
    recognises an inductor. IND alone only lifts TM2.bR."""
    index = layout.find_layer(*LAYERS["TEXT"])
    if index is None:
        return klayout.db.Region()
    labels = klayout.db.Texts(top.begin_shapes_rec(index)).with_match("inductor2*", False)
    return layer_region(layout, top, "IND").interacting(labels)


def guard_ring(layout, top):
    activ = layer_region(layout, top, "Activ")
    gatpoly = layer_region(layout, top, "GatPoly")
    psd = layer_region(layout, top, "pSD")
    nwell = layer_region(layout, top, "NWell")
    cont = layer_region(layout, top, "Cont")
    metal1 = layer_region(layout, top, "Metal1")

    mos = gatpoly & activ
    mim = layer_region(layout, top, "MIM")
    rppd = gatpoly & layer_region(layout, top, "SalBlock")
    inductors = inductor_markers(layout, top)
    devices = (mos + mim + rppd + inductors).merged()
    counted = f"{count(mos.count(), 'MOS gate')}, {mim.count()} MIM, {rppd.count()} rppd, {inductors.count()} inductor"
    if devices.is_empty():
        return Verdict("ring", False, "no device in the cell, and a ring around nothing is not a pass")

    # A ring is tie Activ under Metal1 with contacts on it. A gap in either
    # layer opens it.
    ties = (((activ & psd) - nwell) + ((activ - psd) & nwell)).merged()
    rings = (ties & metal1).merged().interacting(cont)
    closed = sum(polygon.holes() for polygon in rings.each())
    if encloses(rings, devices):
        return Verdict("ring", True, f"{counted} judged against {count(rings.count(), 'ring')}, one closed ring holds them all")

    detail = (
        f"devices at {place(devices.bbox(), layout)} are not inside a closed ring "
        f"(tie Activ closed around them: {'yes' if encloses(ties, devices) else 'no'}, "
        f"Metal1 closed around them: {'yes' if encloses(metal1, devices) else 'no'})"
    )
    summary = f"{counted} judged against {count(rings.count(), 'ring')} with {count(closed, 'hole')}, none holds every device"
    return Verdict("ring", False, summary, [detail])


# JUDGE ONE FILE
def judge(path):
    try:
        layout, top = read_top(path)
        verdicts = [latchup(layout, top)]
        verdicts.extend(wide_spacing(layout, top, *rule) for rule in SPACING_RULES)
        verdicts.append(guard_ring(layout, top))
    except Unreadable as error:
        return None, [Verdict("read", False, str(error))]
    except Exception as error:
        return None, [Verdict("crash", False, f"{type(error).__name__}: {error}")]
    return top.name, verdicts


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]")
        print("RULES FAIL: no GDS given")
        return 2

    failed = []
    for path in paths:
        name, verdicts = judge(path)
        print(f"{path} (top cell {name})" if name else path)
        for verdict in verdicts:
            print(f"  {verdict.rule:<7} {'pass' if verdict.passed else 'fail'}  {verdict.summary}")
            for detail in verdict.details:
                print(f"          {detail}")
            if not verdict.passed:
                failed.append(f"{verdict.rule} in {path}")

    if failed:
        print(f"RULES FAIL: {len(failed)} failed in {count(len(paths), 'file')} ({'; '.join(failed)})")
        return 1
    print(f"RULES PASS: {count(len(paths), 'file')}, no rule failed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
