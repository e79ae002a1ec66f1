"""LAWN core layout: the unit array in common centroid, the 19 cascoded switch quads, the vssa mesh."""

import datetime
import math
import os
import re
import sys
from pathlib import Path

import gdstk
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

# device sizes, one line each to follow the schematic
UNIT_W, UNIT_L = 3.0, 4.0
SOURCE_CASCODE_W, SOURCE_CASCODE_L = 2.0, 0.25
SWITCH_W, SWITCH_L = 1.0, 0.15
CASCODE_W, CASCODE_L = 2.0, 0.25
BINARY_CASCODE_L = 0.15
BLEED_W = 0.42

GRID = 0.005
LAYER = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
         "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
         "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
         "lvtn": (125, 44), "npc": (95, 20)}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size and spacing
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))


def fit(layer, span):
    """How many cuts of a layer fit in a span, one at least."""
    size, space = CUT[layer]
    return max(1, int((span - size) / (size + space) + 1e-9) + 1)


def cuts(cell, layer, x0, y0, x1, y1):
    """An array of cuts centred in a box, as many as fit."""
    size, space = CUT[layer]
    pitch = size + space
    nx, ny = fit(layer, x1 - x0), fit(layer, y1 - y0)
    left = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
    return bottom, bottom + (ny - 1) * pitch + size


