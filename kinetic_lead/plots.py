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


def loop_plot(folder, out, label, amplifier="main OTA"):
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
    top.set_title(f"{amplifier} loop gain in the channel; {label}", fontsize=8)
    bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(dm))))
    bottom.semilogx(freq_cm, np.degrees(np.unwrap(np.angle(cm))))
    bottom.axhline(-180, color="0.6", lw=0.6)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return dm_margin, cm_margin


CORNER_STYLE = {"typical": "C0", "slow": "C1", "fast": "C2"}


def read_model_long(path):
    """Block records by corner from runs/model_long.json, with the commit they came from."""
    import json
    from kinetic_lead import model
    try:
        with open(path) as handle:
            data = json.load(handle)
        corners = {name: model.blocks_from_record(record)
                   for name, record in data["corners"].items()}
        commit = data["commit"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PlotError(f"{path}: {error!r}")
    if not corners:
        raise PlotError(f"{path}: no corners")
    return corners, commit


def model_response_plot(path, out):
    """Gain at the filter's outputs against frequency, from the model at each corner."""
    from kinetic_lead import model
    corners, commit = read_model_long(path)
    freqs = np.logspace(np.log10(0.005), 4, 400)
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, blocks in corners.items():
        gain = model.response(blocks, freqs, filtered=True)
        ax.semilogx(freqs, 20 * np.log10(np.abs(gain)), color=CORNER_STYLE.get(name), label=name)
    ax.axvspan(0.5, 100, color="0.92", label="0.5 to 100 Hz")
    ax.set_ylim(0, 46)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.set_title(f"model: electrodes to fltp - fltn; make model_long, commit {commit}", fontsize=8)
    ax.legend(fontsize=7, loc="lower center")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def settling_plot(path, out):
    """Servo settling from power-up and from a 500 mV offset step, from the model."""
    from kinetic_lead import model
    corners, commit = read_model_long(path)
    plt = _pyplot()
    fig, (left, right) = plt.subplots(1, 2, sharey=True, figsize=(7, 3.2), dpi=100)
    for name, blocks in corners.items():
        for voff, style in ((0.3, "--"), (0.5, "-")):
            times, vout = model.servo_transient(blocks, voff)
            left.semilogx(times, vout, style, color=CORNER_STYLE.get(name),
                          label=f"{name}, {voff * 1e3:.0f} mV")
    for name in ("slow", "fast"):
        if name not in corners:
            raise PlotError(f"{path}: no {name} corner for the step plot")
        for start, stop, style in ((0.0, 0.5, "-"), (0.5, 0.0, ":")):
            times, vout = model.servo_transient(corners[name], stop, start_voff=start)
            right.semilogx(times, vout, style, color=CORNER_STYLE[name],
                           label=f"{name}, {start * 1e3:.0f} to {stop * 1e3:.0f} mV")
    for ax in (left, right):
        ax.axhspan(-model.SETTLED_OUTPUT_V, model.SETTLED_OUTPUT_V, color="0.9")
        ax.set_xlabel("time (s)")
        ax.legend(fontsize=6)
    left.set_ylabel("output DC before the filter (V)")
    left.set_title("from power-up", fontsize=8)
    right.set_title("after an electrode-offset step", fontsize=8)
    fig.suptitle(f"model: servo settling; make model_long, commit {commit}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def noise_plot(folder, model_long, corner, out, label):
    """Input-referred noise density of the noise bench's terms and the model's."""
    from kinetic_lead import model
    corners, _ = read_model_long(model_long)
    if corner not in corners:
        raise PlotError(f"{model_long}: no {corner} corner")
    blocks = corners[corner]
    try:
        floor = np.loadtxt(os.path.join(folder, "noise_floor.dat"), ndmin=2)
        servo = np.loadtxt(os.path.join(folder, "noise_servo.dat"), ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"noise bench files in {folder}: {error}")
    if floor.shape[1] != 2 or servo.shape[1] != 2 or len(floor) < 3 or len(servo) < 3:
        raise PlotError(f"noise bench files in {folder}: expected frequency and density")
    freqs = servo[:, 0]
    white = np.full_like(freqs, np.mean(floor[:, 1]))
    electrodes = model.electrode_noise_density(freqs, blocks["temp"])
    rint = model.rint_noise_density(blocks, freqs, blocks["temp"])
    total = np.sqrt(white ** 2 + servo[:, 1] ** 2 + electrodes ** 2)
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    ax.loglog(freqs, white * 1e9, label="white floor near 4 kHz, choppers held (.noise)")
    ax.loglog(freqs, servo[:, 1] * 1e9, label="lone servo, times Cdsl/Cin (.noise)")
    ax.loglog(freqs, rint * 1e9, "--", label="of which Rint on Cint (model)")
    ax.loglog(freqs, electrodes * 1e9, label="two electrodes (model)")
    ax.loglog(freqs, total * 1e9, color="k", lw=1.5, label="floor, servo and electrodes")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred density (nV/rtHz)")
    ax.set_title(f"noise estimate from .noise and the model; {label}", fontsize=8)
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def ripple_plot(path, out, label):
    """Ripple at the input before and after trim, each mismatch sample that gave both."""
    import csv
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"{path}: {error}")
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ticks, names, missing = [], [], []
    for position, row in enumerate(rows):
        try:
            corner, sample = row["corner"], int(row["sample"])
            before, after = row["ripple_untrimmed_mv"], row["ripple_mv"]
        except (KeyError, ValueError) as error:
            raise PlotError(f"{path}: {error!r}")
        ticks.append(position)
        names.append(f"{corner[0]}{sample}")
        if not before or not after:
            missing.append(position)
            continue
        color = CORNER_STYLE.get(corner, "k")
        ax.plot([position, position], [float(before), float(after)], color=color, lw=1)
        ax.plot(position, float(before), "o", mfc="none", color=color)
        ax.plot(position, float(after), "o", color=color)
    if not ticks:
        raise PlotError(f"{path}: no samples")
    for position in missing:
        ax.axvspan(position - 0.4, position + 0.4, color="0.9")
    ax.set_xticks(ticks)
    ax.set_xticklabels(names, fontsize=6)
    ax.set_ylim(bottom=0)
    ax.set_ylabel("4 kHz ripple at the input (mV)")
    ax.set_xlabel("sample (t: typical, s: slow, f: fast); grey: no figure")
    ax.set_title(f"ripple before (open) and after trim (filled), limit 1 mV; {label}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


# kit layers drawn, bottom first: name, (layer, datatype), colour
LAYERS = [("NWell", (31, 0), "#d9ead3"), ("Activ", (1, 0), "#6aa84f"),
          ("GatPoly", (5, 0), "#cc0000"), ("Metal1", (8, 0), "#3d85c6"),
          ("Metal2", (10, 0), "#e69138"), ("Metal3", (30, 0), "#8e7cc3"),
          ("MIM", (36, 0), "#999999")]


def layout_plot(gds_path, out, title):
    """One block's top cell, flattened, with the main kit layers."""
    import gdstk
    from matplotlib.collections import PolyCollection
    try:
        library = gdstk.read_gds(gds_path)
    except Exception as error:
        raise PlotError(f"{gds_path}: {error}")
    tops = library.top_level()
    if len(tops) != 1:
        raise PlotError(f"{gds_path}: {len(tops)} top cells, expected one")
    shapes = {}
    for polygon in tops[0].get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (xmin, ymin), (xmax, ymax) = tops[0].bounding_box()
    plt = _pyplot()
    height = min(6.0, max(2.2, 7.0 * (ymax - ymin) / (xmax - xmin) + 1.2))
    fig, ax = plt.subplots(figsize=(7, height), dpi=100)
    drawn = 0
    for name, spec, colour in LAYERS:
        polygons = shapes.get(spec, [])
        if not polygons:
            continue
        ax.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                         alpha=0.6, label=name))
        drawn += len(polygons)
    if not drawn:
        raise PlotError(f"{gds_path}: none of the drawn layers holds a shape")
    ax.set_xlim(xmin, xmax)
    ax.set_ylim(ymin, ymax)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{title}, {xmax - xmin:.0f} x {ymax - ymin:.0f} um")
    ax.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=6)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return (xmax - xmin) * (ymax - ymin)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kinetic_lead.plots")
    parser.add_argument("--gain", help="gain bench's gain.dat (with --loop and --label)")
    parser.add_argument("--loop", help="pm_main run folder")
    parser.add_argument("--servo-loop", help="pm_servo run folder (with --label)")
    parser.add_argument("--label", help="the run, as the titles name it")
    parser.add_argument("--model-long", help="runs/model_long.json: response and settling plots")
    parser.add_argument("--noise", help="noise bench run folder at --noise-corner (with --label "
                                            "and --model-long)")
    parser.add_argument("--noise-corner", default="typical")
    parser.add_argument("--ripple", help="runs/ci/ripple_samples.csv (with --label)")
    parser.add_argument("--layout", nargs="+", metavar="GDS",
                        help="drawn blocks: each build/gds/NAME.gds as doc/img/NAME_layout.png")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args(argv)
    if args.ripple and not args.label:
        parser.error("--ripple needs --label")
    if args.servo_loop and not args.label:
        parser.error("--servo-loop needs --label")
    if args.noise and not (args.model_long and args.label):
        parser.error("--noise needs --model-long for the model's terms and --label")
    bench = (args.gain, args.loop, args.label)
    bench = (args.gain, args.loop) if (args.noise or args.ripple or args.servo_loop) else bench
    if any(bench) and not all(bench):
        parser.error("--gain, --loop and --label go together")
    if not any(bench) and not (args.model_long or args.ripple or args.servo_loop or args.layout):
        parser.error("nothing to plot: give --gain, --loop and --label, --model-long, --ripple, "
                     "--servo-loop or --layout")
    from kinetic_lead.model import ModelError
    try:
        os.makedirs(args.out, exist_ok=True)
        if all(bench):
            gain_db = gain_plot(args.gain, os.path.join(args.out, "gain_typical.png"), args.label)
            dm, cm = loop_plot(args.loop, os.path.join(args.out, "pm_main_typical.png"),
                               args.label)
            print(f"gain {gain_db:.4f} dB; main loop {dm:.2f} / {cm:.2f} deg")
        if args.servo_loop:
            dm, cm = loop_plot(args.servo_loop, os.path.join(args.out, "pm_servo_typical.png"),
                               args.label, "servo integrator")
            print(f"servo loop {dm:.2f} / {cm:.2f} deg")
        if args.model_long:
            model_response_plot(args.model_long, os.path.join(args.out, "model_response.png"))
            settling_plot(args.model_long, os.path.join(args.out, "servo_settling.png"))
            print("model response and servo settling drawn")
        if args.noise:
            noise_plot(args.noise, args.model_long, args.noise_corner,
                       os.path.join(args.out, "noise_density.png"), args.label)
            print("noise density drawn")
        if args.ripple:
            ripple_plot(args.ripple, os.path.join(args.out, "ripple_trim.png"), args.label)
            print("ripple before and after trim drawn")
        for gds in args.layout or []:
            name = os.path.splitext(os.path.basename(gds))[0]
            area = layout_plot(gds, os.path.join(args.out, f"{name}_layout.png"), name)
            print(f"{name} layout drawn, bounding box {area:.0f} um2")
    except (fit.FitError, loop.LoopError, PlotError, ModelError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
