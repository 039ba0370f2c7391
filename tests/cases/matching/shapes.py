import os
import random
import sys

import klayout.db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
}
PIN_DATATYPE = 2

# UNIT
# A unit is one Activ island of source, gate, drain, gate and source, with a
# contact in each diffusion at the middle of the Activ.
DIFFUSION = 0.6
GATE_L = 0.5
ACTIV_HEIGHT = 2.0
PITCH = 3.4
UNIT_WIDTH = 3 * DIFFUSION + 2 * GATE_L
CONT = 0.16
STUB = 0.2
RAIL = 0.3
VIA = 0.19
ENDCAP = 0.18

# Gate contacts sit this far past the Activ, on the side of the gate's rail.
GATE_REACH = 0.5


class Sketch:
    """One top cell in um, drawn in the order of the calls."""

    def __init__(self, name):
        self.layout = klayout.db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(klayout.db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, layer, net, left, bottom, right, top):
        index = self.layout.layer(LAYERS[layer][0], PIN_DATATYPE)
        self.cell.shapes(index).insert(klayout.db.DBox(left, bottom, right, top))
        text = klayout.db.DText(net, klayout.db.DTrans((left + right) / 2, (bottom + top) / 2))
        self.cell.shapes(index).insert(text)

    def write(self, path):
        self.layout.write(path)


# MOS ROWS
class Row:
    """Units along x with the Activ from `bottom` up, wired by Metal1 stubs to
    Metal2 rails at the heights in `rails`, a net to a rail."""

    def __init__(self, sketch, bottom, rails):
        self.sketch = sketch
        self.bottom = bottom
        self.middle = bottom + ACTIV_HEIGHT / 2
        self.rails = rails

    def stub(self, x, start, net):
        """A Metal1 stub from `start` to the rail of `net`, with its Via1."""
        rail = self.rails[net]
        if rail > start:
            self.sketch.box("Metal1", x - STUB / 2, start, x + STUB / 2, rail + RAIL / 2)
        else:
            self.sketch.box("Metal1", x - STUB / 2, rail - RAIL / 2, x + STUB / 2, start)
        self.sketch.square("Via1", x, rail, VIA)

    def diffusion(self, x, net):
        self.sketch.square("Cont", x, self.middle, CONT)
        upward = self.rails[net] > self.middle
        self.stub(x, self.middle - STUB / 2 if upward else self.middle + STUB / 2, net)

    def gate(self, left, net):
        top = self.bottom + ACTIV_HEIGHT
        x = left + GATE_L / 2
        if self.rails[net] > self.middle:
            contact = top + GATE_REACH
            self.sketch.box("GatPoly", left, self.bottom - ENDCAP, left + GATE_L, contact + GATE_L / 2)
            self.stub(x, contact - STUB / 2, net)
        else:
            contact = self.bottom - GATE_REACH
            self.sketch.box("GatPoly", left, contact - GATE_L / 2, left + GATE_L, top + ENDCAP)
            self.stub(x, contact + STUB / 2, net)
        self.sketch.square("Cont", x, contact, CONT)

    def unit(self, left, gate, drain, source):
        """Two fingers of `gate` around one drain, sources at both ends."""
        self.sketch.box("Activ", left, self.bottom, left + UNIT_WIDTH, self.bottom + ACTIV_HEIGHT)
        self.diffusion(left + DIFFUSION / 2, source)
        self.gate(left + DIFFUSION, gate)
        self.diffusion(left + 1.5 * DIFFUSION + GATE_L, drain)
        self.gate(left + 2 * DIFFUSION + GATE_L, gate)
        self.diffusion(left + 2.5 * DIFFUSION + 2 * GATE_L, source)

    def dummy(self, left, gate, ends):
        """One finger of `gate` with both diffusions on `ends`."""
        self.sketch.box("Activ", left, self.bottom, left + 2 * DIFFUSION + GATE_L, self.bottom + ACTIV_HEIGHT)
        self.diffusion(left + DIFFUSION / 2, ends)
        self.gate(left + DIFFUSION, gate)
        self.diffusion(left + 1.5 * DIFFUSION + GATE_L, ends)


def rails(sketch, heights, left, right, labels, longer=None):
    """Metal2 rails from `left` to `right`, a pin at the left end of each
    labelled one; `longer` draws the named rails longer by a fraction."""
    longer = longer or {}
    for net, y in heights.items():
        end = right + (right - left) * longer.get(net, 0.0)
        sketch.box("Metal2", left, y - RAIL / 2, end, y + RAIL / 2)
        if net in labels:
            sketch.pin("Metal2", net, left, y - RAIL / 2, left + RAIL, y + RAIL / 2)


