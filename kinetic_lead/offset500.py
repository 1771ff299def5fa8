"""The offset500 bench's command: gain at 0 and at 500 mV of electrode offset.

Each offset gets its own preset search and tone run (kinetic_lead.gain), one
ngspice process each, side by side, and the bench prints the gain change
between them and the virtual ground's peak excursion at 500 mV.
"""

import argparse
import concurrent.futures
import os
import sys

from kinetic_lead import fit, gain, spice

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

    def simulate(name):
        return gain.measure(header, netlist, root, os.path.join(folder, name), OFFSETS[name])

    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(OFFSETS)) as pool:
            results = dict(zip(OFFSETS, pool.map(simulate, OFFSETS)))
    except (gain.GainError, spice.SimulationError, fit.FitError) as error:
        print(f"offset500: {error}", file=sys.stderr)
        return 1
    for name in OFFSETS:
        gain.report(*results[name], suffix=f"_{name}")
    print(f"vg_excursion_mv = {results['full'][2]['vg_excursion'] * 1e3:.3f}")
    print(f"gain_shift_db = {abs(results['full'][0] - results['zero'][0]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
