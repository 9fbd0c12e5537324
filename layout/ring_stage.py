"""Ring stage layout, written to the GDS path given."""
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path[:0] = [f"{KIT}/libs.tech/klayout/python", f"{KIT}/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

# LAYERS
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
          "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
          "tv1": (125, 0), "tm1": (126, 0), "tgo": (44, 0)}
PINS = {"m2": (10, 2), "m3": (30, 2), "m4": (50, 2)}
CUTS = [("v1", "m1", "m2"), ("v2", "m2", "m3"), ("v3", "m3", "m4"), ("v4", "m4", "m5")]
METALS = ["m1", "m2", "m3", "m4", "m5"]

# SIZES (um), as in ip/ring_stage.sp
BAND_CAPS = [3.7, 4.8, 3.12, 3.04, 2.98, 2.91, 2.91, 2.92]  # index 0 is the fixed load
CAP_GAP = 1.45      # MIM to MIM, keeps the top plates 1.64 apart
TRUNK_STACKS = (0, 3, 6)

# FLOORPLAN (x from the symmetry axis, outp on the left)
XQ = 4.0            # HBT centres
X_IN = 10.0         # inn and inp up to the top edge
X_GATE = 12.5       # ictl up, vlat down
X_VSS = 13.5        # tail sources down to the rail
X_TRUNK = 15.3      # outp and outn on M3 under their TM1 trunk
X_CAP = 17.8        # inner edge of the MIM column
X_SWITCH = 25.6     # outer edge of the band switches' active
X_EDGE = 27.6       # vss line of the switch columns
Y_RAIL = 0.6
Y_CROSS = 7.0       # cross-coupled pair, collectors down
Y_LATCH_TAIL = 13.4
Y_SIGNAL_TAIL = 17.6
Y_SIGNAL = 26.4     # signal pair, collectors up
Y_LOAD = Y_SIGNAL + 5.4
Y_VCC = Y_LOAD + 3.0
Y_CAPS = Y_RAIL + 1.6

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ring_stage")


def rect(name, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[name])).insert(box)


def via(cut, low, high, x, y, rows=1):
    """A column of cuts centred on (x, y); the metals enclose it by 0.05 and meet their minimum area."""
    height = 0.19 + (rows - 1) * 0.41
    for j in range(rows):
        cy = y - height / 2 + 0.095 + j * 0.41
        rect(cut, x - 0.095, cy - 0.095, x + 0.095, cy + 0.095)
    # M1 stays narrow on the 0.16 um source and drain strips; the upper metals meet their minimum area
    half = max(height / 2 + 0.05, 0.2)
    if low == "m1":
        rect(low, x - 0.145, y - height / 2 - 0.05, x + 0.145, y + height / 2 + 0.05)
    else:
        rect(low, x - 0.2, y - half, x + 0.2, y + half)
    rect(high, x - 0.2, y - half, x + 0.2, y + half)


def stack(x, y, bottom, upper, rows=1):
    for cut, low, high in CUTS:
        if METALS.index(bottom) <= METALS.index(low) < METALS.index(upper):
            via(cut, low, high, x, y, rows)


