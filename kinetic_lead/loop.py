"""Loop gain and phase margin from voltage and current injection."""

import argparse
import math
import os
import sys

import numpy as np


class LoopError(ValueError):
    pass


def read_complex(path):
    """Frequency and one complex vector from an ngspice wrdata file."""
    if not os.path.exists(path):
        raise LoopError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0] == "frequency":
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise LoopError(f"{path}:{number}: not a number row")
            if len(values) != 3:
                raise LoopError(f"{path}:{number}: expected frequency, real and imaginary parts")
            rows.append(values)
    if len(rows) < 3:
        raise LoopError(f"{path}: fewer than three frequencies")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def combine(voltage_ratio, current_ratio):
    """Middlebrook's loop gain from the two injection ratios."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def from_follower(response):
    """Loop gain of a loop that makes its output follow a reference.

    A common-mode feedback loop compares the output mean with its reference
    in one pair, so the reference-to-output response is H = T/(1 + T), and
    T = H/(1 - H).
    """
    if np.any(np.isclose(response, 1)):
        raise LoopError("the follower response equals one: the loop gain is infinite there")
    return response / (1 - response)


def phase_margin(freq, loop):
    """Unity-gain frequency and phase margin of a negative-feedback loop gain."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} is below one at the lowest frequency")
    above = np.nonzero(magnitude < 1)[0]
    if len(above) == 0:
        raise LoopError("loop gain never falls below one in the sweep")
    index = above[0]
    low, high = index - 1, index
    share = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    crossing = freq[low] * (freq[high] / freq[low]) ** share
    phase = np.unwrap(np.angle(loop))
    # an integrating loop starts near -90 deg, and a lag network in its
    # feedback (Rfb across Cfb) adds a few degrees more; positive feedback
    # starts near 180 deg
    if abs(phase[0]) > 3 * math.pi / 4:
        raise LoopError(f"loop gain starts at {math.degrees(phase[0]):.0f} deg: positive feedback")
    at_crossing = phase[low] + share * (phase[high] - phase[low])
    return crossing, 180 + math.degrees(at_crossing)


def report(mode, freq, loop):
    crossing, margin = phase_margin(freq, loop)
    print(f"{mode}_unity_hz = {crossing:.4g}")
    print(f"{mode}_deg = {margin:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kinetic_lead.loop")
    parser.add_argument("modes", nargs="*", help="loops broken by voltage and current injection;"
                        " files NAME_v.dat and NAME_i.dat")
    parser.add_argument("--follower", action="append", default=[], metavar="NAME",
                        help="a loop read from its reference-to-output response; file NAME_h.dat")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if not args.modes and not args.follower:
        parser.error("name at least one loop")
    status = 0
    for mode in args.follower:
        try:
            freq, response = read_complex(os.path.join(args.dir, f"{mode}_h.dat"))
            report(mode, freq, from_follower(response))
        except LoopError as error:
            print(f"loop {mode}: {error}", file=sys.stderr)
            status = 1
    for mode in args.modes:
        try:
            freq, voltage = read_complex(os.path.join(args.dir, f"{mode}_v.dat"))
            freq_i, current = read_complex(os.path.join(args.dir, f"{mode}_i.dat"))
            if len(freq) != len(freq_i) or not np.allclose(freq, freq_i):
                raise LoopError("the two injections were swept over different frequencies")
            report(mode, freq, combine(voltage, current))
        except LoopError as error:
            print(f"loop {mode}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
