"""The drawn core of the first integrator: the active part, the two capacitor arrays above it,
and the channel that joins them."""

import argparse
import os

import active
import arrays
import base

PITCH = 1.0          # channel tracks
WIRE = 0.4
MARGIN = 1.0         # channel edge to the nearest track
RING_GAP = 0.6       # keeps the capm of the two dummy rings 0.88 um apart


def centre(box):
    return (box[0] + box[2]) / 2


def moved(boxes, dx, dy):
    return [(layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)) for layer, (x0, y0, x1, y1) in boxes]


def join(d, net, upper, lower, y_track, y_top, y_bottom):
    """One net down from an array exit to its track, along it, and down onto the active part."""
    layer, (ux0, _, ux1, _) = upper
    lower_layer, (lx0, ly0, lx1, _) = lower
    d.rect(layer, ux0, y_track - WIRE / 2, ux1, y_top + 0.5)
    d.rect(layer, min(ux0, lx0), y_track - WIRE / 2, max(ux1, lx1), y_track + WIRE / 2)
    if lower_layer == layer:
        d.rect(layer, lx0, ly0, lx1, y_track + WIRE / 2)
        return
    # met3 to a met2 terminal: the via sits in the channel, clear of the part below
    x = (lx0 + lx1) / 2
    d.via("met2", "met3", x - 0.1, y_track - 0.1, x + 0.1, y_track + 0.1)
    d.rect(lower_layer, lx0, ly0, lx1, y_track)


def draw():
    part, part_terminals = active.active()
    ci, ci_terminals = arrays.ci_array()
    cs, cs_terminals = arrays.cs_array()

    # the exits of both arrays and the terminals of the part keep one left-to-right order,
    # so every net reaches its terminal on a track of its own without crossing another
    ci_width = max(x1 for boxes in ci_terminals.values() for _, (_, _, x1, _) in boxes)
    cs_x = ci_width + RING_GAP
    part_top = max(y1 for boxes in part_terminals.values() for _, (_, _, _, y1) in boxes)
    exits = {net: moved(boxes, 0, 0) for net, boxes in ci_terminals.items()}
    for net, boxes in cs_terminals.items():
        exits.setdefault(net, []).extend(moved(boxes, cs_x, 0))

    # vss leaves by the right-hand ring of Cs1 alone; the two rings are joined at the gap
    vss_exit = max(exits["vss"], key=lambda box: box[1][0])
    vss_x = centre(vss_exit[1])
    exits["vss"] = [("met3", (vss_x - WIRE / 2, 0, vss_x + WIRE / 2, 1.0))]
    nets = sorted(exits, key=lambda net: exits[net][0][1][0])
    terminal = {net: part_terminals[net][-1] for net in nets}

    leftward = [net for net in nets if centre(terminal[net][1]) < centre(exits[net][0][1])]
    rightward = [net for net in nets if net not in leftward]
    tracks = len(leftward)
    array_y = part_top + 2 * MARGIN + (tracks - 1) * PITCH
    y_of = {net: array_y - MARGIN - k * PITCH for k, net in enumerate(leftward)}
    y_of.update({net: part_top + MARGIN + k * PITCH for k, net in enumerate(rightward)})

    d = base.Drawing("int1")
    d.place(part)
    d.place(ci, 0, array_y)
    d.place(cs, cs_x, array_y)
    for net in nets:
        upper = moved(exits[net][:1], 0, array_y)[0]
        join(d, net, upper, terminal[net], y_of[net], array_y, part_top)

    # the dummy rings of the two arrays are one plate along the whole gap
    d.rect("met3", ci_width, array_y, cs_x, array_y + ci.cell.bounding_box()[1][1])

    d.cell.flatten()
    for polygon in list(d.cell.polygons):
        if (polygon.layer, polygon.datatype) == base.LAYERS["boundary"]:
            d.cell.remove(polygon)
    (x0, y0), (x1, y1) = d.cell.bounding_box()
    d.rect("boundary", x0, y0, x1, y1)
    return d


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    base.write(draw(), os.path.join(args.out, "int1.gds"))


if __name__ == "__main__":
    main()