def via_stack(cell, x, y, bottom, top, width=0.5, height=0.5):
    """Vias from one metal to another, centred at (x, y), with pads on every metal between."""
    metals = ["met1", "met2", "met3", "met4"]
    vias = {"met1": "via1", "met2": "via2", "met3": "via3"}
    start, stop = metals.index(bottom), metals.index(top)
    for metal in metals[start:stop + 1]:
        rect(cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    # a 0.09 um margin meets the enclosure rules of every via
    for metal in metals[start:stop]:
        cuts(cell, vias[metal], x - width / 2 + 0.09, y - height / 2 + 0.09, x + width / 2 - 0.09,
             y + height / 2 - 0.09)


# ---- devices ----

SD = 0.29          # source/drain strip between gates, one licon column
BAR = 0.33         # gate poly bar with its licon row
BAR_GAP = 0.25     # diffusion edge to gate bar


def mos(cell, x, y, w, l, nf, bar="bottom", pad="left", pad_metal=True):
    """An nfet of nf fingers with its diffusion from (x, y), gates joined by a contacted poly bar.

    Every source/drain strip carries li, mcon and a met1 strip over the diffusion; strip 0 is a source.
    The gate bar's li runs out to a met1 pad beyond the diffusion on the side that pad names.
    """
    length = nf * (l + SD) + SD
    rect(cell, "diff", x, y, x + length, y + w)
    rect(cell, "nsdm", x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)
    strips = []
    for i in range(nf + 1):
        sx = x + i * (l + SD)
        cuts(cell, "licon", sx + 0.06, y + 0.06, sx + 0.23, y + w - 0.06)
        rect(cell, "li", sx + 0.06, y - 0.02, sx + 0.23, y + w + 0.02)
        low, high = cuts(cell, "mcon", sx + 0.06, y + 0.06, sx + 0.23, y + w - 0.06)
        reach = 0.03 if w < 0.6 else -0.03       # a short strip reaches past the diffusion for met1 area
        rect(cell, "met1", sx + 0.03, min(y - reach, low - 0.06), sx + 0.26, max(y + w + reach, high + 0.06))
        strips.append((sx + 0.03, sx + 0.26))

    # gates and their bar
    if bar == "bottom":
        bar_y0, bar_y1 = y - BAR_GAP - BAR, y - BAR_GAP
        finger_y0, finger_y1 = bar_y0, y + w + 0.13
    else:
        bar_y0, bar_y1 = y + w + BAR_GAP, y + w + BAR_GAP + BAR
        finger_y0, finger_y1 = y - 0.13, bar_y1
    for i in range(nf):
        gx = x + SD + i * (l + SD)
        rect(cell, "poly", gx, finger_y0, gx + l, finger_y1)
        if l < 0.5:
            cuts(cell, "licon", gx + l / 2 - 0.085, bar_y0 + 0.08, gx + l / 2 + 0.085, bar_y1 - 0.08)
        else:
            cuts(cell, "licon", gx + 0.05, bar_y0 + 0.08, gx + l - 0.05, bar_y1 - 0.08)
    bar_x0, bar_x1 = x + SD, x + length - SD
    if l < 0.5:
        bar_x0, bar_x1 = min(bar_x0, x + SD + l / 2 - 0.135), max(bar_x1, x + length - SD - l / 2 + 0.135)
    rect(cell, "poly", bar_x0, bar_y0, bar_x1, bar_y1)
    rect(cell, "npc", bar_x0 - 0.1, bar_y0 - 0.02, bar_x1 + 0.1, bar_y1 + 0.02)
    pad_x = x - 0.515 if pad == "left" else x + length + 0.515
    rect(cell, "li", min(pad_x - 0.085, bar_x0), bar_y0, max(pad_x + 0.085, bar_x1), bar_y1)
    if pad_metal:
        rect(cell, "mcon", pad_x - 0.085, bar_y0 + 0.08, pad_x + 0.085, bar_y1 - 0.08)
        rect(cell, "met1", pad_x - 0.115, bar_y0 + 0.02, pad_x + 0.115, bar_y1 - 0.02)
    return {"x0": x, "x1": x + length, "y0": y, "y1": y + w, "strips": strips, "bar": (bar_y0, bar_y1),
            "pad": (pad_x, (bar_y0 + bar_y1) / 2)}


def tap(cell, x0, y0, x1, y1):
    """A horizontal p-tap strip with li and met1 over its contacts, to abut its neighbours."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    rect(cell, "li", x0, y0 + 0.04, x1, y1 - 0.04)
    cuts(cell, "mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    rect(cell, "met1", x0, y0, x1, y1)


def comb(cell, device, parity, y0, y1):
    """Joins the strips of one parity (0 sources, 1 drains) with a met1 bar from y0 to y1."""
    strips = device["strips"][parity::2]
    for sx0, sx1 in strips:
        rect(cell, "met1", sx0, min(y0, device["y0"] + 0.1), sx1, max(y1, device["y1"] - 0.1))
    rect(cell, "met1", strips[0][0], y0, strips[-1][1], y1)
    return strips[0][0], strips[-1][1]


# ---- unit array ----

SIDE = 18                                     # tiles a side, with the ring of dummies
UNIT_AT = (0.9, 0.8)                          # diffusion corner in the tile
RAIL = (-0.195, 0.605)                        # vssa met1 rail over the tap strip
VBN = (UNIT_AT[1] + UNIT_W + 0.65, UNIT_AT[1] + UNIT_W + 1.05)
PITCH_X, PITCH_Y = UNIT_L + 1.6, VBN[1] + 0.45
JOG_Y = UNIT_AT[1] + UNIT_W / 2               # drain to track
TRACK_X0, TRACK_PITCH = 1.6, 0.45             # a<k> tracks on met2 over the gates
STACK_X = 0.45                                # vssa via stack from the rail to the met3 strap
STRAP = (-1.2, 2.8)                           # vssa met3 strap of each column


def unit_tile(name, dummy=False):
    """One tile of the array: a unit (or a dummy with every terminal on vssa), its tap and rails."""
    cell = gdstk.Cell(name)
    tap(cell, 0, 0, PITCH_X, 0.41)
    rect(cell, "met1", 0, RAIL[0], PITCH_X, RAIL[1])
    rect(cell, "met1", 0, VBN[0], PITCH_X, VBN[1])
    device = mos(cell, *UNIT_AT, UNIT_W, UNIT_L, 1, bar="top", pad_metal=not dummy)
    source, drain = device["strips"]
    rect(cell, "met1", source[0], RAIL[1] - 0.1, source[1], device["y1"] - 0.1)
    pad_x, pad_y = device["pad"]
    if dummy:
        # gate to source in li, drain to source in met1
        rect(cell, "li", source[0] + 0.03, device["y1"] - 0.1, source[1] - 0.03, device["bar"][1])
        rect(cell, "met1", source[0], JOG_Y - 0.13, drain[1], JOG_Y + 0.13)
    else:
        rect(cell, "met1", pad_x - 0.115, pad_y, pad_x + 0.115, VBN[0] + 0.1)
    via_stack(cell, STACK_X, 0.205, "met1", "met3")
    return cell


# ---- switch quads ----

QUAD_X = 11.0                      # quad pitch; the p half is mirrored into the n half about its centre
CENTRE = QUAD_X / 2
FINGER_UNITS = 4                   # units a finger in the quads' devices
BLEED_L = {"l5": 5.0, "l10": 10.0, "series": 10.0}
BLEED_X = (1.2, 2.8)               # right edges of the upright bleeds' diffusion
BLEED_Y = 2.1                      # their lower end
ROW_Y = {"source_cascode": BLEED_Y + max(BLEED_L.values()) + 2.01}
COMB = {"a": (ROW_Y["source_cascode"] - 1.08, ROW_Y["source_cascode"] - 0.78)}
COMB["i"] = (ROW_Y["source_cascode"] + FINGER_UNITS * SOURCE_CASCODE_W + 0.2,
             ROW_Y["source_cascode"] + FINGER_UNITS * SOURCE_CASCODE_W + 0.5)
ROW_Y["switch"] = COMB["i"][1] + 0.78
COMB["dp"] = (ROW_Y["switch"] + FINGER_UNITS * SWITCH_W + 0.2, ROW_Y["switch"] + FINGER_UNITS * SWITCH_W + 0.5)
ROW_Y["cascode"] = COMB["dp"][1] + 0.78
COMB["out"] = (ROW_Y["cascode"] + FINGER_UNITS * CASCODE_W + 0.2, ROW_Y["cascode"] + FINGER_UNITS * CASCODE_W + 0.5)
RAILS = {"vssa": (0.0, 1.0), "vbs_bleed": (BLEED_Y - 0.715, BLEED_Y - 0.315),
         "vbc": (COMB["i"][0] - 0.05, COMB["i"][1] + 0.05),
         "vbs": (ROW_Y["cascode"] - 0.615, ROW_Y["cascode"] - 0.215),
         "outp": (COMB["out"][1] + 0.59, COMB["out"][1] + 1.79),
         "outn": (COMB["out"][1] + 2.39, COMB["out"][1] + 3.59)}
TOP = RAILS["outn"][1] + 1.0                  # gate lines end here, on the drivers' side
TAP_TOP = COMB["out"][1] + 0.09


def device_length(l, nf):
    return nf * (l + SD) + SD


def fingers(units):
    """Finger count of a quad device and units a finger. Every finger is a device of its own in the
    extracted netlist, so wide fingers keep the benches' simulation time near the schematic's."""
    count = max(1, units // FINGER_UNITS)
    return count, units / count


def bleed_device(name, length):
    """A bleed drawn along x, to be placed upright: turned by 90 degrees its source strip is at the
    bottom, its drain strip at the top and its gate pad below, right of the diffusion."""
    cell = gdstk.Cell(name)
    device = mos(cell, 0, 0, BLEED_W, length, 1)
    for x0, x1 in device["strips"]:
        rect(cell, "met1", x0 - 0.015, -0.015, x1 + 0.015, BLEED_W + 0.015)
    return cell


def upright(cell, device, x, y, length):
    """Places a bleed with the right edge of its diffusion at x and its lower end at y.
    Returns the centres of its lower strip, upper strip and gate pad."""
    cell.add(gdstk.Reference(device, (x, y), rotation=math.pi / 2))
    middle = x - BLEED_W / 2
    return (middle, y + SD / 2), (middle, y + length + 1.5 * SD), (x + 0.415, y - 0.515)


def half_quad(name, units, bleed):
    """The p half of a quad: switch, switch cascode, bleed and their links, and the tap column at x = 0."""
    cell = gdstk.Cell(name)

    # tap column on the quad's edge, shared with the neighbour
    rect(cell, "tap", -0.205, 0.1, 0.205, TAP_TOP)
    rect(cell, "psdm", -0.33, -0.025, 0.33, TAP_TOP + 0.125)
    cuts(cell, "licon", -0.085, 0.22, 0.085, TAP_TOP - 0.12)
    rect(cell, "li", -0.165, 0.14, 0.165, TAP_TOP - 0.04)
    cuts(cell, "mcon", -0.085, 0.3, 0.085, 0.7)
    via_stack(cell, 0, 0.5, "met1", "met3")

    # switch and cascode, both ending 0.515 from the centre so that the cascode's gate pad sits on it
    count, per = fingers(units)
    cascode_length = CASCODE_L if units == 16 else BINARY_CASCODE_L
    switch = mos(cell, CENTRE - 0.515 - device_length(SWITCH_L, count), ROW_Y["switch"], per * SWITCH_W, SWITCH_L,
                 count)
    cascode = mos(cell, CENTRE - 0.515 - device_length(cascode_length, count), ROW_Y["cascode"], per * CASCODE_W,
                  cascode_length, count, pad="right")
    rect(cell, "lvtn", min(switch["x0"], cascode["x0"]) + SD - 0.18, switch["y0"] - 0.18, CENTRE,
         cascode["y1"] + 0.18)
    via_stack(cell, CENTRE, sum(cascode["bar"]) / 2, "met1", "met3")

    # upright bleeds, gates at vbs; a series pair stands side by side, joined at the top
    length = BLEED_L[bleed]
    device = bleed_device(f"lawn_bleed_l{length:g}", length)
    first = upright(cell, device, BLEED_X[0], BLEED_Y, length)
    if bleed == "series":
        second = upright(cell, device, BLEED_X[1], BLEED_Y, length)
        rect(cell, "met1", first[1][0] - 0.24, first[1][1] - 0.13, second[1][0] + 0.24, first[1][1] + 0.13)
        ends = [(second[0], "i"), (first[0], "dp")]
        pads = [first[2], second[2]]
    else:
        # the drain end steps right, so that its link clears the source end's link
        jog_x = BLEED_X[0] + 0.7
        rect(cell, "met1", first[1][0] - 0.24, first[1][1] - 0.13, jog_x + 0.16, first[1][1] + 0.13)
        ends = [(first[0], "i"), ((jog_x, first[1][1]), "dp")]
        pads = [first[2]]
    for pad in pads:
        via_stack(cell, *pad, "met1", "met3")
    links = []
    for (x, y0), comb_name in ends:
        y1 = sum(COMB[comb_name]) / 2
        via_stack(cell, x, y0, "met1", "met2", 0.32, 0.26)
        via_stack(cell, x, y1, "met1", "met2", 0.32, 0.3)
        rect(cell, "met2", x - 0.07, y0, x + 0.07, y1)
        links.append(x)

    # combs: i below the switch, dp between switch and cascode, the output above the cascode
    comb(cell, switch, 0, *COMB["i"])
    rect(cell, "met1", min(links) - 0.13, COMB["i"][0], CENTRE, COMB["i"][1])
    right = max(comb(cell, switch, 1, *COMB["dp"])[1], comb(cell, cascode, 0, *COMB["dp"])[1])
    rect(cell, "met1", min(links) - 0.13, COMB["dp"][0], right, COMB["dp"][1])
    comb(cell, cascode, 1, *COMB["out"])

    # gate line from the drivers' side, output stub up to the far bus
    gate_x, gate_y = switch["pad"]
    via_stack(cell, gate_x, gate_y, "met1", "met2", 0.32, 0.32)
    rect(cell, "met2", gate_x - 0.07, gate_y, gate_x + 0.07, TOP)
    out_x = sum(cascode["strips"][-1 if count % 2 == 1 else -2]) / 2
    via_stack(cell, out_x, sum(COMB["out"]) / 2, "met1", "met2", 0.26, 0.32)
    rect(cell, "met2", out_x - 0.07, sum(COMB["out"]) / 2, out_x + 0.07, RAILS["outn"][1])
    return cell, {"gate_x": gate_x, "out_x": out_x}


def quad(name, units, bleed):
    """A switch quad with its cell's source cascode below it; units 1 to 16, bleed 'l5', 'l10' or 'series'."""
    cell = gdstk.Cell(name)
    half, info = half_quad(name + "_half", units, bleed)
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, (QUAD_X, 0), rotation=math.pi, x_reflection=True))

    # source cascode, a from below and i into the switches' comb
    count, per = fingers(units)
    source_cascode = mos(cell, CENTRE - device_length(SOURCE_CASCODE_L, count) / 2, ROW_Y["source_cascode"],
                         per * SOURCE_CASCODE_W, SOURCE_CASCODE_L, count)
    left, right = comb(cell, source_cascode, 0, *COMB["a"])
    rect(cell, "met1", min(left, CENTRE - 0.3), COMB["a"][0], max(right, CENTRE + 0.3), COMB["a"][1])
    comb(cell, source_cascode, 1, *COMB["i"])
    via_stack(cell, CENTRE, sum(COMB["a"]) / 2, "met1", "met4")
    pad_x, pad_y = source_cascode["pad"]
    via_stack(cell, pad_x, pad_y, "met1", "met2", 0.32, 0.32)
    rect(cell, "met2", pad_x - 0.07, pad_y, pad_x + 0.07, sum(RAILS["vbc"]) / 2)
    via_stack(cell, pad_x, sum(RAILS["vbc"]) / 2, "met2", "met3", 0.4, 0.4)

    # each output stub reaches the far bus and lands on its own
    out_x = info["out_x"]
    via_stack(cell, out_x, sum(RAILS["outp"]) / 2, "met2", "met3", 0.4, 0.4)
    via_stack(cell, QUAD_X - out_x, sum(RAILS["outn"]) / 2, "met2", "met3", 0.4, 0.4)
    return cell, info


