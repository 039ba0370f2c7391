import os
import subprocess
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
READBACK = os.path.join(ROOT, "scripts", "readback.py")
LIBRARY = "SG13_dev"
CELL = "inductor2"
TECHNOLOGY = "sg13g2"
KIT_KEYS = ("w", "s", "d", "nr_r")

# The small peer keeps the kit's default d, 15.48u, which the PCell raises to
# its least d for this w and s without a word.
PEERS = [
    ("peer_small", {"w": "5u", "s": "3u", "nr_r": 1}),
    ("peer_middle", {"w": "5u", "s": "3u", "d": "100u", "nr_r": 3}),
    ("peer_large", {"w": "5u", "s": "3u", "d": "300u", "nr_r": 3}),
]

# LAYERS
TOPMETAL2 = (134, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
IND = (27, 0)
IND_TEXT = (27, 25)
PINS = [("TopMetal2 pin", (134, 2)), ("TopMetal1 pin", (126, 2))]
PORT_TEXTS = [(134, 2), (126, 2), (134, 25), (126, 25)]
MARKERS = [
    ("IND", (27, 0)), ("IND pin", (27, 2)), ("IND text", (27, 25)), ("PWell block", (46, 21)),
    ("NoRCX", (148, 0)), ("Activ nofill", (1, 23)), ("GatPoly nofill", (5, 23)), ("Metal1 nofill", (8, 23)),
    ("Metal2 nofill", (10, 23)), ("Metal3 nofill", (30, 23)), ("Metal4 nofill", (50, 23)),
    ("Metal5 nofill", (67, 23)), ("TopMetal1 nofill", (126, 23)), ("TopMetal2 nofill", (134, 23)),
    ("TopMetal2 pin", (134, 2)), ("TopMetal1 pin", (126, 2)), ("TopMetal2 text", (134, 25)),
    ("TopMetal1 text", (126, 25)), ("TEXT", (63, 0)),
]

# The least width and space anywhere on TopMetal2 are searched up to this
# reach, with the projection metrics of the kit's LVS deck.
LEAST_REACH_UM = 20.0


class Refused(Exception):
    pass


def um(value, dbu):
    return f"{value * dbu:.3f}"


def spread(low, high, dbu):
    return um(low, dbu) if low == high else f"{um(low, dbu)} to {um(high, dbu)}"


def micrometres(value):
    text = str(value)
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


# MAKE
def make(library, declaration, name, asked, folder):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    top = layout.create_cell(name)
    variant = layout.add_pcell_variant(library, declaration.id(), asked)
    top.insert(pya.CellInstArray(variant, pya.Trans()))
    if layout.cell(variant).bbox().empty():
        raise Refused(f"the PCell drew nothing for {asked}")
    parameters = layout.cell(variant).pcell_parameters_by_name()

    # The read-back must see shapes alone, so the PCell's context stays out.
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path, options)
    return path, {key: parameters[key] for key in KIT_KEYS}


