#!/usr/bin/env python3
# vco_core layout

import sys

import gdstk

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}

# metal order and the cut between each pair: name, size, pitch, enclosure
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
CUTS = [("mcon", 0.17, 0.36, 0.06), ("via1", 0.15, 0.32, 0.085), ("via2", 0.2, 0.4, 0.085),
        ("via3", 0.2, 0.4, 0.09), ("via4", 0.8, 1.6, 0.31)]

shapes = {name: [] for name in LAYER}
labels = []


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    shapes[layer].append((x0, y0, x1, y1))
    return (x0, y0, x1, y1)


def label(layer, text, x, y):
    labels.append((layer, text, snap(x), snap(y)))


def cuts(layer, x0, y0, x1, y1, size, pitch):
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    ox = snap(x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2)
    oy = snap(y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            box(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


def stack(x0, y0, x1, y1, bottom, top):
    low, high = METALS.index(bottom), METALS.index(top)
    for name in METALS[low:high + 1]:
        box(name, x0, y0, x1, y1)
    for cut, size, pitch, margin in CUTS[low:high]:
        cuts(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, pitch)


# MOS finger array
def mos(x0, y0, w, l, nf, pmos, lvt, bars=("top",), sd=0.34, ext=None):
    pitch = l + sd
    x1 = x0 + nf * pitch + sd
    y1 = y0 + w
    box("diff", x0, y0, x1, y1)
    box("psdm" if pmos else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if lvt:
        box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    strips = [snap(x0 + j * pitch + sd / 2) for j in range(nf + 1)]
    for xc in strips:
        cuts("licon", xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06, 0.17, 0.34)
        box("li", xc - 0.085, y0 - 0.02, xc + 0.085, y1 + 0.02)
        cuts("mcon", xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06, 0.17, 0.36)
        box("m1", xc - 0.13, y0, xc + 0.13, y1)
    gates = [snap(x0 + sd + i * pitch) for i in range(nf)]
    low = y0 - (0.57 if "bottom" in bars or ext else 0.13)
    high = y1 + (0.57 if "top" in bars or ext else 0.13)
    for gx in gates:
        box("poly", gx, low, gx + l, high)
    device = {"x0": snap(x0), "x1": snap(x1), "y0": snap(y0), "y1": snap(y1), "strips": strips}
    for side in bars:
        base = y1 + 0.2 if side == "top" else y0 - 0.57
        left, right = gates[0], gates[-1] + l
        if right - left < 0.37:
            middle = (left + right) / 2
            left, right = middle - 0.185, middle + 0.185
        box("poly", left, base, right, base + 0.37)
        cuts("licon", left + 0.08, base + 0.1, right - 0.08, base + 0.27, 0.17, 0.34)
        box("npc", left - 0.05, base, right + 0.05, base + 0.37)
        box("li", left, base + 0.1, right, base + 0.27)
        cuts("mcon", left + 0.06, base + 0.1, right - 0.06, base + 0.27, 0.17, 0.36)
        device[side] = box("m1", left, base + 0.07, right, base + 0.3)
    return device


# met2 bus over a device, with a via1 column on each listed strip
def bus(device, strips, y0, y1, x0=None, x1=None):
    box("m2", device["x0"] if x0 is None else x0, y0, device["x1"] if x1 is None else x1, y1)
    for j in strips:
        xc = device["strips"][j]
        cuts("via1", xc - 0.075, y0 + 0.085, xc + 0.075, y1 - 0.085, 0.15, 0.32)


# tap strip with its contacts up to met1
def tap(x0, y0, x1, y1, ntype):
    box("tap", x0, y0, x1, y1)
    box("nsdm" if ntype else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.34)
    box("li", x0, y0, x1, y1)
    cuts("mcon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, 0.17, 0.36)
    box("m1", x0, y0, x1, y1)


# unit MIM capacitors on one shared bottom plate
def mim(x0, y0, nx, ny, unit=5.6, gap=1.0):
    width = nx * unit + (nx - 1) * gap + 0.4
    height = ny * unit + (ny - 1) * gap + 0.4
    box("m3", x0, y0, x0 + width, y0 + height)
    for i in range(nx):
        for j in range(ny):
            cx = x0 + 0.2 + i * (unit + gap)
            cy = y0 + 0.2 + j * (unit + gap)
            box("capm", cx, cy, cx + unit, cy + unit)
            cuts("via3", cx + 0.3, cy + 0.3, cx + unit - 0.3, cy + unit - 0.3, 0.2, 0.4)
    return box("m4", x0 + 0.4, y0 + 0.4, x0 + width - 0.4, y0 + height - 0.4)


# High-resistance poly resistor, horizontal, with met1 end pads. Magic adds its contacts'
# 0.08 um overlaps back to the marked body, so the marker is drawn at the schematic's l.
def resistor(x0, yc, body=20.0):
    end = 2.08
    x1 = x0 + 2 * end + body
    box("poly", x0, yc - 0.175, x1, yc + 0.175)
    box("polyres", x0 + end, yc - 0.175, x1 - end, yc + 0.175)
    box("psdm", x0 - 0.11, yc - 0.285, x1 + 0.11, yc + 0.285)
    box("npc", x0 - 0.095, yc - 0.27, x1 + 0.095, yc + 0.27)
    box("rpm", x0 - 0.2, yc - 0.635, x1 + 0.2, yc + 0.635)
    for a, b in ((x0, x0 + end), (x1 - end, x1)):
        inner = (a + 0.08, b) if a == x0 else (a, b - 0.08)
        box("licon", inner[0], yc - 0.095, inner[1], yc + 0.095)
        box("li", a, yc - 0.175, b, yc + 0.175)
        cuts("mcon", a + 0.06, yc - 0.085, b - 0.06, yc + 0.085, 0.17, 0.36)
        box("m1", a, yc - 0.175, b, yc + 0.175)


# static inverter: ptap rail, nmos, pmos in its own n-well, ntap rail
def inverter(x0, y0, rail_left, rail_right):
    nmos = mos(x0, y0, 0.5, 0.15, 1, False, False, bars=())
    mos(x0, y0 + 1.5, 1.0, 0.15, 1, True, False, bars=())
    box("poly", x0 + 0.34, y0 + 0.5, x0 + 0.49, y0 + 1.5)
    gate_y = y0 + 1.0
    box("poly", x0 + 0.05, gate_y - 0.165, x0 + 0.49, gate_y + 0.165)
    box("licon", x0 + 0.1, gate_y - 0.085, x0 + 0.27, gate_y + 0.085)
    box("npc", x0, gate_y - 0.185, x0 + 0.37, gate_y + 0.185)
    box("li", x0 - 0.6, gate_y - 0.085, x0 + 0.35, gate_y + 0.085)
    box("mcon", x0 - 0.6, gate_y - 0.085, x0 - 0.43, gate_y + 0.085)
    box("m1", x0 - 0.66, gate_y - 0.115, x0 - 0.37, gate_y + 0.115)
    drain = nmos["strips"][1]
    box("li", drain - 0.085, y0, drain + 0.085, y0 + 1.5)
    box("m1", drain - 0.13, y0, drain + 0.13, y0 + 2.5)
    source = nmos["strips"][0]
    box("li", source - 0.085, y0 - 0.4, source + 0.085, y0)
    box("m1", source - 0.13, y0 - 0.4, source + 0.13, y0)
    box("li", source - 0.085, y0 + 2.5, source + 0.085, y0 + 2.9)
    box("m1", source - 0.13, y0 + 2.5, source + 0.13, y0 + 2.9)
    tap(rail_left, y0 - 0.9, rail_right, y0 - 0.4, False)
    tap(rail_left, y0 + 2.9, rail_right, y0 + 3.4, True)
    box("nwell", rail_left - 0.2, y0 + 1.0, rail_right + 0.2, y0 + 3.58)


# Cross-coupled pair. Each unit is two fingers around its own drain, and units share sources.
# A dummy at each end gives the outer fingers the same neighbours as the inner ones. Each unit's
# gates are bridged in poly and strapped at both ends, which halves the gate resistance.
def pair(x0, y0, w, pattern):
    fingers = 2 * len(pattern) + 2
    device = mos(x0, y0, w, 0.15, fingers, False, True, bars=(), ext=True)
    strips = device["strips"]
    first, last = x0 + 0.34, x0 + 0.34 + (fingers - 1) * 0.49
    for side, edge, sign in (("top", y0 + w, 1), ("bottom", y0, -1)):
        def level(a, b):
            return sorted((edge + sign * a, edge + sign * b))
        bridge = level(0.2, 0.57)
        contact = level(0.3, 0.47)
        box("npc", x0 + 0.1, bridge[0], device["x1"] - 0.1, bridge[1])

        # tie each dummy's gate to its outer strip
        for gx, outer in ((first, strips[0]), (last, strips[-1])):
            pad = (gx - 0.19, gx + 0.15) if outer < gx else (gx, gx + 0.34)
            box("poly", pad[0], bridge[0], pad[1], bridge[1])
            hole = (pad[0] + 0.05, pad[0] + 0.22) if outer < gx else (pad[1] - 0.22, pad[1] - 0.05)
            box("licon", hole[0], contact[0], hole[1], contact[1])
            reach = (min(hole[0] - 0.08, outer - 0.085), max(hole[1] + 0.08, outer + 0.085))
            box("li", reach[0], contact[0], reach[1], contact[1])
            box("li", outer - 0.085, edge, outer + 0.085, contact[1] if sign > 0 else contact[0])

        # strap A units on the inner bus and B units on the outer one
        for k, unit in enumerate(pattern):
            left = x0 + 0.34 + (1 + 2 * k) * 0.49
            xd = strips[2 + 2 * k]
            box("poly", left, bridge[0], left + 0.64, bridge[1])
            box("licon", xd - 0.085, contact[0], xd + 0.085, contact[1])
            box("li", xd - 0.165, contact[0], xd + 0.165, contact[1])
            box("mcon", xd - 0.085, contact[0], xd + 0.085, contact[1])
            reach, middle = (1.25, 1.0) if unit == "A" else (1.95, 1.7)
            stub = level(0.24, reach)
            box("m1", xd - 0.13, stub[0], xd + 0.13, stub[1])
            via = level(middle - 0.075, middle + 0.075)
            box("via1", xd - 0.075, via[0], xd + 0.075, via[1])
        device[side + "_a"] = level(0.75, 1.25)
        device[side + "_b"] = level(1.45, 1.95)
    third = snap((w - 0.4) / 3)
    device["drain_b"] = (y0, y0 + third)
    device["source"] = (y0 + third + 0.2, y0 + w - third - 0.2)
    device["drain_a"] = (y0 + w - third, y0 + w)
    device["a_strips"] = [2 + 2 * k for k, unit in enumerate(pattern) if unit == "A"]
    device["b_strips"] = [2 + 2 * k for k, unit in enumerate(pattern) if unit == "B"]
    device["s_strips"] = [0, fingers] + list(range(1, fingers, 2))
    return device


# pair wiring: A drains and B gates to the left strap (outp), the others to the right (outn)
def pair_wiring(device, source_x0, source_x1):
    x0, x1 = device["x0"], device["x1"]
    left = (x0 - 1.4, x0 - 0.6)
    right = (x1 + 0.6, x1 + 1.4)
    bus(device, device["a_strips"], *device["drain_a"], x0=left[0])
    bus(device, device["b_strips"], *device["drain_b"], x1=right[1])
    bus(device, device["s_strips"], *device["source"], x0=source_x0, x1=source_x1)
    for side in ("top", "bottom"):
        a_low, a_high = device[side + "_a"]
        b_low, b_high = device[side + "_b"]
        box("m2", x0, a_low, right[1], a_high)
        box("m2", left[0], b_low, x1, b_high)
        stack(right[0], a_low, right[1], a_high, "m2", "m3")
        stack(left[0], b_low, left[1], b_high, "m2", "m3")
    stack(left[0], device["drain_a"][0], left[1], device["drain_a"][1], "m2", "m3")
    stack(right[0], device["drain_b"][0], right[1], device["drain_b"][1], "m2", "m3")
    low, high = device["bottom_b"][0], device["top_b"][1]
    box("m3", left[0], low, left[1], high)
    box("m3", right[0], low, right[1], high)
    return left, right



# Floorplan, in um: the tank's axis is x = 0 and the coil's ports sit on the top edge (y = TOP).
# From the top down: tail PMOS in the vcore well, cross-coupled NMOS, xpad, then the bank.
UNIT = 11.94
UNIT_X = (-10.67 - 2 * UNIT, -10.67 - UNIT)
EDGE = 10.67 + 2 * UNIT
TOP = 3.5
SPINE = (15.0, 19.0)
OUTP_H = (-37.6, -36.1)
OUTN_H = (-40.0, -38.5)
VDD_X = (-8.5, -7.7)
VSS_X = (7.7, 8.5)


# One Gm cell, drawn left of the axis. The cells on the right are its mirror image, so the
# four load outp and outn alike and switch in without skewing the tank.
def gm_cell(ua, index):
    def at(v):
        return ua + v

    # draw the tail segment in two rows of the core tail's 4 um x 0.5 um finger
    for y1 in (-1.4, -6.6):
        tail = mos(at(2.3), y1 - 4, 4, 0.5, 10, True, True)
        bus(tail, range(0, 11, 2), y1 - 4, y1 - 2.1, x0=at(0), x1=at(12.44))
        bus(tail, range(1, 11, 2), y1 - 1.9, y1)
        for column in (0, 11.94):
            stack(at(column), y1 - 4, at(column + 0.5), y1 - 2.1, "m1", "m2")
        box("m1", at(0.9), tail["top"][1], tail["top"][0], tail["top"][3])
        stack(at(0.9), y1 - 0.2, at(1.7), y1 + 0.5, "m1", "m3")
        stack(at(8.6), y1 - 1.9, at(9.4), y1, "m2", "m3")
    box("m3", at(0.9), -6.8, at(1.7), 1.1)
    stack(at(0.9), 0.3, at(1.7), 1.1, "m3", "m4")

    # draw the drain-side switch with its gate facing the inverter
    switch = mos(at(2.3), -16.5, 5, 0.35, 6, True, True, bars=("bottom",))
    bus(switch, range(0, 7, 2), -16.5, -14.1, x1=at(9.4))
    bus(switch, range(1, 7, 2), -13.9, -11.5, x1=at(10.7))
    stack(at(8.6), -16.5, at(9.4), -14.1, "m2", "m3")
    box("m3", at(8.6), -16.5, at(9.4), -3.3)
    stack(at(9.9), -13.9, at(10.7), -11.5, "m2", "m3")
    box("m3", at(9.9), -13.9, at(10.7), TOP)
    stack(at(9.9), 1.5, at(10.7), TOP, "m3", "m4")
    stack(at(3.33), -17.45, at(4.1), -16.77, "m1", "m3")

    # run cell_off up to the switch and gm_en down to the footer
    inverter(at(2.8), -23.3, at(0), at(5.0))
    stack(at(3.33), -22.6, at(4.1), -22.0, "m1", "m3")
    box("m3", at(3.33), -22.6, at(4.1), -16.77)
    stack(at(1.4), -22.6, at(2.43), -22.0, "m1", "m3")
    stack(at(4.5), -20.4, at(5.0), -19.9, "m1", "m4")
    tap(at(0), -33.5, at(0.5), -24.2, False)

    # draw the cross-coupled segment as an interdigitated AB pair
    segment = pair(at(4.0), -40.1, 3.5, "AB")
    left, right = pair_wiring(segment, segment["x0"], at(10.0))
    stack(left[0], OUTP_H[0], left[1], OUTP_H[1], "m3", "m4")
    stack(right[0], OUTN_H[0], right[1], OUTN_H[1], "m3", "m4")

    # draw the footer under the segment and join cell_foot
    footer = mos(at(4.0), -46.7, 4, 0.15, 6, False, False, bars=("bottom",))
    bus(footer, range(0, 7, 2), -46.7, -44.8, x0=at(0), x1=at(12.44))
    bus(footer, range(1, 7, 2), -44.6, -42.7, x1=at(10.0))
    for column in (0, 11.94):
        stack(at(column), -46.7, at(column + 0.5), -44.8, "m1", "m2")
    stack(at(9.2), -44.6, at(10.0), -42.7, "m2", "m3")
    stack(at(9.2), segment["source"][0], at(10.0), segment["source"][1], "m2", "m3")
    box("m3", at(9.2), -44.6, at(10.0), segment["source"][1])
    box("m1", at(1.4), footer["bottom"][1], footer["bottom"][0], footer["bottom"][3])
    stack(at(1.4), -47.65, at(2.2), -46.97, "m1", "m3")
    box("m3", at(1.4), -47.65, at(2.2), -22.0)
    label("m3", "gm_en%d" % index, at(1.8), -30.0)


def core_column():
    # place the diode-connected replicas beside the tail they copy
    reference = mos(-4.0, -5.4, 4, 0.5, 2, True, True)
    fixed = mos(2.0, -5.4, 4, 0.5, 1, True, True)
    for device in (reference, fixed):
        xc = device["strips"][1]
        box("m1", xc - 0.13, device["y1"], xc + 0.13, device["y1"] + 0.3)
    bus(reference, (0, 2), -5.4, -3.5, x0=-10.67)
    bus(fixed, (0,), -5.4, -3.5, x1=10.67)
    stack(-10.67, -5.4, -10.17, -3.5, "m1", "m2")
    stack(10.17, -5.4, 10.67, -3.5, "m1", "m2")
    box("m1", -5.0, reference["top"][1], reference["top"][0], reference["top"][3])
    stack(-5.0, -1.6, -4.2, -0.9, "m1", "m3")
    box("m3", -5.0, -1.6, -4.2, 1.1)
    stack(-5.0, 0.3, -4.2, 1.1, "m3", "m4")
    box("m1", fixed["top"][0], fixed["top"][1], 4.3, fixed["top"][3])
    stack(3.5, -1.6, 4.3, -0.9, "m1", "m3")
    box("m3", 3.5, -1.6, 4.3, TOP)
    label("m3", "fixed_bias", 3.9, TOP - 0.5)

    # draw the core tail as five rows of 20 fingers, drains to ct on the axis
    for row in range(5):
        y1 = -6.6 - 5.2 * row
        tail = mos(-8.57, y1 - 4, 4, 0.5, 20, True, True)
        bus(tail, range(0, 21, 2), y1 - 4, y1 - 2.1, x0=-10.67, x1=10.67)
        bus(tail, range(1, 21, 2), y1 - 1.9, y1)
        for column in (-10.67, 10.17):
            stack(column, y1 - 4, column + 0.5, y1 - 2.1, "m1", "m2")
        stack(-0.6, y1 - 1.9, 0.6, y1, "m2", "m3")
        box("m1", -9.67, tail["top"][1], 9.67, tail["top"][3])
        for x in (-9.67, 8.87):
            stack(x, y1 - 0.2, x + 0.8, y1 + 0.5, "m1", "m3")
    for x in (-9.67, 8.87):
        box("m3", x, -27.6, x + 0.8, TOP)
    label("m3", "core_bias", -9.27, TOP - 0.5)
    box("m3", -0.6, -29.3, 0.6, TOP)
    stack(-0.6, 1.5, 0.6, TOP, "m3", "m4")

    # Draw the core pair as a common-centroid ABBABAAB array (A = xpair_p), which is also its own
    # mirror with A and B exchanged, so both halves share gradients and outp and outn stay balanced.
    core = pair(-4.58, -40.6, 4, "ABBABAAB")
    left, right = pair_wiring(core, -7.08, 7.08)
    for x in (-7.08, 6.58):
        stack(x, core["source"][0], x + 0.5, core["source"][1], "m1", "m2")
    stack(left[0], OUTP_H[0], left[1], OUTP_H[1], "m3", "m4")
    stack(right[0], OUTN_H[0], right[1], OUTN_H[1], "m3", "m4")


def wells_and_taps():
    # Draw the vcore well for every PMOS on the oscillator supply (tails, replicas, switches),
    # with tap walls between the cells. The inverters get their own vdd wells.
    box("nwell", -EDGE - 0.18, -18.38, EDGE + 0.18, 0.18)
    box("nwell", -10.85, -32.48, 10.85, 0.18)
    tap(-EDGE, -0.5, EDGE, 0, True)
    for sign in (-1, 1):
        for x in (-EDGE, UNIT_X[1]):
            x0 = x if sign < 0 else -x - 0.5
            tap(x0, -17.7, x0 + 0.5, -0.5, True)
        x0 = -10.67 if sign < 0 else 10.17
        tap(x0, -31.8, x0 + 0.5, -0.5, True)
        a, b = sorted((sign * EDGE, sign * 10.67))
        tap(a, -18.2, b, -17.7, True)
    tap(-10.67, -32.3, 10.67, -31.8, True)
    label("m1", "vcore", -EDGE + 1.0, -0.25)

    # Frame the NMOS band in substrate taps, with a guard ring of its own around the core pair
    # to keep the footers' and switches' substrate noise off the tank's gates.
    tap(-EDGE, -34.0, EDGE, -33.5, False)
    tap(-EDGE, -48.3, EDGE, -47.8, False)
    for x in (-EDGE, UNIT_X[1], -10.67, 10.17, -UNIT_X[1] - 0.5, EDGE - 0.5):
        tap(x, -47.8, x + 0.5, -34.0, False)
    for x in (-7.08, 6.58):
        tap(x, -43.15, x + 0.5, -34.0, False)
    tap(-7.08, -43.65, 7.08, -43.15, False)
    label("m1", "vss", -EDGE + 1.0, -33.75)


# xpad on the axis, top plate to outp on the left and bottom plate to outn on the right
def fixed_capacitor():
    mim(-3.45, -58.6, 1, 1, unit=6.5)
    box("m4", -SPINE[1], -57.0, -3.05, -53.3)
    stack(-SPINE[1], -57.0, -SPINE[0], -53.3, "m4", "m5")
    box("m3", 3.45, -57.0, 7.0, -53.3)
    # join the bottom plate to outn
    stack(5.8, -57.0, 7.0, -53.3, "m3", "m4")
    box("m4", 5.8, -57.0, SPINE[1], -53.3)
    stack(SPINE[0], -57.0, SPINE[1], -53.3, "m4", "m5")


# One bank bit: 1, 2, 4 or 8 unit MIMs a side, mirrored about the axis so that outp and outn
# see equal wiring, with the differential switch on the axis between the two plates.
def bank_bit(bit, yt):
    rows = 2 if bit == 3 else 1
    fingers = (8, 16, 32, 64)[bit] // rows
    half = (fingers * 0.49 + 0.34) / 2

    # place the inverter on top, band in on the left, band_off out to the right
    inverter(0.0, yt - 3.9, VDD_X[0], VSS_X[1])
    gate_y = yt - 2.9
    stack(VDD_X[0], yt - 1.0, VDD_X[1], yt - 0.5, "m1", "m3")
    stack(VSS_X[0], yt - 4.8, VSS_X[1], yt - 4.3, "m1", "m3")
    stack(-1.3, gate_y - 0.2, -0.37, gate_y + 0.2, "m1", "m2")
    stack(0.53, gate_y - 0.2, 1.2, gate_y + 0.2, "m1", "m2")
    box("m2", 0.53, gate_y - 0.2, 11.3, gate_y + 0.2)
    stack(10.7, gate_y - 0.2, 11.3, gate_y + 0.2, "m2", "m3")

    # draw the switch rows, bank_p on the lower bus to the left, bank_n on the upper to the right
    for row in range(rows):
        y1 = yt - 5.7 - 5.2 * row
        switch = mos(-half, y1 - 4, 4, 0.15, fingers, False, False)
        bus(switch, range(1, fingers + 1, 2), y1 - 4, y1 - 2.1, x0=-14.05)
        bus(switch, range(0, fingers + 1, 2), y1 - 1.9, y1, x1=14.05)
        stack(-14.05, y1 - 4, -12.9, y1 - 2.1, "m2", "m3")
        stack(12.9, y1 - 1.9, 14.05, y1, "m2", "m3")
        box("m1", -half - 0.6, switch["top"][1], switch["top"][0], switch["top"][3])
        if row == 0:
            stack(-1.3, y1 + 0.27, -0.7, y1 + 0.7, "m1", "m2")
            box("m2", -1.3, y1 + 0.27, -0.7, gate_y + 0.2)
            label("m2", "band%d" % bit, -1.0, y1 + 1.0)
    bottom = yt - 5.7 - 5.2 * (rows - 1) - 4
    if rows == 2:
        box("m1", -half - 0.6, bottom + 4 + 0.27, -half - 0.34, yt - 5.7 + 0.5)
    tap(VDD_X[0], bottom - 0.9, VSS_X[1], bottom - 0.4, False)
    stack(VSS_X[0], bottom - 0.9, VSS_X[1], bottom - 0.4, "m1", "m3")

    # draw the bias resistors with bank ends outward and band_off ends joined underneath
    upper, lower = bottom - 2.035, bottom - 4.235
    resistor(-12.5, upper)
    resistor(-11.66, lower)
    stack(-12.5, upper - 0.175, -12.0, upper + 0.175, "m1", "m2")
    box("m2", -12.5, upper - 0.175, -12.0, bottom + 1.0)
    stack(12.0, lower - 0.175, 12.5, lower + 0.175, "m1", "m2")
    box("m2", 12.0, lower - 0.175, 12.5, bottom + 3.0)
    stack(10.8, upper - 0.175, 11.3, upper + 0.175, "m1", "m2")
    stack(10.7, upper - 0.25, 11.3, upper + 0.25, "m2", "m3")
    box("m3", 10.7, upper - 0.25, 11.3, gate_y + 0.2)
    box("m2", 10.8, lower - 1.2, 11.3, upper)
    stack(-11.3, lower - 0.175, -10.8, lower + 0.175, "m1", "m2")
    box("m2", -11.3, lower - 1.2, -10.8, lower)
    box("m2", -11.3, lower - 1.2, 11.3, lower - 0.8)

    # place the unit capacitors and land their top plates on the spines
    nx, ny = ((1, 1), (2, 1), (4, 1), (4, 2))[bit]
    width = nx * 5.6 + (nx - 1) * 1.0 + 0.4
    y0 = yt - 15.1 if bit == 3 else yt - 9.9
    for sign, name in ((-1, "bank_p%d" % bit), (1, "bank_n%d" % bit)):
        x0 = -14.0 - width if sign < 0 else 14.0
        top = mim(x0, y0, nx, ny)
        spine = sorted((sign * SPINE[0], sign * SPINE[1]))
        stack(spine[0], top[1], spine[1], top[3], "m4", "m5")
        label("m3", name, x0 + 0.3 if sign < 0 else x0 + width - 0.3, y0 + 0.3)
    return lower - 1.5, y0


def main(path):
    print("vco_core: drawing wells and taps")
    wells_and_taps()

    print("vco_core: drawing the Gm cells")
    for index, ua in enumerate(UNIT_X):
        first = {name: len(items) for name, items in shapes.items()}
        gm_cell(ua, index)
        for name, items in shapes.items():
            for x0, y0, x1, y1 in items[first[name]:]:
                items.append((-x1, y0, -x0, y1))
        for layer, text, x, y in [entry for entry in labels if entry[1] == "gm_en%d" % index]:
            labels.append((layer, "gm_en%d" % (3 - index), -x, y))

    print("vco_core: drawing the core tail, replicas and pair")
    core_column()

    print("vco_core: drawing xpad and the bank")
    fixed_capacitor()
    yt = -62.5
    for bit in (3, 2, 1, 0):
        yt, lowest = bank_bit(bit, yt)
        yt -= 0.5

    # Run outp and outn on 4 um met5 spines from the coil's ports down over the bank plates,
    # with met4 rails across the pairs. ct and cell_bias run on met4 under the top edge.
    print("vco_core: drawing the tank wiring")
    for sign, name, rail in ((-1, "outp", OUTP_H), (1, "outn", OUTN_H)):
        spine = sorted((sign * SPINE[0], sign * SPINE[1]))
        box("m5", spine[0], lowest, spine[1], TOP)
        box("m4", -EDGE, rail[0], EDGE, rail[1])
        stack(spine[0], rail[0], spine[1], rail[1], "m4", "m5")
        label("m5", name, sign * 17.0, TOP - 1.0)
    box("m4", -25.0, 1.5, 25.0, TOP)
    label("m4", "ct", 0.0, 2.5)
    box("m4", -EDGE + 0.9, 0.3, EDGE - 0.9, 1.1)
    label("m4", "cell_bias", -EDGE + 1.3, 0.7)

    # feed vdd and vss to the bank along the axis
    box("m4", -EDGE, -20.4, EDGE, -19.9)
    stack(VDD_X[0], -20.4, VDD_X[1], -19.9, "m3", "m4")
    label("m4", "vdd", -EDGE + 1.0, -20.15)
    box("m3", VDD_X[0], lowest - 0.7, VDD_X[1], -19.9)
    box("m3", VSS_X[0], lowest - 0.7, VSS_X[1], -34.0)
    stack(VSS_X[0], -34.0, VSS_X[1], -33.5, "m1", "m3")
    stack(VSS_X[0], -48.3, VSS_X[1], -47.8, "m1", "m3")

    print("vco_core: writing %s" % path)
    write(path)


# fill gaps under 0.4 um between implant shapes of one kind, which would break the spacing rule
def bridged(rects, gap=0.4):
    rects = sorted(set(rects))
    extra = []
    for i, a in enumerate(rects):
        for b in rects[i + 1:]:
            if b[0] - a[2] >= gap:
                break
            dx = max(a[0], b[0]) - min(a[2], b[2])
            dy = max(a[1], b[1]) - min(a[3], b[3])
            if (dx > 0 and dy > 0 and dx * dx + dy * dy >= gap * gap) or dx >= gap or dy >= gap:
                continue
            if dx > 0 or dy > 0:
                extra.append((min(a[2], b[2]) if dx > 0 else max(a[0], b[0]),
                              min(a[3], b[3]) if dy > 0 else max(a[1], b[1]),
                              max(a[0], b[0]) if dx > 0 else min(a[2], b[2]),
                              max(a[1], b[1]) if dy > 0 else min(a[3], b[3])))
    polygons = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in rects + extra]
    return gdstk.boolean(polygons, [], "or")


def write(path):
    library = gdstk.Library("vco_core", unit=1e-6, precision=1e-9)
    cell = library.new_cell("vco_core")
    merged = {}
    for name in ("nsdm", "psdm", "lvtn"):
        merged[name] = bridged(shapes[name])
    merged["nsdm"] = gdstk.boolean(merged["nsdm"], merged["psdm"], "not")
    for name, rects in shapes.items():
        layer, datatype = LAYER[name]
        if name in merged:
            polygons = merged[name]
        else:
            polygons = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in set(rects)]
            if name in ("nwell", "diff", "tap", "poly", "li", "m1", "m2", "m3", "m4", "m5",
                        "npc", "rpm", "polyres", "capm"):
                polygons = gdstk.boolean(polygons, [], "or")
        for polygon in polygons:
            polygon.layer, polygon.datatype = layer, datatype
            cell.add(polygon)
    for layer, text, x, y in labels:
        number, texttype = TEXT[layer]
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1])
