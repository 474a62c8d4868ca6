#!/usr/bin/env python3
import math
import os
import sys
import tempfile

import gdstk

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
GRID = 0.005

# LAYERS
ACTIV, PSD, CONT = 1, 14, 6
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126, 7: 134}  # Metal1 to TopMetal2
LABEL = 25  # text type that Magic and the kit deck read as a net name

# CURRENT LIMITS
# SG13G2 Process Specification, section 2.15: Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um,
# TopMetal2 16 mA/um, 0.4 mA a Via1 to Via4, 1.4 mA a TopVia1, 10 mA a TopVia2. Section 2.8: rppd 1.2 mA/um.
# The worst case is 27 mA on outp: 13 mA main and 3.4 mA tap on one side, plus the bias DAC's 10.6 mA.

# CUTS: layer, size, space, space in a dense array, enclosure, under the metal of this level
CUTS = {
    1: (19, 0.19, 0.22, 0.29, 0.05),    # Via1
    2: (29, 0.19, 0.22, 0.29, 0.05),    # Via2
    3: (49, 0.19, 0.22, 0.29, 0.05),    # Via3
    4: (66, 0.19, 0.22, 0.29, 0.05),    # Via4
    5: (125, 0.42, 0.42, 0.42, 0.42),   # TopVia1, TopMetal1 enclosure
    6: (133, 0.90, 1.06, 1.06, 0.50),   # TopVia2
}

DEVICES = {
    "npn13G2_nx10": ("npn13G2", {"Nx": 10}),
    "npn13G2_nx5": ("npn13G2", {"Nx": 5}),
    "npn13G2_nx1": ("npn13G2", {"Nx": 1}),
    "npn13G2V_nx10": ("npn13G2V", {"Nx": 10, "le": "2.5u"}),  # the model's default emitter length, which the schematic takes
    "rppd_w24_l4p35": ("rppd", {"w": "24u", "l": "4.35u", "b": 0}),
    "rppd_w1_l9p4": ("rppd", {"w": "1u", "l": "9.4u", "b": 0}),
    "rppd_w1_l4p2": ("rppd", {"w": "1u", "l": "4.2u", "b": 0}),
    "rppd_w1_l4p54": ("rppd", {"w": "1u", "l": "4.54u", "b": 0}),
    "rppd_w1_l19": ("rppd", {"w": "1u", "l": "19u", "b": 0}),
    "cmim_26x26": ("cmim", {"w": "26u", "l": "26u"}),
}


def kit_cells():
    os.environ["KLAYOUT_PATH"] = KLAYOUT
    sys.path[:0] = [KLAYOUT + "/python", KLAYOUT + "/python/pycell4klayout-api/source/python"]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev PCells

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    for name, (pcell, params) in DEVICES.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"the kit has no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "devices.gds")
        layout.write(path)
        library = gdstk.read_gds(path)
    return {cell.name: cell for cell in library.cells if cell.name in DEVICES}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


top = gdstk.Cell("output_stage")


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer))


