"""Trim of the chopped offset: the ripple bench's command.

At 27 C and 3.3 V, at the corner's process, the channel is run untrimmed and
at codes -15 and +15; the untrimmed run's output mean must be inside the
settled window, since a ripple fit on an unsettled channel means nothing. The
trim DAC adds a current to the folding nodes in proportion to its code, so
the signed ripple is taken as a line in the code: the code is the line's
zero through the three runs, rounded and held to the trim range (the spikes'
fundamental can exceed that range, and the trim then ends at a full code).
That code is judged at the corner's own conditions.

Each run is fitted in two consecutive windows. With mismatch the spikes at
the clock edges make the ripple unsteady from window to window, so the
search takes the mean of the two windows, and the judged figure is the
larger of the two windows' magnitudes: an unsteady ripple is judged by its
worse window.

The residual offset after the filter is not computed here: it needs an
operating point of a lone servo with its fixture, which is not built yet.
"""

import argparse
import os
import re
import sys

import numpy as np

from kinetic_lead import fit, spice

FCH = fit.FCH
GAIN = 100.0
FULL_CODE = 15
SEARCH_CODES = (0, -FULL_CODE, FULL_CODE)
WINDOWS = [(0.5e-3, 1.0e-3), (1.0e-3, 1.5e-3)]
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
    """A short transient of the running channel with no tone, writing outp - outn."""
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


def window_ripples(time, diff):
    """Input-referred signed ripple in each window."""
    return [fit.fit_ripple(time, diff, FCH, 0.0, start, stop)["signed"] / GAIN
            for start, stop in WINDOWS]


def trim_code(ripple):
    """The code at the zero of the line through (code, signed ripple), in range.

    ripple maps each searched code to its signed ripple (the mean of its
    windows). Returns the code and how it was found.
    """
    codes = sorted(ripple)
    if len(codes) < 2:
        raise TrimError("a line needs two codes")
    slope, intercept = np.polyfit(codes, [ripple[code] for code in codes], 1)
    if slope == 0:
        raise TrimError("the ripple does not move with the trim code")
    zero = -intercept / slope
    if abs(zero) > FULL_CODE + 0.5:
        code = FULL_CODE if zero > 0 else -FULL_CODE
        return code, f"full code: the line's zero at {zero:.1f} lies outside the trim range"
    return int(round(zero)), f"zero of the line at {zero:.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kinetic_lead.trim")
    parser.parse_args(argv)
    try:
        folder, header, netlist = spice.command_env()
    except spice.SimulationError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    root = os.getcwd()
    stop = WINDOWS[-1][1]

    def simulate(name, text_header, code):
        spice.run(deck(text_header, netlist, root, code, stop, name + ".dat"), name, folder,
                  root=root)
        return read_columns(os.path.join(folder, name + ".dat"), 1)

    try:
        search_header = header_at(header, SEARCH_TEMP, SEARCH_VDD)
        searched = {}
        for code in SEARCH_CODES:
            data = simulate(f"search_{code:+d}", search_header, code)
            if code == 0:
                # a ripple fit on an unsettled channel means nothing
                fit.settled_mean(data[:, 0], data[:, 1], WINDOWS[0][0], WINDOWS[-1][1], 1 / FCH)
            windows = window_ripples(data[:, 0], data[:, 1])
            searched[code] = windows
            print(f"search code {code:+d}: signed ripple " +
                  " and ".join(f"{value * 1e3:.5f}" for value in windows) + " mV")
        code, how = trim_code({code: float(np.mean(values)) for code, values in searched.items()})
        print(f"search: {how}, code {code:+d}")
        if search_header == header and code in searched:
            # the corner's conditions are the search's, and this code's deck
            # has run: ngspice gives the same waveform again
            print("corner: the search's own run at this code")
            trimmed = searched[code]
        else:
            data = simulate("corner", header, code)
            trimmed = window_ripples(data[:, 0], data[:, 1])
        print("corner: signed ripple " + " and ".join(f"{value * 1e3:.5f}" for value in trimmed)
              + " mV")
    except (TrimError, fit.FitError, spice.SimulationError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"ripple_untrimmed_mv = {max(abs(v) for v in searched[0]) * 1e3:.5f}")
    print(f"ripple_mv = {max(abs(v) for v in trimmed) * 1e3:.5f}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
