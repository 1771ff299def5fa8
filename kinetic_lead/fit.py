"""Least-squares fits of a tone and of the chopping ripple on ngspice time points."""

import argparse
import math
import os
import sys

import numpy as np

SETTLED_MEAN_V = 0.05
MIN_POINTS_PER_PERIOD = 20

# the channel's chopper clock, and the tone and fit window of the gain
# bench's 12 ms run (benches/gain.sp, offset500.sp; tied to them by a test)
FCH = 4000.0
TONE_AMPLITUDE = 1e-3
TONE_FREQ = 100.0
TONE_WINDOW = (2e-3, 12e-3)


class FitError(ValueError):
    pass


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file with one vector."""
    if not os.path.exists(path):
        raise FitError(f"{path}: no such waveform file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise FitError(f"{path}:{number}: not a number row: {line.strip()!r}")
            if len(values) != 2:
                raise FitError(f"{path}:{number}: expected 2 columns, found {len(values)}")
            rows.append(values)
    if len(rows) < 2:
        raise FitError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1]


def _window(t, y, start, stop, period):
    if stop <= start:
        raise FitError(f"window {start:g} to {stop:g} s is empty")
    if t[0] > start or t[-1] < stop * (1 - 1e-9):
        raise FitError(f"window {start:g} to {stop:g} s is not covered by {t[0]:g} to {t[-1]:g} s")
    periods = (stop - start) / period
    if periods < 1 - 1e-6:
        raise FitError(f"window of {periods:.3f} periods is shorter than one period")
    if abs(periods - round(periods)) > 1e-3:
        raise FitError(f"window of {periods:.4f} periods is not a whole number of periods")
    keep = (t >= start) & (t <= stop)
    if keep.sum() < MIN_POINTS_PER_PERIOD * round(periods):
        raise FitError(f"only {keep.sum()} points in {round(periods)} periods")
    return t[keep], y[keep]


def _weights(t):
    # uneven steps: weight each point by the time it stands for, so that dense
    # regions around clock edges do not dominate the fit
    span = np.empty_like(t)
    span[1:-1] = (t[2:] - t[:-2]) / 2
    span[0] = (t[1] - t[0]) / 2
    span[-1] = (t[-1] - t[-2]) / 2
    return span


def fit_tone(t, y, freq, start, stop):
    """Amplitude, phase (rad, of a sine), offset and drift (per s) of a tone."""
    tw, yw = _window(np.asarray(t, float), np.asarray(y, float), start, stop, 1 / freq)
    omega = 2 * math.pi * freq
    middle = (start + stop) / 2
    basis = np.column_stack([np.sin(omega * tw), np.cos(omega * tw),
                             np.ones_like(tw), tw - middle])
    root = np.sqrt(_weights(tw))
    coef, *_ = np.linalg.lstsq(basis * root[:, None], yw * root, rcond=None)
    sine, cosine, offset, drift = coef
    return {"amplitude": math.hypot(sine, cosine),
            "phase": math.atan2(cosine, sine),
            "offset": offset,
            "drift": drift}


def fit_ripple(t, y, fch, edge, start, stop):
    """Signed fundamental of the chopping ripple.

    The sign is that of the component in phase with a square wave that is high
    from a phase-1 edge at time edge for half a period.
    """
    tw, yw = _window(np.asarray(t, float), np.asarray(y, float), start, stop, 1 / fch)
    omega = 2 * math.pi * fch
    basis = np.column_stack([np.sin(omega * (tw - edge)), np.cos(omega * (tw - edge)),
                             np.ones_like(tw), tw - (start + stop) / 2])
    root = np.sqrt(_weights(tw))
    coef, *_ = np.linalg.lstsq(basis * root[:, None], yw * root, rcond=None)
    return {"signed": coef[0], "quadrature": coef[1], "offset": coef[2]}


def window_mean(t, y, start, stop, period):
    """Time-weighted mean over a window of whole periods."""
    tw, yw = _window(np.asarray(t, float), np.asarray(y, float), start, stop, period)
    return float(np.average(yw, weights=_weights(tw)))


def settled_mean(t, y, start, stop, period):
    """Time-weighted mean of outp - outn over a window; refuses an unsettled channel."""
    mean = window_mean(t, y, start, stop, period)
    if abs(mean) > SETTLED_MEAN_V:
        raise FitError(f"mean of outp - outn is {mean * 1e3:.1f} mV, over "
                       f"{SETTLED_MEAN_V * 1e3:.0f} mV: the servo or electrode preset is off")
    return mean


def settled_gain(path, amplitude, freq, start, stop):
    t, y = read_wrdata(path)
    result = fit_tone(t, y, freq, start, stop)
    try:
        mean = settled_mean(t, y, start, stop, 1 / freq)
    except FitError as error:
        raise FitError(f"{path}: {error}")
    return 20 * math.log10(result["amplitude"] / amplitude), mean, result


def _seconds(text):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kinetic_lead.fit")
    parser.add_argument("bench", choices=["gain"])
    parser.add_argument("--amplitude", type=_seconds, default=TONE_AMPLITUDE)
    parser.add_argument("--freq", type=float, default=TONE_FREQ)
    parser.add_argument("--start", type=_seconds, default=TONE_WINDOW[0])
    parser.add_argument("--stop", type=_seconds, default=TONE_WINDOW[1])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    try:
        gain, mean, _ = settled_gain(os.path.join(args.dir, "gain.dat"),
                                     args.amplitude, args.freq, args.start, args.stop)
        print(f"mean_mv = {mean * 1e3:.3f}")
        print(f"gain_db = {gain:.4f}")
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