# ---- placement ----

# Each unary cell takes four mirror quads (+-x, +-y) of the 16 x 16 grid, given by their column and row
# index u, v counted out from the centre. Every cell then has its centroid at the centre, so linear
# gradients cancel, and its sums of x squared and of y squared lie within 3% of the mean, so a quadratic
# gradient leaves at most 3% of its cell-to-cell error. The cells are listed in switching order, which
# keeps the running sum of those residues within 1.5% of one cell's at every code.
UNARY = [[(0, 7), (2, 5), (6, 0), (6, 1)], [(0, 6), (3, 5), (4, 0), (7, 4)], [(1, 4), (3, 7), (4, 3), (7, 0)],
         [(1, 5), (3, 0), (4, 1), (7, 7)], [(2, 0), (4, 2), (4, 7), (6, 5)], [(2, 1), (3, 6), (5, 1), (6, 6)],
         [(0, 5), (1, 6), (5, 2), (7, 3)], [(1, 2), (3, 3), (4, 6), (7, 5)], [(2, 3), (3, 4), (5, 0), (6, 7)],
         [(0, 4), (2, 6), (6, 2), (6, 4)], [(0, 3), (3, 2), (4, 5), (7, 6)], [(0, 2), (5, 3), (5, 5), (5, 6)],
         [(2, 2), (2, 7), (4, 4), (7, 2)], [(1, 3), (1, 7), (5, 4), (7, 1)], [(2, 4), (3, 1), (5, 7), (6, 3)]]

