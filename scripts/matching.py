import argparse
import os
import sys
import tomllib
from fractions import Fraction

import klayout.db

from gds_top import Unreadable, count, read_top

# LAYERS
# Layer and datatype of each drawing layer in the kit's layer map.
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
}

# Pins sit on datatype 2 of these layers, with the net's label.
PIN_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal5")
PIN_DATATYPE = 2

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

# Each pair conducts where its shapes touch. MIM meets Metal5 through the
# dielectric only, so a top plate joins its net through Vmim alone.
STACK = [
    ("Diffusion", "Cont"),
    ("GatPoly", "Cont"),
    ("Cont", "Metal1"),
    ("Metal1", "Via1"),
    ("Via1", "Metal2"),
    ("Metal2", "Via2"),
    ("Via2", "Metal3"),
    ("Metal3", "Via3"),
    ("Via3", "Metal4"),
    ("Metal4", "Via4"),
    ("Via4", "Metal5"),
    ("Metal5", "TopVia1"),
    ("TopVia1", "TopMetal1"),
    ("TopMetal1", "Vmim"),
    ("Vmim", "MIM"),
]

# LIMITS
# One step of the 0.005 um grid of "SG13G2 Open Source Layout Rules" section 3.1.
GRID_UM = "0.005"
METAL_LIMIT_PERCENT = 5

KINDS_WITHOUT_GROUPS = ("mos", "res_array", "spiral")



class Verdict:
    def __init__(self, check, subject, passed):
        self.check = check
        self.subject = subject
        self.passed = passed


class Report:
    def __init__(self):
        self.lines = []
        self.verdicts = []
        self.offsets = []
        self.metals = []

    def note(self, check, subject, text):
        self.lines.append(f"  {check:<9}{subject:<24}      {text}")

    def judge(self, check, subject, passed, text):
        self.verdicts.append(Verdict(check, subject, passed))
        self.lines.append(f"  {check:<9}{subject:<24}{'pass' if passed else 'fail'}  {text}")


# READ
def read_flat(path):
    layout, top = read_top(path)
    grid = Fraction(GRID_UM) / Fraction(str(layout.dbu))
    if grid.denominator != 1:
        raise Unreadable(f"GDS database unit {layout.dbu} um does not hold the {GRID_UM} um grid exactly")

    top.flatten(-1, True)
    return layout, top, int(grid)


def read_description(path):
    if not os.path.isfile(path):
        raise Unreadable(f"no description {path}")
    try:
        with open(path, "rb") as stream:
            description = tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise Unreadable(f"description {path} unreadable: {str(error).splitlines()[0]}")
    for key in ("name", "kind"):
        if not isinstance(description.get(key), str):
            raise Unreadable(f"description {path} has no {key}")
    return description


# NETS
class Device:
    def __init__(self, gate, ends, area):
        self.gate = gate
        self.ends = ends
        self.area = area


