"""Least-squares fits of a tone and of the chopping ripple on ngspice time points."""

import argparse
import math
import os
import sys

import numpy as np

SETTLED_MEAN_V = 0.005
MIN_POINTS_PER_PERIOD = 20

# the channel's chopper clock, and the tone and fit window of the gain run
# (benches/gain.sp; tied to it by a test). The run starts settled, so one
# whole period of the tone after the first two clock periods is fitted
FCH = 4000.0
# every settled run starts in the middle of phase 1 (benches/channel.inc), so
# the first edge, into phase 2, comes a quarter period in and the phase-1
# edges, the ripple's phase reference, half a period after it
FIRST_EDGE = 0.25 / FCH
PHASE1_EDGE = FIRST_EDGE + 0.5 / FCH
TONE_AMPLITUDE = 1e-3
TONE_FREQ = 100.0
TONE_WINDOW = (0.5e-3, 10.5e-3)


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


def fit_tone(t, y, freq, start, stop, others=()):
    """Amplitude, phase (rad, of a sine), offset and drift (per s) of a tone.

    others are further frequencies fitted in the same least squares (a
    harmonic, the chopping clock); their amplitudes come back in "others".
    """
    tw, yw = _window(np.asarray(t, float), np.asarray(y, float), start, stop, 1 / freq)
    middle = (start + stop) / 2
    columns = []
    for each in (freq, *others):
        omega = 2 * math.pi * each
        columns += [np.sin(omega * tw), np.cos(omega * tw)]
    basis = np.column_stack(columns + [np.ones_like(tw), tw - middle])
    root = np.sqrt(_weights(tw))
    coef, *_ = np.linalg.lstsq(basis * root[:, None], yw * root, rcond=None)
    sine, cosine = coef[0], coef[1]
    return {"amplitude": math.hypot(sine, cosine),
            "phase": math.atan2(cosine, sine),
            "offset": coef[-2],
            "drift": coef[-1],
            "others": [math.hypot(coef[2 + 2 * k], coef[3 + 2 * k]) for k in range(len(others))]}


def fit_ripple(t, y, fch, edge, start, stop, drift=True):
    """Signed fundamental of the chopping ripple.

    The sign is that of the component in phase with a square wave that is high
    from a phase-1 edge at time edge for half a period. Over a single period a
    drift term takes part of the fundamental, so drift=False leaves it out.
    """
    tw, yw = _window(np.asarray(t, float), np.asarray(y, float), start, stop, 1 / fch)
    omega = 2 * math.pi * fch
    columns = [np.sin(omega * (tw - edge)), np.cos(omega * (tw - edge)), np.ones_like(tw)]
    if drift:
        columns.append(tw - (start + stop) / 2)
    basis = np.column_stack(columns)
    root = np.sqrt(_weights(tw))
    coef, *_ = np.linalg.lstsq(basis * root[:, None], yw * root, rcond=None)
    return {"signed": coef[0], "quadrature": coef[1], "offset": coef[2],
            "amplitude": math.hypot(coef[0], coef[1])}


def fit_decaying_ripple(t, y, fch, edge, start, stop, tau):
    """Fundamental of a chopping ripple that decays with time constant tau.

    In-phase and quadrature parts, as fit_ripple gives them, at the window's
    start; the offset and a drift take the rest. A tau far longer than the
    window makes this fit_ripple.
    """
    if not tau > 0:
        raise FitError(f"decay time constant {tau!r} is not positive")
    tw, yw = _window(np.asarray(t, float), np.asarray(y, float), start, stop, 1 / fch)
    omega = 2 * math.pi * fch
    decay = np.exp(-(tw - start) / tau)
    basis = np.column_stack([np.sin(omega * (tw - edge)) * decay,
                             np.cos(omega * (tw - edge)) * decay,
                             np.ones_like(tw), tw - (start + stop) / 2])
    root = np.sqrt(_weights(tw))
    coef, *_ = np.linalg.lstsq(basis * root[:, None], yw * root, rcond=None)
    return {"signed": coef[0], "quadrature": coef[1], "offset": coef[2],
            "amplitude": math.hypot(coef[0], coef[1])}


def window_mean(t, y, start, stop, period):
    """Time-weighted mean over a window of whole periods."""
    tw, yw = _window(np.asarray(t, float), np.asarray(y, float), start, stop, period)
    return float(np.average(yw, weights=_weights(tw)))


def period_means(t, y, start, stop, period):
    """Time-weighted means over each whole period of a window."""
    count = round((stop - start) / period)
    if count < 1 or abs((stop - start) / period - count) > 1e-3:
        raise FitError(f"window {start:g} to {stop:g} s is not whole periods of {period:g} s")
    return [window_mean(t, y, start + k * period, start + (k + 1) * period, period)
            for k in range(count)]


def settled_mean(t, y, start, stop, period):
    """Time-weighted mean of outp - outn over a window; refuses an unsettled channel.

    Every whole clock period of the window must have its mean within the
    bound, so that a drifting output is refused as well as an offset one.
    """
    means = period_means(t, y, start, stop, 1 / FCH)
    worst = max(means, key=abs)
    if abs(worst) > SETTLED_MEAN_V:
        raise FitError(f"a clock period's mean of outp - outn is {worst * 1e3:.2f} mV, over "
                       f"{SETTLED_MEAN_V * 1e3:.0f} mV: the servo or electrode preset is off")
    return window_mean(t, y, start, stop, period)


def settled_gain(path, amplitude, freq, start, stop):
    """Gain (dB), mean, and the fit with its second harmonic and clock component."""
    t, y = read_wrdata(path)
    result = fit_tone(t, y, freq, start, stop, others=(2 * freq, FCH))
    omega = 2 * math.pi * freq
    tone = result["amplitude"] * np.sin(omega * t + result["phase"])
    try:
        mean = settled_mean(t, y - tone, start, stop, 1 / freq)
    except FitError as error:
        raise FitError(f"{path}: {error}")
    second, clock = result["others"]
    result["hd2_dbc"] = 20 * math.log10(max(second, 1e-30) / result["amplitude"])
    result["fch"] = clock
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
        gain, mean, result = settled_gain(os.path.join(args.dir, "gain.dat"),
                                          args.amplitude, args.freq, args.start, args.stop)
        print(f"mean_mv = {mean * 1e3:.3f}")
        print(f"gain_db = {gain:.4f}")
        print(f"hd2_dbc = {result['hd2_dbc']:.2f}")
        print(f"fch_mv = {result['fch'] * 1e3:.4f}")
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
