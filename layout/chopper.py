import math
import os
import sys
import tempfile

import gdstk

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PATH = os.environ.get("KLAYOUT_PATH", os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout"))

POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
TEXT_TYPE = 25

# device column: source/drain strip centres and gate contact, PCell coordinates
OUTER_X = 0.15
INNER_X = 0.98
GATE_LEFT = 0.34
GATE_RIGHT = 0.79
GATE_X = 0.565

# placement
COLUMN_X = 1.63
NMOS_Y = 3.8
PMOS_Y = 1.2
NMOS_W = 0.6
PMOS_W = 1.2
PTAP_Y = 4.9
TAP_L = 0.78
HALF_WIDTH = 2.6
WELL_X = 2.25
WELL_Y = PMOS_Y + PMOS_W + 0.62
VSS_X = 2.3
NTAP_HALF_WIDTH = 1.6
CROSS_Y = 0.7


def make_pcells(path):
    sys.path.insert(0, os.path.join(KLAYOUT_PATH, "python"))
    sys.path.insert(0, os.path.join(KLAYOUT_PATH, "python", "pycell4klayout-api", "source", "python"))
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("pcells")
    devices = {
        "nmos": ("nmosHV", {"w": "0.6u", "l": "0.45u", "ng": "1"}),
        "pmos": ("pmosHV", {"w": "1.2u", "l": "0.45u", "ng": "1"}),
        "ntap": ("ntap1", {"w": f"{2 * NTAP_HALF_WIDTH:g}u", "l": "0.78u"}),
        "ptap": ("ptap1", {"w": f"{2 * HALF_WIDTH:g}u", "l": "0.78u"}),
    }
    names = {}
    for key, (pcell, params) in devices.items():
        cell = layout.create_cell(pcell, "SG13_dev", params)
        cell = layout.cell(cell.cell_index())
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        names[key] = cell.name
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
    return names


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def pad(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, bottom, top):
    cuts = [VIA1, VIA2, VIA3]
    metals = [METAL1, METAL2, METAL3, METAL4]
    for level in range(bottom, top):
        pad(cell, cuts[level - 1], x, y, 0.19)
    for level in range(bottom, top + 1):
        size = 0.29 if level in (bottom, top) and level < 3 else 0.40
        pad(cell, metals[level - 1], x, y, size)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=TEXT_TYPE))


