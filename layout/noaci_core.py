# ============================================================================
# noaci_core.py    Drawn core: input chopper, pair and trim DAC
# ============================================================================

import math
import os

import pya

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0),
    "nwell": (31, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal1.text": (8, 25), "metal3.text": (30, 25),
}


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def place(cell, child, x, y, rotation=0, mirror=False):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, mirror, x, y)))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, name, x, y):
    rect(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(cell, name, text, x, y):
    cell.shapes(layer(cell.layout(), name)).insert(pya.DText(text, x, y))


# ----------------------------------------------------------------------------
# Trim DAC unit array
# ----------------------------------------------------------------------------

ROWS, COLUMNS = 3, 49
PITCH_X, PITCH_Y = 2.5, 52.4
ARRAY_X = 3.0
BITS = 7
TRIMS = [f"trim{k}{suffix}" for k in range(BITS) for suffix in ("", "b")]
BUS_NETS = ["vdd", "sum"] + TRIMS + ["vdac", "vss"]
BUS_Y = {net: 48.0 - 2.6 * i for i, net in enumerate(BUS_NETS)}
RISER_NETS = ["vdd", "vdac", "sum"] + TRIMS
PAD_NETS = ["vdac", "sum"] + TRIMS


def draw_dac_array(layout, cell):
    # bit-to-position map
    # Pairs of positions p and its mirror are dealt out in raster order of the lower half; each
    # role takes its n pairs at the slots nearest (j + 0.5) / n of the way, so no role clusters.
    counts = {f"bit{k}": 2 ** (k - 1) for k in range(1, BITS)}
    counts.update(ref=8, spare=2)
    deal = sorted(((j + 0.5) / n, -n, name) for name, n in counts.items() for j in range(n))
    positions = ROWS * COLUMNS
    role = {positions // 2: "bit0"}
    for p, (_, _, name) in enumerate(deal):
        role[p] = role[positions - 1 - p] = name

    sink = pcell(layout, "nmos", w="1u", l="50u", ng="1")
    switch = pcell(layout, "nmos", w="0.5u", l="0.5u", ng="1")
    tie = pcell(layout, "ptap1", w="0.3u", l="50u")
    riser_x = {net: ARRAY_X + PITCH_X * (COLUMNS + 1) + 2.0 + 0.8 * i for i, net in enumerate(RISER_NETS)}
    right = riser_x[RISER_NETS[-1]] + 1.0
    top = PITCH_Y * (ROWS + 1) + 50.68



    # units and dummies
    # Sink active spans x -0.45..0.55 and y 0..50.68 of the unit origin; its tie column runs at
    # x -1.2..-0.9, and the switches sit above the drain with the on switch at x 0..0.5.
    for row in range(ROWS + 2):
        for column in range(COLUMNS + 2):
            x = ARRAY_X + PITCH_X * column
            y = PITCH_Y * row
            inside = 0 < row <= ROWS and 0 < column <= COLUMNS
            name = role[(row - 1) * COLUMNS + column - 1] if inside else "dummy"
            place(cell, sink, x + 0.55, y, rotation=1)
            place(cell, tie, x - 1.2, y + 0.2)

            # dummy: gate and drain strapped to the source rail
            if name in ("dummy", "spare"):
                rect(cell, "gatpoly", x + 0.62, y + 0.34, x + 0.92, y + 0.64)
                rect(cell, "cont", x + 0.69, y + 0.41, x + 0.85, y + 0.57)
                rect(cell, "metal1", x + 0.615, y, x + 0.925, y + 0.645)
                rect(cell, "metal1", x - 0.1, y, x + 0.2, y + 50.61)
                continue

            if name == "ref":
                drain, on, off = "vdac", "vdd", "vss"
            else:
                k = name[3:]
                drain, on, off = "sum", f"trim{k}", f"trim{k}b"

            # sink gate to vdac bus
            gate_y = y + BUS_Y["vdac"]
            rect(cell, "gatpoly", x + 0.62, gate_y - 0.15, x + 0.92, gate_y + 0.15)
            rect(cell, "cont", x + 0.69, gate_y - 0.08, x + 0.85, gate_y + 0.08)
            rect(cell, "metal1", x + 0.615, gate_y - 0.155, x + 0.925, gate_y + 0.155)
            rect(cell, "metal2", x + 0.58, gate_y - 0.19, x + 0.96, gate_y + 0.19)
            via(cell, "via1", x + 0.77, gate_y)
            via(cell, "via2", x + 0.77, gate_y)

            # switches and mid node
            place(cell, switch, x + 0.5, y + 50.9, rotation=1)
            place(cell, switch, x + 1.54, y + 50.9, rotation=1)
            rect(cell, "metal1", x - 0.45, y + 50.45, x + 1.54, y + 51.13)
            rect(cell, "gatpoly", x - 0.37, y + 51.34, x - 0.1, y + 51.64)
            rect(cell, "gatpoly", x + 1.64, y + 51.34, x + 1.91, y + 51.64)
            rect(cell, "cont", x - 0.3, y + 51.41, x - 0.14, y + 51.57)
            rect(cell, "cont", x + 1.68, y + 51.41, x + 1.84, y + 51.57)
            rect(cell, "metal1", x - 0.375, y + 51.335, x - 0.065, y + 51.645)
            rect(cell, "metal1", x + 1.605, y + 51.335, x + 1.915, y + 51.645)
            rect(cell, "metal1", x, y + 51.83, x + 0.5, y + 52.13)
            rect(cell, "metal1", x + 1.04, y + 51.83, x + 1.54, y + 52.13)

            # stubs down to the buses
            for offset, net, start in ((-0.22, on, 51.49), (0.25, drain, 51.98), (1.29, "vdd", 51.98), (1.76, off, 51.49)):
                stub_x, bus_y = x + offset, y + BUS_Y[net]
                via(cell, "via1", stub_x, y + start)
                rect(cell, "metal2", stub_x - 0.1, bus_y - 0.145, stub_x + 0.1, y + start + 0.145)
                via(cell, "via2", stub_x, bus_y)

    # vss rails and strap
    # Each row's source rail joins the left strap through a stacked pad, and the tie columns
    # reach the rail, so the substrate, the sources and the vss buses are one net.
    rail_end = ARRAY_X + PITCH_X * (COLUMNS + 1) + 1.0
    for row in range(ROWS + 2):
        y = PITCH_Y * row
        rect(cell, "metal1", 0.2, y, rail_end, y + 0.3)
        rect(cell, "metal1", 0.2, y, 2.0, y + 0.5)
        rect(cell, "metal2", 0.2, y, 2.0, y + 0.5)
        for via_x in (0.4, 1.2):
            via(cell, "via1", via_x, y + 0.25)
            via(cell, "via2", via_x + 0.4, y + 0.25)
    strap = pya.DBox(0, 0, 2.0, top)
    rect(cell, "metal3", strap.left, strap.bottom, strap.right, strap.top)

    # row buses
    for row in range(1, ROWS + 1):
        for net, bus_y in BUS_Y.items():
            y = PITCH_Y * row + bus_y
            if net == "vss":
                rect(cell, "metal3", 0, y - 0.3, rail_end, y + 0.3)
                continue
            rect(cell, "metal3", ARRAY_X, y - 0.3, riser_x[net] + 0.25, y + 0.3)
            via(cell, "via2", riser_x[net], y)

    # risers and pads
    pads = {"vss": [strap]}
    highest = PITCH_Y * ROWS
    for net in RISER_NETS:
        x = riser_x[net]
        if net == "vdd":
            pad = pya.DBox(x - 1.0, 0, x + 1.0, 2.0)
            bottom = 0
            for via_y in (0.3, 0.8, 1.3, 1.8):
                via(cell, "via2", x, via_y)
        else:
            pad_y = 5 + 2 * PAD_NETS.index(net)
            pad = pya.DBox(x - 0.25, pad_y - 0.25, right, pad_y + 0.25)
            bottom = pad_y - 0.145
            via(cell, "via2", x, pad_y)
        rect(cell, "metal2", x - 0.15, bottom, x + 0.15, highest + BUS_Y[net] + 0.145)
        rect(cell, "metal3", pad.left, pad.bottom, pad.right, pad.top)
        pads[net] = [pad]
    return pads

# ----------------------------------------------------------------------------
# Trim DAC periphery
# ----------------------------------------------------------------------------

# Antenna diodes. trim0, trim1 and trim2 reach only gates (the bit inverter and 1, 2 or 4 units' on
# switches, 0.45 to 1.2 um^2) and run as Metal3 row buses through all three rows of the unit array, so
# the kit's cumulative ratio is 532, 346 and 211 against Ant.b's 200. A kit dantenna on each line moves
# it to Ant.e (20000). The other way, a Metal4 jump beside each of the 13 gates, would cut the buses at
# 7 units only, so those units would no longer be drawn like the rest, and any later Metal3 link to a
# gate would open the rule again; a diode guards the whole line wherever it runs.
ANTENNA_BITS = (0, 1, 2)
LEFT_NETS = ["vdac", "sum"] + [f"trim{k}{suffix}" for k in range(7) for suffix in ("", "b")]
ANALOG_X = 20.5
RESISTOR_BENDS = 34
# Stripe length for the kit's 899 kohm of a straight 1750 um rppd: (b + 1) * l plus
# 0.727 um per bend. Magic counts the bends longer and reports 1765 um, 0.9% over, inside LVS's 1%.
RESISTOR_STRIPE = "49.29u"


def draw_dac_periph(layout, cell):
    xm = ANALOG_X

    def box(name, x1, y1, x2, y2):
        rect(cell, name, round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3))



    def vertical(name, x, y1, y2, half=0.13):
        box(name, x - half, y1, x + half, y2)

    def horizontal(name, y, x1, x2, half=0.13):
        box(name, x1, y - half, x2, y + half)

    def device(kind, w, l, x, y):
        place(cell, pcell(layout, kind, w=w, l=l, ng="1"), x, y)

    def gate_top(x, y, width, length):
        # one contact on a poly pad past the channel end, at the gate's middle
        # The pad is at least 0.3 wide, so that it encloses the contact on a 0.13 gate.
        center = x + 0.34 + length / 2
        half = max(min(length, 0.5) / 2, 0.15)
        box("gatpoly", center - half, y + width + 0.18, center + half, y + width + 0.70)
        box("cont", center - 0.08, y + width + 0.36, center + 0.08, y + width + 0.52)
        box("metal1", center - 0.15, y + width + 0.29, center + 0.15, y + width + 0.59)

    def gate_bottom(x, y, length):
        center = x + 0.34 + length / 2
        half = min(length, 0.5) / 2
        box("gatpoly", center - half, y - 0.70, center + half, y - 0.18)
        box("cont", center - 0.08, y - 0.52, center + 0.08, y - 0.36)
        box("metal1", center - 0.15, y - 0.59, center + 0.15, y - 0.29)

    def contact_pad(x, y):
        # a source or drain strip is 0.16 wide; widen it where a via lands
        box("metal1", x - 0.11, y - 0.2, x + 0.11, y + 0.2)
        via(cell, "via1", x, y)

    pads = {}

    def pad(net, x1, y1, x2, y2):
        box("metal3", x1, y1, x2, y2)
        pads.setdefault(net, []).append(pya.DBox(x1, y1, x2, y2))

    def antenna_diode(xc):
        # A kit dantenna (N+ in the substrate) under the bit's bottom pad, on the input's Metal2 riser,
        # 0.57 um below the substrate rail, which ties it (LU.b). The PCell's Metal1 ends at its contacts'
        # edges, so a Metal1 box 0.05 um larger goes over it (M1.c1).
        x0, y0 = xc - 0.39, 0.25
        place(cell, pcell(layout, "dantenna", w="0.78u", l="0.78u"), x0, y0)
        box("metal1", x0 + 0.09, y0 + 0.09, x0 + 0.69, y0 + 0.69)
        via(cell, "via1", xc, y0 + 0.5)

    # substrate rail
    place(cell, pcell(layout, "ptap1", w="47.4u", l="0.5u"), 1.0, 1.6)
    box("metal1", 0.8, 1.55, xm + 28.1, 2.15)

    # left pads and their Metal3 lines
    left_y = {net: 5.0 + 2.0 * k for k, net in enumerate(LEFT_NETS)}
    for net, y in left_y.items():
        pad(net, 0.0, y - 0.25, 1.0, y + 0.25)

    # bit inverters, trim7 at the left; each input and output rises on Metal2 to its Metal3 line
    for k in range(8):
        xc = 3.0 + 2.0 * (7 - k)
        ox = xc - 0.15
        device("nmos", "0.5u", "0.13u", ox, 3.0)
        device("pmos", "1u", "0.13u", ox, 4.4)
        box("gatpoly", ox + 0.34, 3.6, ox + 0.47, 4.3)
        box("gatpoly", ox, 3.70, ox + 0.47, 4.0)
        box("cont", ox + 0.07, 3.77, ox + 0.23, 3.93)
        box("metal1", ox, 3.70, ox + 0.30, 4.0)
        box("metal1", ox + 0.07, 1.55, ox + 0.23, 3.5)
        box("metal1", ox + 0.07, 4.4, ox + 0.23, 6.3)
        box("metal1", ox + 0.55, 3.0, ox + 0.77, 5.4)
        via(cell, "via1", xc, 3.85)
        via(cell, "via1", ox + 0.66, 4.9)

        pad(f"trim{k}", xc - 0.25, 0.0, xc + 0.25, 1.0)
        via(cell, "via2", xc, 0.5)
        if k in ANTENNA_BITS:
            antenna_diode(xc)
        top = left_y[f"trim{k}"] if k < 7 else 38.56
        vertical("metal2", xc, 0.3, top + 0.2)
        output_top = left_y[f"trim{k}b"] if k < 7 else 37.33
        vertical("metal2", ox + 0.66, 4.7, output_top + 0.2 if k < 7 else output_top)
        if k < 7:
            via(cell, "via2", xc, left_y[f"trim{k}"])
            horizontal("metal3", left_y[f"trim{k}"], 0.0, xc + 0.25, 0.25)
            via(cell, "via2", ox + 0.66, left_y[f"trim{k}b"])
            horizontal("metal3", left_y[f"trim{k}b"], 0.0, ox + 0.91, 0.25)

    # inverter well and tie
    box("nwell", 2.26, 4.09, 18.34, 7.44)
    place(cell, pcell(layout, "ntap1", w="15.6u", l="1u"), 2.5, 6.2)
    box("metal1", 2.5, 6.25, xm - 0.5, 7.15)

    # sum from its left pad up to the steering sources
    horizontal("metal3", left_y["sum"], 0.0, 1.25, 0.25)
    via(cell, "via2", 1.0, left_y["sum"])
    vertical("metal2", 1.0, left_y["sum"] - 0.2, 41.85)
    via(cell, "via1", 1.0, 41.65)

    # vdd: bottom pad, riser and the well rails
    pad("vdd", 19.0, 0.0, 21.0, 1.0)
    box("metal2", 19.6, 0.2, 20.0, 40.3)
    via(cell, "via2", 19.8, 0.5)
    for y in (6.7, 9.0, 14.4, 40.0):
        via(cell, "via1", 19.8, y)
    box("metal1", xm - 0.9, 6.25, xm - 0.5, 14.87)

    # analog NMOS row: xsense, xfollow, xksense, xkick
    device("nmos", "1u", "2u", xm + 1.0, 3.0)
    device("nmos", "2u", "1u", xm + 5.0, 3.0)
    device("nmos", "1u", "10u", xm + 8.0, 3.0)
    device("nmos", "1u", "0.5u", xm + 19.5, 3.0)
    gate_top(xm + 1.0, 3.0, 1.0, 2.0)
    gate_top(xm + 5.0, 3.0, 2.0, 1.0)
    gate_top(xm + 8.0, 3.0, 1.0, 10.0)
    gate_top(xm + 19.5, 3.0, 1.0, 0.5)
    for x in (xm + 1.07, xm + 8.07):
        box("metal1", x, 1.55, x + 0.16, 3.2)

    # vgs: xsense gate, xfollow source, up to the resistor
    via(cell, "via1", xm + 2.34, 4.44)
    contact_pad(xm + 5.15, 3.5)
    horizontal("metal2", 3.5, xm + 2.21, xm + 5.3)
    vertical("metal2", xm + 2.34, 3.37, 16.72)

    # sense: xsense drain to xfollow gate, up to xfeed and the capacitor
    box("metal1", xm + 3.45, 4.0, xm + 3.61, 5.59)
    box("metal1", xm + 3.45, 5.29, xm + 5.99, 5.59)
    via(cell, "via1", xm + 4.43, 5.44)

    # mirror: xfollow drain to the mirror line
    box("metal1", xm + 6.45, 5.0, xm + 6.61, 6.31)

    # kick: xksense drain to xkick gate, riser to xkup
    box("metal1", xm + 18.45, 4.0, xm + 18.61, 4.59)
    box("metal1", xm + 18.45, 4.29, xm + 20.24, 4.59)
    via(cell, "via1", xm + 18.8, 4.44)
    vertical("metal2", xm + 18.8, 4.29, 13.08)
    horizontal("metal2", 12.95, xm + 18.67, xm + 20.68)

    # vdac: left pad line and its drops
    horizontal("metal3", left_y["vdac"], 0.0, xm + 23.91, 0.25)
    via(cell, "via1", xm + 13.34, 4.44)
    vertical("metal2", xm + 13.34, 4.29, 5.2)
    contact_pad(xm + 19.65, 3.5)
    vertical("metal2", xm + 19.65, 3.3, 5.2)
    for x in (xm + 12.15, xm + 13.34, xm + 16.53, xm + 19.65):
        via(cell, "via2", x, left_y["vdac"])

    # xkick drain to vdd
    contact_pad(xm + 20.53, 3.5)
    vertical("metal2", xm + 20.53, 3.3, 9.1)
    via(cell, "via1", xm + 20.53, 8.9)

    # power-down holds: xhkick, xhvdac, xhsense
    # sense reaches its hold on a Metal3 line at y 7, over the reference row from the sense riser.
    holds = {"kick": xm + 21.5, "vdac": xm + 23.0, "sense": xm + 24.5}
    for net, x in holds.items():
        device("nmos", "0.5u", "0.13u", x, 3.0)
        gate_top(x, 3.0, 0.5, 0.13)
        box("metal1", x + 0.07, 1.55, x + 0.23, 3.2)
        contact_pad(x + 0.66, 3.25)
    enb_x = xm + 22.9
    box("metal1", holds["kick"] + 0.255, 3.79, holds["sense"] + 0.555, 4.09)
    via(cell, "via1", enb_x, 3.94)
    vertical("metal2", enb_x, 0.3, 4.09)
    via(cell, "via2", enb_x, 0.5)
    pad("enb", enb_x - 0.25, 0.0, enb_x + 0.25, 1.0)

    kick_x = holds["kick"] + 0.66
    vertical("metal2", kick_x, 3.05, 13.08)
    horizontal("metal2", 12.95, xm + 20.5, kick_x + 0.13)

    vdac_x = holds["vdac"] + 0.66
    vertical("metal2", vdac_x, 3.05, 5.2)
    via(cell, "via2", vdac_x, left_y["vdac"])

    sense_x = holds["sense"] + 0.66
    vertical("metal2", sense_x, 3.05, 7.2)
    via(cell, "via2", sense_x, 7.0)
    via(cell, "via2", xm + 4.43, 7.0)
    horizontal("metal3", 7.0, xm + 4.18, sense_x + 0.25, 0.25)

    # mirror and share row: xshare1 at i = 3, its drain (left) down to vdac, then the two mirror units;
    # all three sources (right) up to the vdd tie
    y_share = 6.6
    for i in range(3, 6):
        x = xm + 4.0 * i
        device("pmos", "1u", "2u", x, y_share)
        gate_bottom(x, y_share, 2.0)
        box("metal1", x + 2.45, y_share + 1.0, x + 2.61, 8.6)
        if i >= 4:
            box("metal1", x + 0.07, 6.01, x + 0.23, y_share)
    box("metal1", xm + 6.3, 6.01, xm + 21.49, 6.31)
    contact_pad(xm + 12.15, 7.1)
    vertical("metal2", xm + 12.15, 4.85, 7.3)
    place(cell, pcell(layout, "ntap1", w="23u", l="1u"), xm, 8.4)
    box("metal1", xm - 0.9, 8.45, xm + 0.5, 9.35)

    # reference row: xfeed and xptat, gates below on the vbp line. xptat's source is its right strip
    # (down to the vdd tie) and its drain the left one, which rises over the device to the vdac riser.
    y_ref = 10.2
    device("pmos", "1u", "2u", xm + 1.9, y_ref)
    device("pmos", "2u", "4.5u", xm + 6.5, y_ref)
    gate_bottom(xm + 1.9, y_ref, 2.0)
    gate_bottom(xm + 6.5, y_ref, 4.5)
    box("metal1", xm + 1.97, 9.2, xm + 2.13, y_ref)
    box("metal1", xm + 11.45, 9.2, xm + 11.61, y_ref)
    box("metal1", xm + 3.09, 9.61, xm + 9.24, 9.91)
    contact_pad(xm + 4.43, 10.7)
    box("metal1", xm + 6.57, y_ref + 1.8, xm + 6.73, 12.62)
    box("metal1", xm + 6.57, 12.4, xm + 16.64, 12.62)
    contact_pad(xm + 16.53, 12.51)
    vertical("metal2", xm + 16.53, 4.85, 12.71)

    # kick source xkup, gate above, reached from the vbp riser
    y_kick = 12.8
    device("pmos", "0.3u", "20u", xm, y_kick)
    gate_top(xm, y_kick, 0.3, 20.0)
    box("metal1", xm + 8.35, y_kick + 0.59, xm + 10.34, y_kick + 0.89)
    via(cell, "via1", xm + 8.5, y_kick + 0.74)
    box("metal1", xm + 0.07, y_kick + 0.3, xm + 0.23, 14.0)
    box("metal1", xm + 20.38, y_kick - 0.03, xm + 20.68, y_kick + 0.33)
    via(cell, "via1", xm + 20.53, 12.95)
    place(cell, pcell(layout, "ntap1", w="21u", l="1u"), xm, 13.9)
    box("metal1", xm - 0.9, 13.95, xm + 0.5, 14.85)
    box("nwell", xm - 0.35, 6.29, xm + 23.3, 15.14)

    # vbp: bottom pad up to the vbp line
    pad("vbp", xm + 8.25, 0.0, xm + 8.75, 1.0)
    via(cell, "via2", xm + 8.5, 0.5)
    vertical("metal2", xm + 8.5, 0.3, y_kick + 0.89)
    via(cell, "via1", xm + 8.5, 9.76)

    # Vgs resistor, folded by the PCell's own bends
    rx, ry = xm + 2.09, 16.8
    resistor = pcell(layout, "rppd", w="0.5u", l=RESISTOR_STRIPE, b=str(RESISTOR_BENDS), ps="0.18u")
    place(cell, resistor, rx, ry)
    via(cell, "via1", rx + 0.25, ry - 0.28)
    resistor_top = ry + resistor.dbbox().top
    top_edge = math.ceil(resistor_top * 10.0) / 10.0

    # vss strip on the right edge
    right = xm + 28.3
    end_y = resistor_top - 0.33  # the PCell's far contact, 0.33 below its top
    pad("vss", right - 2.0, 1.2, right, end_y + 0.3)
    for x in (right - 1.3, right - 0.7):
        for y in (1.85, end_y):
            via(cell, "via1", x, y)
            via(cell, "via2", x, y)
    box("metal2", right - 1.5, 1.55, right - 0.5, 2.15)
    box("metal1", rx + 23.14, end_y - 0.15, right - 0.2, end_y + 0.15)
    box("metal2", right - 1.5, end_y - 0.2, right - 0.5, end_y + 0.2)

    # sign steering: xsp (gate trim7) and xsn (gate trim7b)
    for x, net in ((6.0, "fp"), (10.0, "fn")):
        device("pmos", "2u", "0.5u", x, 39.0)
        gate_bottom(x, 39.0, 0.5)
        via(cell, "via1", x + 0.59, 38.56)
        box("metal1", x + 0.07, 41.0, x + 0.23, 41.8)
        contact_pad(x + 1.03, 40.0)
        vertical("metal2", x + 1.03, 39.8, top_edge - 0.2)
        via(cell, "via2", x + 1.03, top_edge - 0.5)
        pad(net, x + 0.78, top_edge - 1.0, x + 1.28, top_edge)
    horizontal("metal2", 38.56, 2.87, 6.74)
    horizontal("metal2", 37.2, 3.38, 10.72)
    vertical("metal2", 10.59, 37.07, 38.71)
    box("metal1", 0.85, 41.5, 10.23, 41.8)
    box("nwell", 5.65, 38.65, 13.3, 41.35)
    place(cell, pcell(layout, "ntap1", w="1u", l="2u"), 12.0, 39.0)
    box("metal1", 12.5, 39.8, 20.0, 40.2)

    # MIM capacitor over the resistor: top plate (sense) out through a TopMetal1 tab
    mx, my = xm + 6.03, 18.0
    place(cell, pcell(layout, "cmim", w="15u", l="15u"), mx, my)
    box("topmetal1", mx - 2.4, my + 6.66, mx, my + 8.34)
    box("topvia1", mx - 1.81, my + 7.29, mx - 1.39, my + 7.71)
    for name in ("metal5", "metal4", "metal3", "metal2"):
        box(name, mx - 2.1, my + 7.0, mx - 1.1, my + 8.0)
    for y in (my + 7.25, my + 7.75):
        box("via4", mx - 1.695, y - 0.095, mx - 1.505, y + 0.095)
        box("via3", mx - 1.695, y - 0.095, mx - 1.505, y + 0.095)
        via(cell, "via2", mx - 1.6, y)
    vertical("metal2", xm + 4.43, 5.29, my + 7.5)

    # bottom plate (vss) down to Metal3 and over to the vss strip
    for y in (my + 7.0, my + 7.5, my + 8.0):
        box("via4", mx + 15.205, y - 0.095, mx + 15.395, y + 0.095)
        box("via3", mx + 15.205, y - 0.095, mx + 15.395, y + 0.095)
    box("metal4", mx + 15.1, my + 6.8, mx + 15.5, my + 8.2)
    box("metal3", mx + 15.1, my + 6.8, right - 1.0, my + 8.2)

    return pads

# ----------------------------------------------------------------------------
# Input chopper and pair
# ----------------------------------------------------------------------------

def draw_front(layout, cell):
    axis = 20.0
    lift = 5.5                  # the tail cascode's row, between the tail row and the pair
    nmos_y, pmos_y = 37.7 + lift, 55.3 + lift
    top = pmos_y + 17.2
    clock_y = {"c1": nmos_y - 1.15, "c2": nmos_y - 2.35, "c1b": pmos_y + 13.15, "c2b": pmos_y + 14.35}
    strap_y = {"gp": nmos_y + 12.9, "sum": nmos_y + 14.3, "gn": nmos_y + 15.7}
    shapes = {name: cell.shapes(layer(layout, name)) for name in ("gatpoly", "cont", "metal1")}

    def local(trans, name, x1, y1, x2, y2):
        shapes[name].insert(trans * pya.DBox(x1, y1, x2, y2))

    def square(name, x, y, half):
        rect(cell, name, x - half, y - half, x + half, y + half)

    def via1(x, y):
        square("metal1", x, y, 0.145)
        square("via1", x, y, 0.095)

    def orient(device, x0, y0, width, height, flip_x, flip_y):
        rotation, mirror = (2 if flip_x else 0), flip_x != flip_y
        x, y = x0 + (width if flip_x else 0), y0 + (height if flip_y else 0)
        place(cell, device, x, y, rotation, mirror)
        return pya.DTrans(rotation, mirror, x, y)

    # substrate and well ties
    for name, x1, y0, length in (("ptap1", axis - 19.6, 0.5, 39.2), ("ptap1", axis - 19.6, 32.3 + lift, 39.2),
                                 ("ntap1", axis - 13.5, pmos_y + 15.4, 27.0)):
        place(cell, pcell(layout, name, w="1u", l=f"{length}u"), x1 + length, y0, rotation=1)
    rect(cell, "nwell", axis - 14.0, pmos_y - 0.31, axis + 14.0, pmos_y + 16.7)

    # input pair, A B B A over B A A B
    unit_x = [axis - 16.2, axis - 7.8, axis + 0.6, axis + 9.0]
    dummy_x = [axis - 19.08, axis + 17.4]
    gate_line = {"A": 20.45 + lift, "B": 19.25 + lift}
    drain = {"A": "fp", "B": "fn"}
    rows = [(21.7 + lift, False, "ABBA", 2.6, 32.8 + lift), (8.0 + lift, True, "BAAB", 4.6, 1.0)]
    for y0, flip_y, pattern, stub_x, tie_y in rows:
        offset = {drain[pattern[0]]: 2.0, drain[pattern[1]]: 5.0, "tail": 8.0}

        device = pcell(layout, "nmos", w="50u", l="1u", ng="5")
        for i, side in enumerate(pattern):
            trans = orient(device, unit_x[i], y0, 7.2, 10.0, i >= 2, flip_y)
            local(trans, "gatpoly", 0.34, -0.62, 6.86, -0.18)
            local(trans, "metal1", 0.34, -0.55, 6.86, -0.25)
            for j in range(5):
                local(trans, "cont", 0.76 + 1.38 * j, -0.48, 0.92 + 1.38 * j, -0.32)

            bar = trans * pya.DPoint(stub_x, -0.4)
            line_y = gate_line[side]
            rect(cell, "metal1", bar.x - 0.15, bar.y, bar.x + 0.15, line_y + math.copysign(0.3, line_y - bar.y))
            via1(bar.x, line_y)

            for k in range(6):
                net = "tail" if k % 2 == 0 else drain[side]
                point = trans * pya.DPoint(0.15 + 1.38 * k, offset[net])
                via1(point.x, point.y)

        device = pcell(layout, "nmos", w="10u", l="1u", ng="1")
        for i, x0 in enumerate(dummy_x):
            trans = orient(device, x0, y0, 1.68, 10.0, i == 1, flip_y)
            local(trans, "gatpoly", 0.34, -0.62, 1.34, -0.18)
            local(trans, "cont", 0.76, -0.48, 0.92, -0.32)
            local(trans, "metal1", 0.07, -0.55, 1.61, -0.25)
            outer = (trans * pya.DPoint(0, 10.0)).y
            for x in (0.07, 1.45):
                local(trans, "metal1", x, -0.55, x + 0.16, 0)
                left = (trans * pya.DPoint(x, 0)).x
                rect(cell, "metal1", left, outer, left + 0.16 * (1 if i == 0 else -1), tie_y)
            if flip_y:
                corner = trans * pya.DPoint(1.61, 0)
                rect(cell, "metal1", x0 + (0.07 if i == 0 else 1.61), 18.25 + lift, corner.x, 21.45 + lift)

        for net, position in offset.items():
            y = (pya.DTrans(0, flip_y, 0, y0 + (10.0 if flip_y else 0)) * pya.DPoint(0, position)).y
            rect(cell, "metal2", axis - 19.08, y - 0.4, axis + 19.08, y + 0.4)

    for y in gate_line.values():
        rect(cell, "metal2", axis - 16.2, y - 0.3, axis + 16.2, y + 0.3)

    # a row of 4u/1u units on one gate bar, mirrored about the axis (an odd count
    # puts one unit on it), with a tied dummy at each end
    def unit_row(count, y0):
        pitch = 2.28
        centres = [axis + pitch * (k - (count - 1) / 2) for k in range(count)]
        reach = pitch * (count - 1) / 2 + 0.84
        device = pcell(layout, "nmos", w="4u", l="1u", ng="1")
        units = [orient(device, centre - 0.84, y0, 1.68, 4.0, centre > axis, False) for centre in centres]
        rect(cell, "gatpoly", axis - reach + 0.34, y0 + 4.18, axis + reach - 0.34, y0 + 4.62)
        rect(cell, "metal1", axis - reach + 0.34, y0 + 4.25, axis + reach - 0.34, y0 + 4.55)
        for trans in units:
            local(trans, "cont", 0.76, 4.32, 0.92, 4.48)

        # dummies one gap further out, every terminal on the ptap strip at y 1.0
        for flip_x, x0 in ((False, axis - reach - 2.68), (True, axis + reach + 1.0)):
            trans = orient(device, x0, y0, 1.68, 4.0, flip_x, False)
            local(trans, "gatpoly", 0.34, 4.18, 1.34, 4.62)
            local(trans, "cont", 0.76, 4.32, 0.92, 4.48)
            local(trans, "metal1", 0.07, 4.25, 1.61, 4.55)
            for x in (0.07, 1.45):
                local(trans, "metal1", x, 1.0 - y0, x + 0.16, 4.55)
        return units, reach

    # tail row, nine units: sources down to the ptap strip, drains on the tsink line
    units, reach = unit_row(9, 2.5)
    for trans in units:
        local(trans, "metal1", 0.07, -1.5, 0.23, 0)
        point = trans * pya.DPoint(1.53, 2.0)
        via1(point.x, point.y)
    rect(cell, "metal2", axis - reach, 4.1, axis + reach, 4.9)

    # cascode row, twelve units: sources on the tsink line, drains on the tail line
    units, reach = unit_row(12, 8.0)
    for trans in units:
        for x, y in ((0.15, 1.0), (1.53, 3.0)):
            point = trans * pya.DPoint(x, y)
            via1(point.x, point.y)
    rect(cell, "metal2", axis - reach, 8.6, axis + reach, 9.4)
    rect(cell, "metal2", axis - reach, 10.6, axis + reach, 11.4)

    # chopper, sump gates left and their sumn mirror right
    nmos = pcell(layout, "nmos", w="24u", l="0.13u", ng="2")
    pmos = pcell(layout, "pmos", w="24u", l="0.13u", ng="2")
    for center, output, phase in ((axis - 9.0, "gp", 1), (axis - 6.0, "gn", 2),
                                  (axis + 6.0, "gp", 2), (axis + 9.0, "gn", 1)):
        x0 = center - 0.66
        place(cell, nmos, x0, nmos_y)
        place(cell, pmos, x0, pmos_y)
        for x in (0.07, 0.58, 1.09):
            rect(cell, "metal1", x0 + x, nmos_y + 12.0, x0 + x + 0.16, pmos_y)
        via1(x0 + 0.15, strap_y["sum"])
        via1(x0 + 1.17, strap_y["sum"])
        via1(center, strap_y[output])

        for gate_y, sign, line_y in ((nmos_y, -1, clock_y[f"c{phase}"]), (pmos_y + 12.0, 1, clock_y[f"c{phase}b"])):
            rect(cell, "gatpoly", x0 + 0.34, gate_y + 0.18 * sign, x0 + 0.98, gate_y + 0.62 * sign)
            square("cont", center, gate_y + 0.4 * sign, 0.08)
            rect(cell, "metal1", center - 0.15, gate_y + 0.25 * sign, center + 0.15, line_y + 0.3 * sign)
            via1(center, line_y)

    for x1, x2 in ((axis - 9.66, axis - 5.34), (axis + 5.34, axis + 9.66)):
        rect(cell, "metal2", x1, strap_y["sum"] - 0.4, x2, strap_y["sum"] + 0.4)
    for net in ("gp", "gn"):
        rect(cell, "metal2", axis - 9.66, strap_y[net] - 0.4, axis + 9.66, strap_y[net] + 0.4)
    for y in clock_y.values():
        rect(cell, "metal2", axis - 9.66, y - 0.3, axis + 9.66, y + 0.3)

    # gates of the tail and of its cascode
    rect(cell, "metal2", axis - 0.2, 6.7, axis + 0.2, 7.1)
    via1(axis, 6.9)
    for x in (axis - 10.0, axis + 10.0):
        rect(cell, "metal2", x - 0.2, 12.2, x + 0.2, 12.6)
        via1(x, 12.4)

    # Metal3 risers and pads
    # Each mirrored pair of risers spans the same height, so that gp and gn (and fp and fn) see equal crossings.
    tail_landings = [11.0, 10.0 + lift, 29.7 + lift]
    risers = [("vbn", axis, 6.7, top, [6.9]),
              ("gp", axis - 2.1, 18.95 + lift, strap_y["gn"] + 0.4, [strap_y["gp"], 20.45 + lift]),
              ("gn", axis + 2.1, 18.95 + lift, strap_y["gn"] + 0.4, [strap_y["gn"], 19.25 + lift]),
              ("tail", axis - 4.2, 10.6, 30.1 + lift, tail_landings),
              ("tail", axis + 4.2, 10.6, 30.1 + lift, tail_landings),
              ("tsink", axis - 6.3, 4.1, 9.4, [4.5, 9.0]), ("tsink", axis + 6.3, 4.1, 9.4, [4.5, 9.0]),
              ("vcn", axis - 10.0, 12.1, top, [12.4]), ("vcn", axis + 10.0, 12.1, top, [12.4]),
              ("fp", axis - 18.24, 0.0, 27.1 + lift, [13.0 + lift, 23.7 + lift]),
              ("fn", axis + 18.24, 0.0, 27.1 + lift, [16.0 + lift, 26.7 + lift])]
    for net, x in (("sump", axis - 8.4), ("sumn", axis + 8.4)):
        risers.append((net, x, strap_y["sum"] - 0.3, top, [strap_y["sum"]]))
    for net, x in (("c1b", axis - 2.1), ("c2b", axis + 2.1)):
        risers.append((net, x, clock_y["c1b"] - 0.3, top, [clock_y[net]]))
    # Each clock of the NMOS gates comes down on a mirrored pair of risers, so that it couples alike to both sides.
    for net, offset in (("c1", 4.2), ("c2", 6.3)):
        for x in (axis - offset, axis + offset):
            risers.append((net, x, clock_y["c2"] - 0.3, top, [clock_y[net]]))
    pads = {}
    for net, x, y1, y2, landings in risers:
        rect(cell, "metal3", x - 0.3, y1, x + 0.3, y2)
        for y in landings:
            square("via2", x, y, 0.095)
        if y2 == top:
            pads.setdefault(net, []).append(pya.DBox(x - 0.3, top - 1.0, x + 0.3, top))
        elif y1 == 0.0:
            pads.setdefault(net, []).append(pya.DBox(x - 0.3, 0.0, x + 0.3, 1.0))

    # supply pads on the tie strips
    for net, y1, y2, tie_y in (("vdd", top - 1.7, top, pmos_y + 15.9), ("vss", 0.0, 1.5, 1.0)):
        x1 = axis - 13.0 if net == "vdd" else axis - 1.0
        rect(cell, "metal2", x1, tie_y - 0.4, x1 + 2.0, tie_y + 0.4)
        rect(cell, "metal3", x1, y1, x1 + 2.0, y2)
        for i in range(4):
            via1(x1 + 0.25 + 0.5 * i, tie_y)
            square("via2", x1 + 0.25 + 0.5 * i, tie_y, 0.095)
        pads[net] = [pya.DBox(x1, y1, x1 + 2.0, y2)]

    return pads

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

RING    = 2.0     # substrate-tie ring width
MARGIN  = 4.0     # ring to the blocks and the vdd rail
SPACING = 2.0     # unit array to periphery
CHANNEL = 14.0    # periphery to chopper and pair, for fp, fn and vss
PORTS   = ["sump", "sumn", "fp", "fn", "c1", "c1b", "c2", "c2b", "vbn", "vcn",
           "trim7", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "vbp", "enb"]


def vias(cell, name, x, y, width):
    count = max(1, int((width - 0.3) / 0.5) + 1)
    start = -0.25 * (count - 1)
    for i in range(count):
        for j in range(count):
            cx, cy = x + start + 0.5 * i, y + start + 0.5 * j
            rect(cell, name, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def wire(cell, width, points):
    # Horizontal pieces run on Metal3 and vertical ones on Metal4, with a via at every point.
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        name = "metal3" if y1 == y2 else "metal4"
        rect(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
    for x, y in points:
        rect(cell, "metal3", x - half, y - half, x + half, y + half)
        rect(cell, "metal4", x - half, y - half, x + half, y + half)
        vias(cell, "via3", x, y, width)


def draw_core(layout):
    top = layout.create_cell("noaci_core")
    drawn = {}
    for name, draw in (("array", draw_dac_array), ("periphery", draw_dac_periph), ("front", draw_front)):
        cell = layout.create_cell(f"noaci_core_{name}")
        drawn[name] = (cell, draw(layout, cell))

    # placement
    low = RING + MARGIN + 3.0
    array, periphery, front = (drawn[name][0].dbbox() for name in ("array", "periphery", "front"))
    origin = {"array": (RING + MARGIN - array.left, low - array.bottom)}
    origin["periphery"] = (origin["array"][0] + array.right + SPACING - periphery.left, low - periphery.bottom)
    column_left = origin["periphery"][0] + periphery.left
    column_middle = column_left + periphery.width() / 2
    origin["front"] = (column_middle - front.center().x, low + periphery.height() + CHANNEL - front.bottom)
    for name, (cell, _) in drawn.items():
        place(top, cell, *origin[name])

    def pads(block, net):
        dx, dy = origin[block]
        return [box.moved(dx, dy) for box in drawn[block][1][net]]

    # unit array to periphery, one straight Metal3 piece a net
    for net in PAD_NETS:
        left, right = pads("array", net)[0], pads("periphery", net)[0]
        if abs(left.center().y - right.center().y) > 1e-6:
            raise RuntimeError(f"{net} pads of the unit array and the periphery are not level")
        rect(top, "metal3", left.right, left.bottom, right.left, left.top)

    # steering outputs up to the pair's drains
    # The pair's drains lie mirrored about the column's middle, but both sign switches sit 4 um apart left
    # of it, so a straight route gave fn 31 um more Metal3 than fp. Each route now runs towards the middle
    # on the upper track, drops at half the switches' distance from the middle and runs on its own lower
    # track to its switch: the upper parts are mirror images, the lower parts shifted copies of one length,
    # and each route crosses the other once and the vss track once.
    periphery_top = low + periphery.height()
    upper_track = periphery_top + 11.5
    lower_track = {"fp": periphery_top + 3.0, "fn": periphery_top + 5.0}
    drain = {net: pads("front", net)[0].center() for net in ("fp", "fn")}
    switch = {net: pads("periphery", net)[0].center() for net in ("fp", "fn")}
    half = (switch["fn"].x - switch["fp"].x) / 2
    if abs(drain["fp"].x + drain["fn"].x - 2 * column_middle) > 1e-6 or half <= 0:
        raise RuntimeError("fp and fn of the pair are not mirrored about the column's middle")
    for net, drop in (("fp", column_middle - half), ("fn", column_middle + half)):
        wire(top, 0.6, [(drain[net].x, drain[net].y), (drain[net].x, upper_track), (drop, upper_track),
                        (drop, lower_track[net]), (switch[net].x, lower_track[net]), (switch[net].x, switch[net].y)])

    # vss of chopper and pair down to the periphery's vss strip, with a mirrored arm to the left so that
    # fp crosses it as fn does
    strip, source = pads("periphery", "vss")[0], pads("front", "vss")[0]
    track = periphery_top + 8.0
    wire(top, 2.0, [(source.center().x, source.center().y), (source.center().x, track),
                    (strip.center().x, track), (strip.center().x, strip.top - 1.0)])
    wire(top, 2.0, [(2 * source.center().x - strip.center().x, track), (source.center().x, track)])

    # extent of the ring
    column_right = max(origin["periphery"][0] + periphery.right, origin["front"][0] + front.right)
    supply_x = column_right + 3.0
    right = supply_x + 1.0 + MARGIN + RING
    front_top = origin["front"][1] + front.top
    upper = max(origin["array"][1] + array.top, front_top + 4.0) + MARGIN + RING

    # vdd rail under the blocks, up the right side to the chopper's well tie
    rail_y = RING + MARGIN - 1.0
    array_vdd, periphery_vdd, front_vdd = pads("array", "vdd")[0], pads("periphery", "vdd")[0], pads("front", "vdd")[0]
    wire(top, 2.0, [(front_vdd.center().x, front_vdd.center().y), (front_vdd.center().x, front_top + 3.0),
                    (supply_x, front_top + 3.0), (supply_x, rail_y), (array_vdd.center().x, rail_y),
                    (array_vdd.center().x, array_vdd.center().y)])
    wire(top, 2.0, [(periphery_vdd.center().x, rail_y), (periphery_vdd.center().x, periphery_vdd.center().y)])

    # substrate-tie ring
    place(top, pcell(layout, "ptap1", w=f"{right:.2f}u", l=f"{RING:.2f}u"), 0, 0)
    place(top, pcell(layout, "ptap1", w=f"{right:.2f}u", l=f"{RING:.2f}u"), 0, upper - RING)
    for x in (0, right - RING):
        place(top, pcell(layout, "ptap1", w=f"{RING:.2f}u", l=f"{upper - 2 * RING:.2f}u"), x, RING)

    # vss: unit array strap and periphery strip out to the ring
    stack = pcell(layout, "via_stack", b_layer="Metal1", t_layer="Metal3", vn_columns=2, vn_rows=2)
    strap = pads("array", "vss")[0]
    for y in (strap.bottom + 20.0 + 50.0 * k for k in range(int(strap.height() / 50.0))):
        rect(top, "metal3", RING / 2 - 0.4, y - 0.4, strap.left + 1.0, y + 0.4)
        place(top, stack, RING / 2, y)
    for y in (strip.bottom + 10.0, strip.top - 10.0):
        rect(top, "metal3", strip.right - 1.0, y - 0.4, right - RING / 2 + 0.4, y + 0.4)
        place(top, stack, right - RING / 2, y)

    # port labels
    for net in PORTS:
        block = "periphery" if net.startswith(("trim", "vbp", "enb")) else "front"
        box = pads(block, net)[0]
        label(top, "metal3.text", net, box.center().x, box.center().y)
    label(top, "metal3.text", "vdd", array_vdd.center().x, rail_y)
    label(top, "metal3.text", "vss", strap.center().x, strap.center().y)
    return top


def picture(path, image):
    view = pya.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, 640, 900)


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
core = draw_core(layout)
os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/noaci_core.gds")
picture("build/layout/noaci_core.gds", "doc/noaci_core_layout.png")
print(f"noaci_core {core.dbbox().width():.2f} x {core.dbbox().height():.2f} um")