# binary cells at the centre, as (x, y) in pitches from the centre; the one spare place is a dummy
BINARY = [[(1.5, -1.5)], [(1.5, 1.5), (-1.5, -1.5)],
          [(0.5, 0.5), (0.5, -0.5), (-0.5, 0.5), (-0.5, -0.5)],
          [(0.5, 1.5), (0.5, -1.5), (-0.5, 1.5), (-0.5, -1.5), (1.5, 0.5), (1.5, -0.5), (-1.5, 0.5), (-1.5, -0.5)]]
QUAD_KIND = [(1, "series"), (2, "series"), (4, "series"), (8, "l10")] + [(16, "l5")] * 15

BUS = (-12.5, -0.5)                           # vssa met3 bus below the array
TOP_BAR = (SIDE * PITCH_Y - 1.5, SIDE * PITCH_Y - 0.5)
CHANNEL_Y0, CHANNEL_PITCH = SIDE * PITCH_Y + 1.5, 0.8
QUAD_Y = CHANNEL_Y0 + (len(QUAD_KIND) - 1) * CHANNEL_PITCH + 1.0
FULL_SCALE = 2.0e-3


def placement():
    """Cell index of every tile (column, row) of the array that holds a unit."""
    def tile(x, y):
        return int(round(x + 7.5)) + 1, int(round(y + 7.5)) + 1
    cells = {}
    for index, points in enumerate(BINARY):
        for x, y in points:
            cells[tile(x, y)] = index
    for index, quads in enumerate(UNARY, start=len(BINARY)):
        for u, v in quads:
            for sx in (-1, 1):
                for sy in (-1, 1):
                    cells[tile(sx * (u + 0.5), sy * (v + 0.5))] = index
    return cells


