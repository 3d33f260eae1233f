# buffer_core layout, run from the project root with klayout -zz -r layout/buffer.py.
# It writes build/gds/buffer_core.gds, and doc/buffer_layout.png is generated from it here.
import os

import pya

GDS = "build/gds/buffer_core.gds"
PNG = "doc/buffer_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("buffer_core")

# GDS numbers of Metal1 to TopMetal1 and of the cuts between them
METALS = [8, 10, 30, 50, 67, 126]
CUTS = [19, 29, 49, 66, 125]
PIN, TEXT = 2, 25
LEVEL = {"Metal1": 0, "Metal2": 1, "Metal3": 2, "Metal4": 3, "Metal5": 4, "TopMetal1": 5}

# npn13G2 terminals as the PCell draws them, relative to its origin: collector and
# base on Metal1 above and below the emitter, which is on Metal2
COLLECTOR_Y = (1.01, 1.25)
BASE_Y = (-1.26, -1.02)
EMITTER_Y = (-0.785, 0.77)
COLLECTOR_HALF, BASE_HALF = 0.925, 0.975


def snap(value):
    return round(value / 0.005) * 0.005


def box(x1, y1, x2, y2):
    return pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def rect(level, x1, y1, x2, y2):
    top.shapes(layout.layer(METALS[LEVEL[level]], 0)).insert(box(x1, y1, x2, y2))


