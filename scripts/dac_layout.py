#!/usr/bin/env python3
"""Draws one side's capacitor array, build/layout/dac_array.gds, from the placement that types out its netlist."""

import argparse
from pathlib import Path

import gdstk

from dac_array import GROUPS, SIDE, UNIT_UM, placement

PITCH = 10.0
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM = (89, 44)
TAP, PSDM, LICON, LI, MCON = (65, 44), (94, 20), (66, 44), (67, 20), (67, 44)
PIN = {MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

HALF = UNIT_UM / 2
PLATE = 0.14
TAB = 0.6
PAD = 1.2
TRACK_PITCH = 0.58
TRACK = 0.28
BUS_PITCH = 0.8
BUS = 0.4
RING_BOTTOM = 18.0


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def centre(row, column):
    """Centre of a site; rows count down from the top, -1 and SIDE are the dummy ring."""
    return (column + 1) * PITCH + PITCH / 2, RING_BOTTOM + (SIDE - row) * PITCH + PITCH / 2


def track_x(column, group):
    x, _ = centre(0, column)
    return x - 3.4 + GROUPS.index(group) * TRACK_PITCH


def bus_y(group):
    return RING_BOTTOM - 2.0 - GROUPS.index(group) * BUS_PITCH


def unit(cell, x, y):
    """Capacitor, its metal3 bottom plate with a tab on the right, and the top-plate contacts."""
    box(cell, CAPM, x - HALF, y - HALF, x + HALF, y + HALF)
    box(cell, MET3, x - HALF - PLATE, y - HALF - PLATE, x + HALF + TAB, y + HALF + PLATE)
    for dx in (-0.3, 0.3):
        for dy in (-0.3, 0.3):
            square(cell, VIA3, x + dx, y + dy, 0.2)


def active(cell, grid):
    for row in range(SIDE):
        for column in range(SIDE):
            x, y = centre(row, column)
            unit(cell, x, y)

            # metal2 under the unit and the gaps to its right and above, on the unit's own net; the slits
            # between sheets fall under bottom plates, so the top plate sees no substrate through them
            box(cell, MET2, x - 3.7, y - 3.7, x + 6.0, y + 6.0)
            group = grid[row, column]
            for dy in (-3.0, 3.0):
                square(cell, VIA2, x + HALF + 0.35, y + dy, 0.2)
            square(cell, VIA1, track_x(column, group), y + 3.0, 0.15)

    # one metal4 plate over the whole core joins the top plates. Magic gives every metal4 edge about 15 aF/um of
    # fringe to the substrate even over metal3, so a mesh of lines had about 150 fF to avss
    left, top = centre(0, 0)
    right, bottom = centre(SIDE - 1, SIDE - 1)
    box(cell, MET4, left - HALF, bottom - HALF, right + HALF, top + HALF)

    # tracks from the buses up to the last unit of their group in the column; short tracks keep the
    # coupling between bottom plates down
    for column in range(SIDE):
        for group in GROUPS:
            rows = [row for row in range(SIDE) if grid[row, column] == group]
            if not rows:
                continue
            x = track_x(column, group)
            _, end = centre(min(rows), column)
            box(cell, MET1, x - TRACK / 2, bus_y(group) - 0.2, x + TRACK / 2, end + 3.2)
            square(cell, VIA1, x, bus_y(group), 0.15)


def dummies(cell):
    """The ring: both plates on avss, joined in metal3 along the outer edge."""
    sites = [(row, column) for row in range(-1, SIDE + 1) for column in range(-1, SIDE + 1)
             if not (0 <= row < SIDE and 0 <= column < SIDE)]
    for row, column in sites:
        x, y = centre(row, column)
        unit(cell, x, y)
        square(cell, VIA3, x + HALF + 0.32, y, 0.2)
        box(cell, MET4, x - 0.6, y - PAD / 2, x + HALF + 0.5, y + PAD / 2)

    for index in range(-1, SIDE):
        # bottom and top rows, left and right columns; the bottom-left gap is left open for the top-plate strap
        for row in (-1, SIDE):
            if row == SIDE and index == -1:
                continue
            x, y = centre(row, index)
            outer = y + HALF - 1.0 if row == -1 else y - HALF + 1.0
            box(cell, MET3, x + HALF, outer - 0.5, x + PITCH - HALF, outer + 0.5)
        for column in (-1, SIDE):
            x, y = centre(index, column)
            outer = x - HALF + 1.0 if column == -1 else x + HALF - 1.0
            box(cell, MET3, outer - 0.5, y - PITCH + HALF + PLATE, outer + 0.5, y - HALF - PLATE)


def pins(cell):
    """Buses under the ring, and every port on the bottom edge in the schematic's order."""
    # top-plate strap down the gap left of the first column, against the plate's edge
    x, y = centre(SIDE - 1, 0)
    strap = x - HALF - 0.4
    box(cell, MET4, strap - 0.4, 0, strap + 0.4, y)
    label(cell, MET4, "top", strap, 0.5)

    first = track_x(0, GROUPS[0]) - 0.3
    for index, group in enumerate(GROUPS):
        y = bus_y(group)
        x, _ = centre(0, index)
        x += PITCH / 2 + 1.0
        box(cell, MET2, first, y - BUS / 2, max(track_x(SIDE - 1, GROUPS[-1]) + 0.3, x + 0.4), y + BUS / 2)
        square(cell, VIA2, x, y, 0.2)
        box(cell, MET3, x - 0.3, 0, x + 0.3, y + 0.3)
        label(cell, MET3, group, x, 0.5)

    # avss from the corner dummy, with the substrate tap below it
    x, y = centre(SIDE, SIDE)
    box(cell, MET3, x - 0.3, 0, x + 0.3, y)
    tap_y = 1.6
    box(cell, TAP, x - 0.5, tap_y - 0.3, x + 0.5, tap_y + 0.3)
    box(cell, PSDM, x - 0.625, tap_y - 0.425, x + 0.625, tap_y + 0.425)
    box(cell, LI, x - 0.5, tap_y - 0.2, x + 0.5, tap_y + 0.2)
    box(cell, MET1, x - 0.8, tap_y - 0.3, x + 0.8, tap_y + 0.3)
    box(cell, MET2, x - 0.8, tap_y - 0.3, x + 0.8, tap_y + 0.3)
    for dx in (-0.25, 0.25):
        square(cell, LICON, x + dx, tap_y, 0.17)
        square(cell, MCON, x + dx, tap_y, 0.17)
    square(cell, VIA1, x - 0.5, tap_y, 0.15)
    square(cell, VIA2, x + 0.5, tap_y, 0.2)
    box(cell, MET3, x + 0.2, tap_y - 0.3, x + 0.8, tap_y + 0.3)
    label(cell, MET3, "avss", x, 0.5)


def label(cell, layer, name, x, y):
    pin = PIN[layer]
    box(cell, pin, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cell.add(gdstk.Label(name, (x, y), layer=pin[0], texttype=pin[1]))


def layout():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("dac_array")
    # labels first, so that the ports come out in the schematic's order
    pins(cell)
    active(cell, placement())
    dummies(cell)
    return library


def plot(library, grid, path):
    """Capacitors coloured by group over the bottom plates, the metal4 top plate and the pins."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Polygon

    cell = library.top_level()[0]
    colours = dict(zip(GROUPS, plt.get_cmap("tab20").colors))
    sites = {tuple(round(value, 3) for value in centre(*site)): group for site, group in grid.items()}
    figure, axes = plt.subplots(figsize=(6.4, 6.8), dpi=90)
    for polygon in cell.polygons:
        layer = (polygon.layer, polygon.datatype)
        if layer == MET3:
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor="0.85", edgecolor="none", zorder=1))
        elif layer == CAPM:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            group = sites.get((round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)))
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colours[group] if group else "0.2",
                                   edgecolor="none", zorder=2))
        elif layer == MET4:
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor="none", edgecolor="black", linewidth=0.6, zorder=3))
    for text in cell.labels:
        axes.annotate(text.text, text.origin, xytext=(0, -9), textcoords="offset points", ha="center", fontsize=5,
                      rotation=90, va="top")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 14, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("dac_array: units by group, dummies dark, metal4 outlined", fontsize=9)
    handles = [Patch(facecolor=colours[group], label=group) for group in GROUPS]
    handles.append(Patch(facecolor="0.2", label="dummy"))
    axes.legend(handles=handles, ncol=9, fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.1), frameon=False)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/dac_array.gds")
    parser.add_argument("--png", help="also draw the layout to this image")
    arguments = parser.parse_args()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    library = layout()
    library.write_gds(arguments.out)
    if arguments.png:
        plot(library, placement(), arguments.png)


if __name__ == "__main__":
    main()
