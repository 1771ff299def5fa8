import math
import os
import subprocess
import sys
import tempfile

import gdstk

CELL = "trimdac"

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
M1 = (8, 0)
VIA1 = (19, 0)
M2 = (10, 0)
VIA2 = (29, 0)
M3 = (30, 0)
M3_PIN = (30, 2)
M3_TEXT = (30, 25)
VIA3 = (49, 0)
M4 = (50, 0)
VIA4 = (66, 0)
M5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
TGO = (44, 0)

PORTS = ["t4", "t3", "t2", "t1", "t0", "ib", "op", "on", "vdd", "vss"]

TRACK_PITCH = 0.8
WIRE = 0.4
STUB = 0.29
CUT = 0.19
GAP = 1.0

# gate filter: eighty rhigh segments in series, four mim squares in parallel
FILTER_SEGMENTS = 80
SEGMENT_PITCH = 1.4
CAP_SIDE = 70.0
CAP_PITCH = 72.6

# device variants, drawn by the kit's pcells
VARIANTS = {
    "pinv": ("pmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}),
    "ninv": ("nmosHV", {"w": "0.5u", "l": "0.45u", "ng": "1"}),
    "nsw": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}),
    "ndiode2": ("nmosHV", {"w": "8u", "l": "2u", "ng": "8"}),
    "ndiode1": ("nmosHV", {"w": "8u", "l": "4u", "ng": "8"}),
    "ntail1": ("nmosHV", {"w": "1u", "l": "4u", "ng": "1"}),
    "ntail2": ("nmosHV", {"w": "1u", "l": "2u", "ng": "1"}),
    "ptail": ("pmosHV", {"w": "2u", "l": "4u", "ng": "1"}),
    "aux": ("pmosHV", {"w": "200u", "l": "2u", "ng": "10"}),
    "nmirror": ("nmosHV", {"w": "2u", "l": "8u", "ng": "1"}),
    "punit": ("pmosHV", {"w": "2u", "l": "8u", "ng": "1"}),
    "rstep": ("rppd", {"w": "1u", "l": "91.5u", "b": "0"}),
    "rfilter": ("rhigh", {"w": "0.5u", "l": "140u", "b": "0"}),
    "cfilter": ("cmim", {"w": "70u", "l": "70u"}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
}

PCELL_SCRIPT = """
import os, sys
root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [root, root + "/pycell4klayout-api/source/python"]
import klayout.db as db
import sg13g2_pycell_lib
variants = %r
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("variants")
for key, (name, params) in variants.items():
    pcell = layout.create_cell(name, "SG13_dev", params)
    cell = layout.create_cell(key)
    cell.copy_tree(pcell)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
layout.write(sys.argv[1])
"""


