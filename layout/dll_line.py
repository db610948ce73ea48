#!/usr/bin/env python3
# Drawn dll_line on SKY130: python3 layout/dll_line.py OUTDIR [slice|line]

import os
import sys

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
SD = 0.29          # source or drain length, one contact column
WIDE_SD = 0.7      # middle of a pair whose two gates are contacted from the middle
GAP = 0.3          # diffusion to diffusion
WIDTH = 15.0       # slice pitch

# rows, as y of centres; the input and output of opposite sides share a track
Y_BANK_VSS = -6.0
Y_BAND = {"band2": -2.3, "band0": -2.8, "band1": -3.3}
Y_VSS = 0.0
Y_LOCAL_N = 0.6
Y_NBAND = 1.1
N_ROW = 1.75        # nfet row height, the feet
Y_TAP_LABEL = 2.6
Y_M = {"on": 3.15, "ip": 3.15, "vbn": 3.7, "op": 4.25, "in": 4.25, "vbp": 4.8}
Y_PBAND = 5.15
Y_VBN_RAIL = 2.0
Y_VBP_RAIL = 7.0
Y_LOCAL_P = 9.1
Y_VDD = 9.7

# band capacitors: two rows, op plates on the left half and on plates on the right half
CAP_ROW_TOP = -2.6
CAP_ROW_LOW = -5.08
X_CAP_LEFT = 2.13
X_CAP_RIGHT = X_CAP_LEFT + 4.63 + 1.48
X_OP = 3.8          # op riser, over C2p and C1p
X_ON = 8.9          # on riser, over C2n and C0n

# output crossover at the right edge: on over met3, op down one track on met1
X_ON_UP = WIDTH - 1.45
X_OP_DOWN = WIDTH - 0.85
X_ON_DOWN = WIDTH - 0.3


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=number, datatype=datatype))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x, y):
    number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


class Mos:
    """One transistor, poly vertical, width along y, fingers side by side."""

    def __init__(self, cell, x, y, width, length, fingers=1, middle=SD):
        self.cell, self.y, self.width, self.length = cell, y, width, length
        lengths = [SD] + [middle] * (fingers - 1) + [SD]
        self.gates, self.drains = [], []
        edge = x
        for i, sd in enumerate(lengths):
            self.drains.append(edge + sd / 2)
            edge += sd
            if i < fingers:
                self.gates.append(edge + length / 2)
                edge += length
        self.x0, self.x1 = x, edge
        box(cell, "diff", self.x0, y, self.x1, y + width)
        for gate in self.gates:
            box(cell, "poly", gate - length / 2, y - 0.13, gate + length / 2, y + width + 0.13)

        # contact column in every source and drain
        count = max(1, int((width - 0.08 + 0.17) / 0.34 + 1e-9))
        span = count * 0.17 + (count - 1) * 0.17
        first = y + (width - span) / 2
        self.li_bottom = first - 0.08
        self.li_top = first + span + 0.08
        for xc in self.drains:
            for k in range(count):
                square(cell, "licon", xc, first + 0.085 + k * 0.34, 0.085)
            box(cell, "li", xc - 0.085, self.li_bottom, xc + 0.085, self.li_top)

    def strap(self, index, y_to):
        """li from a source or drain column to a track or rail at y_to."""
        xc = self.drains[index]
        if y_to > self.li_top:
            box(self.cell, "li", xc - 0.085, self.li_bottom, xc + 0.085, y_to + 0.165)
        else:
            box(self.cell, "li", xc - 0.085, y_to - 0.165, xc + 0.085, self.li_top)
        return xc

    def gate_to(self, index, y_to):
        """poly from a finger to a contact at y_to."""
        gate = self.gates[index]
        half = self.length / 2
        if y_to > self.y:
            box(self.cell, "poly", gate - half, self.y + self.width, gate + half, y_to)
        else:
            box(self.cell, "poly", gate - half, y_to, gate + half, self.y)
        poly_contact(self.cell, gate, y_to)
        return gate