def moments(cells):
    """Per cell: unit count, sum of x, sum of y, sum of x squared, sum of y squared (pitches from the centre)."""
    table = {}
    for (column, row), index in cells.items():
        x, y = column - 1 - 7.5, row - 1 - 7.5
        entry = table.setdefault(index, [0, 0.0, 0.0, 0.0, 0.0])
        entry[0] += 1
        entry[1] += x
        entry[2] += y
        entry[3] += x * x
        entry[4] += y * y
    return table


def quad_origin(index):
    """Binary quads in the middle of the row over the array, unary ones alternating outwards in switching order."""
    order = [16, 14, 12, 10, 8, 6, 4, 0, 1, 2, 3, 5, 7, 9, 11, 13, 15, 17, 18]
    return snap(SIDE * PITCH_X / 2 - len(QUAD_KIND) * QUAD_X / 2 + order.index(index) * QUAD_X), QUAD_Y


def channel_y(index):
    return CHANNEL_Y0 + CHANNEL_PITCH * index


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def draw(library):
    top = gdstk.Cell("lawn_core")
    unit, dummy = unit_tile("lawn_unit"), unit_tile("lawn_dummy", dummy=True)
    cells = placement()

    # tiles, drain jogs and the a<k> tracks over each column
    tracks = {}
    for column in range(SIDE):
        present = sorted({index for (c, r), index in cells.items() if c == column})
        for row in range(SIDE):
            x, y = column * PITCH_X, row * PITCH_Y
            index = cells.get((column, row))
            top.add(gdstk.Reference(dummy if index is None else unit, (x, y)))
            if index is None:
                continue
            track_x = x + TRACK_X0 + TRACK_PITCH * present.index(index)
            drain_x1 = x + UNIT_AT[0] + device_length(UNIT_L, 1) - 0.03
            rect(top, "met1", track_x - 0.16, y + JOG_Y - 0.13, drain_x1, y + JOG_Y + 0.13)
            via_stack(top, track_x, y + JOG_Y, "met1", "met2", 0.32, 0.26)
            low = tracks.setdefault((index, track_x), y + JOG_Y)
            tracks[(index, track_x)] = min(low, y + JOG_Y)
    for (index, track_x), low in tracks.items():
        rect(top, "met2", track_x - 0.07, low, track_x + 0.07, channel_y(index))
        via_stack(top, track_x, channel_y(index), "met2", "met3", 0.4, 0.4)

    # vssa: straps over every column, the bus below and the bar on top
    width = SIDE * PITCH_X
    for column in range(SIDE):
        rect(top, "met3", column * PITCH_X + STRAP[0], BUS[0], column * PITCH_X + STRAP[1], TOP_BAR[1])
    rect(top, "met3", STRAP[0], BUS[0], width - PITCH_X + STRAP[1], BUS[1])
    rect(top, "met3", STRAP[0], TOP_BAR[0], width - PITCH_X + STRAP[1], TOP_BAR[1])
    label(top, "vssa", "met3", width / 2, sum(BUS) / 2)

    # vbn: the row rails joined on both ring columns
    for x in (2.5, width - PITCH_X + 2.5):
        for row in range(SIDE):
            via_stack(top, x, row * PITCH_Y + sum(VBN) / 2, "met1", "met2", 0.32, 0.3)
        rect(top, "met2", x - 0.07, sum(VBN) / 2, x + 0.07, (SIDE - 1) * PITCH_Y + sum(VBN) / 2)
    label(top, "vbn", "met2", 2.5, sum(VBN) / 2 + PITCH_Y / 2)

    # quads in a row, each fed from its own channel track through a met4 riser
    kinds = {}
    for index, (units, bleed) in enumerate(QUAD_KIND):
        if (units, bleed) not in kinds:
            kinds[(units, bleed)] = quad(f"lawn_quad_{units}", units, bleed)
        cell, info = kinds[(units, bleed)]
        x, y = quad_origin(index)
        top.add(gdstk.Reference(cell, (x, y)))
        riser_x = x + CENTRE
        via_stack(top, riser_x, channel_y(index), "met3", "met4", 0.4, 0.4)
        rect(top, "met4", riser_x - 0.2, channel_y(index), riser_x + 0.2, y + sum(COMB["a"]) / 2)
        xs = [track_x for (cell_index, track_x) in tracks if cell_index == index] + [riser_x]
        rect(top, "met3", min(xs) - 0.2, channel_y(index) - 0.2, max(xs) + 0.2, channel_y(index) + 0.2)
        label(top, f"gp{index}", "met2", x + info["gate_x"], y + TOP - 0.1)
        label(top, f"gn{index}", "met2", x + QUAD_X - info["gate_x"], y + TOP - 0.1)
        label(top, f"i{index}", "met1", x + CENTRE, y + sum(COMB["i"]) / 2)

    # rails along the quad row, the vbs rails joined at the left end
    left = SIDE * PITCH_X / 2 - len(QUAD_KIND) * QUAD_X / 2 - 3.0
    right = SIDE * PITCH_X / 2 + len(QUAD_KIND) * QUAD_X / 2 + 0.5
    for name, (y0, y1) in RAILS.items():
        rect(top, "met3", left, QUAD_Y + y0, right, QUAD_Y + y1)
    join_x = left + 0.5
    ys = [QUAD_Y + sum(RAILS[name]) / 2 for name in ("vbs_bleed", "vbs")]
    for y in ys:
        via_stack(top, join_x, y, "met2", "met3", 0.4, 0.4)
    rect(top, "met2", join_x - 0.07, ys[0], join_x + 0.07, ys[-1])
    for name in ("vbs", "vbc", "outp", "outn"):
        label(top, name, "met3", left + 0.2, QUAD_Y + sum(RAILS[name]) / 2)

    # the quad row's taps join the array's vssa through met4 on the quad boundaries over the array
    for index in range(len(QUAD_KIND) + 1):
        x = left + 3.0 + index * QUAD_X
        if PITCH_X < x < width - 2 * PITCH_X:
            via_stack(top, x, sum(TOP_BAR) / 2, "met3", "met4")
            via_stack(top, x, QUAD_Y + sum(RAILS["vssa"]) / 2, "met3", "met4")
            rect(top, "met4", x - 0.25, sum(TOP_BAR) / 2, x + 0.25, QUAD_Y + sum(RAILS["vssa"]) / 2)

    library.add(top, *top.dependencies(True))
    return top


