"""Small GDS layouts with known LU.b and wide-metal answers, written at test time."""

import os
import random

import klayout.db as db

# GDS numbers from the kit's layer properties, kept apart from the script's own table
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


class Sketch:
    def __init__(self, name="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def draw(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def n_plus(self, x1, y1, x2, y2):
        self.draw("Activ", x1, y1, x2, y2)

    def tie(self, x1, y1, x2, y2):
        self.draw("Activ", x1, y1, x2, y2)
        self.draw("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)

    def background(self, x=-300.0, y=-300.0):
        # Every layout needs Activ and Metal1, so rule cases get a clean device far away:
        # N+ 2 um wide with a tie 4 um from its far edge.
        self.n_plus(x, y, x + 2, y + 2)
        self.tie(x + 4, y, x + 5, y + 2)
        self.draw("Metal1", x, y + 5, x + 0.16, y + 7)

    def write(self, folder, name):
        path = os.path.join(folder, name + ".gds")
        self.layout.write(path)
        return path


# LU.b

def lub_violation(folder):
    """Tie (0,0)-(1,1); N+ (10,10)-(20,16) reaches hypot(19, 15) at (20,16); N+ at 6 um stays clean."""
    sketch = Sketch()
    sketch.tie(0, 0, 1, 1)
    sketch.n_plus(10, 10, 20, 16)
    sketch.n_plus(-6, 0, -4, 1)
    sketch.draw("Metal1", 0, 3, 0.16, 5)
    return sketch.write(folder, "lub_violation")


def lub_clean(folder):
    """One N+ region 6 um from its tie; PMOS, n-tap, nSD-blocked and PWell-blocked Activ do not count."""
    sketch = Sketch()
    sketch.n_plus(0, 0, 4, 2)
    sketch.tie(6, 0, 7, 2)
    sketch.draw("NWell", -20, -5, -10, 5)
    sketch.tie(-18, -1, -16, 1)
    sketch.n_plus(-14, -1, -12, 1)
    sketch.n_plus(20, 0, 22, 2)
    sketch.draw("nSD.block", 19.9, -0.1, 22.1, 2.1)
    sketch.n_plus(60, 0, 62, 2)
    sketch.draw("PWell.block", 55, -5, 70, 5)
    sketch.draw("Metal1", 0, 3, 0.16, 5)
    return sketch.write(folder, "lub_clean")


def lub_ring(folder):
    """N+ (-1,-1)-(1,1) inside a tie ring whose inner edge is 30 um from the centre: worst 30 at (0,0)."""
    sketch = Sketch()
    sketch.tie(-31, -31, 31, -30)
    sketch.tie(-31, 30, 31, 31)
    sketch.tie(-31, -30, -30, 30)
    sketch.tie(30, -30, 31, 30)
    sketch.n_plus(-1, -1, 1, 1)
    sketch.draw("Metal1", 0, 3, 0.16, 5)
    return sketch.write(folder, "lub_ring")


def lub_nwell_tie(folder):
    """pSD Activ in NWell 5 um from the N+ is no tie; the real one is 30 um from the far N+ edge."""
    sketch = Sketch()
    sketch.n_plus(0, 0, 2, 2)
    sketch.draw("NWell", 4, -1, 7, 3)
    sketch.tie(5, 0, 6, 2)
    sketch.tie(30, -5, 31, 7)
    sketch.draw("Metal1", 0, 3, 0.16, 5)
    return sketch.write(folder, "lub_nwell_tie")


def lub_order(folder, far_first):
    """Tie bar at x 0..1; N+ regions whose far edges lie 12 and 18 um from it, in either order."""
    sketch = Sketch()
    sketch.tie(0, -50, 1, 50)
    near = (4, 13)
    far = (5, 19)
    for (left, right), y in ((far, 10), (near, -12)) if far_first else ((near, 10), (far, -12)):
        sketch.n_plus(left, y, right, y + 2)
    sketch.draw("Metal1", 0, 60, 0.16, 62)
    return sketch.write(folder, "lub_order_far_first" if far_first else "lub_order_near_first")


def lub_no_tie(folder):
    sketch = Sketch()
    sketch.n_plus(0, 0, 2, 2)
    sketch.draw("Metal1", 0, 3, 0.16, 5)
    return sketch.write(folder, "lub_no_tie")


# Wide-metal spacing

def wide_pair(folder, name, layer, wide, gap, neighbour_width, run, neighbour_y=1.0):
    """A wide line (0,0)-(wide,length) with a neighbour gap um to its right over the given run."""
    sketch = Sketch()
    sketch.background()
    length = max(4.0, run + 2 * neighbour_y)
    sketch.draw(layer, 0, 0, wide, length)
    sketch.draw(layer, wide + gap, neighbour_y, wide + gap + neighbour_width, neighbour_y + run)
    return sketch.write(folder, name)


def wide_every_metal(folder):
    """The same 0.5 um line with a neighbour 0.21 um away over 2 um, on Metal1 to Metal5, 10 um apart."""
    sketch = Sketch()
    sketch.background()
    for step, layer in enumerate(("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")):
        x = 10.0 * step
        sketch.draw(layer, x, 0, x + 0.5, 4)
        sketch.draw(layer, x + 0.71, 1, x + 0.91, 3)
    return sketch.write(folder, "wide_every_metal")


def garbled(folder):
    path = os.path.join(folder, "garbled.gds")
    with open(path, "wb") as stream:
        stream.write(random.Random(7).randbytes(4096))
    return path


def two_tops(folder):
    sketch = Sketch("FIRST")
    sketch.background()
    second = sketch.layout.create_cell("SECOND")
    second.shapes(sketch.layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    return sketch.write(folder, "two_tops")


def no_activ(folder):
    sketch = Sketch()
    sketch.draw("Metal1", 0, 0, 0.5, 4)
    return sketch.write(folder, "no_activ")
