"""The datasheet's curves, from the files that sign-off runs write."""

import argparse
import math
import os
import sys

import numpy as np

from kinetic_lead import fit, loop


class PlotError(RuntimeError):
    pass


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def gain_plot(path, out, label, amplitude=fit.TONE_AMPLITUDE, freq=fit.TONE_FREQ,
              start=fit.TONE_WINDOW[0], stop=fit.TONE_WINDOW[1]):
    t, y = fit.read_wrdata(path)
    result = fit.fit_tone(t, y, freq, start, stop, others=(2 * freq, fit.FCH))
    gain_db = 20 * math.log10(result["amplitude"] / amplitude)
    keep = (t >= start) & (t <= stop)
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(t[keep] * 1e3, y[keep] * 1e3, lw=0.5, color="0.55", label="outp - outn")
    tone = (result["amplitude"] * np.sin(2 * math.pi * freq * t[keep] + result["phase"])
            + result["offset"] + result["drift"] * (t[keep] - (start + stop) / 2))
    ax.plot(t[keep] * 1e3, tone * 1e3, lw=1.2, color="C0", label=f"fitted tone, {gain_db:.2f} dB")
    ax.set_xlabel("time (ms)")
    ax.set_ylabel("mV")
    ax.set_ylim(-400, 400)
    ax.set_title(f"1 mV at 100 Hz on 300 mV of offset; {label}", fontsize=8)
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return gain_db


def loop_plot(folder, out, label):
    freq, voltage = loop.read_complex(os.path.join(folder, "dm_v.dat"))
    _, current = loop.read_complex(os.path.join(folder, "dm_i.dat"))
    dm = loop.combine(voltage, current)
    freq_cm, response = loop.read_complex(os.path.join(folder, "cm_h.dat"))
    cm = loop.from_follower(response)
    _, dm_margin = loop.phase_margin(freq, dm)
    _, cm_margin = loop.phase_margin(freq_cm, cm)
    plt = _pyplot()
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.semilogx(freq, 20 * np.log10(np.abs(dm)), label=f"differential, {dm_margin:.1f} deg")
    top.semilogx(freq_cm, 20 * np.log10(np.abs(cm)), label=f"common mode (CMFB), {cm_margin:.1f} deg")
    top.axhline(0, color="0.6", lw=0.6)
    top.set_ylabel("loop gain (dB)")
    top.legend(fontsize=7)
    top.set_title(f"main OTA loop gain in the channel; {label}", fontsize=8)
    bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(dm))))
    bottom.semilogx(freq_cm, np.degrees(np.unwrap(np.angle(cm))))
    bottom.axhline(-180, color="0.6", lw=0.6)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return dm_margin, cm_margin


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kinetic_lead.plots")
    parser.add_argument("--gain", required=True, help="gain bench's gain.dat")
    parser.add_argument("--loop", required=True, help="pm_main run folder")
    parser.add_argument("--label", required=True, help="the run, as the titles name it")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args(argv)
    try:
        os.makedirs(args.out, exist_ok=True)
        gain_db = gain_plot(args.gain, os.path.join(args.out, "gain_typical.png"), args.label)
        dm, cm = loop_plot(args.loop, os.path.join(args.out, "pm_main_typical.png"), args.label)
    except (fit.FitError, loop.LoopError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"gain {gain_db:.4f} dB; main loop {dm:.2f} / {cm:.2f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
