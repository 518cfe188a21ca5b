"""Layers, rules and the shapes that every part of the int1 layout is drawn from."""

import math

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "capm": (89, 44),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# routing layers from the bottom, with width and spacing
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}

# cut between a metal and the one above: size, spacing, enclosure below, above
# (enclosure is the wide value on every side, which meets the two-adjacent-sides rules)
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.2, 0.2, 0.085, 0.065),
    "met3": ("via3", 0.2, 0.2, 0.09, 0.065),
    "met4": ("via4", 0.8, 0.8, 0.19, 0.31),
}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """A gdstk cell with the shape helpers of this layout."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        layer_number, texttype = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))

    def pin(self, layer, text, x0, y0, x1, y1):
        """A port: metal, its pin shape and its label in the middle."""
        self.rect(layer, x0, y0, x1, y1)
        layer_number, datatype = PINS[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer_number, datatype=datatype))
        self.label(layer, text, (x0 + x1) / 2, (y0 + y1) / 2)

    def place(self, other, x=0, y=0, rotation=0, x_reflection=False):
        cell = other.cell if isinstance(other, Drawing) else other
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """As many cuts of `size` at `space` as fit in the box, centred; at least one."""
        columns = max(1, int((x1 - x0 - size) / (size + space) + 1e-9) + 1)
        rows = max(1, int((y1 - y0 - size) / (size + space) + 1e-9) + 1)
        left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x = snap(left + i * (size + space))
                y = snap(bottom + j * (size + space))
                self.rect(layer, x, y, x + size, y + size)

    def via(self, lower, upper, x0, y0, x1, y1):
        """Cuts and landing metal from `lower` up to `upper` over the box (x0, y0, x1, y1).

        The box is the inner area that every metal covers; each metal is grown by its
        enclosure, so the box must hold at least one cut of every level. A single cut
        leaves met3 and met4 pads under their least area, so such a stack must land
        on a wire of those layers."""
        start, stop = METALS.index(lower), METALS.index(upper)
        for level in range(start, stop):
            metal = METALS[level]
            cut, size, space, below, above = CUTS[metal]
            self.cuts(cut, x0, y0, x1, y1, size, space)
            grow = max(below, 0.0)
            self.rect(metal, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
            grow_up = above
            self.rect(METALS[level + 1], x0 - grow_up, y0 - grow_up, x1 + grow_up, y1 + grow_up)


# MIM unit: capm square on its met3 bottom plate, top plate contacted by via3 to met4
MIM_SIDE = 1.85
MIM_BOTTOM_ENCLOSURE = 0.14
MIM_CUT_ENCLOSURE = 0.14
MIM_SPACE = 0.84        # capm to capm
PLATE_SPACE = 1.2       # met3 bottom plates of different nets


def mim_unit(drawing, x, y, bottom_plate=True):
    """One 1.85 um MIM unit with its capm corner at (x, y); returns the capm box.

    With bottom_plate=False the caller draws the met3 plate (a strip shared by
    units of one net)."""
    side = MIM_SIDE
    if bottom_plate:
        grow = MIM_BOTTOM_ENCLOSURE
        drawing.rect("met3", x - grow, y - grow, x + side + grow, y + side + grow)
    drawing.rect("capm", x, y, x + side, y + side)
    inner = MIM_CUT_ENCLOSURE
    drawing.cuts("via3", x + inner, y + inner, x + side - inner, y + side - inner, 0.2, 0.2)
    drawing.rect("met4", x + inner - 0.065, y + inner - 0.065, x + side - inner + 0.065, y + side - inner + 0.065)
    return (x, y, x + side, y + side)


def write(drawing, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in [drawing.cell] + drawing.cell.dependencies(True):
        if cell not in library.cells:
            library.add(cell)
    library.write_gds(path)
