"""Residual offset after the filter, referred to the channel input.

A lone servo is driven through the filter with its output held at the preset
by a DC fixture across each Cint (benches/residual.sp). The fixture's
differential current is zero only where the servo is at equilibrium, and the
input at which it crosses zero, divided by the channel's gain, is the figure.
"""

import argparse
import math
import os
import sys

from kinetic_lead import spice

DECK = "benches/residual.sp"
GAIN = 100
RUNS = ("a", "b", "c", "d")
QUANTITIES = ("vin", "sum", "sv", "ifixp", "ifixn")
# the fine pair (a, b) gives the figure and the coarse pair (c, d) must agree
# with it. At the slow corner newton's last steps move the fixture current by
# more than the current that 10 uV at the input drives through rint
RESOLUTION_UV = 1.0
# the pairs' slopes must also agree: at the slow corner two pairs once met
# within 1 uV by chance, 10 uV away from the summing nodes' difference, while
# their slopes differed by half
SLOPE_AGREEMENT = 0.2
# servo output away from the preset means an operating point that failed
OUTPUT_TOLERANCE = 0.1


class ResidualError(RuntimeError):
    pass


def zero_crossing(input_a, current_a, input_b, current_b):
    """Input at which the line through two (input, current) points is zero."""
    if input_a == input_b:
        raise ResidualError(f"both operating points at the same input ({input_a:g} V)")
    if current_a == current_b:
        raise ResidualError(f"equal fixture currents ({current_a:g} A) at both inputs, no crossing")
    return input_a - current_a * (input_b - input_a) / (current_b - current_a)


def evaluate(log, source):
    """Fine and coarse equilibrium inputs at the filter, in volts, from the deck's log."""
    if "transient op" in log.lower():
        raise ResidualError(f"{source}: an operating point did not converge (transient op)")
    names = [f"{quantity}_{run}" for run in RUNS for quantity in QUANTITIES] + ["vservo"]
    values = spice.printed(log, names, source)
    for name, value in values.items():
        if not math.isfinite(value):
            raise ResidualError(f"{source}: {name} = {value}")
    for run in RUNS:
        held = values[f"sv_{run}"]
        if abs(held - values["vservo"]) > OUTPUT_TOLERANCE:
            raise ResidualError(f"{source}: servo output {held:.4f} V in run {run}, "
                                f"preset {values['vservo']:.4f} V")

    def point(run):
        return values[f"vin_{run}"], values[f"ifixp_{run}"] - values[f"ifixn_{run}"]

    slopes = []
    for first, second in (("a", "b"), ("c", "d")):
        (input_a, current_a), (input_b, current_b) = point(first), point(second)
        if input_a == input_b:
            raise ResidualError(f"{source}: runs {first} and {second} at the same input")
        slopes.append((current_b - current_a) / (input_b - input_a))
    fine_slope, coarse_slope = slopes
    # the differential fixture current falls as the input rises
    if fine_slope >= 0 or coarse_slope >= 0 or abs(coarse_slope / fine_slope - 1) > SLOPE_AGREEMENT:
        raise ResidualError(f"{source}: unresolved, fixture current slopes {fine_slope:.3e} and "
                            f"{coarse_slope:.3e} A/V at the fine and coarse tolerances")
    return zero_crossing(*point("a"), *point("b")), zero_crossing(*point("c"), *point("d"))


def input_referred_uv(fine, coarse, source):
    """The figure in uV at the input; fails when the two pairs disagree."""
    fine_uv = fine / GAIN * 1e6
    coarse_uv = coarse / GAIN * 1e6
    if abs(fine_uv - coarse_uv) > RESOLUTION_UV:
        raise ResidualError(f"{source}: unresolved, {fine_uv:.3f} uV at the fine tolerance and "
                            f"{coarse_uv:.3f} uV at the coarse one")
    return abs(fine_uv)


def residual_uv(header, netlist, folder, root):
    """Residual offset in uV at the input, for the corner and sample in header."""
    text = spice.bench_deck(os.path.join(root, DECK), header, netlist)
    log = spice.run(text, "residual", folder, root=root)
    source = os.path.join(folder, "residual.log")
    fine, coarse = evaluate(log, source)
    return input_referred_uv(fine, coarse, source)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kinetic_lead.residual")
    parser.parse_args(argv)
    try:
        folder, header, netlist = spice.command_env()
    except spice.SimulationError as error:
        print(f"residual: {error}", file=sys.stderr)
        return 2
    try:
        value = residual_uv(header, netlist, folder, os.getcwd())
    except (ResidualError, spice.SimulationError) as error:
        print(f"residual: {error}", file=sys.stderr)
        return 1
    print(f"residual_uv = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