class Extraction:
    """Nets of the flattened top cell, with every MOS device and its gate area."""

    def __init__(self, layout, top):
        self.layout = layout
        l2n = klayout.db.LayoutToNetlist(klayout.db.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n

        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            index = layout.layer(klayout.db.LayerInfo(layer, datatype))
            self.regions[name] = l2n.make_polygon_layer(index, name)

        # DEVICES
        activ, gatpoly = self.regions["Activ"], self.regions["GatPoly"]
        diffusion = activ - gatpoly
        gate = activ & gatpoly
        l2n.register(diffusion, "Diffusion")
        l2n.register(gate, "Gate")
        self.regions["Diffusion"] = diffusion
        extractor = klayout.db.DeviceExtractorMOS3Transistor("MOS")
        l2n.extract_devices(extractor, {"SD": diffusion, "G": gate, "P": gatpoly})

        # CONNECTIONS
        for lower, upper in STACK:
            l2n.connect(self.regions[lower])
            l2n.connect(self.regions[upper])
            l2n.connect(self.regions[lower], self.regions[upper])
        for name in PIN_LAYERS:
            index = layout.layer(klayout.db.LayerInfo(LAYERS[name][0], PIN_DATATYPE))
            pin = l2n.make_polygon_layer(index, f"{name}.pin")
            text = l2n.make_text_layer(index, f"{name}.text")
            l2n.connect(pin)
            l2n.connect(self.regions[name], pin)
            l2n.connect(pin, text)
        l2n.extract_netlist()

        self.circuit = l2n.netlist().circuit_by_name(top.name)
        self.nets = list(self.circuit.each_net()) if self.circuit else []

        # A net that carries several labels is named by all of them.
        self.asked = {}
        self.labelled = {}
        for net in self.nets:
            for label in net.name.split(",") if net.name else []:
                self.labelled.setdefault(label, []).append(net)

        self.devices = []
        for device in self.circuit.each_device() if self.circuit else []:
            kind = device.device_class()
            terminal = {name: kind.terminal_id(name) for name in ("S", "G", "D")}
            shapes = l2n.shapes_of_terminal(device.terminal_ref(terminal["G"]))
            area = klayout.db.Region()
            for region in shapes.values():
                area += region
            ends = (device.net_for_terminal(terminal["S"]), device.net_for_terminal(terminal["D"]))
            self.devices.append(Device(device.net_for_terminal(terminal["G"]), ends, area.merged()))

    def net(self, label, report):
        """The one net that carries `label`, or None after a failed verdict,
        which is given once however often the net is asked for."""
        if label not in self.asked:
            self.asked[label] = self.find(label, report)
        return self.asked[label]

    def find(self, label, report):
        nets = self.labelled.get(label, [])
        if not nets:
            report.judge("net", label, False, "found nowhere in the GDS")
            return None
        if len(nets) > 1:
            report.judge("net", label, False, f"labels {len(nets)} unconnected nets")
            return None
        others = [name for name in nets[0].name.split(",") if name != label]
        if others:
            report.judge("net", label, False, f"is one net with {', '.join(others)}")
            return None
        return nets[0]

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.regions[layer], True).merged()


def same(net, other):
    return net is not None and other is not None and net.cluster_id == other.cluster_id


# CENTROIDS
def moments(region):
    """Area and first moments of a merged region in dbu, held exactly."""
    area, moment_x, moment_y = 0, 0, 0
    for polygon in region.each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for number, points in enumerate(contours):
            twice, sixfold_x, sixfold_y = 0, 0, 0
            for here, there in zip(points, points[1:] + points[:1]):
                cross = here.x * there.y - there.x * here.y
                twice += cross
                sixfold_x += (here.x + there.x) * cross
                sixfold_y += (here.y + there.y) * cross

            # Holes take away whatever way their points run.
            sign = (1 if twice > 0 else -1) * (1 if number == 0 else -1)
            area += sign * Fraction(twice, 2)
            moment_x += sign * Fraction(sixfold_x, 6)
            moment_y += sign * Fraction(sixfold_y, 6)
    return area, moment_x, moment_y


class Member:
    def __init__(self, name, region, found, layout):
        self.name = name
        self.found = found
        self.area, moment_x, moment_y = moments(region)
        self.dbu = Fraction(str(layout.dbu))
        if self.area:
            self.x = moment_x / self.area
            self.y = moment_y / self.area

    def um(self, value):
        return float(value * self.dbu)

    def um2(self):
        return float(self.area * self.dbu * self.dbu)


def member_of(name, regions, found, layout):
    whole = klayout.db.Region()
    for region in regions:
        whole += region
    return Member(name, whole.merged(), found, layout)


def judge_group(report, group, first, second, grid):
    for member in (first, second):
        if member.area:
            report.note("centroid", f"{group} {member.name}",
                        f"x {member.um(member.x):.4f}  y {member.um(member.y):.4f} um, {member.um2():.3f} um2 of {member.found}")
        else:
            report.judge("centroid", f"{group} {member.name}", False, f"no {member.found}, so nothing to measure")
    if not (first.area and second.area):
        report.judge("offset", group, False, "not measured")
        return

    dx, dy = second.x - first.x, second.y - first.y
    passed = abs(dx) <= grid and abs(dy) <= grid
    report.judge("offset", group, passed,
                 f"{second.name} from {first.name} x {first.um(dx):.4f}  y {first.um(dy):.4f} um")
    report.offsets.append((abs(dx), group, "x", first))
    report.offsets.append((abs(dy), group, "y", first))


