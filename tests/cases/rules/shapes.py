import os
import random
import sys

import klayout.db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "TEXT": (63, 0),
    "SalBlock": (28, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

RING_WIDTH = 0.3
CONT_SIZE = 0.16
PSD_ENCLOSURE = 0.03
NWELL_ENCLOSURE = 0.24


class Sketch:
    """One top cell in um, drawn in the order of the calls."""

    def __init__(self, name):
        self.layout = klayout.db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(klayout.db.DBox(left, bottom, right, top))

    def text(self, string, x, y):
        index = self.layout.layer(*LAYERS["TEXT"])
        self.cell.shapes(index).insert(klayout.db.DText(string, x, y))

    def ring(self, layer, outer, width):
        left, bottom, right, top = outer
        self.box(layer, left, bottom, right, bottom + width)
        self.box(layer, left, top - width, right, top)
        self.box(layer, left, bottom + width, left + width, top - width)
        self.box(layer, right - width, bottom + width, right, top - width)

    def write(self, path):
        self.layout.write(path)


# FRAME
# Every case but the reading ones holds an NMOS in a closed substrate ring far
# from the shapes under test, so that each file passes every rule it does not
# aim at. The ring cases change the frame itself.
FRAME = (-100.0, -10.0, -80.0, 10.0)


def frame(sketch, well="substrate", activ_gap=False, metal1_gap=False, device=True):
    left, bottom, right, top = FRAME
    sketch.ring("Metal1", FRAME, RING_WIDTH)
    sketch.ring("Activ", FRAME, RING_WIDTH)

    # GAPS
    # Cut 0.5 um out of the top bar, clear of its contact.
    if activ_gap or metal1_gap:
        layer = "Activ" if activ_gap else "Metal1"
        index = sketch.layout.layer(*LAYERS[layer])
        cut = klayout.db.Region(klayout.db.DBox(-86.0, top - RING_WIDTH, -85.5, top).to_itype(sketch.layout.dbu))
        drawn = klayout.db.Region(sketch.cell.shapes(index))
        sketch.cell.shapes(index).clear()
        sketch.cell.shapes(index).insert(drawn - cut)

    # CONTACTS
    middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
    half = RING_WIDTH / 2
    for x, y in [(middle_x, bottom + half), (middle_x, top - half), (left + half, middle_y), (right - half, middle_y)]:
        sketch.box("Cont", x - CONT_SIZE / 2, y - CONT_SIZE / 2, x + CONT_SIZE / 2, y + CONT_SIZE / 2)

    # IMPLANT AND WELL
    if well == "substrate":
        outer = (left - PSD_ENCLOSURE, bottom - PSD_ENCLOSURE, right + PSD_ENCLOSURE, top + PSD_ENCLOSURE)
        sketch.ring("pSD", outer, RING_WIDTH + 2 * PSD_ENCLOSURE)
    else:
        sketch.box("NWell", left - NWELL_ENCLOSURE, bottom - NWELL_ENCLOSURE, right + NWELL_ENCLOSURE, top + NWELL_ENCLOSURE)

    if device:
        mos(sketch, -92.0, -1.0, pmos=well == "nwell")


def mos(sketch, left, bottom, pmos=False):
    sketch.box("Activ", left, bottom, left + 4.0, bottom + 2.0)
    sketch.box("GatPoly", left + 1.75, bottom - 0.18, left + 2.25, bottom + 2.18)
    if pmos:
        sketch.box("pSD", left - 0.3, bottom - 0.3, left + 4.3, bottom + 2.3)


def lines(sketch, layer, first_width, second_width, length, space, second_offset=0.0):
    """Two lines along x, the second above the first."""
    sketch.box(layer, 0.0, 0.0, length, first_width)
    bottom = first_width + space
    sketch.box(layer, second_offset, bottom, second_offset + length, bottom + second_width)


def spacing(layer, first_width, second_width, length, space, **extra):
    def draw(sketch):
        frame(sketch)
        lines(sketch, layer, first_width, second_width, length, space, **extra)
    return draw


def run_length(run):
    """A 0.5 um Metal2 line and a 0.2 um one at 0.23 um, facing over `run`."""
    def draw(sketch):
        frame(sketch)
        sketch.box("Metal2", 0.0, 0.0, 5.0, 0.5)
        sketch.box("Metal2", 2.0, 0.73, 2.0 + run, 0.93)
    return draw


def jog(near_first):
    """A 0.2 um Metal2 line stepped from 0.23 to 0.235 um off a wide one, 0.6 um
    at each space, so that only the whole 1.2 um run breaks Mn.e."""
    def draw(sketch):
        frame(sketch)
        sketch.box("Metal2", 0.0, 0.0, 5.0, 0.5)
        near = (1.0, 0.73, 1.6, 0.93)
        far = (1.6, 0.735, 2.2, 0.935)
        for piece in ([near, far] if near_first else [far, near]):
            sketch.box("Metal2", *piece)
    return draw


def slanted(sketch):
    frame(sketch)
    sketch.box("Metal2", 0.0, 0.0, 5.0, 0.5)
    points = [klayout.db.DPoint(1.0, 0.73), klayout.db.DPoint(2.0, 1.73), klayout.db.DPoint(3.0, 0.73)]
    sketch.cell.shapes(sketch.layout.layer(*LAYERS["Metal2"])).insert(klayout.db.DPolygon(points))


def ind_window(sketch):
    """A TopMetal2 plate under IND but for a window in its middle, so that the
    wide part outside IND has no edge of the plate to judge."""
    frame(sketch)
    sketch.box("TopMetal2", 0.0, 0.0, 20.0, 20.0)
    sketch.ring("IND", (-1.0, -1.0, 21.0, 21.0), 6.0)


def topmetal2(space, ind, length=60.0):
    def draw(sketch):
        frame(sketch)
        lines(sketch, "TopMetal2", 6.0, 6.0, length, space)
        if ind:
            sketch.box("IND", -1.0, -1.0, length + 1.0, 12.0 + space + 1.0)
    return draw


# LATCH-UP
def tie(sketch, left, contact=True):
    sketch.box("Activ", left, 0.0, left + 1.0, 2.0)
    sketch.box("pSD", left - 0.03, -0.03, left + 1.03, 2.03)
    if contact:
        sketch.box("Cont", left + 0.42, 0.92, left + 0.58, 1.08)


def nplus_reach(far_edge, contact=True, far_tie=None):
    """A tie at x 0 to 1 um and an N+ area from x 10 um out to `far_edge` um
    past the tie's edge; `far_tie` adds a second tie, drawn before or after."""
    def draw(sketch):
        frame(sketch)
        if far_tie == "first":
            tie(sketch, 1.0 + far_edge + 25.0)
        tie(sketch, 0.0, contact)
        if far_tie == "last":
            tie(sketch, 1.0 + far_edge + 25.0)
        sketch.box("Activ", 10.0, 0.0, 1.0 + far_edge, 2.0)
    return draw


def nplus_diagonal(offset):
    """An N+ square whose far corner lies `offset` um right of and above the tie's
    top right corner, so that its distance is offset times the root of two."""
    def draw(sketch):
        frame(sketch)
        tie(sketch, 0.0)
        x, y = 1.0 + offset, 2.0 + offset
        sketch.box("Activ", x - 1.0, y - 1.0, x, y)
    return draw


# GUARD RING
def ring(**options):
    def draw(sketch):
        frame(sketch, **options)
    return draw


def inductor_inside(sketch):
    frame(sketch, device=False)
    sketch.box("IND", -95.0, -5.0, -85.0, 5.0)
    sketch.text("inductor2", -90.0, 0.0)


def outside(kind):
    def draw(sketch):
        frame(sketch)
        if kind == "mos":
            mos(sketch, -76.0, -1.0)
        elif kind == "mim":
            sketch.box("MIM", -76.0, -1.0, -72.0, 3.0)
        elif kind == "inductor":
            sketch.box("IND", -76.0, -1.0, -72.0, 3.0)
            sketch.text("inductor2", -74.0, 1.0)
        else:
            sketch.box("GatPoly", -76.0, -1.0, -75.5, 5.0)
            sketch.box("SalBlock", -76.2, 0.0, -75.3, 4.0)
    return draw


CASES = {
    # WIDE-LINE SPACING
    "m1_e_under": spacing("Metal1", 0.5, 0.5, 5.0, 0.215),
    "m1_e_at": spacing("Metal1", 0.5, 0.5, 5.0, 0.22),
    "m1_f_under": spacing("Metal1", 12.0, 12.0, 12.0, 0.595),
    "m1_f_at": spacing("Metal1", 12.0, 12.0, 12.0, 0.6),
    "m2_e_under": spacing("Metal2", 0.5, 0.5, 5.0, 0.235),
    "m2_e_at": spacing("Metal2", 0.5, 0.5, 5.0, 0.24),
    "m2_e_width_at": spacing("Metal2", 0.39, 0.39, 5.0, 0.23),
    "m2_e_width_over": spacing("Metal2", 0.395, 0.39, 5.0, 0.23),
    "m2_e_narrow": spacing("Metal2", 0.5, 0.2, 5.0, 0.23),
    "m2_e_run_under": run_length(0.995),
    "m2_e_run_over": run_length(1.005),
    "m2_e_jog_near_first": jog(near_first=True),
    "m2_e_jog_near_last": jog(near_first=False),
    "m2_wide_plates": spacing("Metal2", 12.0, 12.0, 12.0, 0.40),
    "m3_f_under": spacing("Metal3", 12.0, 12.0, 12.0, 0.595),
    "m3_f_at": spacing("Metal3", 12.0, 12.0, 12.0, 0.6),
    "m4_e_under": spacing("Metal4", 0.5, 0.2, 5.0, 0.235),
    "m5_e_under": spacing("Metal5", 0.5, 0.2, 5.0, 0.235),
    "m2_e_slanted": slanted,
    "tm2_br_under": topmetal2(4.995, ind=False),
    "tm2_br_at": topmetal2(5.0, ind=False),
    "tm2_br_run_at": topmetal2(4.995, ind=False, length=50.0),
    "tm2_br_run_over": topmetal2(4.995, ind=False, length=50.005),
    "tm2_3um_ind": topmetal2(3.0, ind=True),
    "tm2_3um": topmetal2(3.0, ind=False),
    "tm2_ind_window": ind_window,
    # LATCH-UP
    "lu_b_under": nplus_reach(19.9),
    "lu_b_over": nplus_reach(20.1),
    "lu_b_two_ties_near_first": nplus_reach(19.9, far_tie="last"),
    "lu_b_two_ties_near_last": nplus_reach(19.9, far_tie="first"),
    "lu_b_over_two_ties_near_first": nplus_reach(20.1, far_tie="last"),
    "lu_b_over_two_ties_near_last": nplus_reach(20.1, far_tie="first"),
    "lu_b_tie_without_cont": nplus_reach(19.9, contact=False),
    "lu_b_diagonal_under": nplus_diagonal(14.07),
    "lu_b_diagonal_over": nplus_diagonal(14.215),
    # GUARD RING
    "ring_closed": ring(),
    "ring_nwell_closed": ring(well="nwell"),
    "ring_open_activ": ring(activ_gap=True),
    "ring_open_metal1": ring(metal1_gap=True),
    "ring_no_device": ring(device=False),
    "ring_mos_outside": outside("mos"),
    "ring_mim_outside": outside("mim"),
    "ring_rppd_outside": outside("rppd"),
    "ring_inductor_inside": inductor_inside,
    "ring_inductor_outside": outside("inductor"),
}


# READING
def write_reading_cases(folder):
    missing = os.path.join(folder, "missing.gds")
    if os.path.exists(missing):
        os.remove(missing)

    # Bytes from a fixed seed, so every run writes the same garbage.
    garbage = random.Random(7).randbytes(2048)
    with open(os.path.join(folder, "garbage.gds"), "wb") as stream:
        stream.write(garbage)

    with open(os.path.join(folder, "ring_closed.gds"), "rb") as stream:
        whole = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(whole[: len(whole) // 2])

    empty = klayout.db.Layout()
    empty.write(os.path.join(folder, "no_cell.gds"))

    two = Sketch("first")
    frame(two)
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
