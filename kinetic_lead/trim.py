"""Trim search: the ripple bench's command.

The untrimmed channel is simulated first at 27 C and 3.3 V; a channel whose
output mean is outside the settled window is not searched, since its ripple
fit means nothing. Codes +15 and -15 must then bracket the untrimmed signed
ripple. Successive approximation on the sign of the fitted ripple picks the
code, which is judged at the corner's own conditions.

The residual offset after the filter is not computed here: it needs an
operating point of a lone servo with its fixture, which is not built yet.
"""

import argparse
import os
import re
import sys

import numpy as np

from kinetic_lead import fit, spice

FCH = 4000.0
GAIN = 100.0
FULL_CODE = 15
WINDOWS = [(0.5e-3, 1.0e-3), (1.0e-3, 1.5e-3)]
AGREEMENT = 0.1
AGREEMENT_FLOOR_V = 20e-6
OFFSET_V = 0.3
SEARCH_TEMP = 27
SEARCH_VDD = 3.3


class TrimError(RuntimeError):
    pass


def header_at(text, temp, vdd):
    """The corner header with its temperature and supply replaced."""
    if not re.search(r"^\.temp\s", text, re.M) or not re.search(r"^\.param\s+vdd\s*=", text, re.M):
        raise TrimError("the sign-off header has no .temp or .param vdd line")
    text = re.sub(r"^\.temp\s.*$", f".temp {temp}", text, flags=re.M)
    return re.sub(r"^\.param\s+vdd\s*=.*$", f".param vdd={vdd}", text, flags=re.M)


def deck(header, netlist, root, code, stop, data):
    include = lambda path: f".include {os.path.join(root, path)}"
    return "\n".join([
        f"ripple step, trim {code}",
        header,
        f".include {netlist}",
        f".param voff={OFFSET_V} amp=0 ftone=100 trim={code} held=0 acin=0 ramp=0",
        include("benches/servo_dc.inc"),
        include("spice/channel.spice"),
        include("benches/channel.inc"),
        include("benches/settled.inc"),
        ".save v(outp) v(outn)",
        ".control",
        "set numdgt=16",
        f"tran 0.5u {stop}",
        "let diff = v(outp) - v(outn)",
        "set wr_singlescale",
        f"wrdata {data} diff",
        ".endc",
        ".end",
        ""])


def read_columns(path, count):
    if not os.path.exists(path):
        raise TrimError(f"{path}: no waveform written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TrimError(f"{path}: garbled waveform ({error})")
    if data.shape[1] != count + 1 or len(data) < 100:
        raise TrimError(f"{path}: expected time and {count} columns")
    return data


def signed_ripple(time, diff):
    """Input-referred signed ripple; the two windows must agree."""
    values = [fit.fit_ripple(time, diff, FCH, 0.0, start, stop)["signed"] / GAIN
              for start, stop in WINDOWS]
    tolerance = max(AGREEMENT * max(abs(v) for v in values), AGREEMENT_FLOOR_V / GAIN)
    if abs(values[0] - values[1]) > tolerance:
        raise TrimError(f"ripple not steady: {values[0] * 1e3:.4f} and "
                        f"{values[1] * 1e3:.4f} mV in consecutive windows")
    return values[1]


def search(measure):
    """Successive approximation on the sign of measure(code); returns code and log."""
    log = {}

    def at(code):
        if code not in log:
            log[code] = measure(code)
        return log[code]

    untrimmed = at(0)
    low, high = -FULL_CODE, FULL_CODE
    if not min(at(low), at(high)) <= untrimmed <= max(at(low), at(high)):
        raise TrimError(f"codes -15 and +15 give {at(low) * 1e3:.4f} and {at(high) * 1e3:.4f} mV, "
                        f"which do not bracket the untrimmed {untrimmed * 1e3:.4f} mV")
    if np.sign(at(low)) == np.sign(at(high)):
        code = low if abs(at(low)) < abs(at(high)) else high
        return code, log, "full code: the ripple lies outside the trim range"
    while high - low > 1:
        middle = (low + high) // 2
        if np.sign(at(middle)) == np.sign(at(low)):
            low = middle
        else:
            high = middle
    code = low if abs(at(low)) <= abs(at(high)) else high
    return code, log, "sign change found"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kinetic_lead.trim")
    parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp, vdd = os.environ["SIGNOFF_TEMP"], os.environ["SIGNOFF_VDD"]
    except (KeyError, OSError) as error:
        print(f"trim: the sign-off environment is incomplete ({error})", file=sys.stderr)
        return 2
    root = os.getcwd()
    stop = WINDOWS[-1][1]

    def simulate(name, text_header, code):
        spice.run(deck(text_header, netlist, root, code, stop, name + ".dat"), name, folder,
                  root=root)
        return read_columns(os.path.join(folder, name + ".dat"), 1)

    try:
        search_header = header_at(header, SEARCH_TEMP, SEARCH_VDD)

        def measure(code):
            data = simulate(f"search_{code:+d}", search_header, code)
            if code == 0:
                # a ripple fit on an unsettled channel means nothing
                fit.settled_mean(data[:, 0], data[:, 1], WINDOWS[0][0], WINDOWS[-1][1], 1 / FCH)
            value = signed_ripple(data[:, 0], data[:, 1])
            print(f"search code {code:+d}: signed ripple {value * 1e3:.5f} mV")
            return value

        code, log, how = search(measure)
        print(f"search: {how}, code {code:+d}")
        data = simulate("corner", header, code)
        trimmed = signed_ripple(data[:, 0], data[:, 1])
    except (TrimError, fit.FitError, spice.SimulationError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"ripple_untrimmed_mv = {abs(log[0]) * 1e3:.5f}")
    print(f"ripple_mv = {abs(trimmed) * 1e3:.5f}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