def cuts(index, x1, y1, x2, y2):
    """Fill a box with the largest centred array of cuts that keeps the enclosure."""
    size, space, enclosure = (0.42, 0.42, 0.42) if index == 4 else (0.19, 0.29, 0.1)
    columns = max(1, int((x2 - x1 - 2 * enclosure + space) // (size + space)))
    rows = max(1, int((y2 - y1 - 2 * enclosure + space) // (size + space)))
    left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            top.shapes(layout.layer(CUTS[index], 0)).insert(box(x, y, x + size, y + size))


def stack(x1, y1, x2, y2, low, high):
    for level in range(LEVEL[low], LEVEL[high] + 1):
        top.shapes(layout.layer(METALS[level], 0)).insert(box(x1, y1, x2, y2))
        if level < LEVEL[high]:
            cuts(level, x1, y1, x2, y2)


def pin(net, level, x1, y1, x2, y2):
    number = METALS[LEVEL[level]]
    shape = box(x1, y1, x2, y2)
    top.shapes(layout.layer(number, 0)).insert(shape)
    top.shapes(layout.layer(number, PIN)).insert(shape)
    top.shapes(layout.layer(number, TEXT)).insert(pya.DText(net, pya.DTrans(shape.center().x, shape.center().y)))


def place(name, parameters, x, y, mirror=False, rotate=False):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError(f"PCell {name} not found, is KLAYOUT_PATH set to the kit's klayout folder?")
    rotation = pya.DTrans.R90 if rotate else (pya.DTrans.M90 if mirror else pya.DTrans.R0)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, x, y)))


# Floorplan in um. Each stage is mirrored about x = 0, and stage 2 sits above
# stage 1, so that midp and midn climb to it on routes of equal length.
EDGE = 12.4
STAGE_PITCH = 21.0
PAIR_X = 4.7
MIRROR_Y = 7.6
PAIR_Y = 15.4
CAP_X, CAP_Y = 6.4, 17.8
LOAD_X, LOAD_Y = 11.6, 15.6


def stage(y0, bridge, left, right, bias, first):
    """One stage, with left and right given as (base, collector, output, load) nets."""

    # vss rail on its substrate tie, doubled in Metal2 since it carries both stages
    stack(-EDGE, y0, EDGE, y0 + 2.0, "Metal1", "Metal2")
    place("ptap1", {"w": "23u", "l": "0.78u"}, -11.5, y0 + 0.61)

    # tail mirror, emitter resistors below it
    mirror_y = y0 + MIRROR_Y
    place("npn13G2", {"Nx": 1}, -8.225, mirror_y)
    place("npn13G2", {"Nx": 2}, -0.925, mirror_y)
    place("rppd", {"w": "1u", "l": "15u"}, 7.055, y0 + 2.7, rotate=True)
    place("rppd", {"w": "2u", "l": "2.05u"}, 4.9, y0 + 4.82)

    # reference emitter
    rect("Metal2", -8.425, y0 + 2.72, -8.025, mirror_y + EMITTER_Y[0])
    cuts(0, -8.375, y0 + 2.72, -8.075, y0 + 3.68)

    # tail emitter, and both resistors' ground ends to the rail
    rect("Metal2", -1.85, mirror_y + EMITTER_Y[0], 6.88, y0 + 8.0)
    cuts(0, 4.92, y0 + 7.0, 6.88, y0 + 7.3)
    rect("Metal1", 4.92, y0 + 3.5, 8.4, y0 + 4.69)
    rect("Metal1", 7.185, y0 + 1.0, 8.4, y0 + 4.69)

    # diode strap and mirror bases
    rect("Metal1", -10.9, mirror_y + COLLECTOR_Y[0], -7.3, mirror_y + COLLECTOR_Y[1])
    rect("Metal1", -10.9, mirror_y + BASE_Y[0], -10.5, mirror_y + COLLECTOR_Y[1])
    rect("Metal1", -10.9, mirror_y + BASE_Y[0] - 0.16, -1.9, mirror_y + BASE_Y[1])
    rect("Metal1", -EDGE + 0.5, y0 + 7.4, -10.5, y0 + 7.8)
    pin(bias, "Metal1", -EDGE, y0 + 7.4, -EDGE + 0.5, y0 + 7.8)

    # tail up to the pair emitters
    pair_y = y0 + PAIR_Y
    rect("Metal2", -1.0, mirror_y + 1.04, 1.0, pair_y + EMITTER_Y[1])
    rect("Metal2", -1.85, mirror_y + 1.04, 1.85, mirror_y + 1.46)
    cuts(0, -1.85, mirror_y + 1.02, 1.85, mirror_y + 1.46)
    rect("Metal2", -PAIR_X - COLLECTOR_HALF, pair_y + EMITTER_Y[0], PAIR_X + COLLECTOR_HALF, pair_y + EMITTER_Y[1])

    for sign, (base, collector, output, load) in ((-1, left), (1, right)):
        place("npn13G2", {"Nx": 1}, sign * PAIR_X, pair_y, sign > 0)

        # base, from the edge or from stage 1
        base_low, base_high = pair_y + BASE_Y[0] - 0.16, pair_y + BASE_Y[1]
        inner = sign * (PAIR_X - BASE_HALF)
        if first:
            rect("Metal1", sign * (EDGE - 0.5), base_low, inner, base_high)
            pin(base, "Metal1", sign * EDGE, base_low, sign * (EDGE - 0.5), base_high)
        else:
            rect("Metal1", sign * 9.9, base_low, inner, base_high)
            stack(sign * 9.9, base_low - 0.2, sign * 9.1, base_high + 0.2, "Metal1", "Metal3")

        # collector up to TopMetal1, which also covers the bridge cmim's top plate
        rect("Metal1", sign * (PAIR_X + COLLECTOR_HALF), pair_y + COLLECTOR_Y[0], sign * 1.46, pair_y + 1.8)
        stack(sign * 3.1, y0 + 16.8, sign * 1.46, y0 + 19.3, "Metal1", "TopMetal1")
        place("cmim", {"w": f"{bridge}u", "l": f"{bridge}u"}, sign * CAP_X, y0 + CAP_Y, sign > 0)
        rect("TopMetal1", sign * (CAP_X + 0.3), y0 + 16.8, sign * 1.46, y0 + CAP_Y + bridge + 0.3)
        pin(collector, "TopMetal1", sign * 3.1, y0 + 16.8, sign * 1.46, y0 + 18.44)

        # output, from the bottom plate down to the load resistor
        rect("Metal5", sign * 9.9, y0 + 17.2, sign * (CAP_X + 0.6), y0 + 18.5)
        stack(sign * 9.9, y0 + 17.2, sign * 8.6, y0 + 18.5, "Metal1", "Metal5")
        pin(output, "Metal5", sign * 9.9, y0 + 18.0, sign * 9.3, y0 + 18.5)
        place("rppd", {"w": "2u", "l": "1.5u"}, sign * LOAD_X, y0 + LOAD_Y, sign > 0)
        rect("Metal1", sign * (LOAD_X - 0.02), y0 + LOAD_Y + 1.63, sign * 8.6, y0 + LOAD_Y + 2.5)
        if first:
            rect("Metal3", sign * 9.9, y0 + 17.2, sign * 9.5, y0 + STAGE_PITCH + PAIR_Y - 0.82)

        # load end, where the shunt inductor joins
        rect("Metal1", sign * (EDGE - 0.5), y0 + LOAD_Y - 0.7, sign * (LOAD_X - 1.98), y0 + LOAD_Y - 0.13)
        pin(load, "Metal1", sign * EDGE, y0 + LOAD_Y - 0.7, sign * (EDGE - 0.5), y0 + LOAD_Y - 0.13)


# The left pair device of stage 1 takes inp, so its collector is col1n and the
# left output is midn, which stage 2 takes on its own left.
stage(0.0, 1.5, ("inp", "col1n", "midn", "load1n"), ("inn", "col1p", "midp", "load1p"), "ib1", True)
stage(STAGE_PITCH, 1.8, ("midn", "col2p", "outp", "load2p"), ("midp", "col2n", "outn", "load2n"), "ib2", False)

# vss strap between the rails
rect("Metal4", -1.0, 0.0, 1.0, STAGE_PITCH + 2.0)
stack(-1.0, 0.0, 1.0, 2.0, "Metal2", "Metal4")
stack(-1.0, STAGE_PITCH, 1.0, STAGE_PITCH + 2.0, "Metal2", "Metal4")
pin("vss", "Metal1", -EDGE, 0.0, -EDGE + 1.0, 2.0)

# GDS and picture
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 480, 800)
print(f"buffer_core: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, wrote {GDS} and {PNG}")