# PAIRS
# A pair is one row of four units, Activ from y 0 to 2 um. A's rails lie
# below the row and B's above it, each as far from the middle of the Activ as
# its partner, so both sides get the same metal. Common sources go below.
PAIR_RAILS_A = {"GA": -1.0, "DA": -1.6, "SA": -2.2}
PAIR_RAILS_B = {"GB": 3.0, "DB": 3.6, "SB": 4.2}
PAIR_LEFT = -1.0
PAIR_RIGHT = 3 * PITCH + UNIT_WIDTH + 1.0


def pair(pattern, sources="common", longer=None, labels=True, devices=True, shorted=False):
    def draw(sketch):
        heights = dict(PAIR_RAILS_A)
        heights.update(PAIR_RAILS_B)
        if sources == "common":
            heights["S"] = heights.pop("SA")
            del heights["SB"]
        row = Row(sketch, 0.0, heights)

        if devices:
            for index, side in enumerate(pattern):
                source = "S" if sources == "common" else f"S{side}"
                row.unit(index * PITCH, f"G{side}", f"D{side}", source)

        drawn = set(heights) if labels else set()
        rails(sketch, heights, PAIR_LEFT, PAIR_RIGHT, drawn, longer)
        if shorted:
            sketch.box("Metal2", PAIR_RIGHT - 0.5, heights["GA"], PAIR_RIGHT, heights["GB"])
    return draw


# MIRRORS
# The mirror row has its Activ from y 0 to 2 um with its rails below, the
# cascode row from y 10 to 12 um with its rails above. Each row holds output,
# input and output units, and `shifts` moves the right output unit of a row.
# Metal3 straps left of the rows join the rails of IN, X1 and X2.
MIRROR_RAILS = {"IN": -1.0, "X1": -1.6, "X2": -2.2, "S": -2.8}
CASCODE_RAILS = {"VC": 13.0, "IN": 13.6, "OUT": 14.2, "X1": 14.8, "X2": 15.4, "B": 16.0}
STRAPS = {"IN": -2.0, "X1": -2.6, "X2": -3.2}
MIRROR_LEFT = -3.5
MIRROR_RIGHT = 3 * PITCH + 2 * DIFFUSION + GATE_L + 1.0


def mirror(mirror_shift=0.0, cascode_shift=0.0):
    def draw(sketch):
        lower = Row(sketch, 0.0, MIRROR_RAILS)
        upper = Row(sketch, 10.0, CASCODE_RAILS)
        for index, (shift, kind) in enumerate([(0.0, "output"), (0.0, "input"), (mirror_shift, "output")]):
            drain = "X1" if kind == "input" else "X2"
            lower.unit(index * PITCH + shift, "IN", drain, "S")
        for index, (shift, kind) in enumerate([(0.0, "output"), (0.0, "input"), (cascode_shift, "output")]):
            drain, source = ("IN", "X1") if kind == "input" else ("OUT", "X2")
            upper.unit(index * PITCH + shift, "VC", drain, source)

        # DUMMIES
        # Both ends on X2 and the gate on B, as the tiler draws the cascode row.
        upper.dummy(-2 * DIFFUSION - GATE_L - 0.6, "B", "X2")
        upper.dummy(3 * PITCH, "B", "X2")

        rails(sketch, MIRROR_RAILS, MIRROR_LEFT, MIRROR_RIGHT, {"S"})
        rails(sketch, CASCODE_RAILS, MIRROR_LEFT, MIRROR_RIGHT, {"VC", "IN", "OUT", "B"})
        for net, x in STRAPS.items():
            sketch.box("Metal3", x - RAIL / 2, MIRROR_RAILS[net] - RAIL / 2, x + RAIL / 2, CASCODE_RAILS[net] + RAIL / 2)
            sketch.square("Via2", x, MIRROR_RAILS[net], VIA)
            sketch.square("Via2", x, CASCODE_RAILS[net], VIA)
    return draw


# CAPACITORS
# One row of 2 um MIM plates 3 um apart, each under a TopMetal1 pad with a
# Vmim, strapped on TopMetal1 to a Metal5 rail through a TopVia1. P rails lie
# above the row and N rails below it, each as far from the row as its partner.
PLATE = 2.0
PLATE_PITCH = 3.0
CAP_RAILS = {"C1P": 4.0, "C2P": 5.0, "C1N": -2.0, "C2N": -3.0}
CAP_RAIL = 0.6
CAP_STRAP = 1.0
CAP_ORDER = ["C1P", "C2P", "C1N", "C1N", "C2N", "C1P"]