def cuts(level, x0, y0, x1, y1):
    layer, size, space, dense, enclosure = CUTS[level]
    x0, y0, x1, y1 = x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure

    def count(length, gap):
        return int((length + gap) / (size + gap) + 1e-6)

    columns, rows = count(x1 - x0, space), count(y1 - y0, space)
    if columns > 3 and rows > 3:
        space = dense
        columns, rows = count(x1 - x0, space), count(y1 - y0, space)
    if columns < 1 or rows < 1:
        raise SystemExit(f"no room for a cut of level {level} in ({x0:g}, {y0:g}; {x1:g}, {y1:g})")
    pitch = size + space
    left = snap(x0 + (x1 - x0 - columns * pitch + space) / 2)
    bottom = snap(y0 + (y1 - y0 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(layer, x, y, x + size, y + size)


def stack(x0, y0, x1, y1, low, high):
    for level in range(low, high + 1):
        box(METAL[level], x0, y0, x1, y1)
        if level < high:
            cuts(level, x0, y0, x1, y1)


def tie(x0, y0, x1, y1):
    box(ACTIV, x0, y0, x1, y1)
    box(PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    pitch = 0.34
    if x1 - x0 >= y1 - y0:
        middle, count = (y0 + y1) / 2, int((x1 - x0 - 0.14 + 0.18) / pitch)
        start = snap((x0 + x1) / 2 - (count * pitch - 0.18) / 2)
        for n in range(count):
            box(CONT, start + n * pitch, middle - 0.08, start + n * pitch + 0.16, middle + 0.08)
        box(METAL[1], start - 0.05, middle - 0.18, start + count * pitch - 0.13, middle + 0.18)
    else:
        middle, count = (x0 + x1) / 2, int((y1 - y0 - 0.14 + 0.18) / pitch)
        start = snap((y0 + y1) / 2 - (count * pitch - 0.18) / 2)
        for n in range(count):
            box(CONT, middle - 0.08, start + n * pitch, middle + 0.08, start + n * pitch + 0.16)
        box(METAL[1], middle - 0.18, start - 0.05, middle + 0.18, start + count * pitch - 0.13)


def label(text, level, x, y):
    top.add(gdstk.Label(text, (x, y), layer=METAL[level], texttype=LABEL))


def span(origin, low, high, mirrored):  # x range of a feature drawn from low to high in the device's frame
    return (snap(origin - high), snap(origin - low)) if mirrored else (snap(origin + low), snap(origin + high))


def build(path):
    devices = kit_cells()
    library = gdstk.Library("output_stage")
    for cell in devices.values():
        library.add(cell)
    library.add(top)

    def place(name, x, y, mirrored=False):
        top.add(gdstk.Reference(devices[name], (x, y), rotation=math.pi if mirrored else 0, x_reflection=mirrored))

    # SWITCH ROW
    # tap, main A, main B, main B, main A, tap: the main pairs common-centroid, the right half mirrored
    xp_trunk, xn_trunk = (5.0, 7.5), (9.14, 11.64)  # TopMetal1 at 15 mA/um: 2.5 um holds 37 mA against 16.4 mA
    row = [
        ("npn13G2_nx5", 5, -57.45, False, "xp", "tn", "ttap"),    # xqtn
        ("npn13G2_nx10", 10, -43.35, False, "xp", "mp", "tmain"),  # xqmp1
        ("npn13G2_nx10", 10, -20.0, False, "xn", "mn", "tmain"),   # xqmn1
        ("npn13G2_nx10", 10, 20.0, True, "xn", "mn", "tmain"),     # xqmn2
        ("npn13G2_nx10", 10, 43.35, True, "xp", "mp", "tmain"),    # xqmp2
        ("npn13G2_nx5", 5, 57.45, True, "xn", "tp", "ttap"),      # xqtp
    ]
    for name, fingers, x, mirrored, collector, base, emitter in row:
        place(name, x, 0, mirrored)
        last = 1.85 * (fingers - 1)
        left, right = span(x, -0.925, last + 0.925, mirrored)
        centre = snap((left + right) / 2)

        # collector: Metal1 bar widened for two rows of Via1, Metal2 plate spreads it to one leg
        box(METAL[1], left, 1.02, right, 2.2)
        box(METAL[2], left, 1.37, right, 4.0)  # 0.6 um above the emitter's Metal2, the wide-line space
        cuts(1, left, 1.37, right, 2.2)
        trunk = xp_trunk if collector == "xp" else xn_trunk
        leg = (centre - 2.5, centre + 2.5)  # Metal2 at 2 mA/um: 5 um holds 10 mA against 6.5 mA
        box(METAL[2], leg[0], 4.0, leg[1], trunk[1])
        stack(leg[0], trunk[0], leg[1], trunk[1], 2, 3 if fingers == 5 else 6)

        # emitter: Metal3 plate over the emitter bar, then a leg down to its bus
        box(METAL[3], left, -2.5, right, 0.77)
        cuts(2, left, -0.785, right, 0.77)
        if emitter == "tmain":
            box(METAL[3], centre - 3.0, -13.0, centre + 3.0, -2.5)  # 6 um of Metal3: 12 mA against 6.5 mA
        else:
            box(METAL[3], centre - 1.5, -19.0, centre + 1.5, -2.5)  # 3 um of Metal3: 6 mA against 3.4 mA

        # base: a Metal1 stub from the base bar's outer end
        stub = span(x, -0.975, -0.375, mirrored)
        if base in ("mp", "mn"):
            low = -5.0 if base == "mp" else -6.2
            box(METAL[1], stub[0], low, stub[1], -1.02)
            cuts(1, stub[0], low, stub[1], low + 0.6)
        else:
            box(METAL[1], stub[0], -25.0, stub[1], -1.02)
            label(base, 1, snap((stub[0] + stub[1]) / 2), -24.5)

    # substrate tie along the top of the row, on the devices' own tie rings
    # The only ground current is the base network's 0.3 mA; the 27 mA returns through tmain and ttap.
    tie(-60.6, 3.38, 60.6, 4.3)
    box(METAL[1], -66.0, 3.66, 66.0, 4.02)
    label("gnd", 1, -40.0, 3.84)

    # BASE AND EMITTER BUSES
    box(METAL[2], -44.325, -5.0, 44.325, -4.4)
    box(METAL[2], -20.975, -6.2, 20.975, -5.6)
    label("mp", 2, 0, -4.7)
    label("mn", 2, 0, -5.9)
    box(METAL[3], -38.025, -13.0, 38.025, -8.0)  # 5 um of Metal3 carries 10 mA, and each half carries at most 6.5 mA
    stack(-4.0, -13.0, 4.0, -8.0, 3, 4)
    box(METAL[4], -4.0, -25.0, 4.0, -8.0)  # 8 um of Metal4: 16 mA against the 13 mA tail
    label("tmain", 4, 0, -24.0)
    box(METAL[3], -55.25, -19.0, 55.25, -16.0)  # 3 um of Metal3: 6 mA against 3.4 mA
    label("ttap", 3, 20.0, -17.5)

    # COLLECTOR TRUNKS
    box(METAL[6], -55.0, xp_trunk[0], 37.525, xp_trunk[1])
    box(METAL[6], -14.175, xn_trunk[0], 55.0, xn_trunk[1])
    label("xp", 6, -20.0, 6.25)
    label("xn", 6, 20.0, 10.39)

    # CASCODES, TERMINATIONS AND PAD LANDINGS
    for side, sign in (("p", -1), ("n", 1)):
        mirrored = sign > 0
        cascode_x, resistor_x = 64.4 * sign, 62.0 * sign
        place("npn13G2V_nx10", cascode_x, 13.0, mirrored)  # under its pad landing, to keep the output short
        place("rppd_w24_l4p35", resistor_x, 22.5, mirrored)  # 24 um wide: 28.8 mA at 1.2 mA/um against 27 mA on outp
        implant = sorted((37.82 * sign, 62.18 * sign))
        box(PSD, implant[0], 21.6, implant[1], 22.0)  # joins the two implants, which would stand 0.19 um apart
        inner, outer = sorted((38.3 * sign, 61.7 * sign))

        # emitter riser to the collector trunk
        box(METAL[3], inner, 13.2, outer, 18.88)
        cuts(2, inner, 15.82, outer, 18.88)
        trunk = xp_trunk if side == "p" else xn_trunk
        leg = sorted((45.0 * sign, 55.0 * sign))
        box(METAL[3], leg[0], trunk[0], leg[1], 13.2)  # 10 um of Metal3: 20 mA against 16.4 mA
        stack(leg[0], trunk[0], leg[1], trunk[1], 3, 6)  # 22 TopVia1: 31 mA

        # base to vcb
        via = sorted((39.0 * sign, 40.5 * sign))
        cuts(1, via[0], 14.45, via[1], 15.1)

        # output node: collector and termination joined by a plate, stacked to TopMetal2
        plate = sorted((38.02 * sign, 61.98 * sign))
        box(METAL[1], plate[0], 19.6, plate[1], 22.37)
        box(METAL[2], plate[0], 20.3, plate[1], 22.37)  # 24 um of Metal1 and Metal2 across the current: 70 mA
        cuts(1, plate[0], 20.3, plate[1], 22.37)
        stack(inner, 20.3, outer, 22.37, 2, 7)  # 27 TopVia1 and 11 TopVia2: 38 and 110 mA against 27 mA
        # pad landing at the top edge: 80 um pads at 100 um pitch leave more than Pad.bR's 8.4 um between them
        landing = sorted((45.0 * sign, 55.0 * sign))
        box(METAL[7], landing[0], 20.3, landing[1], 47.5)  # 10 um of TopMetal2: 160 mA against the bias DAC's 10.6 mA
        label("out" + side, 7, 50.0 * sign, 45.0)

        # supply end of the termination
        box(METAL[1], plate[0], 26.98, plate[1], 28.3)
        stack(plate[0], 26.98, plate[1], 28.3, 1, 6)  # 174 cuts a level to Via4, 28 TopVia1: 39 mA against 27 mA
        supply = sorted((25.0 * sign, 33.0 * sign))
        reach = sorted((62.0 * sign, (25.0 if side == "p" else 16.0) * sign))  # the right one also feeds xrlev
        box(METAL[6], reach[0], 26.98, reach[1], 29.5)  # TopMetal1 2.5 um: 37 mA against 27 mA
        cuts(6, supply[0], 26.98, supply[1], 29.5)  # 4 TopVia2: 40 mA
        box(METAL[7], supply[0], 26.98, supply[1], 41.5)  # 8 um of TopMetal2: 128 mA

        # substrate ties on both sides of the cascode, tied down to the row's tie
        for tie_x in (sorted((64.0 * sign, 65.3 * sign)), sorted((34.7 * sign, 36.0 * sign))):
            tie(tie_x[0], 13.2, tie_x[1], 21.5)
        strap = sorted((64.47 * sign, 66.0 * sign))
        box(METAL[1], strap[0], 3.66, strap[1], 21.5)
        strap = sorted((35.17 * sign, 35.53 * sign))
        box(METAL[1], strap[0], 3.66, strap[1], 21.5)

    box(METAL[7], -33.0, 41.5, 33.0, 47.5)  # vcc bus, 6 um of TopMetal2: 96 mA against 27 mA
    label("vcc", 7, 0, 44.5)

    # CASCODE BASE NETWORK
    box(METAL[2], -40.5, 14.45, 40.5, 15.1)
    label("vcb", 2, -37.0, 14.775)
    place("cmim_26x26", -13.0, 17.0)  # xcvcb, centred so that vcb runs the same length to both cascode bases
    box(METAL[6], -3.0, 13.5, 3.0, 17.8)  # top plate out to a TopVia1 stack down to the vcb line
    stack(-3.0, 13.5, 3.0, 15.8, 2, 6)

    # cap bottom plate to the row's tie
    cuts(1, -1.0, 3.66, 1.0, 4.02)
    box(METAL[2], -1.0, 3.66, 1.0, 10.0)
    stack(-1.0, 8.0, 1.0, 10.0, 2, 5)
    box(METAL[5], -1.0, 8.0, 8.0, 10.0)
    box(METAL[5], 5.0, 8.0, 8.0, 16.4)

    # resistors and their ground line to the cap's bottom plate
    place("rppd_w1_l19", -33.0, 16.5)   # xrdrop, outermost so that its foot drops onto the vcb line
    place("rppd_w1_l9p4", -30.5, 16.5)  # xrref, foot on the ground line
    place("rppd_w1_l4p2", -28.0, 16.5)  # xrb, foot on the ground line
    place("rppd_w1_l4p54", 17.0, 16.5)  # xrlev, under the right supply plate
    box(METAL[2], -33.0, 14.45, -32.0, 16.37)
    cuts(1, -33.0, 16.07, -32.0, 16.37)
    box(METAL[2], 17.0, 14.45, 18.0, 16.37)
    cuts(1, 17.0, 16.07, 18.0, 16.37)
    box(METAL[1], -30.5, 16.07, -15.0, 16.37)
    stack(-16.5, 16.0, -15.0, 17.5, 1, 5)
    box(METAL[5], -16.5, 16.0, -13.6, 17.5)

    # xrlev's supply end
    cuts(1, 17.0, 21.17, 18.0, 21.47)
    box(METAL[2], 17.0, 21.17, 18.0, 29.5)
    stack(16.0, 26.98, 19.0, 29.5, 2, 6)

    # reference and level transistors, side by side for matching
    place("npn13G2_nx1", -27.5, 30.5)  # xqref
    place("npn13G2_nx1", -20.8, 30.5)  # xqb
    box(METAL[1], -29.2, 31.51, -28.425, 31.75)
    box(METAL[1], -29.2, 29.24, -28.475, 29.48)
    box(METAL[1], -29.2, 29.24, -28.9, 31.75)
    box(METAL[1], -26.525, 29.24, -21.775, 29.48)
    label("ibq", 1, -24.0, 29.36)
    box(METAL[2], -28.4, 26.0, -27.6, 29.8)
    box(METAL[2], -30.5, 26.0, -27.6, 26.4)
    cuts(1, -30.5, 26.03, -29.5, 26.33)
    box(METAL[2], -21.7, 20.83, -20.9, 29.8)
    box(METAL[2], -28.0, 20.83, -20.9, 21.23)
    cuts(1, -28.0, 20.83, -27.0, 21.13)
    box(METAL[1], -21.725, 31.51, -19.875, 32.4)
    cuts(1, -21.725, 31.9, -19.875, 32.4)
    box(METAL[2], -21.725, 31.9, -19.875, 36.06)
    box(METAL[2], -33.0, 35.5, -19.875, 36.06)
    cuts(1, -33.0, 35.63, -32.0, 35.93)
    tie(-30.65, 33.88, -17.65, 34.8)
    box(METAL[1], -30.5, 34.16, -15.0, 34.52)
    stack(-16.5, 33.8, -15.0, 35.2, 1, 5)
    box(METAL[5], -16.5, 33.8, -13.6, 35.2)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/output_stage.gds")