# ---- static drop on vssa ----

def sheet_resistances(tech):
    """Worst sheet resistance of met1 and met3 (ohm/sq) and worst resistance of one via1 and via2 (ohm),
    over every variant in the text of the kit's Magic technology file."""
    wanted = {"met1": r"^\s*resist\s+\(allm1\)/metal1\s+(\S+)", "met3": r"^\s*resist\s+\(allm3\)/metal3\s+(\S+)",
              "via1": r"^\s*contact\s+m2c\s+(\S+)", "via2": r"^\s*contact\s+m3c\s+(\S+)"}
    values = {}
    for name, pattern in wanted.items():
        found = re.findall(pattern, tech, flags=re.MULTILINE)
        if not found:
            raise ValueError(f"no resistance for {name} in the technology file")
        try:
            milliohms = [float(text) for text in found]
        except ValueError:
            raise ValueError(f"unreadable resistance for {name}: {found}") from None
        if min(milliohms) <= 0:
            raise ValueError(f"resistance for {name} is not positive: {found}")
        values[name] = max(milliohms) / 1000
    return values


def potentials(resistors, sinks, ground):
    """Node potentials of a resistor network (ohms) with currents (A) flowing into it at the sink nodes
    and out of it at the ground node, which sits at 0 V."""
    nodes = {ground: 0}
    for a, b, ohms in resistors:
        if not ohms > 0:
            raise ValueError(f"resistor {a} to {b} of {ohms} ohm")
        for node in (a, b):
            nodes.setdefault(node, len(nodes))
    missing = [node for node in sinks if node not in nodes]
    if missing:
        raise ValueError(f"sinks on nodes that no resistor reaches: {missing[:3]}")
    rows, columns, values = [], [], []
    for a, b, ohms in resistors:
        i, j = nodes[a], nodes[b]
        rows += [i, j, i, j]
        columns += [i, j, j, i]
        values += [1 / ohms, 1 / ohms, -1 / ohms, -1 / ohms]
    size = len(nodes)
    matrix = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsc()[1:, 1:]
    current = np.zeros(size)
    for node, amps in sinks.items():
        current[nodes[node]] += amps
    with np.errstate(all="ignore"):
        solution = spsolve(matrix, current[1:]) if size > 1 else np.zeros(0)
    if not np.all(np.isfinite(solution)) or np.max(np.abs(matrix @ solution - current[1:]), initial=0) > 1e-9:
        raise ValueError("the network does not reach the ground from every node")
    result = {node: 0.0 for node in nodes}
    for node, index in nodes.items():
        if index:
            result[node] = float(solution[index - 1])
    return result


