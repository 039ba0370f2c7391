import os
import random
import sys

import klayout.db

LAYERS = {
    "Activ": (1, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "PWellBlock": (46, 21),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "NoRCX": (148, 0),
}
PIN_DATATYPE = 2
IND_TEXT = (27, 25)
TEXT = (63, 0)
NOFILL_DATATYPE = 23
NOFILL_LAYERS = (1, 5, 8, 10, 30, 50, 67, 126, 134)

# All lengths in nm, as the GDS holds them.
DIRECTIONS = [(1, 0), (0, 1), (-1, 0), (0, -1)]
VIA = 900
VIA_PITCH = 1060
GRID = 5

# The guard ring lies 5 um out from the spiral and is 1 um wide. Both leads
# run down to its outer edge.
RING_GAP = 5000
RING = 1000
LEAD_BOTTOM = -(RING_GAP + RING)


class Sketch:
    """One top cell, drawn in the spiral's own coordinates."""

    def __init__(self, name):
        self.layout = klayout.db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(klayout.db.Box(round(left), round(bottom), round(right), round(top)))

    def text(self, layer, string, x, y):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(klayout.db.Text(string, klayout.db.Trans(round(x), round(y))))

    def pin(self, layer, net, left, bottom, right, top):
        pin = (layer[0], PIN_DATATYPE)
        self.box(pin, left, bottom, right, top)
        self.text(pin, net, (left + right) / 2, (bottom + top) / 2)

    def write(self, path):
        # Piploom moves the whole cell so that its bounding box starts at (0, 0).
        box = self.cell.bbox()
        self.cell.transform(klayout.db.Trans(-box.left, -box.bottom))
        self.layout.write(path)


# SPIRAL
def centreline(s, w, dout, n):
    p, outer = w + s, dout - w
    x = y = w / 2
    points = [(x, y)]
    for index in range(int(4 * n)):
        k = 0 if index == 0 else (index - 1) // 2
        dx, dy = DIRECTIONS[index % 4]
        x, y = x + dx * (outer - p * k), y + dy * (outer - p * k)
        points.append((x, y))
    return points


def spiral(sketch, s, w, dout, n, vias=True, labels=True, bridge=False, underpass_via=False):
    points = centreline(s, w, dout, n)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        sketch.box(LAYERS["TopMetal2"], min(x0, x1) - w / 2, min(y0, y1) - w / 2, max(x0, x1) + w / 2, max(y0, y1) + w / 2)

    # OUTER LEAD
    sketch.box(LAYERS["TopMetal2"], w, LEAD_BOTTOM, 2 * w, w)
    if labels:
        sketch.pin(LAYERS["TopMetal2"], "LA", w, LEAD_BOTTOM, 2 * w, LEAD_BOTTOM + w)

    # INNER END
    x, y = points[-1]
    across = (w + 60) // 1960
    first = -(across - 1) * VIA_PITCH / 2
    if vias:
        for column in range(across):
            for row in range(across):
                centre_x, centre_y = x + first + column * VIA_PITCH, y + first + row * VIA_PITCH
                sketch.box(LAYERS["TopVia2"], centre_x - VIA / 2, centre_y - VIA / 2, centre_x + VIA / 2, centre_y + VIA / 2)

    # UNDERPASS
    column = (dout - w) // 2 // GRID * GRID
    sketch.box(LAYERS["TopMetal1"], min(x - w / 2, column), y - w / 2, max(x + w / 2, column + w), y + w / 2)
    sketch.box(LAYERS["TopMetal1"], column, LEAD_BOTTOM, column + w, y + w / 2)
    if labels:
        sketch.pin(LAYERS["TopMetal1"], "LB", column, LEAD_BOTTOM, column + w, LEAD_BOTTOM + w)

    # FAULTS
    # The bridge joins the outer turn's right side to the second turn's, a
    # quarter of the way up, clear of the rays through the middle.
    if bridge:
        sketch.box(LAYERS["TopMetal2"], dout - w - s, dout // 4, dout - w, dout // 4 + w)
    if underpass_via:
        middle = column + w / 2
        sketch.box(LAYERS["TopVia2"], middle - VIA / 2, w / 2 - VIA / 2, middle + VIA / 2, w / 2 + VIA / 2)

    surroundings(sketch, dout, column, w)


def surroundings(sketch, dout, column, w):
    """The layers the read-back does not need, with an LA on the IND text
    layer that it must not take for the pin."""
    sketch.box(LAYERS["IND"], 0, 0, dout, dout)
    sketch.text(IND_TEXT, "LA", 1.5 * w, LEAD_BOTTOM + w / 2)
    sketch.text(IND_TEXT, "LB", column + w / 2, LEAD_BOTTOM + w / 2)
    sketch.text(TEXT, "inductor2", dout / 2, dout / 2)
    sketch.box(LAYERS["PWellBlock"], 0, 0, dout, dout)
    sketch.box(LAYERS["NoRCX"], 0, 0, dout, dout)
    for layer in NOFILL_LAYERS:
        sketch.box((layer, NOFILL_DATATYPE), 0, 0, dout, dout)

    # GUARD RING
    low, high = -RING_GAP - RING, dout + RING_GAP + RING
    sides = [(low, low, high, low + RING), (low, high - RING, high, high), (low, low, low + RING, high), (high - RING, low, high, high)]
    for side in sides:
        for layer in ("Activ", "Metal1", "pSD"):
            sketch.box(LAYERS[layer], *side)
    sketch.pin(LAYERS["Metal1"], "B", low, low, low + RING, low + RING)


# CASES
# Drawn figures in um, with the description when it differs from them.
RIGHT = {"s": 5, "w": 5, "dout": 100, "n": 3}

CASES = {
    "spiral_right": (RIGHT, None, {}),
    "spiral_half": ({**RIGHT, "n": 2.5}, None, {}),
    "spiral_off_round": ({"s": 2.005, "w": 7.995, "dout": 150.005, "n": 4.5}, None, {}),
    "via_missing": (RIGHT, None, {"vias": False}),
    "outer_80": ({**RIGHT, "dout": 80}, RIGHT, {}),
    "spacing_under": ({**RIGHT, "s": 4.995}, RIGHT, {}),
    "turn_missing": ({**RIGHT, "n": 2}, RIGHT, {}),
    "turns_shorted": (RIGHT, None, {"bridge": True}),
    "underpass_via": (RIGHT, None, {"underpass_via": True}),
    "labels_missing": (RIGHT, None, {"labels": False}),
    "description_missing": (RIGHT, None, {}),
}


def draw(sketch, figures, **faults):
    lengths = {key: round(value * 1000) for key, value in figures.items() if key != "n"}
    spiral(sketch, n=figures["n"], **lengths, **faults)


def write_description(folder, name, figures):
    lines = [f'name = "{name}"', 'kind = "spiral"'] + [f"{key} = {value}" for key, value in figures.items()]
    with open(os.path.join(folder, f"{name}.toml"), "w") as stream:
        stream.write("\n".join(lines) + "\n")


# READING
def write_reading_cases(folder):
    # Bytes from a fixed seed, so every run writes the same garbage.
    with open(os.path.join(folder, "garbage.gds"), "wb") as stream:
        stream.write(random.Random(7).randbytes(2048))

    klayout.db.Layout().write(os.path.join(folder, "no_cell.gds"))

    two = Sketch("two_top_cells")
    draw(two, RIGHT)
    second = two.layout.create_cell("second")
    second.shapes(two.layout.layer(*LAYERS["TopMetal2"])).insert(klayout.db.Box(0, 0, 1000, 1000))
    two.write(os.path.join(folder, "two_top_cells.gds"))
    write_description(folder, "two_top_cells", RIGHT)


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, (drawn, described, faults) in CASES.items():
        sketch = Sketch(name)
        draw(sketch, drawn, **faults)
        sketch.write(os.path.join(folder, f"{name}.gds"))
        if name != "description_missing":
            write_description(folder, name, described or drawn)
    write_reading_cases(folder)
    print(f"wrote {len(CASES) + 3} cases to {folder}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: shapes.py FOLDER")
    main(sys.argv[1])
