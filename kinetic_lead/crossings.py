"""Each block's shortest bench at the crossings of the specification's ranges.

The corners judge process, supply and temperature together. These runs
cross them: the slow process cold at 3.0 V, the fast process hot at 3.0 V
and at 3.6 V, and the passives' extremes against the other transistor
extreme. Each block bench runs on the schematics, one ngspice process a
run, and the figures it prints are tabled in runs/crossings.md beside the
bars that the blocks' own configurations and the plan set.
"""

import argparse
import concurrent.futures
import os
import re
import sys

from kinetic_lead import opstart, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CROSSINGS = [
    {"name": "slow_cold_3v0", "process": "ss", "vdd": 3.0, "temp": 0, "res": "wcs", "cap": "wcs"},
    {"name": "fast_hot_3v0", "process": "ff", "vdd": 3.0, "temp": 70, "res": "bcs", "cap": "bcs"},
    {"name": "fast_hot_3v6", "process": "ff", "vdd": 3.6, "temp": 70, "res": "bcs", "cap": "bcs"},
    {"name": "ss_passives_bcs", "process": "ss", "vdd": 3.0, "temp": 0, "res": "bcs", "cap": "bcs"},
    {"name": "ff_passives_wcs", "process": "ff", "vdd": 3.6, "temp": 70, "res": "wcs", "cap": "wcs"},
]

# bench, figure, lower bar, upper bar (None where the block has no bar)
BARS = {
    "ota_ac": [("dm_deg", 55, None), ("cm_deg", 55, None)],
    "ota_servo_ac": [("dm_deg", 55, None), ("cm_deg", 55, None), ("gain_db", 80, None)],
    "chopper_ron": [("ron_max_kohm", None, 15)],
    "chopper_settle": [("settle_p_ns", None, None), ("settle_n_ns", None, None)],
    "trimdac_codes": [("lsb_na", 15, 52)],
    "clkgen_tran": [("gap_rise_ns", 10, 40), ("gap_fall_ns", 10, 40)],
    "lpf_ac": [("corner_hz", None, None)],
    "pres_r": [("corner_hz", None, 400)],
    "bias_dc": [("ibm_ua", None, None), ("vcm_error_mv", None, None)],
}


class CrossingError(RuntimeError):
    pass


def figures(log, bench):
    """The bench's figures; a measure and its echo may print one twice, alike."""
    found = {}
    for name, _, _ in BARS[bench]:
        texts = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not texts:
            raise CrossingError(f"{bench}: no printed {name}")
        try:
            values = [float(text) for text in texts]
        except ValueError:
            raise CrossingError(f"{bench}: {name} = {texts!r} is not a number")
        if max(values) - min(values) > 1e-5 * max(abs(v) for v in values):
            raise CrossingError(f"{bench}: {name} printed {len(values)} times with different values")
        found[name] = values[0]
    return found


def verdict(value, low, high):
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    return "met" if (low is not None or high is not None) else "recorded"


def run_one(bench, crossing, options, netlist, work):
    header = opstart.header(crossing, options)
    text = spice.bench_deck(os.path.join(ROOT, "benches", "blocks", bench + ".sp"), header, netlist)
    folder = os.path.join(work, crossing["name"], bench)
    try:
        log = spice.run(text, bench, folder, timeout=900, root=ROOT)
        return figures(log, bench), None
    except (spice.SimulationError, CrossingError) as error:
        return None, str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kinetic_lead.crossings")
    parser.add_argument("--out", default=os.path.join(ROOT, "runs", "crossings.md"))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    _, cells, options = opstart.corners(os.path.join(ROOT, "signoff", "channel.toml"))
    os.makedirs(args.work, exist_ok=True)
    netlist = os.path.join(args.work, "cells.spice")
    with open(netlist, "w") as handle:
        for cell in cells:
            handle.write(f".include {os.path.join(ROOT, 'spice', cell + '.spice')}\n")
    cases = [(bench, crossing) for crossing in CROSSINGS for bench in BARS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda case: run_one(*case, options, netlist, args.work), cases))

    commit = os.popen(f"git -C {ROOT} rev-parse --short HEAD").read().strip() or "unknown"
    dirty = " with uncommitted changes" if os.popen(f"git -C {ROOT} status --porcelain spice benches").read().strip() else ""
    lines = ["# Crossings", "",
             f"Run: `make crossings` on commit {commit}{dirty}, schematics, one ngspice process "
             "a run. Each block's shortest bench at the crossings of the supply, temperature "
             "and passive ranges that the three corners do not reach.", ""]
    for crossing in CROSSINGS:
        lines.append("| crossing | process | vdd | temp | res, cap |")
        lines.append("|---|---|---|---|---|")
        lines.append(f"| {crossing['name']} | {crossing['process']} | {crossing['vdd']} V | "
                     f"{crossing['temp']} C | {crossing['res']}, {crossing['cap']} |")
        lines += ["", "| bench | figure | value | bar | verdict |", "|---|---|---|---|---|"]
        for (bench, case), (found, error) in zip(cases, results):
            if case is not crossing:
                continue
            if error:
                lines.append(f"| {bench} | | | | failed to run: {error} |")
                continue
            for name, low, high in BARS[bench]:
                bar = " to ".join(str(v) for v in (low, high) if v is not None)
                if low is not None and high is None:
                    bar = f"at least {low}"
                elif high is not None and low is None:
                    bar = f"at most {high}"
                lines.append(f"| {bench} | {name} | {found[name]:.4g} | {bar or 'none'} | "
                             f"{verdict(found[name], low, high)} |")
        lines.append("")
    misses = sum(1 for line in lines if line.endswith("| missed |") or "failed to run" in line)
    lines.append(f"Misses and runs that failed: {misses}.")
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{args.out}: {misses} misses or failed runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