def wire(sheet, layer, length, width):
    """Resistance of a straight piece of metal, in ohm."""
    if not (length >= 0 and width > 0):
        raise ValueError(f"{layer} piece of length {length} and width {width}")
    return sheet[layer] * length / width


def vssa_network(sheet):
    """The vssa rails, straps, bus and via stacks as drawn, with every unit sinking its share of full scale."""
    resistors = []
    rail_width, strap_width = RAIL[1] - RAIL[0], STRAP[1] - STRAP[0]
    stack = sheet["via1"] / cut_count("via1", 0.5, 0.5) + sheet["via2"] / cut_count("via2", 0.5, 0.5)
    source_x = UNIT_AT[0] + 0.145
    strap_x = (STRAP[0] + STRAP[1]) / 2
    for row in range(SIDE):
        y = row * PITCH_Y
        points = sorted([(c * PITCH_X + STACK_X, ("stack", c, row)) for c in range(SIDE)]
                        + [(c * PITCH_X + source_x, ("source", c, row)) for c in range(SIDE)])
        for (x0, a), (x1, b) in zip(points, points[1:]):
            resistors.append((a, b, wire(sheet, "met1", x1 - x0, rail_width)))
        for column in range(SIDE):
            resistors.append((("stack", column, row), ("strap", column, row), stack))
            if row:
                resistors.append((("strap", column, row - 1), ("strap", column, row),
                                  wire(sheet, "met3", PITCH_Y, strap_width)))

    # straps into the bus below and the bar on top; both run along x at the straps' centres
    stack_y = (RAIL[0] + RAIL[1]) / 2
    bus_width, bar_width = BUS[1] - BUS[0], TOP_BAR[1] - TOP_BAR[0]
    for column in range(SIDE):
        down = stack_y - (BUS[0] + BUS[1]) / 2
        up = (TOP_BAR[0] + TOP_BAR[1]) / 2 - ((SIDE - 1) * PITCH_Y + stack_y)
        resistors.append((("strap", column, 0), ("bus", column), wire(sheet, "met3", down, strap_width)))
        resistors.append((("strap", column, SIDE - 1), ("bar", column), wire(sheet, "met3", up, strap_width)))
        if column:
            resistors.append((("bar", column - 1), ("bar", column), wire(sheet, "met3", PITCH_X, bar_width)))
    port_x = SIDE * PITCH_X / 2
    points = sorted([(c * PITCH_X + strap_x, ("bus", c)) for c in range(SIDE)] + [(port_x, "port")])
    for (x0, a), (x1, b) in zip(points, points[1:]):
        resistors.append((a, b, wire(sheet, "met3", x1 - x0, bus_width)))

    units = placement()
    sinks = {("source", column, row): FULL_SCALE / len(units) for column, row in units}
    return resistors, sinks, "port"


def spread(resistors, sinks, ground):
    """Largest difference between the potentials of the sink nodes."""
    volts = potentials(resistors, sinks, ground)
    values = [volts[node] for node in sinks]
    return max(values) - min(values)


def source_spread(sheet):
    """Largest difference between unit source potentials at full scale, in V."""
    return spread(*vssa_network(sheet))


def kit_sheet_resistances(pdk_root):
    return sheet_resistances((Path(pdk_root) / "sky130A/libs.tech/magic/sky130A.tech").read_text())


def cut_count(layer, width, height):
    """Cuts in one via of via_stack, inside its 0.09 um margin."""
    return fit(layer, width - 0.18) * fit(layer, height - 0.18)


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/layout/lawn_core.gds")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    draw(library)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out), timestamp=datetime.datetime(2000, 1, 1))

    sheet = kit_sheet_resistances(os.environ["PDK_ROOT"])
    print(f"wrote {out}")
    print(f"vssa_source_spread_mv = {source_spread(sheet) * 1e3:.4f}")


if __name__ == "__main__":
    main(sys.argv)
