"""The active part of int1: ota1, cmfb1, the bootstrapped and plain switches."""

import os

import base
from base import snap

# device geometry
CONTACT_GAP = 0.29      # source or drain between two gates, and the diffusion ends
CONTACT_PITCH = 0.34    # licon pitch along a column
END_CAP = 0.14          # poly past the diffusion
BAR_GAP = 0.22          # diffusion edge to the gate bar
BAR = 0.33              # gate bar height
STRIP = 0.23            # met1 strip over a column of mcons
TRACK = 0.3             # met2 track height
TRACK_PITCH = 0.5
TAP = 0.41              # tap and rail height
IMPLANT = 0.125

CUT = {"met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2), "met4": ("via4", 0.8)}
PAD = {"met1": 0.16, "met2": 0.185, "met3": 0.25, "met4": 0.25, "met5": 0.8}


# wires and cuts

def hwire(d, layer, x0, x1, y, width=None):
    half = (width or base.WIDTH[layer]) / 2
    return d.rect(layer, min(x0, x1), y - half, max(x0, x1), y + half)


def vwire(d, layer, x, y0, y1, width=None):
    half = (width or base.WIDTH[layer]) / 2
    return d.rect(layer, x - half, min(y0, y1), x + half, max(y0, y1))


def via12(d, x, y):
    """A via between met1 and met2 centred at (x, y), with its landing pads."""
    d.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    d.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    d.rect("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def stack(d, x, y, lower, upper):
    """Cuts and pads from metal `lower` up to `upper` centred at (x, y)."""
    start, stop = base.METALS.index(lower), base.METALS.index(upper)
    for level in range(start, stop + 1):
        metal = base.METALS[level]
        half = PAD[metal]
        if metal == "met4" and level < stop:
            half = 0.59
        if metal == "met2" and level == stop:
            half = 0.16
        d.rect(metal, x - half, y - half, x + half, y + half)
        if level < stop:
            cut, size = CUT[metal]
            d.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def jumper(d, x, points, layer="met3", width=0.3):
    """A vertical wire at x through the given (y, from_layer) landings."""
    ys = sorted(y for y, _ in points)
    vwire(d, layer, x, ys[0], ys[-1], width)
    for low, high in zip(ys, ys[1:]):
        # landings closer than a pad and a space are joined, to leave no notch
        if high - low < 1.0:
            vwire(d, layer, x, low, high, 2 * PAD[layer])
    for y, lower in points:
        stack(d, x, y, lower, layer)


def span(*points):
    """The (low, high) reach of a track that must pass over every x given."""
    return (min(points) - 0.2, max(points) + 0.2)


def mim(d, x, y, side):
    """A square MIM of `side` with its capm corner at (x, y); returns the capm box."""
    d.rect("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    d.rect("capm", x, y, x + side, y + side)
    d.cuts("via3", x + 0.14, y + 0.14, x + side - 0.14, y + side - 0.14, 0.2, 0.2)
    d.rect("met4", x + 0.075, y + 0.075, x + side - 0.075, y + side - 0.075)
    return (x, y, x + side, y + side)


# devices

def mcon_column(d, x, y0, y1):
    count = max(1, int((y1 - y0 - 0.17) / 0.36 + 1e-9) + 1)
    bottom = (y0 + y1 - count * 0.17 - (count - 1) * 0.19) / 2
    for i in range(count):
        y = snap(bottom + i * 0.36)
        d.rect("mcon", x - 0.085, y, x + 0.085, y + 0.17)
    return bottom, bottom + count * 0.17 + (count - 1) * 0.19


def licon_column(d, x, y0, y1):
    count = max(1, int((y1 - y0 - 0.17) / CONTACT_PITCH + 1e-9) + 1)
    bottom = (y0 + y1 - count * 0.17 - (count - 1) * 0.17) / 2
    for i in range(count):
        y = snap(bottom + i * CONTACT_PITCH)
        d.rect("licon", x - 0.085, y, x + 0.085, y + 0.17)
    return snap(bottom), snap(bottom + count * 0.17 + (count - 1) * 0.17)


class Mos:
    """One diffusion with gate fingers between contact columns.

    `columns` names the net of each source or drain column from the left and
    `gates` the gate net of each finger. Fingers of one gate net next to each
    other share a poly bar beside the diffusion, above it or below it when
    flipped. `pads` places the gate contacts on each bar: "fingers" (over
    every finger, for L of 0.5 um and more), "middle", "left", "right" or
    "ends" (past the diffusion ends), or a dict of these by gate net."""

    def __init__(self, d, kind, x, y, w, l, columns, gates, pads="fingers", flip=False):
        assert len(gates) == len(columns) - 1
        self.d, self.kind, self.w, self.l = d, kind, w, l
        self.columns, self.gates = list(columns), list(gates)
        self.flip = flip
        fingers = len(gates)
        pitch = CONTACT_GAP + l
        self.x0, self.y0 = x, y
        self.x1 = snap(x + CONTACT_GAP * (fingers + 1) + l * fingers)
        self.y1 = snap(y + w)
        self.column_x = [snap(x + CONTACT_GAP / 2 + i * pitch) for i in range(fingers + 1)]
        self.finger_x = [snap(x + CONTACT_GAP + i * pitch) for i in range(fingers)]
        sign = -1 if flip else 1
        edge = self.y0 if flip else self.y1

        d.rect("diff", self.x0, self.y0, self.x1, self.y1)
        d.rect("nsdm" if kind == "n" else "psdm", self.x0 - IMPLANT, self.y0 - IMPLANT,
               self.x1 + IMPLANT, self.y1 + IMPLANT)

        # contact columns
        self.strip_span = []
        for xc in self.column_x:
            low, high = licon_column(d, xc, self.y0 + 0.06, self.y1 - 0.06)
            d.rect("li", xc - 0.085, low - 0.085, xc + 0.085, high + 0.085)
            m0, m1 = mcon_column(d, xc, low - 0.085, high + 0.085)
            self.strip_span.append((snap(m0 - 0.06), snap(m1 + 0.06)))

        # gate fingers and bars
        bar_near = edge + sign * BAR_GAP
        self.bar = tuple(sorted((snap(bar_near), snap(bar_near + sign * BAR))))
        cap = self.y0 - END_CAP if not flip else self.y1 + END_CAP
        for xf in self.finger_x:
            d.rect("poly", xf, cap, xf + l, bar_near)
        runs = []
        for i, net in enumerate(gates):
            if runs and runs[-1][0] == net and runs[-1][2] == i - 1:
                runs[-1][2] = i
            else:
                runs.append([net, i, i])
        licon_y = snap(self.bar[0] + 0.08)
        self.gate_y = (licon_y, snap(licon_y + 0.17))
        self.pads = []
        for net, first, last in runs:
            mode = pads[net] if isinstance(pads, dict) else pads
            spots = []
            if mode == "fingers":
                spots = [snap(self.finger_x[i] + l / 2) for i in range(first, last + 1)]
            if mode == "middle":
                # over the middle finger, or over the column between the two middle ones
                if (last - first) % 2 == 0:
                    spots = [snap(self.finger_x[(first + last) // 2] + l / 2)]
                else:
                    spots = [self.column_x[(first + last + 1) // 2]]
            if mode in ("left", "ends"):
                spots.append(snap(self.x0 - 0.3))
            if mode in ("right", "ends"):
                spots.append(snap(self.x1 + 0.3))
            left = min([self.finger_x[first]] + [s - 0.165 for s in spots])
            right = max([self.finger_x[last] + l] + [s + 0.165 for s in spots])
            d.rect("poly", left, self.bar[0], right, self.bar[1])
            d.rect("li", min(spots) - 0.165, self.gate_y[0], max(spots) + 0.165, self.gate_y[1])
            for s in spots:
                d.rect("licon", s - 0.085, self.gate_y[0], s + 0.085, self.gate_y[1])
                d.rect("mcon", s - 0.085, self.gate_y[0], s + 0.085, self.gate_y[1])
                self.pads.append((net, s))
        # one npc strip over the contacts keeps npc pieces from standing too close
        xs = [s for _, s in self.pads]
        d.rect("npc", min(xs) - 0.185, self.gate_y[0] - 0.1, max(xs) + 0.185, self.gate_y[1] + 0.1)

    def column_strip(self, index, to_y):
        """A met1 strip from column `index` to height to_y."""
        xc = self.column_x[index]
        low, high = self.strip_span[index]
        self.d.rect("met1", xc - STRIP / 2, min(low, to_y), xc + STRIP / 2, max(high, to_y))
        return xc

    def pad_strip(self, x, to_y):
        """A met1 strip from the gate contact at x, away from the diffusion, to to_y."""
        near = self.gate_y[0] - 0.06 if not self.flip else self.gate_y[1] + 0.06
        far = self.gate_edge
        y0, y1 = sorted((near, to_y if abs(to_y - near) > abs(far - near) else far))
        self.d.rect("met1", x - STRIP / 2, y0, x + STRIP / 2, y1)
        return x

    @property
    def gate_edge(self):
        """The outer edge of the gate contacts' met1."""
        return self.gate_y[1] + 0.06 if not self.flip else self.gate_y[0] - 0.06


def tap_row(d, kind, x0, x1, y, rail=True):
    """A tap strip from x0 to x1 with its bottom at y, with li, mcons and a met1 rail.

    kind "p" is a substrate tap, "n" a well tap."""
    d.rect("tap", x0, y, x1, y + TAP)
    d.rect("psdm" if kind == "p" else "nsdm", x0 - IMPLANT, y - IMPLANT, x1 + IMPLANT, y + TAP + IMPLANT)
    count = max(1, int((x1 - x0 - 0.24 - 0.17) / 0.34 + 1e-9) + 1)
    left = (x0 + x1 - count * 0.17 - (count - 1) * 0.17) / 2
    for i in range(count):
        x = snap(left + i * 0.34)
        d.rect("licon", x, y + 0.12, x + 0.17, y + 0.29)
    d.rect("li", x0 + 0.04, y + 0.12, x1 - 0.04, y + 0.29)
    count = max(1, int((x1 - x0 - 0.24 - 0.17) / 0.36 + 1e-9) + 1)
    left = (x0 + x1 - count * 0.17 - (count - 1) * 0.19) / 2
    for i in range(count):
        x = snap(left + i * 0.36)
        d.rect("mcon", x, y + 0.12, x + 0.17, y + 0.29)
    if rail:
        d.rect("met1", x0, y, x1, y + TAP)
    return (x0, y, x1, y + TAP)


def far_offset(count):
    """Row edge to the near edge of its rail with `count` far tracks between."""
    return 0.35 if count == 0 else snap(0.4 + (count - 1) * TRACK_PITCH + 0.33)


def near_offset(count):
    """Diffusion edge to the centre of the last of `count` gate-side tracks."""
    return snap(0.53 + 0.3 + (count - 1) * TRACK_PITCH)


class Row:
    """Devices of one type side by side, their met2 tracks and their tap rail.

    The gate side is up, or down when flipped. Tracks of the `near` nets lie on
    the gate side; `far` tracks and then the rail on the other side. Either
    is a list (None leaves a place free) or a dict of net to place. Every
    column and gate contact runs a met1 strip to its net's track and takes a
    via there, to the rail, or for a `drop` net down to a given height."""

    def __init__(self, d, kind, y, flip=False, height=None):
        self.d, self.kind, self.y, self.flip = d, kind, y, flip
        self.height = height
        self.devices = []

    def add(self, x, w, l, columns, gates, pads="fingers"):
        # the rail side edges line up (the bottom of an unflipped row), or with
        # a height given, the gate side edges do, so that gate bars line up
        if self.height is None:
            y = self.y if not self.flip else self.y - w
        else:
            y = self.y + self.height - w if not self.flip else self.y - self.height
        mos = Mos(self.d, self.kind, x, y, w, l, columns, gates, pads=pads, flip=self.flip)
        self.devices.append(mos)
        return mos

    @property
    def x0(self):
        return min(m.x0 for m in self.devices)

    @property
    def x1(self):
        return max(m.x1 for m in self.devices)

    def finish(self, near, far=(), rail=None, reach=None, rail_span=None, rail_box=None,
               own_pads=False, local=(), gate_edge=None, drop=None):
        d, sign = self.d, (-1 if self.flip else 1)
        reach = reach or {}
        drop = drop or {}
        if gate_edge is None:
            gate_edge = max(m.gate_edge * sign for m in self.devices) * sign
        self.gate_edge = gate_edge
        near = near if isinstance(near, dict) else {net: i for i, net in enumerate(near) if net}
        far = far if isinstance(far, dict) else {net: i for i, net in enumerate(far) if net}
        self.near = {net: snap(gate_edge + sign * (0.3 + i * TRACK_PITCH)) for net, i in near.items()}
        self.far = {net: snap(self.y - sign * (0.4 + i * TRACK_PITCH)) for net, i in far.items()}
        self.rail_edge = snap(self.y - sign * far_offset(max(far.values()) + 1 if far else 0))
        if rail_box is not None:
            self.rail_edge = rail_box[3] if not self.flip else rail_box[1]

        # one implant over devices that stand close, so gaps hold no slivers
        layer = "nsdm" if self.kind == "n" else "psdm"
        group = []
        for m in sorted(self.devices, key=lambda m: m.x0) + [None]:
            if group and (m is None or m.x0 - group[-1].x1 > 0.9):
                d.rect(layer, group[0].x0 - IMPLANT, min(g.y0 for g in group) - IMPLANT,
                       group[-1].x1 + IMPLANT, max(g.y1 for g in group) + IMPLANT)
                group = []
            if m is not None:
                group.append(m)

        spots = {}
        self.drops = []
        for m in self.devices:
            for i, net in enumerate(m.columns):
                if net in local:
                    m.column_strip(i, m.strip_span[i][0])
                elif net == rail and net not in self.near:
                    m.column_strip(i, self.rail_edge - sign * 0.1)
                elif net in self.far:
                    y = self.far[net]
                    m.column_strip(i, y - sign * 0.16)
                    spots.setdefault((net, y), []).append(m.column_x[i])
                elif net in self.near:
                    y = self.near[net]
                    m.column_strip(i, y + sign * 0.16)
                    spots.setdefault((net, y), []).append(m.column_x[i])
                else:
                    raise ValueError("no track for " + net)
            for net, x in ([] if own_pads else m.pads):
                if net in drop:
                    m.pad_strip(x, drop[net])
                    self.drops.append((net, x))
                    continue
                y = self.near[net]
                m.pad_strip(x, y + sign * 0.16)
                spots.setdefault((net, y), []).append(x)
        self.tracks = {}
        for (net, y), xs in spots.items():
            for x in sorted(set(xs)):
                via12(d, x, y)
            low, high = min(xs) - 0.16, max(xs) + 0.16
            if net in reach:
                low, high = min(low, reach[net][0]), max(high, reach[net][1])
            d.rect("met2", low, y - TRACK / 2, high, y + TRACK / 2)
            self.tracks[net] = (y, low, high)
        if rail is not None and rail_box is None:
            x0, x1 = rail_span or (self.x0, self.x1)
            self.rail = tap_row(d, "p" if self.kind == "n" else "n", x0, x1,
                                self.rail_edge - TAP if not self.flip else self.rail_edge)
        else:
            self.rail = rail_box
        return self.tracks


def rail_centre(box):
    return snap((box[1] + box[3]) / 2)


# ota1

def ota(d, ox, oy, joins):
    """ota1 from (ox, oy); `joins` gives the x at its left that its cmc and
    vbref tracks reach. Returns its connection points."""
    out = {}

    # pmos mirror units of two fingers of 2.33/1 on a shared vdd rail, the
    # vcn feed as a half unit at the end
    units = ["srcn"] * 6 + ["tail"] * 8 + ["ibias", "vbref", "ibias"] + ["tail"] * 8 + ["srcp"] * 6
    columns = ["vdd"]
    for unit in units:
        columns += [unit, "vdd"]
    columns.append("vcn")
    mirror_bottom = oy + near_offset(2) + 0.16
    r5 = Row(d, "p", mirror_bottom + 2.33, flip=True)
    p1 = r5.add(ox, 2.33, 1.0, columns, ["ibias"] * (len(columns) - 1))
    pbiasc = r5.add(p1.x1 + 0.6, 0.42, 1.6, ["vdd", "vcp"], ["vcp"])
    right = pbiasc.x1 + 1.5

    # the rows are centred on the vbref column of the mirror
    cx = p1.column_x[2 * units.index("vbref") + 1]
    jump = {"outp": ox - 1.6, "outn": ox - 0.8, "srcn": cx - 21.5, "vbref": cx - 9.0, "fn": cx - 5.0,
            "tail": cx, "fp": cx + 5.0, "vcn": cx + 9.0, "srcp": cx + 21.5, "vcp": cx + 25.0, "cmc": cx + 29.0,
            "outn_link": cx - 6.0, "outp_link": cx + 6.0}

    def reach(*nets):
        return {net: (jump[net] - 0.2, jump[net] + 0.2) for net in nets}

    r5.finish(["ibias", "vcp"], ["srcn", "srcp", "tail", "vbref", "vcn"], rail="vdd",
              reach={**reach("srcn", "srcp", "vbref", "vcn", "vcp", "tail"), "ibias": (ox, right)},
              rail_span=(ox, pbiasc.x1))
    vdd_rail = r5.rail

    # pmos cascodes
    cascode = ["srcn", "outn"] * 8 + ["srcn"]
    width = snap(CONTACT_GAP * 17 + 16.0)
    r4 = Row(d, "p", vdd_rail[3] + far_offset(2))
    pcasn = r4.add(cx - 2.0 - width, 4.0, 1.0, cascode, ["vcp"] * 16)
    pcasp = r4.add(cx + 2.0, 4.0, 1.0, [{"srcn": "srcp", "outn": "outp"}[net] for net in cascode], ["vcp"] * 16)
    r4.finish(["vcp", "outn", None, "outp"], ["srcn", "srcp"], rail="vdd", rail_box=vdd_rail,
              reach={**reach("srcn", "srcp", "vcp"), "outn": (ox - 1.0, pcasn.x1), "outp": (ox - 1.8, pcasp.x1)})
    d.rect("nwell", ox - 0.3, mirror_bottom - 0.3, pbiasc.x1 + 0.3, pcasn.y1 + 0.3)

    # the lower sink row stands on the vss rail of the nmos cascodes, so its place comes first
    # ten fixed units a row take three drain columns of one side and two of the other,
    # so the rows swap them to give each side ten
    sink_pitch = CONTACT_GAP + 5.0
    fixed_lower = ["vss", "fn", "vss", "fp", "vss", "fn", "vss", "fp", "vss", "fn", "vss"]
    fixed_upper = [{"fn": "fp", "fp": "fn"}.get(net, net) for net in fixed_lower]
    common = ["fn", "vss", "fp", "vss", "fn"]
    common_width = snap(CONTACT_GAP * 5 + 3.75 * 4)
    sink_x = snap(cx - (CONTACT_GAP * 12 + 5.0 * 11 + 0.6 + common_width) / 2)
    common_x = snap(sink_x + CONTACT_GAP * 12 + 5.0 * 11 + 0.6)
    feed_x = snap(sink_x + sink_pitch - 0.6 - CONTACT_GAP * 2 - 5.0)

    # nmos cascodes and the vcn diode
    r3_bottom = r4.near["outp"] + 0.6 + near_offset(4)
    r3 = Row(d, "n", r3_bottom + 3.0, flip=True)
    nbiasc = r3.add(snap(cx - (CONTACT_GAP * 2 + 4.0) / 2), 0.42, 4.0, ["vss", "vcn"], ["vcn"])
    width = snap(CONTACT_GAP * 13 + 12.0)
    ncasn = r3.add(nbiasc.x0 - 0.6 - width, 3.0, 1.0, ["fn", "outn"] * 6 + ["fn"], ["vcn"] * 12)
    ncasp = r3.add(nbiasc.x1 + 0.6, 3.0, 1.0, ["fp", "outp"] * 6 + ["fp"], ["vcn"] * 12)
    sink_right = snap(common_x + common_width)
    r3.finish(["vcn", "outn", None, "outp"], ["fn", "fp"], rail="vss",
              reach={**reach("fn", "fp", "vcn"), "outn": span(jump["outn_link"]), "outp": span(jump["outp_link"])},
              rail_span=(feed_x - 0.3, sink_right + 0.3))
    vss_rail = r3.rail

    # sinks in two rows: the replica and ten fixed units of 3.2/5, then the
    # feed of vcp and ten more, each row ending in four common-mode units of 2.4/3.75
    r2a = Row(d, "n", vss_rail[3] + far_offset(0))
    r2a.add(sink_x, 3.2, 5.0, ["vbref"] + fixed_lower, ["vbref"] * len(fixed_lower))
    r2a.add(common_x, 2.4, 3.75, common, ["cmc"] * 4)
    r2a.finish(["vbref", "fn", "cmc", "fp"], rail="vss", rail_box=vss_rail,
               reach={**reach("fn", "fp"), "vbref": (joins["vbref"] - 0.2, jump["vbref"] + 0.2),
                      "cmc": (joins["cmc"] - 0.2, jump["cmc"] + 0.2)})

    rail_bottom = r2a.near["fp"] + 0.16 + 0.3
    r2b = Row(d, "n", rail_bottom + TAP + far_offset(0))
    r2b.add(feed_x, 2.0, 5.0, ["vcp", "vss"], ["vbref"])
    r2b.add(snap(sink_x + sink_pitch), 3.2, 5.0, fixed_upper, ["vbref"] * (len(fixed_upper) - 1))
    r2b.add(common_x, 2.4, 3.75, common, ["cmc"] * 4)
    r2b.finish(["vbref", "fn", "cmc", "fp", "vcp"], rail="vss",
               reach=reach("fn", "fp", "vbref", "cmc", "vcp"), rail_span=(feed_x - 0.3, sink_right + 0.3))

    # cmc runs between the fold-node tracks, drawn to one length so that it couples to both alike
    for row in (r2a, r2b):
        low = min(row.tracks[net][1] for net in ("fn", "fp"))
        high = max(row.tracks[net][2] for net in ("fn", "fp"))
        for net in ("fn", "fp"):
            hwire(d, "met2", low, high, row.tracks[net][0], TRACK)

    # input pair, BAAB in units of two fingers, in its own well tied to the tail
    columns, gates = [], []
    for unit in "BAAB" * 4:
        columns += ["tail", "fn" if unit == "A" else "fp"]
        gates += ["sum_p" if unit == "A" else "sum_n"] * 2
    columns.append("tail")
    rail_bottom = r2b.near["vcp"] + 0.16 + 0.3
    r1 = Row(d, "p", rail_bottom + TAP + far_offset(2))
    pair = r1.add(snap(cx - (CONTACT_GAP * 33 + 0.5 * 32) / 2), 3.5, 0.5, columns, gates, pads="middle")
    r1.finish([], ["fp", "fn"], rail="tail", reach=reach("fn", "fp", "tail"), own_pads=True)
    d.rect("nwell", pair.x0 - 0.3, rail_bottom - 0.3, pair.x1 + 0.3, pair.y1 + 0.3)

    # summing-node straps on met4, sum_n below and reaching further left
    strap = {"sum_n": snap(r1.gate_edge + 0.55), "sum_p": snap(r1.gate_edge + 1.55)}
    for net, x in pair.pads:
        pair.pad_strip(x, strap[net] + 0.16)
        stack(d, x, strap[net], "met1", "met4")
    for net, y in strap.items():
        xs = [x for n, x in pair.pads if n == net]
        out[net] = hwire(d, "met4", min(xs) - 0.25, max(xs) + 0.25, y, 0.6)

    # jumpers between the rows
    for net in ("fn", "fp"):
        jumper(d, jump[net], [(r1.far[net], "met2"), (r2b.near[net], "met2"), (r2a.near[net], "met2"),
                              (r3.far[net], "met2")])
    jumper(d, jump["tail"], [(rail_centre(r1.rail), "met1"), (r5.far["tail"], "met2")])
    jumper(d, jump["vbref"], [(r2b.near["vbref"], "met2"), (r2a.near["vbref"], "met2"), (r5.far["vbref"], "met2")])
    jumper(d, jump["cmc"], [(r2b.near["cmc"], "met2"), (r2a.near["cmc"], "met2")])
    jumper(d, jump["vcn"], [(r3.near["vcn"], "met2"), (r5.far["vcn"], "met2")])
    jumper(d, jump["vcp"], [(r2b.near["vcp"], "met2"), (r4.near["vcp"], "met2"), (r5.near["vcp"], "met2")])
    jumper(d, jump["srcn"], [(r4.far["srcn"], "met2"), (r5.far["srcn"], "met2")])
    jumper(d, jump["srcp"], [(r4.far["srcp"], "met2"), (r5.far["srcp"], "met2")])
    # the outputs join their two rows over the devices and leave on the lower row alone
    for net in ("outp", "outn"):
        jumper(d, jump[net + "_link"], [(r3.near[net], "met2"), (r4.near[net], "met2")])
        stack(d, jump[net], r4.near[net], "met2", "met3")
        out[net] = (jump[net], r4.near[net])

    # supplies leave past the right end of the rows; the upper sink rail joins the lower one there
    x_vdd, x_vss = snap(pbiasc.x1 + 0.8), snap(pbiasc.x1 + 2.1)
    hwire(d, "met1", vdd_rail[2], x_vdd + 0.115, rail_centre(vdd_rail), TAP)
    hwire(d, "met1", vss_rail[2], x_vss + 0.115, rail_centre(vss_rail), TAP)
    hwire(d, "met1", r2b.rail[2], x_vss + 0.115, rail_centre(r2b.rail), TAP)
    vwire(d, "met1", x_vss, rail_centre(vss_rail), rail_centre(r2b.rail), STRIP)
    out["drops"] = [("vdd", x_vdd, rail_centre(vdd_rail), "met1"), ("vss", x_vss, rail_centre(vss_rail), "met1"),
                    ("ibias", right - 0.16, r5.near["ibias"], "met2")]
    out["cmc"] = r2a.near["cmc"]
    out["vbref"] = r2a.near["vbref"]
    out["strap"] = strap
    out["top"] = strap["sum_p"] + 0.3
    out["right"] = x_vss + 0.3
    out["bottom"] = oy
    return out


# cmfb1

# the sizes of cmfb1.spice: MIM sides, and the nfet and pfet widths of its gates
CMFB_SIZES = {"sense": 5.3, "refresh": 3.7, "n": 1.0, "p": 2.0}


def cmfb(d, ox, oy, joins, sizes=None):
    """cmfb1 with its switch diffusions from (ox, oy); `joins` gives the x of
    the jumpers at its right that its outp, outn, cmc and vbref tracks reach."""
    out = {}
    sizes = sizes or CMFB_SIZES
    tallest = max(sizes["n"], sizes["p"])
    top = oy + tallest      # diffusion tops, the rail side of both flipped rows
    # unequal coupling of the refresh capacitors' top plates to botp and botn tilts the output
    # common mode with x1 (1.5 fF gave 11 mV/V), so vbref and cmc keep the top-plate tracks
    # apart from the bottom-plate ones
    far = ["botp", "botn", "vbref", "cmc", "topp", "topn", "outn", "outp"]
    rail_bottom = top + far_offset(len(far))

    # sense and refresh capacitors above the rails
    cap_y = rail_bottom + TAP + 1.6
    caps = []
    x = ox + 0.14
    sense, refresh = sizes["sense"], sizes["refresh"]
    for side, top_net, bottom_net in ((refresh, "topp", "botp"), (sense, "cmc", "outp"),
                                      (sense, "cmc", "outn"), (refresh, "topn", "botn")):
        caps.append((mim(d, x, cap_y, side), top_net, bottom_net))
        x += side + 0.28 + 1.5
    # the outn half mirrors the outp half, legs included
    legs = {}
    for index, (plate, top_net, bottom_net) in enumerate(caps):
        outer, inner = (plate[0] + 0.6, plate[2] - 0.6) if index < 2 else (plate[2] - 0.6, plate[0] + 0.6)
        legs.setdefault(bottom_net, []).append(("met3", outer, plate[1]))
        legs.setdefault(top_net, []).append(("met4", inner, plate[1] + 0.6))
    reach = {}
    for net in far:
        points = [x for _, x, _ in legs.get(net, [])]
        if net in joins:
            points.append(joins[net])
        if net in ("outp", "outn"):
            points.append(ox - 0.7)
        if points:
            reach[net] = span(*points)

    # the four refresh-plate tracks run the same length, so that every strip and leg that
    # crosses one of them crosses its partner too
    plates = ("botp", "botn", "topp", "topn")
    low, high = min(reach[net][0] for net in plates), max(reach[net][1] for net in plates)
    reach.update({net: (low, high) for net in plates})

    # transmission gates: each diffusion pairs the ph1 and ph2 switch of one node
    n_row = Row(d, "n", top, flip=True)
    p_row = Row(d, "p", top, flip=True)
    nodes = [(["outp", "botp", "vcmo"], "right"), (["vcmo", "botn", "outn"], "left"),
             (["cmc", "topp", "vbref"], "right"), (["vbref", "topn", "cmc"], "left")]
    x = ox + 0.6
    for row, clocks, width in ((n_row, ("ph1", "ph2"), sizes["n"]), (p_row, ("ph1b", "ph2b"), sizes["p"])):
        for columns, ph2_side in nodes:
            ph1_side = "left" if ph2_side == "right" else "right"
            gates = list(clocks) if ph2_side == "right" else [clocks[1], clocks[0]]
            m = row.add(x, width, 0.15, columns, gates, pads={clocks[0]: ph1_side, clocks[1]: ph2_side})
            x = m.x1 + 0.6
        x += 1.4
    edge = top - tallest - 0.53
    vcmo = span(n_row.x0, p_row.x1 + 1.6)
    n_row.finish(["ph1", "ph2", "vcmo"], far, rail="vss", reach={**reach, "vcmo": vcmo}, gate_edge=edge,
                 rail_span=(n_row.x0 - 1.3, n_row.x1 + 0.5))
    p_row.finish(["ph1b", "ph2b", "vcmo"], far, rail="vdd", reach={**reach, "vcmo": vcmo}, gate_edge=edge,
                 rail_span=(p_row.x0 - 0.5, p_row.x1 + 1.3))
    d.rect("nwell", p_row.x0 - 0.7, top - sizes["p"] - 0.3, p_row.x1 + 1.5, p_row.rail[3] + 0.3)
    out["nwell_right"] = p_row.x1 + 1.5

    # capacitor legs down to their tracks
    for net, items in legs.items():
        y = n_row.far[net]
        for layer, x, y_from in items:
            vwire(d, layer, x, y - 0.25, y_from, 0.5)
            stack(d, x, y, "met2", layer)

    out["tracks"] = dict(n_row.far)
    x_vss, x_vdd = n_row.x0 - 1.1, p_row.x1 + 0.9
    out["drops"] = [("p1", n_row.tracks["ph1"][1] + 0.16, n_row.near["ph1"], "met2"),
                    ("p2", n_row.tracks["ph2"][1] + 0.16, n_row.near["ph2"], "met2"),
                    ("p1b", p_row.tracks["ph1b"][2] - 0.16, p_row.near["ph1b"], "met2"),
                    ("p2b", p_row.tracks["ph2b"][2] - 0.16, p_row.near["ph2b"], "met2"),
                    ("vcmo", p_row.x1 + 1.6, n_row.near["vcmo"], "met2"),
                    ("vss", x_vss, rail_centre(n_row.rail), "met1"),
                    ("vdd", x_vdd, rail_centre(p_row.rail), "met1")]
    out["top"] = cap_y + max(sense, refresh) + 0.14
    out["right"] = max(caps[-1][0][2] + 0.14, p_row.x1 + 2.0)
    out["cmc_plate"] = caps[1][0]
    return out


# summing and reset switches of the top plates

def top_plate_switches(d, ox, top):
    """xsum_n and xreset_n in one diffusion, xsum_p and xreset_p in another,
    each sharing its top-plate column; `top` is the top of the diffusions."""
    out = {}
    row = Row(d, "n", top, flip=True)
    left = row.add(ox, 4.0, 0.15, ["sum_p", "top_n", "vcmi"], ["p2", "p1"], pads={"p2": "left", "p1": "right"})
    right = row.add(left.x1 + 0.6, 4.0, 0.15, ["vcmi", "top_p", "sum_n"], ["p1", "p2"],
                    pads={"p1": "left", "p2": "right"})
    x_drop = right.x1 + 1.2
    row.finish(["p1", "p2", "vcmi"], local=("sum_p", "top_n", "top_p", "sum_n"),
               reach={"p1": span(x_drop), "p2": span(x_drop + 0.6), "vcmi": span(x_drop + 1.2)})
    rail = tap_row(d, "p", left.x0 - 0.6, right.x1 + 0.6, row.near["vcmi"] - 0.15 - 0.35 - TAP)
    out["drops"] = [("p1", x_drop, row.near["p1"], "met2"), ("p2", x_drop + 0.6, row.near["p2"], "met2"),
                    ("vcmi", x_drop + 1.2, row.near["vcmi"], "met2"),
                    ("vss", left.x0, rail_centre(rail), "met1")]

    # top-plate nets rise from their columns: the top plates straight up, the
    # summing nodes out to the sides at the height of the sum_p strap
    low, high = snap(top + 0.4), snap(top + 1.2)
    for mos, index, net, y, dx in ((left, 0, "sum_p", low, -1.0), (left, 1, "top_n", high, 0.0),
                                   (right, 1, "top_p", high, 0.0), (right, 2, "sum_n", low, 1.3)):
        x = mos.column_strip(index, y + 0.115)
        if dx:
            hwire(d, "met1", x, x + dx, y, STRIP)
        stack(d, x + dx, y, "met1", "met5" if net == "sum_n" else "met4")
        out[net] = (snap(x + dx), y)
    out["right"] = x_drop + 1.5
    out["bottom"] = rail[1]
    return out


# bootstrapped input switch with its bottom-plate switch to vcm

BOOT_NEAR = ["gate", "control", "clk", "clkb", "vdd", "in", "vcm", "p2d", "vss"]
ROW_HEIGHT = 2.0


def bootstrap(d, ox, top_edge, reach):
    """One bootstrapped switch and its xcm from (ox, top_edge - 2); `reach`
    extends the tracks that run on past it."""
    out = {}
    far = ["bottom", "out"]
    n_row = Row(d, "n", top_edge, flip=True, height=ROW_HEIGHT)
    cm = n_row.add(ox + 1.6, 1.25, 0.15, ["vcm", "out"] * 4 + ["vcm"], ["p2d"] * 8, pads="left")
    pull = n_row.add(cm.x1 + 0.6, 1.0, 0.15, ["gate", "guard", "vss", "bottom"], ["vdd", "clkb", "clkb"],
                     pads={"vdd": "left", "clkb": "right"})
    start = n_row.add(pull.x1 + 1.3, 0.42, 0.15, ["bottom", "control", "bottom"], ["clk", "gate"],
                      pads={"clk": "left", "gate": "right"})
    switch = n_row.add(start.x1 + 0.6, 1.5, 0.15, ["in", "out", "in"], ["gate", "gate"], pads="ends")
    follow = n_row.add(switch.x1 + 0.6, 1.0, 0.15, ["bottom", "in", "bottom"], ["gate", "gate"], pads="left")

    # precharge and boost pfets in the well of the top plate, the release pfet in a vdd well
    boost_row = Row(d, "p", top_edge, flip=True, height=ROW_HEIGHT)
    charge = boost_row.add(follow.x1 + 2.0, 2.0, 0.15, ["vdd", "top", "gate"], ["gate", "control"],
                           pads={"gate": "left", "control": "right"})
    release_row = Row(d, "p", top_edge, flip=True, height=ROW_HEIGHT)
    release = release_row.add(charge.x1 + 2.6, 0.42, 0.15, ["control", "vdd"], ["clk"], pads="right")

    edge = top_edge - ROW_HEIGHT - 0.53
    right = release.x1 + 0.9
    tracks = {net: (ox, right) for net in BOOT_NEAR}
    tracks["in"] = (ox, right + 0.8)
    tracks.update(reach)
    side = 8.5
    cap_x = snap((charge.x0 + charge.x1) / 2 + 0.8 - side)
    x_bottom = snap(cap_x + 0.6)
    tracks["bottom"] = span(x_bottom, pull.x1)
    x_out = snap(cm.x0 + 0.3)
    tracks["out"] = span(x_out, switch.x1)
    n_row.finish(BOOT_NEAR, far, rail="vss", reach=tracks, local=("guard",), gate_edge=edge,
                 rail_span=(ox, follow.x1 + 0.3))
    boost_row.finish(BOOT_NEAR, far, rail="top", reach=tracks, gate_edge=edge,
                     rail_span=(charge.x0 - 0.5, charge.x1 + 0.5))
    release_row.finish(BOOT_NEAR[:4], far, rail="vdd", gate_edge=edge,
                       rail_span=(release.x0 - 0.3, release.x1 + 0.3))
    well = d.rect("nwell", charge.x0 - 0.7, edge - 0.1, charge.x1 + 0.7, boost_row.rail[3] + 0.3)
    d.rect("nwell", well[2] + 1.3, edge - 0.1, right + 0.3, release_row.rail[3] + 0.3)

    # rails down to the vdd and vss tracks past the row ends
    x_tie = right - 0.05
    hwire(d, "met1", release_row.rail[0], x_tie + 0.115, rail_centre(release_row.rail), TAP)
    vwire(d, "met1", x_tie, n_row.near["vdd"], release_row.rail[3], STRIP)
    via12(d, x_tie, n_row.near["vdd"])
    x_tie = ox + 0.3
    vwire(d, "met1", x_tie, n_row.near["vss"], n_row.rail[3], STRIP)
    via12(d, x_tie, n_row.near["vss"])

    # boost capacitor above the rails, its top plate down onto the top-plate rail
    cap_y = n_row.rail[3] + 1.6
    cap = mim(d, cap_x, cap_y, side)
    rail_y = rail_centre(boost_row.rail)
    x_top = snap((charge.x0 + charge.x1) / 2)
    vwire(d, "met4", x_top, rail_y, cap[1] + 0.6, 0.5)
    stack(d, x_top, rail_y, "met1", "met4")
    y_bottom = n_row.far["bottom"]
    vwire(d, "met3", x_bottom, y_bottom - 0.25, cap[1], 0.5)
    stack(d, x_bottom, y_bottom, "met2", "met3")

    # the switched bottom plate leaves on met3
    stack(d, x_out, n_row.far["out"], "met2", "met3")
    out["out"] = (x_out, n_row.far["out"])
    out["near"] = dict(n_row.near)
    out["in_drop"] = (snap(right + 0.6), n_row.near["in"])
    out["right"] = right + 1.2
    out["top"] = cap[3] + 0.14
    return out


# DAC group switches

DAC_WIDTHS = {1: (0.42, 0.42, 1.2), 2: (0.42, 0.42, 1.2), 4: (0.6, 0.42, 1.2),
              8: (1.2, 0.42, 1.2), 16: (2.4, 0.6, 2.4), 89: (13.0, 3.0, 13.0)}
FINGERS = {0.42: (0.42, 1), 0.6: (0.6, 1), 1.2: (1.2, 1), 2.4: (1.2, 2), 3.0: (1.5, 2), 13.0: (1.625, 8)}
DAC_NEAR = {"vrefp": 0, "vrefn": 1, "vcm": 6}


def dac_switches(d, ox, top_edge, drop_y):
    """The 36 DAC group switches from ox; returns their bottom-plate exits
    and the gate contacts that drop to the pins."""
    out = {"exits": []}
    n_row = Row(d, "n", top_edge, flip=True, height=ROW_HEIGHT)
    p_row = Row(d, "p", top_edge, flip=True, height=ROW_HEIGHT)

    def device(row, x, width, source, net, gate, side):
        finger, count = FINGERS[width]
        if count == 1:
            columns = [source, net] if side == "left" else [net, source]
        else:
            columns = [source, net] * (count // 2) + [source]
        return row.add(x, finger, 0.15, columns, [gate] * count, pads={gate: side})

    x = ox + 0.6
    cells = []
    wells = []
    clusters = []
    for group in (1, 2, 4, 8, 16, 89):
        refp, refn, vcm = DAC_WIDTHS[group]
        # negative side: refp, refn, vcm; positive side mirrored, sharing the cm pad
        net = "dac_n%d" % group
        a = device(p_row, x, refp, "vrefp", net, "neg_refp_b%d" % group, "left")
        b = device(n_row, a.x1 + 1.6, refn, "vrefn", net, "neg_refn%d" % group, "left")
        c = device(n_row, b.x1 + 0.6, vcm, "vcm", net, "cm%d" % group, "right")
        cells.append((net, [a, b, c]))
        net = "dac_p%d" % group
        e = device(n_row, c.x1 + 0.6, vcm, "vcm", net, "cm%d" % group, "left")
        f = device(n_row, e.x1 + 0.6, refn, "vrefn", net, "pos_refn%d" % group, "right")
        g = device(p_row, f.x1 + 1.6, refp, "vrefp", net, "pos_refp_b%d" % group, "right")
        cells.append((net, [e, f, g]))
        wells.append(a)
        wells.append(g)
        clusters.append((b.x0, f.x1))
        x = g.x1 + 1.3
    right = x - 1.3

    edge = top_edge - ROW_HEIGHT - 0.53
    controls = {}
    for m in n_row.devices + p_row.devices:
        for net, _ in m.pads:
            controls[net] = drop_y
    far = {net: 0 for net, _ in cells}
    x_refs = [snap(right + 1.0 + 0.6 * i) for i in range(3)]
    reach = {"vrefp": span(x_refs[0]), "vrefn": span(x_refs[1]), "vcm": span(ox, x_refs[2])}
    n_row.finish(DAC_NEAR, far, reach=reach, gate_edge=edge, drop=controls)
    p_row.finish(DAC_NEAR, far, reach=reach, gate_edge=edge, drop=controls)

    # body taps: a vss rail over the nmos clusters, a vdd rail above it over the pmos wells
    level_a = snap(top_edge + far_offset(1))
    level_b = snap(level_a + TAP + 0.5)
    for x0, x1 in clusters:
        tap_row(d, "p", x0 - 0.3, x1 + 0.3, level_a, rail=False)
    groups = [[wells[0]]] + [[wells[i], wells[i + 1]] for i in range(1, len(wells) - 1, 2)] + [[wells[-1]]]
    for members in groups:
        x0, x1 = members[0].x0 - 0.2, members[-1].x1 + 0.2
        d.rect("nwell", x0 - 0.2, edge - 0.1, x1 + 0.2, level_b + TAP + 0.3)
        tap_row(d, "n", x0, x1, level_b, rail=False)
    out["vss_line"] = hwire(d, "met1", ox, right + 0.5, level_a + TAP / 2, TAP)
    out["vdd_line"] = hwire(d, "met1", ox, right + 0.5, level_b + TAP / 2, TAP)

    # each group's bottom-plate net leaves upwards on met3 from the middle of its track
    for net, _ in cells:
        pieces = [r.tracks[net] for r in (n_row, p_row) if net in r.tracks]
        y = pieces[0][0]
        low, high = min(t[1] for t in pieces), max(t[2] for t in pieces)
        d.rect("met2", low, y - TRACK / 2, high, y + TRACK / 2)
        x = snap((low + high) / 2)
        stack(d, x, y, "met2", "met3")
        out["exits"].append((net, x, y))
    out["pads"] = n_row.drops + p_row.drops
    out["refs"] = [("vrefp", x_refs[0], n_row.near["vrefp"]), ("vrefn", x_refs[1], n_row.near["vrefn"]),
                   ("vcm", x_refs[2], n_row.near["vcm"])]
    out["right"] = x_refs[-1] + 0.4
    return out


# the part

CHANNEL = {"vss": (1.0, 0.4), "vdd": (1.7, 0.4), "p1": (2.4, 0.3), "p2": (3.0, 0.3)}
CHANNEL_TOP = 3.7
OTA_BOTTOM = 5.0
CMFB_BOTTOM = 17.0


def active():
    """Draw the active part; returns (drawing, terminals)."""
    d = base.Drawing("active")
    terminals = {}
    drops = []          # (net, x, y, layer) that run down to the channel
    pad_drops = []      # (net, x) gate contacts already down at the channel top

    # common-mode loop at the left, its outp and outn pins on the left edge
    cmfb_x = 0.9
    trial = cmfb(base.Drawing("trial"), cmfb_x, CMFB_BOTTOM, {})
    ota_x = snap(trial["right"] + 5.6)
    joins = {"outp": ota_x - 1.6, "outn": ota_x - 0.8, "cmc": ota_x - 2.6, "vbref": ota_x - 3.4}
    loop = cmfb(d, cmfb_x, CMFB_BOTTOM, joins)
    amp = ota(d, ota_x, OTA_BOTTOM, joins)
    drops += loop["drops"] + amp["drops"]
    height = snap(amp["strap"]["sum_p"] + 2.8)

    for net in ("cmc", "vbref"):
        jumper(d, joins[net], [(loop["tracks"][net], "met2"), (amp[net], "met2")])
    for net in ("outp", "outn"):
        x, y = amp[net]
        vwire(d, "met3", x, y, height)
        stack(d, x, loop["tracks"][net], "met2", "met3")
        terminals[net] = [("met3", (x - 0.15, height - 0.6, x + 0.15, height))]
        y = loop["tracks"][net]
        d.pin("met2", net, 0.0, y - 0.15, 0.4, y + 0.15)
    x0, y0, x1, y1 = loop["cmc_plate"]
    d.label("met4", "cmc", (x0 + x1) / 2, (y0 + y1) / 2)

    # top-plate switches right of the amplifier, level with its sum_p strap
    strap_n, strap_p = amp["sum_n"], amp["sum_p"]
    tops = top_plate_switches(d, snap(amp["right"] + 2.3), snap(amp["strap"]["sum_p"] - 0.4))
    drops += tops["drops"]
    x, y = tops["sum_p"]
    hwire(d, "met4", strap_p[2] - 0.3, x, y, 0.6)
    x_sum_n = snap(strap_n[0] + 0.3)
    x_sum_p = snap(strap_p[0] + 0.3)
    vwire(d, "met4", x_sum_n, rail_centre(strap_n), height)
    vwire(d, "met4", x_sum_p, rail_centre(strap_p), height)
    for net, x in (("sum_n", x_sum_n), ("sum_p", x_sum_p)):
        terminals[net] = [("met4", (x - 0.15, height - 0.6, x + 0.15, height))]
    for net in ("top_n", "top_p"):
        x, y = tops[net]
        vwire(d, "met4", x, y, height)
        terminals[net] = [("met4", (x - 0.15, height - 0.6, x + 0.15, height))]

    # sum_n crosses the other top-plate wires on met5
    y5 = snap(height - 1.0)
    x, y = tops["sum_n"]
    vwire(d, "met5", x, y, y5, 1.6)
    hwire(d, "met5", x_sum_n - 0.8, x + 0.8, y5, 1.6)
    stack(d, x_sum_n, y5, "met4", "met5")

    # bootstrapped switches with their vcm switches, then the DAC group switches
    top_edge = snap(height - 0.6 - (far_offset(2) + TAP + 1.6 + 8.5 + 0.28))
    boot_x = snap(tops["right"] + 2.0)
    width = bootstrap(base.Drawing("trial"), 0.0, top_edge, {})["right"]
    dac_x = snap(boot_x + 2 * width + 1.0)
    trial = dac_switches(base.Drawing("trial"), dac_x, top_edge, CHANNEL_TOP)
    x_end = trial["right"]
    shared = ["clk", "clkb", "vdd", "vss", "p2d"]
    x_shared = {net: snap(x_end + 0.6 + 0.6 * i) for i, net in enumerate(shared)}
    reach = {net: (boot_x, x_shared[net] + 0.2) for net in shared}
    reach["vcm"] = (boot_x, dac_x + 1.0)
    boots = []
    for i, net in enumerate(("bottom_p", "bottom_n")):
        boot = bootstrap(d, snap(boot_x + i * width), top_edge, reach)
        boots.append(boot)
        x, y = boot["out"]
        vwire(d, "met3", x, y, height)
        terminals[net] = [("met3", (x - 0.15, height - 0.6, x + 0.15, height))]
        x, y = boot["in_drop"]
        via12(d, x, y)
        drops.append(("inp" if i == 0 else "inn", x, y, "met1"))
    near = boots[0]["near"]
    names = {"clk": "p1d", "clkb": "p1db", "vdd": "vdd", "vss": "vss", "p2d": "p2d"}
    for net in shared:
        drops.append((names[net], x_shared[net], near[net], "met2"))
    dac = dac_switches(d, dac_x, top_edge, CHANNEL_TOP)
    for net, x, y in dac["exits"]:
        vwire(d, "met3", x, y, height)
        terminals[net] = [("met3", (x - 0.15, height - 0.6, x + 0.15, height))]
    for net, x, y in dac["refs"]:
        drops.append((net, x, y, "met2"))
    pad_drops += sorted(set(dac["pads"]))

    # supplies up the right edge, for the arrays' dummies
    x_vdd = snap(x_shared["p2d"] + 0.9)
    x_vss = snap(x_vdd + 0.8)
    part_width = snap(x_vss + 0.6)
    for net, x, line in (("vdd", x_vdd, dac["vdd_line"]), ("vss", x_vss, dac["vss_line"])):
        y_line = rail_centre(line)
        hwire(d, "met1", line[2] - 0.1, x + 0.13, y_line, TAP)
        via12(d, x, y_line)
        vwire(d, "met2", x, CHANNEL[net][0], height, 0.3)
        via12(d, x, CHANNEL[net][0])
        terminals.setdefault(net, []).append(("met2", (x - 0.15, height - 0.6, x + 0.15, height)))

    # drops to the channel lines and the pins
    lines = {}
    for net, x, y, layer in drops:
        if layer == "met2":
            via12(d, x, y)
        vwire(d, "met1", x, y, CHANNEL_TOP, STRIP)
        pad_drops.append((net, x))
    lines_x = {}
    pins = {}
    for net, x in pad_drops:
        via12(d, x, CHANNEL_TOP)
        if net in CHANNEL:
            y_line = CHANNEL[net][0]
            vwire(d, "met2", x, y_line, CHANNEL_TOP, 0.3)
            via12(d, x, y_line)
            lines_x.setdefault(net, []).append(x)
        else:
            assert net not in pins, net
            vwire(d, "met2", x, 0.0, CHANNEL_TOP, 0.3)
            pins[net] = x
    for net in ("vdd", "vss"):
        lines_x[net].append({"vdd": x_vdd, "vss": x_vss}[net])
    taken = sorted([x for _, x in pad_drops] + [x_vdd, x_vss])
    for net, xs in lines_x.items():
        # the pin of a channel line stands clear of every other drop
        x = min(xs) + 0.7
        while any(abs(x - other) < 0.6 for other in taken):
            x += 0.1
        taken.append(x)
        x = snap(x)
        via12(d, x, CHANNEL[net][0])
        vwire(d, "met2", x, 0.0, CHANNEL[net][0], 0.3)
        pins[net] = x
        y_line, line_width = CHANNEL[net]
        hwire(d, "met1", min(xs + [x]) - 0.13, max(xs + [x]) + 0.13, y_line, line_width)
    for net, x in pins.items():
        d.pin("met2", net, x - 0.15, 0.0, x + 0.15, 0.5)

    # names on the internal nets that benches probe
    for net, boxes in terminals.items():
        layer, (x0, y0, x1, y1) = boxes[0]
        d.label(layer, net, (x0 + x1) / 2, (y0 + y1) / 2)
    d.rect("boundary", 0.0, 0.0, part_width, height)
    return d, terminals


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    drawing, _ = active()
    base.write(drawing, os.path.join(args.out, "active.gds"))
