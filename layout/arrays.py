"""The capacitor arrays of the drawn int1: Cs1 with Cdac1, and Ci1."""

from collections import Counter

import base
from base import Drawing, mim_unit, snap

SIDE = base.MIM_SIDE
RIM = base.MIM_BOTTOM_ENCLOSURE
PLATE = SIDE + 2 * RIM
GAP = base.PLATE_SPACE
PITCH = PLATE + GAP
STACK = SIDE + base.MIM_SPACE           # dummies that share one strip

WIRE = 0.4                              # holds a via2 landing
WIRE_PITCH = 0.7
STRAP = 0.4
STUB = 0.6                              # top pad to strap
TAB = 0.4
TAB_REACH = 0.465                       # via2 0.2 to 0.4 past the plate, met3 over it by 0.065
STUB_SHIFT = 0.5                        # rows below and above a channel feed it at opposite offsets
SPINE = 0.4
SPINE_PITCH = 0.7
FAR_SPINE = 1.3                         # takes the via4 landings of the met5 bridges
NEAR_SPINE = 0.8
LANDING = 0.8 + 2 * 0.19                # via4 with its met4 enclosure
BRIDGE = 1.6
RING_TIE = 0.6
EXIT = 1.0


def _ranked(nets, size):
    return sorted(nets, key=lambda net: (-size[net], net))


def _arrange(nets, size):
    """Largest nets on the outer wires of a channel and the smallest in its middle.

    The outer wires pass nearest the top pads of the rows beside them, and an extra
    0.01 unit matters far less on Cs1 or the fixed group than on a trim group."""
    ranked = _ranked(nets, size)
    return ranked[0::2] + ranked[1::2][::-1]