def main(out_path):
    with tempfile.TemporaryDirectory() as scratch:
        pcell_gds = os.path.join(scratch, "pcells.gds")
        names = make_pcells(pcell_gds)
        library = gdstk.read_gds(pcell_gds, unit=1e-6)
    cells = {cell.name: cell for cell in library.cells}

    out = gdstk.Library(unit=1e-6, precision=1e-9)
    chopper = out.new_cell("chopper")
    for cell in library.cells:
        if cell.name != "pcells":
            out.add(cell)

    # transmission gates, straight above and crossed below, ap left and an right
    gates = [
        ("nmos", NMOS_Y, NMOS_W, +1, -1, "c1"),
        ("pmos", PMOS_Y, PMOS_W, +1, +1, "c1b"),
        ("pmos", PMOS_Y, PMOS_W, -1, +1, "c2b"),
        ("nmos", NMOS_Y, NMOS_W, -1, -1, "c2"),
    ]
    for kind, row_y, width, flip_y, contact_side, phase in gates:
        cell = cells[names[kind]]
        for flip_x in (-1, +1):
            # a reflection about x then a half turn mirrors the right column about y
            rotation = 0 if flip_x < 0 else math.pi
            reflect = (flip_x < 0) == (flip_y < 0)
            origin = (flip_x * COLUMN_X, flip_y * row_y)
            chopper.add(gdstk.Reference(cell, origin, rotation=rotation, x_reflection=reflect))

            def place(x, y):
                return (flip_x * (COLUMN_X - x), flip_y * (row_y + y))

            # gate contact, on the side facing the other device of the gate
            if contact_side < 0:
                poly_span, cont_span = (-0.57, -0.18), (-0.50, -0.34)
            else:
                poly_span, cont_span = (width + 0.18, width + 0.57), (width + 0.34, width + 0.50)
            rect(chopper, POLY, *place(GATE_LEFT, poly_span[0]), *place(GATE_RIGHT, poly_span[1]))
            rect(chopper, CONT, *place(GATE_X - 0.08, cont_span[0]), *place(GATE_X + 0.08, cont_span[1]))

            for strip_x in (OUTER_X, INNER_X):
                via(chopper, *place(strip_x, width / 2), 1, 2)

        cont_y = flip_y * (row_y + sum(cont_span) / 2)
        rect(chopper, METAL1, -HALF_WIDTH, cont_y - 0.12, HALF_WIDTH, cont_y + 0.12)
        label(chopper, METAL1, phase, -HALF_WIDTH + 0.1, cont_y)

    # ap and an columns
    outer = COLUMN_X - OUTER_X
    inner = COLUMN_X - INNER_X
    top_via = NMOS_Y + NMOS_W / 2
    for side, name in ((-1, "ap"), (+1, "an")):
        rect(chopper, METAL2, side * outer - 0.1, -top_via - 0.145, side * outer + 0.1, top_via + 0.145)
        label(chopper, METAL2, name, side * outer, 0)

    # bp and bn cross between the halves
    for x_side in (-1, +1):
        for y_side in (-1, +1):
            x = x_side * inner
            rect(chopper, METAL2, x - 0.1, y_side * CROSS_Y, x + 0.1, y_side * (top_via + 0.145))
    # bp runs top left to bottom right on Metal3, bn top right to bottom left on Metal4
    via(chopper, -inner, CROSS_Y, 2, 3)
    via(chopper, inner, -CROSS_Y, 2, 3)
    via(chopper, inner, CROSS_Y, 2, 4)
    via(chopper, -inner, -CROSS_Y, 2, 4)
    for layer, sign in ((METAL3, -1), (METAL4, +1)):
        rect(chopper, layer, sign * inner - 0.15, CROSS_Y, sign * inner + 0.15, -0.15)
        rect(chopper, layer, -inner - 0.15, -0.15, inner + 0.15, 0.15)
        rect(chopper, layer, -sign * inner - 0.15, 0.15, -sign * inner + 0.15, -CROSS_Y)
    label(chopper, METAL3, "bp", 0, 0)
    label(chopper, METAL4, "bn", 0, 0)

    # supplies: one well tap in the middle, substrate taps at both ends
    ntap = cells[names["ntap"]]
    chopper.add(gdstk.Reference(ntap, (-NTAP_HALF_WIDTH, -TAP_L / 2)))
    label(chopper, METAL1, "vdd", -1.0, 0)
    ptap = cells[names["ptap"]]
    for side in (-1, +1):
        chopper.add(gdstk.Reference(ptap, (-HALF_WIDTH, side * (PTAP_Y + TAP_L / 2) - TAP_L / 2)))
        for x in (-VSS_X, VSS_X):
            via(chopper, x, side * (PTAP_Y + TAP_L / 2), 1, 2)
    for x in (-VSS_X, VSS_X):
        span = PTAP_Y + TAP_L / 2 + 0.145
        rect(chopper, METAL2, x - 0.1, -span, x + 0.1, span)
    label(chopper, METAL1, "vss", 0, PTAP_Y + TAP_L / 2)

    # wells and thick oxide over every device
    rect(chopper, NWELL, -WELL_X, -WELL_Y, WELL_X, WELL_Y)
    rect(chopper, THICK_OXIDE, -HALF_WIDTH - 0.3, -(PTAP_Y + TAP_L + 0.3), HALF_WIDTH + 0.3, PTAP_Y + TAP_L + 0.3)

    out.write_gds(out_path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/chopper.gds")