def label(metal, text, x, y):
    pin = layout.layer(*PINS[metal])
    top.shapes(pin).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def place(cell, x, y, side=-1, flip=False):
    """side -1 as drawn, side +1 mirrored about the axis; flip mirrors about the horizontal."""
    if side < 0:
        trans = db.DCplxTrans(1, 0, flip, db.DVector(x, y))
    else:
        trans = db.DCplxTrans(1, 180, not flip, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def kit_npn():
    """npn13G2 from the kit's cell library, since the generator's GDS fails the DRC deck."""
    library = db.Layout()
    library.read(f"{KIT}/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
    cell = layout.create_cell("npn13G2")
    cell.copy_tree(library.cell("npn13G2"))
    return cell


# HBT PAIRS
# The cell's origin is the emitter, with the collector strip above it and the base strip below.
def pair(npn, y, flip):
    sign = -1 if flip else 1
    for x in (-XQ, XQ):
        place(npn, x, y, flip=flip)
    rect("m2", -XQ - 0.9, y - 0.6, XQ + 0.9, y + 0.6)
    via("v2", "m2", "m3", 0, y)
    return y + sign * 1.13, y - sign * 1.14


# TAILS
# 17 fingers of 2/1 um; sources on the even strips, drains on the odd ones, gate bar beyond the drains.
def tail(y, flip, gate_side):
    sign = -1 if flip else 1
    x0 = -23.76 / 2
    place(pcell("nmosHV", w="34u", l="1u", ng=17), x0, y + (2.0 if flip else 0), flip=flip)
    strips = [x0 + 0.15 + 1.38 * i for i in range(18)]
    drain_y = y + (0.45 if flip else 1.55)
    source_y = y + (1.55 if flip else 0.45)
    for i, x in enumerate(strips):
        via("v1", "m1", "m2", x, drain_y if i % 2 else source_y)
    rect("m2", strips[1] - 0.2, drain_y - 0.2, strips[-1] + 0.2, drain_y + 0.2)
    rect("m2", -X_VSS - 0.2, source_y - 0.2, X_VSS + 0.2, source_y + 0.2)
    for x in (-X_VSS, X_VSS):
        via("v2", "m2", "m3", x, source_y)

    bar = y + 2.18 if not flip else y - 0.18
    far = bar + sign * 0.42
    gate_y = (bar + far) / 2
    rect("poly", strips[0] + 0.19, bar, strips[-1] - 0.19, far)
    for x in strips[:-1]:
        rect("cont", x + 0.61, gate_y - 0.08, x + 0.77, gate_y + 0.08)
    rect("m1", strips[0] + 0.5, gate_y - 0.13, strips[-1] - 0.5, gate_y + 0.13)
    rect("m1", gate_side * (X_GATE + 0.15), gate_y - 0.13, gate_side * 11.0, gate_y + 0.13)
    rect("tgo", x0 - 0.27, min(y - 0.52, far - 0.3), -x0 + 0.27, max(y + 2.52, far + 0.3))
    stack(gate_side * X_GATE, gate_y, "m1", "m3")
    return drain_y, source_y, gate_y


def core(npn):
    cross_collector, cross_base = pair(npn, Y_CROSS, flip=True)
    signal_collector, signal_base = pair(npn, Y_SIGNAL, flip=False)
    latch_drain, latch_source, latch_gate = tail(Y_LATCH_TAIL, True, 1)
    signal_drain, signal_source, signal_gate = tail(Y_SIGNAL_TAIL, False, -1)

    # es and el on M3 at the axis
    rect("m3", -0.2, signal_drain, 0.2, Y_SIGNAL)
    via("v2", "m2", "m3", 0, signal_drain)
    rect("m3", -0.2, Y_CROSS, 0.2, latch_drain)
    via("v2", "m2", "m3", 0, latch_drain)

    # ictl and vlat run the whole height, so outp and outn each have one quiet line beside them
    for x in (-X_GATE, X_GATE):
        rect("m3", x - 0.2, Y_RAIL - 0.6, x + 0.2, Y_VCC + 0.6)
    label("m3", "ictl", -X_GATE, Y_VCC + 0.4)
    label("m3", "vlat", X_GATE, Y_RAIL - 0.4)

    # tail sources to the rail
    for x in (-X_VSS, X_VSS):
        rect("m3", x - 0.2, Y_RAIL, x + 0.2, signal_source + 0.2)
        via("v2", "m2", "m3", x, Y_RAIL)

    # LOADS
    resistor = pcell("rppd", w="1u", l="1.2u")
    for x in (-XQ, XQ):
        place(resistor, x - 0.5, Y_LOAD)
        rect("m1", x - 0.2, signal_collector, x + 0.2, Y_LOAD - 0.2)
        via("v1", "m1", "m2", x, Y_LOAD + 1.48)
        rect("m2", x - 0.3, Y_LOAD + 1.3, x + 0.3, Y_VCC - 1.8)
    rect("m2", -11.5, Y_VCC - 1.9, 11.5, Y_VCC)
    label("m2", "vcc", 0, Y_VCC - 0.9)

    # OUTPUTS
    # outp is on the left; the cross-coupled bases cross over at two heights.
    for side in (-1, 1):
        x = side * XQ
        y = signal_collector + 2.9
        via("v1", "m1", "m2", x, y)
        rect("m2", x, y - 0.2, side * X_TRUNK, y + 0.2)
        via("v2", "m2", "m3", side * X_TRUNK, y)
        y = cross_collector - 2.9
        rect("m1", x - 0.2, cross_collector, x + 0.2, y - 0.2)
        via("v1", "m1", "m2", x, y)
        rect("m2", x, y - 0.2, side * X_TRUNK, y + 0.2)
        via("v2", "m2", "m3", side * X_TRUNK, y)
    for side, y in ((-1, cross_base + 2.6), (1, cross_base + 3.3)):
        x = side * XQ
        rect("m1", x - 0.2, cross_base, x + 0.2, y + 0.2)
        via("v1", "m1", "m2", x, y)
        rect("m2", x, y - 0.2, -side * X_TRUNK, y + 0.2)
        via("v2", "m2", "m3", -side * X_TRUNK, y)

    # INPUTS
    for side, net in ((-1, "inn"), (1, "inp")):
        x = side * XQ
        y = signal_base - 2.6
        rect("m1", x - 0.2, y - 0.2, x + 0.2, signal_base)
        via("v1", "m1", "m2", x, y)
        rect("m2", x, y - 0.2, side * X_IN, y + 0.2)
        via("v2", "m2", "m3", side * X_IN, y)
        rect("m3", side * X_IN - 0.2, y, side * X_IN + 0.2, Y_VCC + 0.6)
        label("m3", net, side * X_IN, Y_VCC + 0.4)
    return cross_collector


# BAND CAPACITORS AND SWITCHES
# Both columns are mirrored; a switch's drain faces its capacitor, its source and tap face the edge.
def band(side, k, size, y):
    cap = pcell("cmim", w=f"{size}u", l=f"{size}u")
    top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(db.DVector(-X_CAP - size if side < 0 else X_CAP, y))))
    plate = db.Region(cap.begin_shapes_rec(layout.layer(*LAYERS["tm1"]))).bbox().to_dtype(layout.dbu)
    rect("tm1", side * (X_CAP + size / 2), y + plate.bottom, side * (X_TRUNK - 0.9), y + plate.top)

    drain_x = side * (X_SWITCH - 0.98)
    rect("m5", side * (X_CAP + size + 0.6), y + 0.55, drain_x + side * 0.2, y + 1.45)
    if k == 0:
        stack(drain_x, y + 1.0, "m2", "m5")
        rect("m2", drain_x, y + 0.8, side * X_EDGE, y + 1.2)
        return
    place(pcell("nmosHV", w="2u", l="0.45u", ng=1), side * X_SWITCH, y, side=side)
    stack(drain_x, y + 1.0, "m1", "m5", rows=2)

    # gate contact above the active
    gate_x = side * (X_SWITCH - 0.565)
    rect("poly", side * (X_SWITCH - 0.34), y + 2.1, side * (X_SWITCH - 0.79), y + 2.62)
    rect("cont", gate_x - 0.08, y + 2.31, gate_x + 0.08, y + 2.47)
    rect("m1", gate_x - 0.145, y + 2.24, gate_x + 0.145, y + 2.6)
    rect("tgo", side * (X_SWITCH + 0.27), y - 0.52, side * (X_SWITCH - 1.4), y + 2.95)
    stack(gate_x, y + 2.39, "m1", "m4")

    # source and substrate tap
    source_x = side * (X_SWITCH - 0.15)
    tap_x = side * (X_SWITCH + 1.1)
    top.insert(db.DCellInstArray(pcell("ptap1").cell_index(), db.DTrans(db.DVector(tap_x - 0.39, y + 0.61))))
    rect("m1", source_x, y + 0.85, tap_x, y + 1.15)
    via("v1", "m1", "m2", side * (X_SWITCH + 0.5), y + 1.0)
    rect("m2", side * (X_SWITCH + 0.5), y + 0.8, side * X_EDGE, y + 1.2)