class _Array:
    """Rows of units, two rows of one side to a pair.

    A pair's rows face each other across their top-plate strap, and the bottom-plate
    wires run in the channels between pairs. The top spines come down the left side
    and the bottom spines down the right side, inside the dummy ring."""

    def __init__(self, name, grid, sides, top_nets, spine_order, size, labels):
        self.d = Drawing(name)
        self.labels = labels
        self.grid = grid
        self.sides = sides
        self.top_nets = top_nets
        self.size = size
        self.columns = len(grid[0])
        self.terminals = {}

        # left region: ring, far and near top spines, landings of the bridges
        self.far_x = PLATE + 1.0
        self.near_x = self.far_x + FAR_SPINE + 1.0
        self.landing_x = self.near_x + NEAR_SPINE + 0.4
        self.x0 = self.landing_x + LANDING + GAP
        self.right = self.x0 + self.columns * PITCH - GAP

        # right region: via to met2, bottom spines, ring
        self.via_x = self.right + 2.2
        self.spine_x = {net: self.via_x + 0.8 + k * SPINE_PITCH for k, net in enumerate(spine_order)}
        last = self.via_x + 0.8 + (len(spine_order) - 1) * SPINE_PITCH
        self.ring_right = last + SPINE / 2 + GAP
        self.width = self.ring_right + PLATE

        self._place_rows()

    def column_x(self, column):
        return self.x0 + RIM + column * PITCH

    def _place_rows(self):
        rows = len(self.grid)
        self.row_y = [0.0] * rows
        self.channels = []                              # (lower row or None, upper row or None, y0, wires)
        y = PLATE                                       # top of the bottom ring
        for pair in range(rows // 2):
            lower, upper = 2 * pair, 2 * pair + 1
            below = 2 * pair - 1 if pair else None
            nets = self._channel_nets(below, lower)
            self.channels.append((below, lower, y, nets))
            y += 2 * GAP + len(nets) * WIRE_PITCH - (WIRE_PITCH - WIRE)
            self.row_y[lower] = y + RIM
            y += PLATE + GAP
            self.row_y[upper] = y + RIM
            y += PLATE
        nets = self._channel_nets(rows - 1, None)
        self.channels.append((rows - 1, None, y, nets))
        y += 2 * GAP + len(nets) * WIRE_PITCH - (WIRE_PITCH - WIRE)
        self.height = y + PLATE

    def _channel_nets(self, lower, upper):
        """Wires from the bottom up: each side's largest nets next to its own row."""
        rows = [row for row in (lower, upper) if row is not None]
        if len({self.sides[row] for row in rows}) == 1:
            return _arrange({net for row in rows for net in self.grid[row]}, self.size)
        below, above = (set(self.grid[row]) for row in rows)
        return _ranked(below, self.size) + _ranked(above, self.size)[::-1]

    def draw(self):
        self._units()
        self._straps()
        self._channels()
        self._top_spines()
        self._ring()
        return self.d, self.terminals

    def add_terminal(self, net, layer, box):
        self.terminals.setdefault(net, []).append((layer, tuple(round(snap(v), 3) for v in box)))

    # units
    def _units(self):
        for row in range(len(self.grid)):
            for column in range(self.columns):
                mim_unit(self.d, self.column_x(column), self.row_y[row])

    # top-plate straps between the rows of a pair
    def _straps(self):
        d = self.d
        self.strap_y = {}
        for pair in range(len(self.grid) // 2):
            lower, upper = 2 * pair, 2 * pair + 1
            middle = (self.row_y[lower] + SIDE + self.row_y[upper]) / 2
            self.strap_y[pair] = middle
            bottom, top = middle - STRAP / 2, middle + STRAP / 2
            start = self.near_x if self.sides[lower] == "p" else self.landing_x
            d.rect("met4", start, bottom, self.right + 1.0, top)
            for column in range(self.columns):
                centre = self.column_x(column) + SIDE / 2
                pad = base.MIM_CUT_ENCLOSURE - 0.065
                d.rect("met4", centre - STUB / 2, self.row_y[lower] + SIDE - pad, centre + STUB / 2, bottom)
                d.rect("met4", centre - STUB / 2, top, centre + STUB / 2, self.row_y[upper] + pad)

    # bottom-plate wires in the B channels, met2 hops, bottom spines
    def _channels(self):
        d = self.d
        spine_top = {}
        for lower, upper, y0, nets in self.channels:
            wire_y = {net: y0 + GAP + k * WIRE_PITCH for k, net in enumerate(nets)}
            reach = {net: self.via_x for net in nets}
            for row, above in ((lower, True), (upper, False)):
                if row is None:
                    continue
                for column, net in enumerate(self.grid[row]):
                    centre = self.column_x(column) + SIDE / 2
                    x = centre - STUB_SHIFT if above else centre + STUB_SHIFT
                    reach[net] = min(reach[net], x - 0.3)
                    self._feed(x, row, above, wire_y, nets, net)
            for net in nets:
                bottom = wire_y[net]
                d.rect("met3", reach[net], bottom, self.via_x + 0.2, bottom + WIRE)
                middle = bottom + WIRE / 2
                d.via("met2", "met3", self.via_x - 0.1, middle - 0.1, self.via_x + 0.1, middle + 0.1)
                spine = self.spine_x[net]
                d.rect("met2", self.via_x - 0.185, middle - 0.185, spine + 0.185, middle + 0.185)
                d.via("met2", "met3", spine - 0.1, middle - 0.1, spine + 0.1, middle + 0.1)
                spine_top[net] = max(spine_top.get(net, 0.0), bottom + WIRE)
        for net, top in spine_top.items():
            x = self.spine_x[net]
            d.rect("met3", x - SPINE / 2, 0, x + SPINE / 2, top)
            self.add_terminal(net, "met3", (x - SPINE / 2, 0, x + SPINE / 2, EXIT))
            if net in self.labels:
                d.label("met3", net, x, EXIT / 2)

    def _feed(self, x, row, above, wire_y, nets, net):
        """One unit's plate to its wire: met3 to the nearest wire, else a tab and a met2 hop."""
        d = self.d
        if above:
            edge = self.row_y[row] + SIDE + RIM
            nearest = nets[0]
            sign = 1
        else:
            edge = self.row_y[row] - RIM
            nearest = nets[-1]
            sign = -1
        bottom = wire_y[net]
        if net == nearest:
            far = bottom + WIRE if above else bottom
            d.rect("met3", x - TAB / 2, edge, x + TAB / 2, far)
            return
        d.rect("met3", x - TAB / 2, edge, x + TAB / 2, edge + sign * TAB_REACH)
        tab_via = edge + sign * 0.3
        d.via("met2", "met3", x - 0.1, tab_via - 0.1, x + 0.1, tab_via + 0.1)
        middle = bottom + WIRE / 2
        d.via("met2", "met3", x - 0.1, middle - 0.1, x + 0.1, middle + 0.1)
        d.rect("met2", x - 0.185, tab_via, x + 0.185, middle)

    # top spines: the near one takes its straps on met4, the far one by met5 bridges
    def _top_spines(self):
        d = self.d
        near, far = self.top_nets["p"], self.top_nets["n"]
        tops = {near: 0.0, far: 0.0}
        for pair, middle in self.strap_y.items():
            net = self.top_nets[self.sides[2 * pair]]
            tops[net] = max(tops[net], middle + BRIDGE / 2)
            if net == far:
                centre = self.landing_x + LANDING / 2
                d.via("met4", "met5", centre - 0.4, middle - 0.4, centre + 0.4, middle + 0.4)
                spine = self.far_x + FAR_SPINE / 2
                d.via("met4", "met5", spine - 0.4, middle - 0.4, spine + 0.4, middle + 0.4)
                d.rect("met5", spine - 0.71, middle - BRIDGE / 2, centre + 0.71, middle + BRIDGE / 2)
        for net, x0, width in ((far, self.far_x, FAR_SPINE), (near, self.near_x, NEAR_SPINE)):
            d.rect("met4", x0, 0, x0 + width, tops[net])
            self.add_terminal(net, "met4", (x0, 0, x0 + width, EXIT))
            if net in self.labels:
                d.label("met4", net, x0 + width / 2, EXIT / 2)

    # dummy ring on vss: left and right columns joined by the top row, bottom row tied on met2
    def _ring(self):
        d = self.d
        top = self.height - PLATE
        d.rect("met3", 0, 0, PLATE, self.height)
        d.rect("met3", self.ring_right, 0, self.width, self.height)
        d.rect("met3", 0, top, self.width, self.height)
        d.rect("met3", self.x0, 0, self.right + 0.7, PLATE)

        # column strips
        count = int(top / STACK + 1e-9)
        for x in (RIM, self.ring_right + RIM):
            ys = [RIM + k * STACK for k in range(count)]
            for y in ys:
                mim_unit(d, x, y, bottom_plate=False)
            centre = x + SIDE / 2
            d.rect("met4", centre - RING_TIE / 2, ys[0] + 0.5, centre + RING_TIE / 2, top + RIM + 0.5)
            for y in ys:
                gap = y + SIDE + base.MIM_SPACE / 2
                d.via("met3", "met4", centre - 0.1, gap - 0.1, centre + 0.1, gap + 0.1)

        # row strips
        xs = [self.column_x(column) for column in range(self.columns)]
        top_xs = [RIM] + xs + [self.ring_right + RIM]
        for y, row in ((RIM, xs), (top + RIM, top_xs)):
            for x in row:
                mim_unit(d, x, y, bottom_plate=False)
            middle = y + SIDE / 2
            d.rect("met4", row[0] + 0.5, middle - RING_TIE / 2, row[-1] + SIDE - 0.5, middle + RING_TIE / 2)
            for left, right in zip(row, row[1:]):
                gap = (left + SIDE + right) / 2
                if right - left - SIDE > 1.0:
                    d.via("met3", "met4", gap - 0.1, middle - 0.1, gap + 0.1, middle + 0.1)

        # bottom row to the right column under the bottom spines
        middle = RIM + SIDE / 2
        start = self.right + 0.4
        end = self.ring_right - 0.5
        d.rect("met3", end - 0.3, middle - 0.3, self.ring_right, middle + 0.3)
        d.via("met2", "met3", start - 0.1, middle - 0.1, start + 0.1, middle + 0.1)
        d.via("met2", "met3", end - 0.1, middle - 0.1, end + 0.1, middle + 0.1)
        d.rect("met2", start - 0.185, middle - 0.185, end + 0.185, middle + 0.185)

        self.add_terminal("vss", "met3", (0, 0, PLATE, EXIT))
        self.add_terminal("vss", "met3", (self.ring_right, 0, self.width, EXIT))


def _mirror(drawing, terminals, width):
    """Left for right, about the array's own width."""
    for polygon in drawing.cell.polygons:
        polygon.mirror((width / 2, 0), (width / 2, 1))
    for label in drawing.cell.labels:
        label.origin = (snap(width - label.origin[0]), label.origin[1])
    flipped = {}
    for net, boxes in terminals.items():
        flipped[net] = [(layer, (round(snap(width - x1), 3), y0, round(snap(width - x0), 3), y1)) for layer, (x0, y0, x1, y1) in boxes]
    return flipped


def _point_pairs(rows, columns, region):
    """Positions of `region` with their images through the array's centre."""
    return [((row, column), (rows - 1 - row, columns - 1 - column)) for row, column in region]


CS_COLUMNS = 30
CS_PAIRS = "pnnppnnp"


def cs_layout():
    """Bottom net of each unit, rows from the bottom, and the side of each row."""
    rows, columns = 2 * len(CS_PAIRS), CS_COLUMNS
    sides = [CS_PAIRS[row // 2] for row in range(rows)]
    grid = [[None] * columns for _ in range(rows)]

    def put(row, column, group):
        side = sides[row]
        grid[row][column] = ("bottom_" + side) if group == "cs" else "dac_%s%s" % (side, group)

    # trim groups at the centre, each unit's image through the centre in its own group
    # except that of the single unit, which goes to the odd unit of the fixed group
    p_row = [16, 8, 16, 4, 16, 8, 16, 1, 2, 16, 8, 16, 4, 16, 8, 16]
    n_rows = {4: [16, 8, 16, 1, 2, 16, 8, 16], 3: [16, 4, 16, 8, 8, 16, 4, 16]}
    halves = [(7, 7 + k, group) for k, group in enumerate(p_row)]
    halves += [(row, 11 + k, group) for row, groups in n_rows.items() for k, group in enumerate(groups)]
    for row, column, group in halves:
        put(row, column, group)
        put(rows - 1 - row, columns - 1 - column, 89 if group == 1 else group)

    # Cs1 and the fixed group on a checkerboard, some pairs moved to even the counts
    for side in "pn":
        free = [(r, c) for r in range(rows) for c in range(columns)
                if sides[r] == side and grid[r][c] is None and (r, c) < (rows - 1 - r, columns - 1 - c)]
        even = [pair for pair in _point_pairs(rows, columns, free) if sum(pair[0]) % 2 == 0]
        odd = [pair for pair in _point_pairs(rows, columns, free) if sum(pair[0]) % 2 == 1]
        move = 60 - len(even)
        source, target = (odd, even) if move > 0 else (even, odd)
        picks = {int((k + 0.5) * len(source) / abs(move)) for k in range(abs(move))} if move else set()
        target += [pair for k, pair in enumerate(source) if k in picks]
        source[:] = [pair for k, pair in enumerate(source) if k not in picks]
        for group, pairs in (("cs", even), (89, odd)):
            for a, b in pairs:
                put(*a, group)
                put(*b, group)
    return grid, sides


def _counts(grid):
    return Counter(net for row in grid for net in row)


def cs_array():
    """Cs1 and Cdac1 of both sides with their dummy ring."""
    grid, sides = cs_layout()
    # spines in the order of the switches below them, so the join needs no crossing
    order = ["bottom_p", "bottom_n"] + ["dac_%s%d" % (side, group) for group in (1, 2, 4, 8, 16, 89) for side in "np"]
    labels = {"top_p", "top_n", "bottom_p", "bottom_n"}
    array = _Array("cs_array", grid, sides, {"p": "top_p", "n": "top_n"}, order, _counts(grid), labels)
    return array.draw()


CI_COLUMNS = 45
CI_PAIRS = "pnnppnnppnnppnnp"


def ci_array():
    """Ci1 of both sides with their dummy ring, drawn with its top spines on the right."""
    rows = 2 * len(CI_PAIRS)
    sides = [CI_PAIRS[row // 2] for row in range(rows)]
    grid = [["out" + side] * CI_COLUMNS for side in sides]
    # outp is the bottom plate of the units on sum_n, outn of those on sum_p
    top_nets = {"p": "sum_n", "n": "sum_p"}
    array = _Array("ci_array", grid, sides, top_nets, ["outn", "outp"], _counts(grid), {"sum_p", "sum_n"})
    drawing, terminals = array.draw()
    return drawing, _mirror(drawing, terminals, array.width)