# MATCHED METAL
def difference(first, second):
    """How far the larger area passes the smaller, as a fraction of the smaller."""
    low, high = sorted((first, second))
    return Fraction(high - low, low) if low else None


def judge_metal(report, extraction, first_name, second_name):
    first = extraction.net(first_name, report)
    second = extraction.net(second_name, report)
    if first is None or second is None:
        return

    scale = float(Fraction(str(extraction.layout.dbu)) ** 2)
    subject = f"{first_name} {second_name}"
    found = False
    for layer in METALS:
        first_area = extraction.shapes(first, layer).area()
        second_area = extraction.shapes(second, layer).area()
        if not (first_area or second_area):
            continue
        found = True

        share = difference(first_area, second_area)
        passed = share is not None and share * 100 <= METAL_LIMIT_PERCENT
        figure = f"{float(share) * 100:.2f} %" if share is not None else "one has none"
        report.judge("metal", f"{subject} {layer}", passed,
                     f"{first_area * scale:.3f} and {second_area * scale:.3f} um2, {figure}")
        report.metals.append((share, f"{subject} {layer}"))
    if not found:
        report.judge("metal", subject, False, "no metal on either net")


# GROUPS OF EACH KIND
def diff_pair(report, extraction, description, grid):
    sources = description.get("sources")
    if sources not in ("common", "split"):
        raise Unreadable(f"description sets sources = {sources!r}, not \"common\" or \"split\"")
    gates = {"A": extraction.net("GA", report), "B": extraction.net("GB", report)}

    members = []
    for side, net in gates.items():
        regions = [device.area for device in extraction.devices if same(device.gate, net)]
        members.append(member_of(side, regions, f"gate on G{side} ({count(len(regions), 'gate')})", extraction.layout))
    judge_group(report, "pair", *members, grid)

    pairs = [("DA", "DB"), ("GA", "GB")]
    if sources == "split":
        pairs.append(("SA", "SB"))
    for first, second in pairs:
        judge_metal(report, extraction, first, second)


def internal(report, extraction, port, name):
    """The one net that the devices with an end on `port` have at their other end."""
    others = {}
    for device in extraction.devices:
        ends = [end for end in device.ends if same(end, port)]
        if len(ends) == 1:
            other = device.ends[1] if same(device.ends[0], port) else device.ends[0]
            others[other.cluster_id] = other
    if len(others) != 1:
        report.judge("internal", name, False, f"the cascodes on {port.name} reach {count(len(others), 'other net')}, not one")
        return None
    net = next(iter(others.values()))
    if net.name:
        report.judge("internal", name, False, f"the cascodes on {port.name} reach the labelled net {net.name}")
        return None
    return net


def cascode_mirror(report, extraction, description, grid):
    ports = {name: extraction.net(name, report) for name in ("IN", "OUT", "S")}
    if None in ports.values():
        report.judge("group", "mirror", False, "not measured without IN, OUT and S")
        return
    x1 = internal(report, extraction, ports["IN"], "X1")
    x2 = internal(report, extraction, ports["OUT"], "X2")
    if x1 is None or x2 is None:
        report.judge("group", "mirror", False, "not measured without X1 and X2")
        return
    if same(x1, x2):
        report.judge("internal", "X1 X2", False, "the input and output cascodes reach one net")
        return

    # A device belongs to a member by both ends, so the dummies, whose ends
    # share one net, belong to none.
    def member(name, drain, source, what):
        regions = [
            device.area for device in extraction.devices
            if (same(device.ends[0], drain) and same(device.ends[1], source))
            or (same(device.ends[0], source) and same(device.ends[1], drain))
        ]
        return member_of(name, regions, f"gate {what} ({count(len(regions), 'gate')})", extraction.layout)

    rows = {
        "mirror row": (member("input", x1, ports["S"], "from X1 to S"), member("output", x2, ports["S"], "from X2 to S")),
        "cascode row": (member("input", ports["IN"], x1, "from IN to X1"), member("output", ports["OUT"], x2, "from OUT to X2")),
    }
    for row, (first, second) in rows.items():
        judge_group(report, row, first, second, grid)