def cross(cell, pmos, nmos, index):
    """li from an nmos drain column straight up to the pmos drain above it."""
    xc = pmos.drains[index]
    box(cell, "li", xc - 0.085, nmos.li_bottom, xc + 0.085, pmos.li_top)
    return xc


def side_contact(cell, gate, y, offset):
    """Gate contact moved sideways by offset, clear of the drain column beside the gate."""
    pad = gate + offset
    box(cell, "poly", min(gate - 0.075, pad - 0.135), y - 0.165, max(gate + 0.075, pad + 0.135), y + 0.165)
    square(cell, "licon", pad, y, 0.085)
    box(cell, "li", pad - 0.085, y - 0.175, pad + 0.085, y + 0.175)
    li_to_met2(cell, pad, y)
    return pad


def poly_contact(cell, x, y):
    box(cell, "poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    square(cell, "licon", x, y, 0.085)
    box(cell, "li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)


def li_to_met2(cell, x, y):
    square(cell, "mcon", x, y, 0.085)
    square(cell, "met1", x, y, 0.16)
    square(cell, "via1", x, y, 0.075)
    square(cell, "met2", x, y, 0.16)


def met2_to_met3(cell, x, y):
    square(cell, "met2", x, y, 0.185)
    square(cell, "via2", x, y, 0.1)
    square(cell, "met3", x, y, 0.185)


def met3_to_met4(cell, x, y):
    square(cell, "met3", x, y, 0.25)
    square(cell, "via3", x, y, 0.1)
    square(cell, "met4", x, y, 0.165)


def track(cell, y, x0, x1, layer="met2"):
    box(cell, layer, x0, y - 0.07, x1, y + 0.07)


def contact_to_track(cell, x, y):
    li_to_met2(cell, x, y)


# cell core: input stages, cross-coupled pair, tap buffers and their biasing

def draw_core(cell, x0, latch=True, taps=True):
    x = x0
    points = {"op": [], "on": [], "in": [], "ip": []}
    outputs = {}

    def column(p_width, p_length, p_fingers, n_width, n_length, n_fingers, middle=SD):
        nonlocal x
        # Every nfet sits at the top of its row, so a gate shared with the pfet above crosses the
        # channel and no more. Poly over field loads op and on.
        pmos = Mos(cell, x, Y_PBAND, p_width, p_length, p_fingers, middle)
        nmos = Mos(cell, x, Y_NBAND + N_ROW - n_width, n_width, n_length, n_fingers, middle)
        x = max(pmos.x1, nmos.x1) + GAP
        return pmos, nmos

    def shared_poly(pmos, nmos, index):
        gate = pmos.gates[index]
        half = pmos.length / 2
        box(cell, "poly", gate - half, nmos.y + nmos.width, gate + half, Y_PBAND)
        return gate

    def join(y, xs):
        for px in xs:
            li_to_met2(cell, px, y)
        track(cell, y, min(xs), max(xs))

    head_p, foot_p = column(3.5, 0.25, 2, 1.75, 0.25, 2)
    in_p, in_n = column(3.0, 0.15, 1, 1.5, 0.15, 1)
    ip_p, ip_n = column(3.0, 0.15, 1, 1.5, 0.15, 1)
    head_n, foot_n = column(3.5, 0.25, 2, 1.75, 0.25, 2)

    # Bias gates meet on short met2 pieces that rise to met3 rails over the bands. A met2 rail
    # along the channel would sit next to op and on for the whole cell and load them.
    def bias(mos, net, rail):
        xs = [mos.gate_to(i, Y_M[net]) for i in range(len(mos.gates))]
        for gx in xs:
            li_to_met2(cell, gx, Y_M[net])
        middle = sum(xs) / len(xs)
        track(cell, Y_M[net], min(xs), max(xs))
        met2_to_met3(cell, middle, Y_M[net])
        box(cell, "met3", middle - 0.185, Y_M[net], middle + 0.185, rail)

    for mos in (head_p, head_n):
        bias(mos, "vbp", Y_VBP_RAIL)
        for i in range(2):
            mos.strap(2 * i, Y_VDD)
    for mos in (foot_p, foot_n):
        bias(mos, "vbn", Y_VBN_RAIL)
        for i in range(2):
            mos.strap(2 * i, Y_VSS)

    # input stages; each output crosses the channel on li
    points["in"].append(side_contact(cell, shared_poly(in_p, in_n, 0), Y_M["in"], -0.3))
    points["ip"].append(side_contact(cell, shared_poly(ip_p, ip_n, 0), Y_M["ip"], -0.3))
    points["op"].append(cross(cell, in_p, in_n, 1))
    points["on"].append(cross(cell, ip_p, ip_n, 1))
    join(Y_LOCAL_P, [head_p.strap(1, Y_LOCAL_P), in_p.strap(0, Y_LOCAL_P)])
    join(Y_LOCAL_P, [ip_p.strap(0, Y_LOCAL_P), head_n.strap(1, Y_LOCAL_P)])
    join(Y_LOCAL_N, [foot_p.strap(1, Y_LOCAL_N), in_n.strap(0, Y_LOCAL_N)])
    join(Y_LOCAL_N, [ip_n.strap(0, Y_LOCAL_N), foot_n.strap(1, Y_LOCAL_N)])

    if latch:
        latch_head, latch_foot = column(0.9, 0.25, 1, 0.45, 0.25, 1)
        pair_p, pair_n = column(0.42, 0.15, 2, 0.42, 0.15, 2, WIDE_SD)
        bias(latch_head, "vbp", Y_VBP_RAIL)
        bias(latch_foot, "vbn", Y_VBN_RAIL)
        latch_head.strap(0, Y_VDD)
        latch_foot.strap(0, Y_VSS)
        join(Y_LOCAL_P, [latch_head.strap(1, Y_LOCAL_P), pair_p.strap(1, Y_LOCAL_P)])
        join(Y_LOCAL_N, [latch_foot.strap(1, Y_LOCAL_N), pair_n.strap(1, Y_LOCAL_N)])
        points["op"].append(cross(cell, pair_p, pair_n, 0))
        points["on"].append(cross(cell, pair_p, pair_n, 2))

        # gate 0 is on and gate 1 is op, both contacted from the wide middle
        reach = (0.15 + WIDE_SD) / 2
        points["on"].append(side_contact(cell, shared_poly(pair_p, pair_n, 0), Y_M["on"], reach))
        points["op"].append(side_contact(cell, shared_poly(pair_p, pair_n, 1), Y_M["op"], -reach))

    if taps:
        # tap buffers on on, dummies on op; supplies in the middle of each pair
        def tap_pair(nets, names):
            pmos, nmos = column(0.84, 0.15, 2, 0.42, 0.15, 2, WIDE_SD if nets[0] != nets[1] else SD)
            pmos.strap(1, Y_VDD)
            nmos.strap(1, Y_VSS)
            gates = [shared_poly(pmos, nmos, 0), shared_poly(pmos, nmos, 1)]
            if nets[0] == nets[1]:
                y = Y_M[nets[0]]
                box(cell, "poly", gates[0] - 0.075, y - 0.165, gates[1] + 0.075, y + 0.165)
                centre = pmos.drains[1]
                square(cell, "licon", centre, y, 0.085)
                box(cell, "li", centre - 0.085, y - 0.175, centre + 0.085, y + 0.175)
                li_to_met2(cell, centre, y)
                points[nets[0]].append(centre)
            else:
                reach = (0.15 + WIDE_SD) / 2
                points[nets[0]].append(side_contact(cell, gates[0], Y_M[nets[0]], reach))
                points[nets[1]].append(side_contact(cell, gates[1], Y_M[nets[1]], -reach))
            for index, name in ((0, names[0]), (2, names[1])):
                outputs[name] = cross(cell, pmos, nmos, index)

        tap_pair(("on", "on"), ("tapa", "tapb"))
        tap_pair(("op", "op"), ("dummy0", "dummy1"))
        tap_pair(("on", "op"), ("tapc", "dummy2"))
        for name in ("tapa", "tapb", "tapc"):
            square(cell, "mcon", outputs[name], Y_TAP_LABEL, 0.085)
            square(cell, "met1", outputs[name], Y_TAP_LABEL, 0.145)

    # output drains join the op and on tracks
    for net in ("op", "on"):
        for px in points[net]:
            li_to_met2(cell, px, Y_M[net])
    return points, outputs, x


def draw_bank(cell):
    """Six band capacitors with their switches, below the line's vss rail."""
    caps = [
        # name, capm x, capm y, length along x, switch gate rail, switch width, upper row, tail x
        ("p2", X_CAP_LEFT, CAP_ROW_TOP, 4.45, "band2", 0.84, True, X_CAP_LEFT + 1.56),
        ("p1", X_CAP_LEFT, CAP_ROW_LOW, 2.15, "band1", 0.42, False, X_CAP_LEFT + 1.06),
        ("p0", X_CAP_LEFT + 3.63, CAP_ROW_LOW, 1.0, "band0", 0.42, False, X_CAP_LEFT + 4.13),
        ("n2", X_CAP_RIGHT, CAP_ROW_TOP, 4.45, "band2", 0.84, True, X_CAP_RIGHT + 3.45),
        ("n0", X_CAP_RIGHT, CAP_ROW_LOW, 1.0, "band0", 0.42, False, X_CAP_RIGHT + 0.5),
        ("n1", X_CAP_RIGHT + 2.48, CAP_ROW_LOW, 2.15, "band1", 0.42, False, X_CAP_RIGHT + 3.55),
    ]
    for name, xc, yc, length, band, width, upper, tail in caps:
        box(cell, "capm", xc, yc, xc + length, yc + 1.0)
        box(cell, "met4", xc + 0.075, yc + 0.075, xc + length - 0.075, yc + 0.925)
        box(cell, "met3", xc - 0.14, yc - 0.14, xc + length + 0.14, yc + 1.14)

        # top plate contacts
        columns = int((length - 0.28 + 0.2) / 0.4 + 1e-9)
        left = xc + (length - (columns * 0.4 - 0.2)) / 2
        for i in range(columns):
            for yv in (yc + 0.3, yc + 0.7):
                square(cell, "via3", left + 0.1 + i * 0.4, yv, 0.1)

        # switch under the plate's tail, drain at the tail
        if upper:
            y_stack = -0.62
            y_diff = -0.91 - width
            box(cell, "met3", tail - 0.185, yc + 1.14, tail + 0.185, y_stack + 0.185)
        else:
            y_stack = -5.4
            y_diff = -3.7 - width
            box(cell, "met3", tail - 0.185, y_stack - 0.185, tail + 0.185, yc - 0.14)
        mos = Mos(cell, tail - SD - 0.15 - SD / 2, y_diff, width, 0.15, 1)
        mos.strap(0, Y_VSS if upper else Y_BANK_VSS)
        mos.strap(1, y_stack)
        li_to_met2(cell, tail, y_stack)
        met2_to_met3(cell, tail, y_stack)
        contact_to_track(cell, mos.gate_to(0, Y_BAND[band]), Y_BAND[band])

    # top plates joined by narrow met4, op on the left and on on the right
    for x, left, right in ((X_OP, X_CAP_LEFT + 1.0, X_CAP_LEFT + 4.0),
                           (X_ON, X_CAP_RIGHT + 0.9, X_CAP_RIGHT + 2.6)):
        box(cell, "met4", x - 0.2, CAP_ROW_LOW + 0.5, x + 0.2, CAP_ROW_TOP + 1.0)
        box(cell, "met4", left, CAP_ROW_LOW + 0.3, right, CAP_ROW_LOW + 0.7)

    # vss between the two rails of the bank
    box(cell, "met1", 0.2, Y_BANK_VSS, 0.45, Y_VSS)


def draw_slice(lib, name="dll_slice_core"):
    """One delay cell with its band capacitors and its tap buffers, no labels."""
    cell = lib.new_cell(name)
    points, outputs, _ = draw_core(cell, 0.6)
    draw_bank(cell)

    # inputs from the left edge, outputs to the right edge on the other input's track
    track(cell, Y_M["in"], 0.0, max(points["in"]))
    track(cell, Y_M["ip"], 0.0, max(points["ip"]))
    track(cell, Y_M["op"], min(points["op"]), X_OP_DOWN)
    track(cell, Y_M["on"], min(points["on"]), X_ON_UP)
    track(cell, Y_M["ip"], X_OP_DOWN, WIDTH)
    track(cell, Y_M["in"], X_ON_DOWN, WIDTH)
    for y in (Y_M["op"], Y_M["ip"]):
        square(cell, "met1", X_OP_DOWN, y, 0.16)
        square(cell, "via1", X_OP_DOWN, y, 0.075)
        square(cell, "met2", X_OP_DOWN, y, 0.16)
    box(cell, "met1", X_OP_DOWN - 0.085, Y_M["ip"], X_OP_DOWN + 0.085, Y_M["op"])
    met2_to_met3(cell, X_ON_UP, Y_M["on"])
    met2_to_met3(cell, X_ON_DOWN, Y_M["in"])
    box(cell, "met3", X_ON_UP, Y_M["on"] - 0.185, X_ON_DOWN + 0.185, Y_M["on"] + 0.185)
    box(cell, "met3", X_ON_DOWN - 0.185, Y_M["on"], X_ON_DOWN + 0.185, Y_M["in"])

    # top plates up to the op and on tracks
    for x, y in ((X_OP, Y_M["op"]), (X_ON, Y_M["on"])):
        met2_to_met3(cell, x, y)
        met3_to_met4(cell, x, y)
        box(cell, "met4", x - 0.165, CAP_ROW_TOP + 1.0, x + 0.165, y)

    # rails that run along the row
    for y in Y_BAND.values():
        track(cell, y, 0.0, WIDTH)
    for y in (Y_VBN_RAIL, Y_VBP_RAIL):
        box(cell, "met3", 0.0, y - 0.2, WIDTH, y + 0.2)
    return cell, outputs


# rows, wells, implants and rails, drawn once for the whole row

def draw_rows(cell, x0, x1):
    def rail(y, implant):
        box(cell, "tap", x0 + 0.2, y - 0.205, x1 - 0.2, y + 0.205)
        box(cell, implant, x0 + 0.075, y - 0.33, x1 - 0.075, y + 0.33)
        box(cell, "li", x0 + 0.2, y - 0.165, x1 - 0.2, y + 0.165)
        box(cell, "met1", x0, y - 0.24, x1, y + 0.24)
        steps = int((x1 - x0 - 0.8) / 0.4)
        for i in range(steps + 1):
            xc = x0 + 0.4 + i * 0.4
            square(cell, "licon", xc, y, 0.085)
            square(cell, "mcon", xc, y, 0.085)

    rail(Y_BANK_VSS, "psdm")
    rail(Y_VSS, "psdm")
    rail(Y_VDD, "nsdm")
    box(cell, "nwell", x0, Y_PBAND - 0.18, x1, Y_VDD + 0.5)
    box(cell, "psdm", x0 + 0.075, Y_PBAND - 0.125, x1 - 0.075, Y_PBAND + 3.5 + 0.125)
    box(cell, "nsdm", x0 + 0.075, Y_NBAND - 0.125, x1 - 0.075, Y_NBAND + N_ROW + 0.125)
    box(cell, "nsdm", x0 + 0.075, -1.75 - 0.125, x1 - 0.075, -0.91 + 0.125)
    box(cell, "nsdm", x0 + 0.075, -3.7 - 0.42 - 0.125, x1 - 0.075, -3.7 + 0.125)
    box(cell, "npc", x0, Y_M["on"] - 0.2, x1, Y_M["vbp"] + 0.2)
    box(cell, "npc", x0, Y_BAND["band1"] - 0.2, x1, Y_BAND["band2"] + 0.2)


def build_slice(outdir):
    lib = gdstk.Library("dll_slice", unit=1e-6, precision=1e-9)
    inner, outputs = draw_slice(lib)
    top = lib.new_cell("dll_slice")
    top.add(gdstk.Reference(inner, (0, 0)))
    draw_rows(top, 0.0, WIDTH)
    label(top, "met2", "in", 0.1, Y_M["in"])
    label(top, "met2", "ip", 0.1, Y_M["ip"])
    label(top, "met2", "on", WIDTH - 0.1, Y_M["in"])
    label(top, "met2", "op", WIDTH - 0.1, Y_M["ip"])
    label(top, "met3", "vbn", 0.1, Y_VBN_RAIL)
    label(top, "met3", "vbp", 0.1, Y_VBP_RAIL)
    for band, y in Y_BAND.items():
        label(top, "met2", band, 0.1, y)
    label(top, "met1", "vdd", 0.1, Y_VDD)
    label(top, "met1", "vss", 0.1, Y_VSS)
    for name in ("tapa", "tapb", "tapc"):
        label(top, "met1", name, outputs[name], Y_TAP_LABEL)
    path = os.path.join(outdir, "dll_slice.gds")
    lib.write_gds(path)
    return path


def build_line(outdir):
    lib = gdstk.Library("dll_line", unit=1e-6, precision=1e-9)
    inner, outputs = draw_slice(lib)

    # end load: a copy of one input stage on each side
    end = lib.new_cell("dll_line_end_cell")
    points, _, end_width = draw_core(end, 0.6, latch=False, taps=False)
    track(end, Y_M["in"], 0.0, max(points["in"]))
    track(end, Y_M["ip"], 0.0, max(points["ip"]))
    for y in (Y_VBN_RAIL, Y_VBP_RAIL):
        box(end, "met3", 0.0, y - 0.2, end_width, y + 0.2)

    top = lib.new_cell("dll_line")
    for k in range(9):
        top.add(gdstk.Reference(inner, (k * WIDTH, 0)))
        for name, suffix in (("tapa", "a"), ("tapb", "b"), ("tapc", "c")):
            label(top, "met1", "tap%d%s" % (k, suffix), k * WIDTH + outputs[name], Y_TAP_LABEL)
    top.add(gdstk.Reference(end, (9 * WIDTH, 0)))
    total = 9 * WIDTH + end_width
    draw_rows(top, 0.0, total)
    label(top, "met2", "ref_n", 0.1, Y_M["in"])
    label(top, "met2", "ref_p", 0.1, Y_M["ip"])
    label(top, "met3", "vbn", 0.1, Y_VBN_RAIL)
    label(top, "met3", "vbp", 0.1, Y_VBP_RAIL)
    for band, y in Y_BAND.items():
        label(top, "met2", band, 0.1, y)
    label(top, "met1", "vdd", 0.1, Y_VDD)
    label(top, "met1", "vss", 0.1, Y_VSS)
    path = os.path.join(outdir, "dll_line.gds")
    lib.write_gds(path)
    return path


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: dll_line.py OUTDIR [slice|line]")
    outdir = sys.argv[1]
    os.makedirs(outdir, exist_ok=True)
    what = sys.argv[2] if len(sys.argv) > 2 else "slice"
    if what == "slice":
        print(build_slice(outdir))
    elif what == "line":
        print(build_line(outdir))
    else:
        sys.exit("unknown target " + what)
