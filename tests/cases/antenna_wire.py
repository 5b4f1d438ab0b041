# ============================================================================
# antenna_wire.py    A small gate on a long Metal3 wire, and its mended twin
# ============================================================================

import os

import pya

LAYERS = {"gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
          "via2": (29, 0), "metal3": (30, 0)}


def draw(mended):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("mended" if mended else "wire")

    def rect(name, x1, y1, x2, y2):
        top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(x1, y1, x2, y2))

    def place(cell, x, y):
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    # 0.25 um^2 gate on 100 um^2 of Metal3, twice what Ant.b allows
    place(layout.create_cell("nmos", "SG13_dev", {"w": "0.5u", "l": "0.5u", "ng": "1"}), 0.0, 0.0)
    rect("gatpoly", 0.34, 0.5, 0.84, 1.2)
    rect("cont", 0.51, 0.82, 0.67, 0.98)
    rect("metal1", 0.44, 0.75, 0.74, 1.7)
    rect("via1", 0.495, 1.355, 0.685, 1.545)
    rect("metal2", 0.44, 1.25, 0.74, 2.3)
    rect("via2", 0.495, 1.955, 0.685, 2.145)
    rect("metal3", 0.34, 1.8, 200.34, 2.3)

    if mended:
        # a dantenna beside the gate, joined on Metal1 (0.05 um over the PCell's own, M1.c1), and a tie
        place(layout.create_cell("dantenna", "SG13_dev", {"w": "0.78u", "l": "0.78u"}), -1.8, 1.0)
        rect("metal1", -1.71, 1.09, -1.11, 1.69)
        rect("metal1", -1.2, 1.25, 0.74, 1.55)
        place(layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.5u"}), -1.8, 2.5)
    return layout


out = globals().get("out") or os.environ.get("ANTENNA_OUT", ".")
os.makedirs(out, exist_ok=True)
for mended in (False, True):
    draw(mended).write(os.path.join(out, "mended.gds" if mended else "wire.gds"))