def cap_array(report, extraction, description, grid):
    members = []
    for name in ("C1", "C2"):
        nets = [extraction.net(f"{name}{end}", report) for end in ("P", "N")]
        regions = [extraction.shapes(net, "MIM") for net in nets if net is not None]
        plates = sum(region.count() for region in regions)
        members.append(member_of(name, regions, f"MIM on {name}P and {name}N ({count(plates, 'plate')})", extraction.layout))
    judge_group(report, "array", *members, grid)

    for name in ("C1", "C2"):
        judge_metal(report, extraction, f"{name}P", f"{name}N")


GROUPS = {
    "diff_pair": diff_pair,
    "cascode_mirror": cascode_mirror,
    "cap_array": cap_array,
}


# WORST FIGURES
# Equal figures go to the one this script lists first, whatever the order of
# the shapes in the GDS.
def worst_offset(report):
    if not report.offsets:
        return "none measured"
    _, (value, group, axis, member) = max(enumerate(report.offsets), key=lambda entry: (entry[1][0], -entry[0]))
    return f"{member.um(value):.4f} um ({group}, {axis})"


def worst_metal(report):
    if not report.metals:
        return "none measured"

    # An area against none is the worst of all.
    _, (share, subject) = max(enumerate(report.metals), key=lambda entry: (entry[1][0] is None, entry[1][0] or 0, -entry[0]))
    figure = "one has none" if share is None else f"{float(share) * 100:.2f} %"
    return f"{figure} ({subject})"


# JUDGE ONE FILE
def judge(path, cells):
    report = Report()
    stem = os.path.splitext(os.path.basename(path))[0]
    description_path = os.path.join(cells, f"{stem}.toml")
    title = path
    try:
        layout, top, grid = read_flat(path)
        title = f"{path} (top cell {top.name})"
        description = read_description(description_path)
        kind = description["kind"]
        title = f"{path} (top cell {top.name}, {kind})"
        if description["name"] != top.name:
            raise Unreadable(f"description names cell {description['name']}, the GDS top cell is {top.name}")
        if kind in KINDS_WITHOUT_GROUPS:
            report.note("groups", "none", f"kind {kind} names no matched group, so nothing is judged")
            return title, report
        if kind not in GROUPS:
            raise Unreadable(f"description {description_path} names kind {kind!r}, which this script does not know")

        extraction = Extraction(layout, top)
        GROUPS[kind](report, extraction, description, grid)
        report.note("worst", "offset", worst_offset(report))
        if kind == "cascode_mirror":
            report.note("worst", "metal", "none, a mirror has no matched nets")
        else:
            report.note("worst", "metal", worst_metal(report))
    except Unreadable as error:
        report.judge("read", "", False, str(error))
    except Exception as error:
        report.judge("crash", "", False, f"{type(error).__name__}: {error}")
    return title, report


def main(arguments):
    parser = argparse.ArgumentParser(prog="matching.py")
    parser.add_argument("--cells", default="cells", help="folder of the descriptions, CELL.toml for CELL.gds")
    parser.add_argument("gds", nargs="*")
    options = parser.parse_args(arguments)
    if not options.gds:
        print("usage: matching.py [--cells FOLDER] GDS [GDS ...]")
        print("MATCHING FAIL: no GDS given")
        return 2

    failed = []
    for path in options.gds:
        title, report = judge(path, options.cells)
        print(title)
        for line in report.lines:
            print(line)
        for verdict in report.verdicts:
            if not verdict.passed:
                failed.append(f"{verdict.check} {verdict.subject}".strip() + f" in {path}")

    if failed:
        print(f"MATCHING FAIL: {len(failed)} failed in {count(len(options.gds), 'file')} ({'; '.join(failed)})")
        return 1
    print(f"MATCHING PASS: {count(len(options.gds), 'file')}, nothing failed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