def caps():
    y = Y_CAPS
    stacks = []
    for k, size in enumerate(BAND_CAPS):
        for side in (-1, 1):
            band(side, k, size, y)
        if k:
            rect("m4", -X_SWITCH + 0.565, y + 2.24, X_SWITCH - 0.565, y + 2.54)
            label("m4", f"sel{k}", -X_SWITCH + 1.0, y + 2.39)
        if k in TRUNK_STACKS:
            stacks.append(y + 1.0)
        y += size + CAP_GAP
    for side in (-1, 1):
        rect("tm1", side * (X_TRUNK - 0.9), Y_CAPS, side * (X_TRUNK + 0.9), y - CAP_GAP)
        rect("m2", side * (X_EDGE - 0.2), Y_RAIL, side * (X_EDGE + 0.2), y - CAP_GAP)
        for ys in stacks:
            stack(side * X_TRUNK, ys, "m3", "m5")
            top.insert(db.DCellInstArray(pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1").cell_index(),
                                         db.DTrans(db.DVector(side * X_TRUNK, ys))))
    return y - CAP_GAP


def build():
    cross_collector = core(kit_npn())
    y_top = caps()
    for side, net in ((-1, "outp"), (1, "outn")):
        rect("m3", side * X_TRUNK - 0.2, min(Y_CAPS, cross_collector - 3.1), side * X_TRUNK + 0.2, Y_VCC + 0.6)
        label("m3", net, side * X_TRUNK, Y_VCC + 0.4)
    rect("m2", -X_EDGE - 0.2, Y_RAIL - 0.6, X_EDGE + 0.2, Y_RAIL + 0.6)
    label("m2", "vss", 0, Y_RAIL)
    tap = pcell("ptap1")
    for x in (-10.0, -6.0, -2.0, 2.0, 6.0, 10.0):
        top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(x - 0.39, Y_RAIL - 0.39))))
        via("v1", "m1", "m2", x, Y_RAIL)
    return y_top


if __name__ == "__main__":
    build()
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring_stage.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_timestamp = False
    layout.write(out, options)