def capacitors(shift=0.0):
    """`shift` moves the last C2 plate right, with its pad and strap."""
    def draw(sketch):
        last = max(index for index, net in enumerate(CAP_ORDER) if net.startswith("C2"))
        for index, net in enumerate(CAP_ORDER):
            left = index * PLATE_PITCH + (shift if index == last else 0.0)
            x = left + PLATE / 2
            sketch.box("MIM", left, 0.0, left + PLATE, PLATE)
            sketch.square("Vmim", x, PLATE / 2, 0.42)
            sketch.box("TopMetal1", left, 0.0, left + PLATE, PLATE)
            rail = CAP_RAILS[net]
            if rail > PLATE:
                sketch.box("TopMetal1", x - CAP_STRAP / 2, PLATE, x + CAP_STRAP / 2, rail + CAP_RAIL / 2)
            else:
                sketch.box("TopMetal1", x - CAP_STRAP / 2, rail - CAP_RAIL / 2, x + CAP_STRAP / 2, 0.0)
            sketch.square("TopVia1", x, rail, 0.42)

        right = len(CAP_ORDER) * PLATE_PITCH + 1.0
        for net, y in CAP_RAILS.items():
            sketch.box("Metal5", -2.0, y - CAP_RAIL / 2, right, y + CAP_RAIL / 2)
            sketch.pin("Metal5", net, -2.0, y - CAP_RAIL / 2, -2.0 + CAP_RAIL, y + CAP_RAIL / 2)
    return draw


# KINDS WITHOUT GROUPS
def single(sketch):
    row = Row(sketch, 0.0, {"G": 3.0, "D": -1.0, "S": -1.6})
    row.unit(0.0, "G", "D", "S")
    rails(sketch, row.rails, -1.0, UNIT_WIDTH + 1.0, {"G", "D", "S"})


def resistor(sketch):
    sketch.box("GatPoly", 0.0, 0.0, 1.0, 5.0)
    sketch.pin("Metal1", "A", 0.0, 0.0, 1.0, 0.5)


CASES = {
    # PAIRS
    "pair_abab": pair("ABAB"),
    "pair_abba": pair("ABBA"),
    "pair_strap_10": pair("ABBA", longer={"GB": 0.10}),
    "pair_strap_4": pair("ABBA", longer={"GB": 0.04}),
    "pair_strap_at_limit": pair("ABBA", longer={"GB": 0.05}),
    "pair_strap_past_limit": pair("ABBA", longer={"GB": 0.052}),
    "pair_worst_metal_first": pair("ABBA", sources="split", longer={"DB": 0.20, "SB": 0.10}),
    "pair_worst_metal_last": pair("ABBA", sources="split", longer={"DB": 0.10, "SB": 0.20}),
    "pair_split": pair("ABBA", sources="split"),
    "pair_without_nets": pair("ABBA", labels=False),
    "pair_split_drawn_common": pair("ABBA"),
    "pair_without_devices": pair("ABBA", devices=False),
    "pair_gates_shorted": pair("ABBA", shorted=True),
    # MIRRORS
    "mirror_centred": mirror(),
    "mirror_offset_at_grid": mirror(mirror_shift=0.01),
    "mirror_offset_past_grid": mirror(mirror_shift=0.015),
    "mirror_worst_first": mirror(mirror_shift=0.04, cascode_shift=0.02),
    "mirror_worst_last": mirror(mirror_shift=0.02, cascode_shift=0.04),
    # CAPACITORS
    "cap_centred": capacitors(),
    "cap_shifted": capacitors(shift=0.1),
    # KINDS WITHOUT GROUPS
    "mos_single": single,
    "res_single": resistor,
    # DESCRIPTIONS
    "missing_description": pair("ABBA"),
    "garbled_description": pair("ABBA"),
    "name_mismatch": pair("ABBA"),
    "unknown_kind": pair("ABBA"),
}


# READING
def write_reading_cases(folder):
    missing = os.path.join(folder, "missing_gds.gds")
    if os.path.exists(missing):
        os.remove(missing)

    # Bytes from a fixed seed, so every run writes the same garbage.
    with open(os.path.join(folder, "garbage.gds"), "wb") as stream:
        stream.write(random.Random(7).randbytes(2048))

    with open(os.path.join(folder, "pair_abba.gds"), "rb") as stream:
        whole = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(whole[: len(whole) // 2])

    klayout.db.Layout().write(os.path.join(folder, "no_cell.gds"))

    two = Sketch("two_top_cells")
    pair("ABBA")(two)
    second = two.layout.create_cell("second")
    second.shapes(two.layout.layer(*LAYERS["Metal1"])).insert(klayout.db.DBox(0.0, 0.0, 1.0, 1.0))
    two.write(os.path.join(folder, "two_top_cells.gds"))


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        sketch = Sketch(name)
        draw(sketch)
        sketch.write(os.path.join(folder, f"{name}.gds"))
    write_reading_cases(folder)
    print(f"wrote {len(CASES) + 4} cases to {folder}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: shapes.py FOLDER")
    main(sys.argv[1])
