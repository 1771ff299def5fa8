"""The offset500 bench's command: gain at 0 and at 500 mV of electrode offset.

The two 12 ms transients of benches/offset500.sp, one at each offset, run
side by side (one ngspice process each), so that the bench takes the time of
one run. Each is fitted as the gain row fits its run, with the same
settled-mean bound, and the bench prints the gain change between them.
"""

import argparse
import concurrent.futures
import os
import sys

from kinetic_lead import fit, spice

OFFSETS = {"zero": 0.0, "full": 0.5}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kinetic_lead.offset500")
    parser.parse_args(argv)
    try:
        folder, header, netlist = spice.command_env()
    except spice.SimulationError as error:
        print(f"offset500: {error}", file=sys.stderr)
        return 2
    root = os.getcwd()
    deck = os.path.join(root, "benches/offset500.sp")

    def simulate(name):
        text = spice.bench_deck(deck, header, netlist, {"voff": OFFSETS[name]})
        return spice.run(text, name, os.path.join(folder, name), timeout=3600, root=root)

    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(OFFSETS)) as pool:
            logs = dict(zip(OFFSETS, pool.map(simulate, OFFSETS)))
        results = {}
        for name in OFFSETS:
            path = os.path.join(folder, name, "offset.dat")
            results[name] = fit.settled_gain(path, fit.TONE_AMPLITUDE, fit.TONE_FREQ,
                                             *fit.TONE_WINDOW)
        excursion = spice.printed(logs["full"], ["vg_excursion_mv"], "full")["vg_excursion_mv"]
    except (spice.SimulationError, fit.FitError) as error:
        print(f"offset500: {error}", file=sys.stderr)
        return 1
    for name in OFFSETS:
        gain, mean, _ = results[name]
        print(f"gain_{name}_db = {gain:.4f}")
        print(f"mean_{name}_mv = {mean * 1e3:.3f}")
    print(f"vg_excursion_mv = {excursion:.3f}")
    print(f"gain_shift_db = {abs(results['full'][0] - results['zero'][0]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