def draw_pcells(path):
    env = dict(os.environ)
    env.setdefault("KLAYOUT_PATH", env["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout")
    python = env.get("PYTHON_EXE", sys.executable)
    subprocess.run([python, "-c", PCELL_SCRIPT % VARIANTS, path], env=env, check=True)
    library = gdstk.read_gds(path)
    cells = {cell.name: cell for cell in library.cells}
    return {key: cells[key].flatten() for key in VARIANTS}


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


class Device:
    def __init__(self, key, strips, gates=()):
        self.key = key
        self.strips = list(strips)
        self.gates = list(gates)


def device_geometry(cell):
    active = max(boxes(cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    strips = sorted((b[0] + b[2]) / 2 for b in boxes(cell, M1) if b[3] - b[1] > 0.25)
    gates = sorted(boxes(cell, POLY), key=lambda b: b[0])
    return active, strips, gates


def main(out_path):
    with tempfile.TemporaryDirectory() as scratch:
        pcells = draw_pcells(os.path.join(scratch, "pcells.gds"))

    top = gdstk.Cell(CELL)

    def switch(gate, source, drain):
        return Device("pinv", [source, drain], [gate])

    # nmos row, substrate tied to vss

    nmos = [
        Device("ptap", ["vss"]),
        Device("ninv", ["vss", "t4b"], ["t4"]),
        Device("ninv", ["vss", "t3b"], ["t3"]),
        Device("ninv", ["vss", "t2b"], ["t2"]),
        Device("ninv", ["vss", "t1b"], ["t1"]),
        Device("ninv", ["vss", "t0b"], ["t0"]),
        Device("ptap", ["vss"]),
        Device("nsw", ["sum", "op"], ["t4b"]),
        Device("nsw", ["sum", "on"], ["t4"]),
        Device("ptap", ["vss"]),
        Device("ndiode2", ["nd", "ibr"] * 4 + ["nd"], ["ibr"] * 8),
        Device("ptap", ["vss"]),
        Device("ndiode1", ["vss", "nd"] * 4 + ["vss"], ["nd"] * 8),
        Device("ptap", ["vss"]),
        Device("ntail1", ["vss", "nt"], ["nd"]),
        Device("ntail2", ["nt", "vbt"], ["ibr"]),
        Device("ptap", ["vss"]),
        Device("nmirror", ["vss", "da"], ["da"]),
        Device("nmirror", ["vss", "db"], ["da"]),
        Device("ptap", ["vss"]),
        Device("nmirror", ["vss", "db"], ["db"]),
        Device("nmirror", ["vss", "vbu"], ["db"]),
        Device("ptap", ["vss"]),
    ]

    # small pmos row
    pmos = [Device("ntap", ["vdd"])]
    for bit in "43210":
        pmos.append(Device("pinv", ["vdd", f"t{bit}b"], [f"t{bit}"]))
    pmos.append(Device("ntap", ["vdd"]))
    for bit in "3210":
        pmos.append(switch(f"t{bit}b", "vbf", f"g{bit}"))
        pmos.append(switch(f"t{bit}", "vdd", f"g{bit}"))
        if bit in "20":
            pmos.append(Device("ntap", ["vdd"]))
    pmos.append(Device("ptail", ["vdd", "vbt"], ["vbt"]))
    pmos.append(Device("ptail", ["vdd", "tail"], ["vbt"]))
    pmos.append(Device("ntap", ["vdd"]))

    # common-centroid unit array, reference next to the lsb at the centre
    # dummies at both ends have every terminal on vdd, so lvs drops them
    order = "32313230R3231323"
    gate_of = {"3": "g3", "2": "g2", "1": "g1", "0": "g0", "R": "vbu"}
    units = [Device("ntap", ["vdd"]), Device("punit", ["vdd", "vdd"], ["vdd"])]
    for index, slot in enumerate(order):
        if index % 2 == 0:
            units.append(Device("ntap", ["vdd"]))
        drain = "vbu" if slot == "R" else "sum"
        units.append(Device("punit", ["vdd", drain], [gate_of[slot]]))
    units += [Device("ntap", ["vdd"]), Device("punit", ["vdd", "vdd"], ["vdd"]), Device("ntap", ["vdd"])]

    # both strings alike, one ten-finger pcell each
    a_nets = ["tail"] + [f"a{i}" for i in range(1, 10)] + ["da"]
    b_nets = ["tail"] + [f"b{i}" for i in range(1, 10)] + ["db"]
    aux = [Device("ntap", ["tail"]), Device("aux", a_nets, ["ib"] * 10),
           Device("ntap", ["tail"]), Device("aux", b_nets, ["ibr"] * 10), Device("ntap", ["tail"])]

    # rows bottom up, with the net of each row's well
    rows = [("rstep", None, [Device("rstep", ["ibr", "ib"])]),
            ("nmos", None, nmos),
            ("pmos", "vdd", pmos),
            ("units", "vdd", units),
            ("aux", "tail", aux)]

    nets = PORTS + ["t4b", "t3b", "t2b", "t1b", "t0b", "ibr", "nd", "nt", "vbt", "tail",
                    "da", "db", "vbu", "vbf", "g3", "g2", "g1", "g0", "sum"]
    column_x = {net: 0.4 + i * TRACK_PITCH for i, net in enumerate(nets)}
    x_start = column_x[nets[-1]] + 3.0
    track_ys = {net: [] for net in nets}
    via3_ys = {}

    def channel(stubs, y_base, downward):
        # stubs: (x, y_from, net); tracks are laid from y_base away from the row
        order_nets = []
        for _, _, net in stubs:
            if net not in order_nets:
                order_nets.append(net)
        sign = -1 if downward else 1
        track_y = {}
        for i, net in enumerate(order_nets):
            track_y[net] = y_base + sign * (1.0 + i * TRACK_PITCH)
        for net, y in track_y.items():
            reach = max(x for x, _, n in stubs if n == net)
            rect(top, M2, column_x[net] - 0.2, y - WIRE / 2, reach + 0.2, y + WIRE / 2)
            track_ys[net].append(y)
        for x, y_from, net in stubs:
            y = track_y[net]
            end = y - 0.2 if downward else y + 0.2
            rect(top, M1, x - STUB / 2, y_from, x + STUB / 2, end)
            rect(top, VIA1, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        return y_base + sign * (1.0 + len(order_nets) * TRACK_PITCH + 0.6)

    y = 0.0
    for _, well, devices in rows:
        placed = []
        x = x_start
        height = 0.0
        for device in devices:
            cell = pcells[device.key]
            if device.key == "rstep":
                placed.append((device, x, None))
                height = max(height, 1.0)
                x += cell.bounding_box()[1][1] - cell.bounding_box()[0][1] + GAP
                continue
            active, strips, gates = device_geometry(cell)
            x_dev = x - active[0]
            placed.append((device, x_dev, (active, strips, gates)))
            height = max(height, active[3])
            x = x_dev + active[2] + GAP
        row_right = x

        gate_nets = []
        for device in devices:
            for net in device.gates:
                if net not in gate_nets:
                    gate_nets.append(net)
        y_row = y + 2.4 + len(gate_nets) * TRACK_PITCH if gate_nets else y + 0.5

        # gate contacts under the row
        if gate_nets:
            stubs = []
            for device, x_dev, geometry in placed:
                if geometry is None:
                    continue
                for gate, net in zip(geometry[2], device.gates):
                    gx = x_dev + (gate[0] + gate[2]) / 2
                    pad_y = y_row - 0.6
                    rect(top, POLY, x_dev + gate[0], pad_y - 0.18, x_dev + gate[2], y_row + gate[1] + 0.01)
                    rect(top, POLY, gx - 0.18, pad_y - 0.18, gx + 0.18, pad_y + 0.18)
                    rect(top, CONT, gx - 0.08, pad_y - 0.08, gx + 0.08, pad_y + 0.08)
                    rect(top, M1, gx - 0.18, pad_y - 0.18, gx + 0.18, pad_y + 0.18)
                    stubs.append((gx, pad_y, net))
            channel(stubs, y_row - 0.6, True)

        # devices
        sd_stubs = []
        for device, x_dev, geometry in placed:
            cell = pcells[device.key]
            if geometry is None:
                # the resistor is laid on its side, so its end pads are found along x
                origin_x = x_dev + cell.bounding_box()[1][1]
                top.add(gdstk.Reference(cell, (origin_x, y_row), rotation=math.pi / 2))
                pads = sorted(boxes(cell, M1), key=lambda b: b[1])
                for pad, net in zip(pads, device.strips):
                    sd_stubs.append((origin_x - (pad[1] + pad[3]) / 2, y_row + 0.5, net))
                continue
            top.add(gdstk.Reference(cell, (x_dev, y_row)))
            active, strips, _ = geometry
            if device.key in ("ntap", "ptap"):
                strips = [(active[0] + active[2]) / 2]
            for strip, net in zip(strips, device.strips):
                if net not in column_x:
                    continue
                sd_stubs.append((x_dev + strip, y_row + active[3] - 0.1, net))
        y_top = channel(sd_stubs, y_row + height, False)

        # well
        if well:
            x0 = min(x_dev for _, x_dev, _ in placed) - 1.2
            rect(top, NWELL, x0, y_row - 0.9, row_right - GAP + 1.2, y_row + height + 0.9)
        y = y_top + 1.5

    # filter resistor, a serpentine of straight segments
    resistor = pcells["rfilter"]
    pads = sorted(boxes(resistor, M1), key=lambda b: b[1])
    low_pad, high_pad = pads[0], pads[-1]
    y_row = y + 2.4 + 2 * TRACK_PITCH
    segment_x = [x_start + i * SEGMENT_PITCH for i in range(FILTER_SEGMENTS)]
    for i, x in enumerate(segment_x):
        top.add(gdstk.Reference(resistor, (x, y_row)))
        if i + 1 < FILTER_SEGMENTS:
            pad = high_pad if i % 2 == 0 else low_pad
            rect(top, M1, x + pad[0], y_row + pad[1], segment_x[i + 1] + pad[2], y_row + pad[3])
    pad_y = y_row + (low_pad[1] + low_pad[3]) / 2
    pad_x = (low_pad[0] + low_pad[2]) / 2
    channel([(segment_x[0] + pad_x, pad_y, "vbu"), (segment_x[-1] + pad_x, pad_y, "vbf")],
            y_row + low_pad[1] + 0.4, True)
    resistor_top = y_row + high_pad[3]

    # filter capacitor, bottom plates on vdd
    capacitor = pcells["cfilter"]
    x_cap = segment_x[-1] + 8.0
    y_cap = y_row
    for column in range(2):
        for row in range(2):
            top.add(gdstk.Reference(capacitor, (x_cap + column * CAP_PITCH, y_cap + row * CAP_PITCH)))
    # plates joined by narrow bridges, so that no metal grows wider than one plate
    span = CAP_PITCH + CAP_SIDE
    for offset in (20.0, CAP_PITCH + 30.0):
        rect(top, M5, x_cap + offset, y_cap - 0.6, x_cap + offset + 4.0, y_cap + span + 0.6)
        rect(top, M5, x_cap - 0.6, y_cap + offset, x_cap + span + 0.6, y_cap + offset + 4.0)
        rect(top, TOPMETAL1, x_cap + offset, y_cap + 0.35, x_cap + offset + 4.0, y_cap + span - 0.35)
        rect(top, TOPMETAL1, x_cap + 0.35, y_cap + offset, x_cap + span - 0.35, y_cap + offset + 4.0)

    # plates down to metal4
    y_vdd = y_cap - 3.0
    y_vbf = y_cap - 6.0
    rect(top, M5, x_cap + 10.0, y_vdd - 1.0, x_cap + 16.0, y_cap)
    rect(top, M5, x_cap + 40.0, y_vbf - 1.5, x_cap + 48.0, y_vbf + 1.5)
    rect(top, TOPMETAL1, x_cap + 40.0, y_vbf - 1.5, x_cap + 48.0, y_cap + 1.0)
    for i in range(3):
        vx = x_cap + 42.0 + i * 1.5
        rect(top, TOPVIA1, vx - 0.21, y_vbf - 0.21, vx + 0.21, y_vbf + 0.21)
    wire_ends = {"vdd": (y_vdd, x_cap + 10.5), "vbf": (y_vbf, x_cap + 40.5)}
    for net, (wire_y, x_end) in wire_ends.items():
        rect(top, M4, column_x[net] - 0.2, wire_y - 0.3, x_end + 5.0, wire_y + 0.3)
        for i in range(8):
            vx = x_end + 0.3 + i * 0.6
            rect(top, VIA4, vx - CUT / 2, wire_y - CUT / 2, vx + CUT / 2, wire_y + CUT / 2)
        cx = column_x[net]
        rect(top, VIA3, cx - CUT / 2, wire_y - CUT / 2, cx + CUT / 2, wire_y + CUT / 2)
        track_ys[net].append(wire_y)
        via3_ys.setdefault(net, []).append(wire_y)
    y = max(resistor_top, y_cap + span + 0.6) + 1.5

    # columns
    for net in nets:
        ys = track_ys[net]
        if not ys:
            continue
        cx = column_x[net]
        lo, hi = min(ys), max(ys)
        if net in PORTS:
            hi = max(hi, y)
        rect(top, M3, cx - WIRE / 2, lo - 0.3, cx + WIRE / 2, hi + 0.3)
        for t in ys:
            if t not in via3_ys.get(net, []):
                rect(top, VIA2, cx - CUT / 2, t - CUT / 2, cx + CUT / 2, t + CUT / 2)
        if net in PORTS:
            rect(top, M3_PIN, cx - WIRE / 2, hi - 0.7, cx + WIRE / 2, hi + 0.3)
            top.add(gdstk.Label(net, (cx, hi - 0.2), layer=M3_TEXT[0], texttype=M3_TEXT[1]))

    # one thick-oxide marker over the whole block, so that no device sits on its edge
    (bx0, by0), (bx1, by1) = top.bounding_box()
    rect(top, TGO, bx0 - 1.0, by0 - 1.0, bx1 + 1.0, by1 + 1.0)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    library.write_gds(out_path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{CELL}.gds")
