import os
import sys
import tempfile

import gdstk
import klayout.db as pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, KIT)
sys.path.insert(0, os.path.join(KIT, "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
M1 = (8, 0)
M2 = (10, 0)
M3 = (30, 0)
M4 = (50, 0)
M5 = (67, 0)
TM1 = (126, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
NWELL = (31, 0)
TGO = (44, 0)
M2_PIN = (10, 2)
M2_TEXT = (10, 25)

SLOT = 0.8
TRACK = 1.0
CELL_GAP = 1.2
GROUP_GAP = 6.0
MIN_CELL = 5.4
CAP = 44.0

# devices: name, type, w, l, ng, d, g, s, b
bias_left = [
    ("xmb2", "p", 4, 8, 1, "vbp", "vbp", "vdd", "vdd"),
    ("xmb3", "p", 4, 8, 1, "vbc", "vbp", "vdd", "vdd"),
    ("xmr3", "p", 4, 8, 1, "vbfn", "vbp", "vdd", "vdd"),
    ("xmct1", "p", 8, 8, 1, "ct1", "vbp", "vdd", "vdd"),
    ("xmt", "p", 64, 8, 8, "tail", "vbp", "vdd", "vdd"),
    ("xmct2", "p", 8, 8, 1, "ct2", "vbp", "vdd", "vdd"),
    ("xmb6", "p", 1, 8, 1, "vbpc", "vbpc", "vdd", "vdd"),
]

# common centroid, with dummies tied off inside the tail well
input_pair = [
    ("xdl", "p", 30, 2, 1, "tail", "tail", "tail", "tail"),
    ("xmi1a", "p", 150, 2, 5, "fp", "inp", "tail", "tail"),
    ("xmi2a", "p", 150, 2, 5, "fn", "inn", "tail", "tail"),
    ("xmi2b", "p", 150, 2, 5, "fn", "inn", "tail", "tail"),
    ("xmi1b", "p", 150, 2, 5, "fp", "inp", "tail", "tail"),
    ("xdr", "p", 30, 2, 1, "tail", "tail", "tail", "tail"),
]

loads = [
    ("xml1a", "p", 32, 32, 4, "tp", "vbp", "vdd", "vdd"),
    ("xml2a", "p", 32, 32, 4, "tn", "vbp", "vdd", "vdd"),
    ("xml2b", "p", 32, 32, 4, "tn", "vbp", "vdd", "vdd"),
    ("xml1b", "p", 32, 32, 4, "tp", "vbp", "vdd", "vdd"),
    ("xmpc1", "p", 16, 1, 2, "ap", "vbpc", "tp", "vdd"),
    ("xmpc2", "p", 16, 1, 2, "an", "vbpc", "tn", "vdd"),
    ("xmq1", "p", 2, 1, 1, "q1", "q1", "vdd", "vdd"),
    ("xmq2", "p", 1.33, 1, 1, "vbfp", "vbfp", "q1", "vdd"),
    ("xmfp1", "p", 4, 1, 1, "bp", "vbfp", "ap", "vdd"),
    ("xmfp2", "p", 4, 1, 1, "bn", "vbfp", "an", "vdd"),
    ("xmop1", "p", 12, 1, 2, "outp", "ap", "vdd", "vdd"),
    ("xmop2", "p", 12, 1, 2, "outn", "an", "vdd", "vdd"),
]

cmfb_a = [
    ("xmca1a", "p", 2, 8, 1, "cmx", "outp", "ct1", "ct1"),
    ("xmca2a", "p", 2, 8, 1, "cmy", "vcm", "ct1", "ct1"),
    ("xmca2b", "p", 2, 8, 1, "cmy", "vcm", "ct1", "ct1"),
    ("xmca1b", "p", 2, 8, 1, "cmx", "outp", "ct1", "ct1"),
]

cmfb_b = [
    ("xmcb1a", "p", 2, 8, 1, "cmx", "outn", "ct2", "ct2"),
    ("xmcb2a", "p", 2, 8, 1, "cmy", "vcm", "ct2", "ct2"),
    ("xmcb2b", "p", 2, 8, 1, "cmy", "vcm", "ct2", "ct2"),
    ("xmcb1b", "p", 2, 8, 1, "cmx", "outn", "ct2", "ct2"),
]

pmos_groups = [("vdd", bias_left), ("tail", input_pair), ("vdd", loads),
               ("ct1", cmfb_a), ("ct2", cmfb_b)]

nmos_row = [
    ("xmb0", "n", 3.25, 20, 1, "ib", "ib", "vss", "vss"),
    ("xmb1", "n", 3.25, 20, 1, "vbp", "ib", "vss", "vss"),
    ("xmb5", "n", 3.25, 20, 1, "vbpc", "ib", "vss", "vss"),
    ("xmq3", "n", 3.25, 20, 1, "vbfp", "ib", "vss", "vss"),
    ("xmb4", "n", 1.2, 24, 1, "vbc", "vbc", "vss", "vss"),
    ("xmcx", "n", 3.25, 10, 1, "cmx", "cmx", "vss", "vss"),
    ("xmcy", "n", 3.25, 10, 1, "cmy", "cmy", "vss", "vss"),
    ("xms1a", "n", 4.875, 20, 1, "fp", "ib", "vss", "vss"),
    ("xms2a", "n", 4.875, 20, 1, "fn", "ib", "vss", "vss"),
    ("xms2b", "n", 4.875, 20, 1, "fn", "ib", "vss", "vss"),
    ("xms1b", "n", 4.875, 20, 1, "fp", "ib", "vss", "vss"),
    ("xmk1a", "n", 6.75, 10, 1, "fp", "cmx", "vss", "vss"),
    ("xmk2a", "n", 6.75, 10, 1, "fn", "cmx", "vss", "vss"),
    ("xmk2b", "n", 6.75, 10, 1, "fn", "cmx", "vss", "vss"),
    ("xmk1b", "n", 6.75, 10, 1, "fp", "cmx", "vss", "vss"),
    ("xmsw1", "n", 2, 0.45, 1, "fp", "c2b", "cp", "vss"),
    ("xmsw3", "n", 2, 0.45, 1, "fp", "c1b", "cn", "vss"),
    ("xmsw4", "n", 2, 0.45, 1, "fn", "c1b", "cp", "vss"),
    ("xmsw2", "n", 2, 0.45, 1, "fn", "c2b", "cn", "vss"),
    ("xmnc1", "n", 20, 1, 2, "bp", "vbc", "cp", "vss"),
    ("xmnc2", "n", 20, 1, 2, "bn", "vbc", "cn", "vss"),
    ("xmfn1", "n", 2, 1, 1, "ap", "vbfn", "bp", "vss"),
    ("xmfn2", "n", 2, 1, 1, "an", "vbfn", "bn", "vss"),
    ("xmr1", "n", 1, 1, 1, "r1", "r1", "vss", "vss"),
    ("xmr2", "n", 0.67, 1, 1, "vbfn", "vbfn", "r1", "vss"),
    ("xmon1", "n", 6, 1, 1, "outp", "bp", "vss", "vss"),
    ("xmon2", "n", 6, 1, 1, "outn", "bn", "vss", "vss"),
]

# miller capacitors: top plate, bottom plate
capacitors = [("xcap1", "outp", "ap"), ("xcbp1", "outp", "bp"),
              ("xcbp2", "outn", "bn"), ("xcap2", "outn", "an")]

ports = ["inp", "inn", "outp", "outn", "fp", "fn", "c1b", "c2b", "vcm", "ib", "vdd", "vss"]


def um(value):
    return "%gu" % value


def variant_name(kind, w, l, ng):
    return ("%s_w%g_l%g_ng%d" % (kind, w, l, ng)).replace(".", "p")


# kit pcells, one at a time, into a temporary gds
def build_pcells(path):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    library = pya.Library.library_by_name("SG13_dev", "sg13g2")
    wanted = {}
    for _, group in pmos_groups:
        for device in group:
            wanted[variant_name("p", *device[2:5])] = ("pmosHV", dict(w=um(device[2]), l=um(device[3]), ng=str(device[4])))
    for device in nmos_row:
        wanted[variant_name("n", *device[2:5])] = ("nmosHV", dict(w=um(device[2]), l=um(device[3]), ng=str(device[4])))
    wanted["ntap"] = ("ntap1", dict(w="1u", l="1u"))
    wanted["ptap"] = ("ptap1", dict(w="1u", l="1u"))
    wanted["mim"] = ("cmim", dict(w=um(CAP), l=um(CAP)))
    for name, (pcell, params) in wanted.items():
        proxy = layout.create_cell(pcell, "SG13_dev", params)
        static = layout.create_cell(name)
        static.copy_shapes(proxy)
        layout.delete_cell(proxy.cell_index())
    layout.write(path)


with tempfile.TemporaryDirectory(prefix="ota_pcells_") as work:
    pcell_gds = os.path.join(work, "pcells.gds")
    build_pcells(pcell_gds)
    kit_cells = {cell.name: cell for cell in gdstk.read_gds(pcell_gds, unit=1e-6).cells}

lib = gdstk.Library("ota_lib", unit=1e-6, precision=1e-9)
top = gdstk.Cell("ota")
lib.add(top)
for cell in kit_cells.values():
    lib.add(cell)


# the kit's drawing grid is 5 nm; centres and origins go on 10 nm
def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def rect(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    x, y = snap(x, 0.01), snap(y, 0.01)
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# pcells draw a layer in pieces, so merge before reading positions
def boxes(cell, layer):
    pieces = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
    found = []
    for polygon in gdstk.boolean(pieces, [], "or"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x0, y0, x1, y1))
    return sorted(found)


def via1(x, y):
    square(VIA1, x, y, 0.19)
    square(M1, x, y, 0.39)
    square(M2, x, y, 0.39)


def via2(x, y):
    square(VIA2, x, y, 0.19)
    square(M2, x, y, 0.39)
    square(M3, x, y, 0.4)


def via3(x, y):
    square(VIA3, x, y, 0.19)
    square(M3, x, y, 0.4)
    square(M4, x, y, 0.4)


# column slots on a common grid, so that no two m3 columns meet; the pmos
# row takes the even slots and the nmos row and capacitors the odd ones
used_slots = set()
columns = []  # net, x, y of the landing, column layer


def take_slot(x0, x1, prefer, row):
    candidates = [k for k in range(int(x0 / SLOT) - 1, int(x1 / SLOT) + 2)
                  if x0 <= k * SLOT <= x1 and k % 2 == row and k not in used_slots]
    if not candidates:
        raise SystemExit("no free column between %.2f and %.2f" % (x0, x1))
    k = min(candidates, key=lambda k: abs(k * SLOT - prefer))
    used_slots.add(k)
    return k * SLOT


def cell_width(device):
    active = boxes(kit_cells[variant_name(device[1], *device[2:5])], ACTIV)[0]
    return snap(max(active[2] - active[0], MIN_CELL), 0.01)


# one mos device with its gate, source and drain bars
def place_mos(device, x0, base):
    _, kind, w, l, ng, drain, gate, source, _ = device
    cell = kit_cells[variant_name(kind, w, l, ng)]
    active = boxes(cell, ACTIV)[0]
    width = cell_width(device)
    ox = snap(x0 + (width - (active[2] - active[0])) / 2 - active[0], 0.01)
    oy = snap(base - active[1], 0.01)
    top.add(gdstk.Reference(cell, (ox, oy)))
    height = active[3] - active[1]
    x1 = x0 + width
    stripes = boxes(cell, M1)
    gates = boxes(cell, POLY)

    # gate bar above the active area
    gate_y = base + height + 0.6
    rect(POLY, x0, base + height + 0.35, x1, base + height + 0.85)
    for gx0, _, gx1, gy1 in gates:
        rect(POLY, ox + gx0, oy + gy1 - 0.05, ox + gx1, base + height + 0.4)
        square(CONT, ox + (gx0 + gx1) / 2, gate_y, 0.16)
    rect(M1, x0, base + height + 0.4, x1, base + height + 0.8)

    # sources down to a bar, drains up to a metal2 strap
    source_y = base - 0.575
    drain_y = snap(base + height / 2, 0.01)
    rect(M1, x0, base - 0.8, x1, base - 0.35)
    rect(M2, x0, drain_y - 0.2, x1, drain_y + 0.2)
    for index, (sx0, sy0, sx1, sy1) in enumerate(stripes):
        if index % 2 == 0:
            rect(M1, ox + sx0, base - 0.8, ox + sx1, oy + sy1)
        else:
            square(VIA1, ox + (sx0 + sx1) / 2, drain_y, 0.19)
            rect(M1, ox + (sx0 + sx1) / 2 - 0.155, drain_y - 0.155, ox + (sx0 + sx1) / 2 + 0.155, drain_y + 0.155)

    inner0, inner1 = x0 + 0.3, x1 - 0.3
    for net, y, layer in ((gate, gate_y, M1), (source, source_y, M1), (drain, drain_y, M2)):
        x = take_slot(inner0, inner1, (inner0 + inner1) / 2, 0 if kind == "p" else 1)
        if layer == M1:
            via1(x, y)
        via2(x, y)
        columns.append((net, x, y, M3))
    return x1


def tap_rail(kind, x0, x1, y):
    cell = kit_cells["ntap" if kind == "p" else "ptap"]
    count = max(2, int((x1 - x0) / 12) + 1)
    for index in range(count):
        tx = snap(x0 + index * (x1 - x0 - 1.0) / (count - 1), 0.01)
        top.add(gdstk.Reference(cell, (tx, y)))
    rect(M1, x0, y + 0.08, x1, y + 0.92)


# rows are arranged after their heights are known
def row_height(devices):
    return max(boxes(kit_cells[variant_name(d[1], *d[2:5])], ACTIV)[0][3] for d in devices)


nmos_height = snap(row_height(nmos_row), 0.01)
all_nets = sorted({net for _, group in pmos_groups for d in group for net in d[5:9]}
                  | {net for d in nmos_row for net in d[5:9]}
                  | {net for c in capacitors for net in c[1:]})

nmos_rail = 0.0
nmos_base = nmos_rail + 2.2
channel = nmos_base + nmos_height + 2.5
pmos_rail = channel + len(all_nets) * TRACK + 2.0
pmos_base = pmos_rail + 2.2

# pmos row in wells by bulk net
x = 0.0
for bulk, group in pmos_groups:
    well0 = x
    x += 1.0
    for device in group:
        x = place_mos(device, x, pmos_base)
        x += CELL_GAP
    x += 1.0 - CELL_GAP
    top_rail = pmos_base + snap(row_height(group), 0.01) + 2.0
    tap_rail("p", well0, x, pmos_rail)
    tap_rail("p", well0, x, top_rail)
    rect(NWELL, well0 - 1.0, pmos_rail - 1.0, x + 1.0, top_rail + 2.0)
    column = take_slot(well0 + 0.5, x - 0.5, well0 + 0.5, 0)
    for y in (pmos_rail + 0.5, top_rail + 0.5):
        via1(column, y)
        via2(column, y)
    rect(M3, column - 0.2, pmos_rail + 0.3, column + 0.2, top_rail + 0.7)
    columns.append((bulk, column, pmos_rail + 0.5, M3))
    rect(TGO, well0 - 1.5, pmos_rail - 1.5, x + 1.5, top_rail + 2.5)
    x += GROUP_GAP

# nmos row over the substrate rail
x = 0.0
for device in nmos_row:
    x = place_mos(device, x, nmos_base)
    x += CELL_GAP
nmos_width = x - CELL_GAP
tap_rail("n", 0.0, nmos_width, nmos_rail)
for fraction in (0.1, 0.5, 0.9):
    column = take_slot(fraction * nmos_width - 3, fraction * nmos_width + 3, fraction * nmos_width, 1)
    via1(column, nmos_rail + 0.5)
    via2(column, nmos_rail + 0.5)
    columns.append(("vss", column, nmos_rail + 0.5, M3))
rect(TGO, -2.0, nmos_rail - 1.0, nmos_width + 2.0, nmos_base + nmos_height + 1.5)

# miller capacitors below the nmos row, wired up on metal4
mim = kit_cells["mim"]
cap_y = nmos_rail - 4.0 - 50.0
cap_pitch = CAP + 6.0
for index, (_, plus, minus) in enumerate(capacitors):
    cx = index * cap_pitch + 10.0
    top.add(gdstk.Reference(mim, (cx, cap_y)))
    bottom_x = take_slot(cx + 4, cx + 12, cx + 8, 1)
    rect(M5, bottom_x - 0.5, cap_y + CAP, bottom_x + 0.5, cap_y + CAP + 2.5)
    square(VIA4, bottom_x, cap_y + CAP + 2.0, 0.19)
    columns.append((minus, bottom_x, cap_y + CAP + 2.0, M4))
    top_x = take_slot(cx + 30, cx + 38, cx + 34, 1)
    rect(TM1, top_x - 0.85, cap_y + CAP - 0.5, top_x + 0.85, cap_y + CAP + 4.3)
    square(TOPVIA1, top_x, cap_y + CAP + 3.6, 0.42)
    rect(M5, top_x - 0.4, cap_y + CAP + 3.0, top_x + 0.4, cap_y + CAP + 5.5)
    square(VIA4, top_x, cap_y + CAP + 5.0, 0.19)
    columns.append((plus, top_x, cap_y + CAP + 5.0, M4))

# channel: one metal2 track a net, metal3 columns from every landing
track_y = {net: channel + 1.0 + index * TRACK for index, net in enumerate(all_nets)}
for net in all_nets:
    xs = [x for n, x, _, _ in columns if n == net]
    y = track_y[net]
    rect(M2, min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)
    if net in ports:
        rect(M2_PIN, min(xs) - 0.3, y - 0.2, min(xs) + 0.3, y + 0.2)
        top.add(gdstk.Label(net, (min(xs), y), layer=M2_TEXT[0], texttype=M2_TEXT[1]))
for net, x, y, layer in columns:
    ty = track_y[net]
    if layer == M4:
        rect(M4, x - 0.2, y - 0.25, x + 0.2, ty + 0.2)
        via3(x, ty)
    else:
        rect(M3, x - 0.2, min(y, ty) - 0.2, x + 0.2, max(y, ty) + 0.2)
    via2(x, ty)

lib.write_gds(sys.argv[1] if len(sys.argv) > 1 else "ota.gds")
