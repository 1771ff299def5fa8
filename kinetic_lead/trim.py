"""Trim of the chopped offset: the ripple bench's command.

The search runs at 27 C and 3.3 V at the corner's own process and mismatch
sample, in one ngspice process (alterparam keeps the sample's draw). The
electrode and servo presets are found on the running channel as the gain
bench finds them, and the untrimmed run at those presets gives the sign of
the signed 4 kHz ripple. The full code of the opposite sign must cross zero
(the bracket); where it does not, the spikes' fundamental exceeds the trim
range and the search ends at that full code. Otherwise successive
approximation sets the four magnitude bits, keeping each bit while the
ripple has not crossed zero. The code is then judged at the corner's own
supply and temperature, after a preset search there.

Every judged run must be settled: the mean of outp - outn over each clock
period within the settled bound, and the signed ripple of three consecutive
whole clock periods in agreement. The ripple is referred to the input by
the behavioural model's gain at the corner, from its block runs. The
residual offset after the filter comes from a lone servo's operating point
(kinetic_lead.residual).
"""

import argparse
import os
import re
import sys

from kinetic_lead import fit, gain, model, residual, spice

FCH = fit.FCH
FULL_CODE = 15
BITS = (8, 4, 2, 1)
OFFSET_V = 0.3
SEARCH_TEMP = 27
SEARCH_VDD = 3.3
# three whole clock periods from the first edge
RUN_STOP = 0.875e-3
PERIODS = [(0.125e-3 + k * 0.25e-3, 0.375e-3 + k * 0.25e-3) for k in range(3)]
# the three periods' input-referred ripples must agree within a tenth of
# the row's limit
STEADY_V = 0.1e-3
# a positive code raises the signed ripple (seen on the typical corner's
# search: code +15 moves it up)
POLARITY = 1


class TrimError(RuntimeError):
    pass


def header_at(text, temp, vdd):
    """The corner header with its temperature and supply replaced."""
    if not re.search(r"^\.temp\s", text, re.M) or not re.search(r"^\.param\s+vdd\s*=", text, re.M):
        raise TrimError("the sign-off header has no .temp or .param vdd line")
    text = re.sub(r"^\.temp\s.*$", f".temp {temp}", text, flags=re.M)
    return re.sub(r"^\.param\s+vdd\s*=.*$", f".param vdd={vdd}", text, flags=re.M)


def period_ripples(t, y):
    """Signed fundamental (V at the output) of each of the three clock periods."""
    return [fit.fit_ripple(t, y, FCH, 0.0, start, stop, drift=False)["signed"]
            for start, stop in PERIODS]


def judged_ripple(t, y, referral, label):
    """Input-referred signed ripple of a settled, steady run."""
    fit.settled_mean(t, y, PERIODS[0][0], PERIODS[-1][1], 1 / FCH)
    periods = [value / referral for value in period_ripples(t, y)]
    spread = max(periods) - min(periods)
    if spread > STEADY_V:
        raise TrimError(f"{label}: the three clock periods' ripples ("
                        + ", ".join(f"{value * 1e3:.4f}" for value in periods)
                        + f" mV at the input) differ by more than {STEADY_V * 1e3:.2f} mV")
    return fit.fit_ripple(t, y, FCH, 0.0, PERIODS[0][0], PERIODS[-1][1])["signed"] / referral


def crossed(value, untrimmed):
    return value == 0 or (value > 0) != (untrimmed > 0)


def successive_approximation(untrimmed, measure):
    """The trim code from the untrimmed signed ripple and a measure(code).

    Returns the code, how it was found and every code measured with its
    ripple.
    """
    if untrimmed == 0:
        return 0, "untrimmed ripple is zero", {0: 0.0}
    sign = -POLARITY if untrimmed > 0 else POLARITY
    tried = {0: untrimmed}
    tried[sign * FULL_CODE] = measure(sign * FULL_CODE)
    if not crossed(tried[sign * FULL_CODE], untrimmed):
        return sign * FULL_CODE, "full code: the bracket does not cross zero", tried
    magnitude = 0
    for bit in BITS:
        code = sign * (magnitude + bit)
        if code not in tried:
            tried[code] = measure(code)
        if not crossed(tried[code], untrimmed):
            magnitude += bit
    return sign * magnitude, "successive approximation", tried


def model_gain(header, netlist, folder, root):
    blocks = model.block_runs(header, netlist, os.path.join(folder, "model"), root)
    ratio, _ = model.channel_gain(blocks)
    return ratio


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kinetic_lead.trim")
    parser.parse_args(argv)
    try:
        folder, header, netlist = spice.command_env()
    except spice.SimulationError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    root = os.getcwd()
    offset = {"voff": OFFSET_V}

    def run(session, code, correction, dielec, name):
        params = dict(offset, amp=0, trim=code, dvservo=correction, dielec=dielec)
        t, y, _ = gain.transient(session, RUN_STOP, name, params)
        return t, y

    try:
        referral = model_gain(header, netlist, folder, root)
        print(f"referral_gain = {referral:.3f}")
        search_header = header_at(header, SEARCH_TEMP, SEARCH_VDD)
        with gain.open_session(search_header, netlist, root, os.path.join(folder, "search"),
                               dict(offset)) as session:
            correction, dielec, _, _ = gain.find_preset(session, offset)
            untrimmed = judged_ripple(*run(session, 0, correction, dielec, "code_0"), referral,
                                      "untrimmed")

            def measure(code):
                name = f"code_{code:+d}"
                value = judged_ripple(*run(session, code, correction, dielec, name), referral,
                                      name)
                print(f"search code {code:+d}: {value * 1e3:.5f} mV")
                return value

            code, how, tried = successive_approximation(untrimmed, measure)
        print(f"search: {how}, code {code:+d}")
        if search_header == header:
            trimmed = tried[code]
        else:
            with gain.open_session(header, netlist, root, os.path.join(folder, "corner"),
                                   dict(offset, trim=code)) as session:
                correction, dielec, _, _ = gain.find_preset(session, dict(offset, trim=code))
                trimmed = judged_ripple(*run(session, code, correction, dielec, "judged"),
                                        referral, "judged")
    except (TrimError, gain.GainError, model.ModelError, fit.FitError,
            spice.SimulationError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    # the residual offset is a stretch row: a refused measurement leaves its
    # figure out, which fails that row alone, and the ripple figures stand
    try:
        residual_uv = residual.residual_uv(header, netlist, os.path.join(folder, "residual"),
                                           root)
        print(f"residual_uv = {residual_uv:.4f}")
    except (residual.ResidualError, spice.SimulationError) as error:
        print(f"residual: refused: {error}")

    print(f"ripple_signed_mv = {trimmed * 1e3:.5f}")
    print(f"ripple_untrimmed_mv = {abs(untrimmed) * 1e3:.5f}")
    print(f"ripple_mv = {abs(trimmed) * 1e3:.5f}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