# MEASURE
def merged(layout, top, layer):
    return pya.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def measure(path):
    """What the PCell drew, from its GDS alone. The kit's d, w, s and nr_r
    come from one horizontal ray across the middle of the winding, where the
    octagon's vertical flats stand."""
    layout = pya.Layout()
    layout.read(path)
    top = layout.top_cell()
    dbu = layout.dbu
    metal = merged(layout, top, TOPMETAL2)
    if metal.is_empty():
        raise Refused(f"{os.path.basename(path)} holds no TopMetal2")

    # The winding is as tall as it is wide, and the leads hang below it.
    box = metal.bbox()
    middle = box.top - box.width() // 2
    ray = (metal & pya.Region(pya.Box(box.left, middle, box.right, middle + 1))).merged()
    spans = sorted((polygon.bbox().left, polygon.bbox().right) for polygon in ray.each())
    widths = [right - left for left, right in spans]
    gaps = [after[0] - before[1] for before, after in zip(spans, spans[1:])]

    reach = int(LEAST_REACH_UM / dbu)
    least_w = [pair.distance() for pair in metal.width_check(reach, False, pya.Metrics.Projection).each()]
    least_s = [pair.distance() for pair in metal.space_check(reach, False, pya.Metrics.Projection).each()]
    ind = merged(layout, top, IND)
    drawn = {
        "middle": um(middle, dbu),
        "crossings": len(spans),
        "outer": box.width(),
        "ind": ind.bbox() if not ind.is_empty() else None,
        "least w": um(min(least_w), dbu) if least_w else "none",
        "least s": um(min(least_s), dbu) if least_s else "none",
        "TopMetal2": metal.count(),
        "TopMetal1": merged(layout, top, TOPMETAL1).count(),
        "TopVia2": pya.Region(top.begin_shapes_rec(layout.layer(*TOPVIA2))).count(),
    }

    # The middle gap is the inner flat-to-flat size, the others the spacing.
    if spans and len(spans) % 2 == 0:
        inner = gaps.pop(len(gaps) // 2)
        drawn["kit"] = {
            "w": spread(min(widths), max(widths), dbu),
            "s": spread(min(gaps), max(gaps), dbu) if gaps else "none",
            "d": um(inner, dbu),
            "nr_r": str(len(spans) // 2),
        }

    drawn["ports"] = ports(layout, top, dbu)
    markers = []
    for label, layer in MARKERS:
        index = layout.find_layer(*layer)
        count = sum(1 for _ in top.begin_shapes_rec(index).each()) if index is not None else 0
        if count:
            markers.append(f"{label} {layer[0]}/{layer[1]} ({count})")
    drawn["markers"] = markers
    return drawn, dbu


def texts(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    for item in top.begin_shapes_rec(index).each():
        if item.shape().is_text():
            found.append((item.shape().text_string, item.trans() * (pya.Point() + item.shape().text.trans.disp)))
    return found


def ports(layout, top, dbu):
    """Where each IND text stands and the pin box under it."""
    found = []
    for name, point in sorted(texts(layout, top, IND_TEXT)):
        under = "no pin box"
        for label, layer in PINS:
            index = layout.find_layer(*layer)
            boxes = [] if index is None else [item.shape().bbox().transformed(item.trans()) for item in top.begin_shapes_rec(index).each()]
            for box in boxes:
                if box.contains(point):
                    under = f"{label} ({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)})"
        found.append(f"{name} IND text at ({um(point.x, dbu)}, {um(point.y, dbu)}) on {under}")
    labelled = sum(len(texts(layout, top, layer)) for layer in PORT_TEXTS)
    found.append(f"{labelled} texts on the TopMetal2 and TopMetal1 pin and text layers")
    return found


def describe(folder, name, parameters, drawn, dbu):
    """Our spiral description of the peer: the kit's w, s and nr_r, and dout
    the TopMetal2 outer flat-to-flat size measured from the PCell's GDS."""
    path = os.path.join(folder, "cells", f"{name}.toml")
    with open(path, "w") as stream:
        stream.write(f'name = "{name}"\n')
        stream.write('kind = "spiral"\n')
        stream.write(f"s = {micrometres(parameters['s']):.3f}\n")
        stream.write(f"w = {micrometres(parameters['w']):.3f}\n")
        stream.write(f"dout = {um(drawn['outer'], dbu)}\n")
        stream.write(f"n = {parameters['nr_r']}\n")
    return path


# READ BACK
def read_back(folder, path):
    python = os.environ.get("PYTHON_EXE") or "python3"
    command = [python, READBACK, "--cells", os.path.join(folder, "cells"), path]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise Refused(f"{python} did not start: {error}")
    lines = result.stdout.splitlines()
    if not lines or not lines[-1].startswith(("READBACK PASS", "READBACK FAIL")):
        problem = (result.stderr.strip().splitlines() or ["no output"])[-1]
        raise Refused(f"readback.py exited {result.returncode} without a verdict: {problem}")
    return result.returncode == 0, [line for line in lines[1:-1] if line.startswith("  ")]


def failures(verdicts):
    """Each failed check in short, its figures without the detail after them."""
    found = []
    for line in verdicts:
        check, subject, verdict, text = line[2:11].strip(), line[11:21].strip(), line[21:25], line[27:]
        if verdict == "fail":
            found.append(f"{' '.join(part for part in (check, subject) if part)}: {', '.join(text.split(', ')[:2])}")
    return found


def relative(path):
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


# REPORT
def report(name, asked, parameters, path, toml, drawn, dbu, verdicts):
    print(f"{name}  {relative(path)}")
    print("  asked      " + " ".join(f"{key}={parameters[key]}" + ("" if key in asked else " (default)") for key in KIT_KEYS))
    if "kit" in drawn:
        kit = drawn["kit"]
        print("  drawn      " + " ".join(f"{key}={kit[key]}" for key in KIT_KEYS) + f" on the ray at y {drawn['middle']}")
    else:
        print(f"  drawn      not measured, {drawn['crossings']} TopMetal2 crossings on the ray at y {drawn['middle']}, not two a turn")
    ind = "no IND" if drawn["ind"] is None else f"IND {um(drawn['ind'].width(), dbu)} from y {um(drawn['ind'].bottom, dbu)}"
    print(f"  outer      TopMetal2 {um(drawn['outer'], dbu)} and {ind}, flat to flat,"
          f" least TopMetal2 width {drawn['least w']} and space {drawn['least s']}")
    print(f"  pieces     {drawn['TopMetal2']} TopMetal2, {drawn['TopMetal1']} TopMetal1, {drawn['TopVia2']} TopVia2")
    print(f"  ports      {', '.join(drawn['ports'])}")
    print(f"  markers    {', '.join(drawn['markers'])}")
    print(f"  described  {relative(toml)}")
    for line in verdicts:
        print(f"  {line}")


# MAIN
def main(folder):
    library = pya.Library.library_by_name(LIBRARY)
    declaration = library.layout().pcell_declaration(CELL) if library else None
    if declaration is None:
        where = os.environ.get("KLAYOUT_PATH", "(unset)")
        print(f"PEER FAIL: no PCell {LIBRARY} {CELL} with KLAYOUT_PATH={where}, which must hold the kit's libs.tech/klayout")
        return 2

    os.makedirs(os.path.join(folder, "cells"), exist_ok=True)
    measured, rows = 0, []
    for name, asked in PEERS:
        try:
            path, parameters = make(library, declaration, name, asked, folder)
            drawn, dbu = measure(path)
            toml = describe(folder, name, parameters, drawn, dbu)
            passed, verdicts = read_back(folder, path)
        except (Refused, RuntimeError) as error:
            print(f"PEER FAIL: {name} {str(error).splitlines()[0]}")
            return 2
        report(name, asked, parameters, path, toml, drawn, dbu, verdicts)
        if passed:
            measured += 1
        else:
            rows.append(f"miss:{name}    the read-back cannot measure the kit's octagonal inductor2: {'; '.join(failures(verdicts))}")

    if rows:
        print("proposed rows")
        for row in rows:
            print(row)
    print(f"PEER: {len(PEERS)} peers, {measured} read back, {len(rows)} not measured")
    return 0


sys.exit(main(os.path.abspath(globals().get("out") or os.path.join(ROOT, "build", "peer"))))
