"""gm/ID tables of the kit's 3.3 V devices from ngspice sweeps."""

import argparse
import csv
import math
import os
import sys

import numpy as np

from kinetic_lead import spice

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
LENGTHS_UM = [0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH_UM = 10.0
VDS = 1.0
CORNERS = {
    "typical": ("mos_tt", 27),
    "slow": ("mos_ss", 0),
    "fast": ("mos_ff", 70),
}
COLUMNS = ["vgs", "id", "gm", "gds", "cgg"]
FIGURES = ["l_um", "vgs", "gm_id", "id_w", "gm_gds", "ft_hz"]


class SweepError(ValueError):
    pass


def sweep_deck(kind, length_um, corner, out):
    section, temp = CORNERS[corner]
    try:
        models = spice.kit_models()
    except spice.SimulationError as error:
        raise SweepError(str(error))
    device = DEVICES[kind]
    sign = 1 if kind == "nmos" else -1
    probe = f"@n.xm1.n{device}"
    return f"""gm/ID sweep {device} l={length_um}u {corner}
.lib {models}/models/cornerMOShv.lib {section}
.temp {temp}
xm1 d g 0 0 {device} w={WIDTH_UM}u l={length_um}u
vd d 0 {sign * VDS}
vg g 0 0
.save {probe}[gm] {probe}[gds] {probe}[ids] {probe}[cgg]
.control
set wr_singlescale
set wr_vecnames
dc vg 0 {sign * 2.0} {sign * 0.01}
wrdata {out} {probe}[ids] {probe}[gm] {probe}[gds] {probe}[cgg]
.endc
.end
"""


def run_sweep(kind, length_um, corner, folder):
    name = f"{kind}_l{length_um:g}_{corner}"
    try:
        spice.run(sweep_deck(kind, length_um, corner, name + ".dat"), name, folder, timeout=300)
    except spice.SimulationError as error:
        raise SweepError(str(error))
    return os.path.join(folder, name + ".dat")


def read_sweep(path):
    """Rows of vgs, id, gm, gds, cgg (magnitudes) from a wrdata file."""
    if not os.path.exists(path):
        raise SweepError(f"{path}: no such sweep file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise SweepError(f"{path}: empty sweep file")
    header, body = lines[0], lines[1:]
    if len(header) != 5 or header[0] not in ("v-sweep", "vg-sweep"):
        raise SweepError(f"{path}: unexpected header {' '.join(header)!r}")
    try:
        data = np.array([[float(value) for value in row] for row in body])
    except ValueError as error:
        raise SweepError(f"{path}: garbled row ({error})")
    if data.ndim != 2 or data.shape[1] != 5 or len(data) < 10:
        raise SweepError(f"{path}: expected at least 10 rows of 5 columns")
    data = np.abs(data)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise SweepError(f"{path}: gate voltage does not increase")
    return data


def table(data, length_um, width_um=WIDTH_UM):
    """gm/ID figures of one sweep, for rows with a current above 1 pA."""
    vgs, current, gm, gds, cgg = data.T
    keep = current > 1e-12
    return {
        "l_um": np.full(keep.sum(), length_um),
        "vgs": vgs[keep],
        "gm_id": gm[keep] / current[keep],
        "id_w": current[keep] / width_um,
        "gm_gds": gm[keep] / np.maximum(gds[keep], 1e-18),
        "ft_hz": gm[keep] / (2 * math.pi * np.maximum(cgg[keep], 1e-18)),
    }


def at_gm_id(rows, target):
    """Interpolate one table at a gm/ID (falling with VGS in the useful range)."""
    order = np.argsort(rows["gm_id"])
    gm_id = rows["gm_id"][order]
    if not gm_id[0] <= target <= gm_id[-1]:
        raise SweepError(f"gm/ID {target} is outside {gm_id[0]:.2f} to {gm_id[-1]:.2f}")
    return {name: float(np.interp(target, gm_id, rows[name][order])) for name in FIGURES}


def worst(points):
    """Worst case over corners of figures taken at the same gm/ID."""
    if not points:
        raise SweepError("no corners to compare")
    names = set(points[0])
    for point in points[1:]:
        if set(point) != names:
            raise SweepError("corners hold different figures")
    result = {}
    for name in names:
        values = [point[name] for point in points]
        result[name] = max(values) if name in ("vgs", "id_w") else min(values)
    return result


def write_table(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIGURES)
        for index in range(len(rows["vgs"])):
            writer.writerow([f"{rows[name][index]:.6g}" for name in FIGURES])


def build(folder):
    summary = []
    for kind in DEVICES:
        for length in LENGTHS_UM:
            points = []
            for corner in CORNERS:
                rows = table(read_sweep(run_sweep(kind, length, corner,
                                                  os.path.join(folder, "sweeps"))), length)
                write_table(rows, os.path.join(folder, f"{kind}_l{length:g}_{corner}.csv"))
                points.append(at_gm_id(rows, 15.0))
            summary.append((kind, length, worst(points)))
    with open(os.path.join(folder, "worst_gm_id15.txt"), "w") as handle:
        handle.write("device l_um vgs_max id_w_max gm_gds_min ft_min_hz  (gm/ID = 15, tt ss ff)\n")
        for kind, length, point in summary:
            handle.write(f"{kind} {length:g} {point['vgs']:.3f} {point['id_w']:.3g} "
                         f"{point['gm_gds']:.1f} {point['ft_hz']:.3g}\n")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kinetic_lead.gmid")
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args(argv)
    try:
        os.makedirs(args.out, exist_ok=True)
        for kind, length, point in build(args.out):
            print(f"{kind} l={length:g}u gm/ID=15: vgs {point['vgs']:.3f} V, "
                  f"gm/gds {point['gm_gds']:.0f}, fT {point['ft_hz'] / 1e6:.1f} MHz (worst corner)")
    except SweepError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
