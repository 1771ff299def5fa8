"""Behavioural model of the channel: its gain at a tone and its servo corner.

The channel is a chopped, capacitively coupled amplifier. The input chopper
turns the electrode signal into a square wave on Cin, the main OTA holds its
inputs at a virtual ground and demodulates inside, and the feedback chopper
puts the output back on Cfb, across which the pseudo-resistor Rfb sets the
DC. The servo integrates the filtered output on Rint and Cint and feeds back
through Cdsl. At a tone of frequency f:

    G0    = Cin / Cfb                           ideal closed-loop gain
    Rin   = 1 / (2 fch Cin)                     differential input resistance of
                                                the input chopper charging Cin
    Ze    = Re || 1 / (j 2 pi f Ce)             one electrode
    D     = Rin / (Rin + 2 Ze)                  electrode divider
    L     = T / (1 + T)                         finite loop gain T of the main OTA
                                                in the channel at f
    h     = 1 / (2 fch Rfb Cfb)                 half chopper period over the
                                                feedback time constant
    P     = tanh(h/2) / (h/2)                   droop of the square wave across
                                                Cfb || Rfb, averaged by the
                                                demodulation
    fs    = (Cdsl / Cfb) / (2 pi Rint Cint)     servo high-pass corner
    S     = j f / (j f + fs)                    servo high-pass
    G     = G0 |D L S| P

Rfb enters at the amplitude that the tone puts across it: the pseudo-resistor
is not linear, so its chord resistance at the peak of half the output tone
is used (each side's Rfb sees half of outp - outn).

The block runs that give these quantities are the project's own benches at
the corner: the pres bench (lone Cin, Cfb, Cdsl, Cint and Rint chain, and a
lone Rfb unit's current at the tone's peak), and the pm_main bench (the main
OTA's loop gain in the channel, choppers held). The transistor gain run is the
gain bench itself. The command prints the model's gain and servo corner, the
transistor gain and their difference.

Not in the model: the spikes at each clock edge and the charge they move
through Rfb (see the failure note on the gain at the fast corner), the trim
DAC's effect on gain, and the servo OTA's offset, which sets the output's DC
level and not its gain.
"""

import argparse
import math
import os
import sys

import numpy as np

from kinetic_lead import fit, loop, spice
from kinetic_lead import gain as gain_bench

FCH = fit.FCH
FTONE = fit.TONE_FREQ
R_ELECTRODE = gain_bench.R_ELECTRODE
C_ELECTRODE = gain_bench.C_ELECTRODE

# the feedback_corner row of the specification: at most 400 Hz at 70 C
FEEDBACK_LIMIT_HZ = 400.0
FEEDBACK_TEMP = 70

PRES_FIGURES = ["cin", "cfb", "cdsl", "cint", "rint_gohm", "rfb_chord_gohm"]


class ModelError(RuntimeError):
    pass


def electrode(freq):
    """Impedance of one electrode at freq."""
    return 1 / (1 / R_ELECTRODE + 2j * math.pi * freq * C_ELECTRODE)


def servo_corner(cdsl, cfb, rint, cint):
    return (cdsl / cfb) / (2 * math.pi * rint * cint)


def droop(rfb, cfb, fch=FCH):
    h = 1 / (2 * fch * rfb * cfb)
    return math.tanh(h / 2) / (h / 2)


def channel_gain(blocks, freq=FTONE, fch=FCH):
    """The model's gain at freq, as a ratio, and its terms in dB."""
    g0 = blocks["cin"] / blocks["cfb"]
    rin = 1 / (2 * fch * blocks["cin"])
    divider = rin / (rin + 2 * electrode(freq))
    loop_gain = blocks["loop_gain"]
    finite = loop_gain / (1 + loop_gain)
    fs = servo_corner(blocks["cdsl"], blocks["cfb"], blocks["rint"], blocks["cint"])
    servo = 1j * freq / (1j * freq + fs)
    feedback = droop(blocks["rfb"], blocks["cfb"], fch)
    gain = g0 * abs(divider * finite * servo) * feedback
    db = lambda ratio: 20 * math.log10(ratio)
    terms = {"ideal_db": db(g0), "electrode_db": db(abs(divider)),
             "loop_db": db(abs(finite)), "servo_db": db(abs(servo)), "droop_db": db(feedback)}
    return gain, terms


# block runs ---------------------------------------------------------------

def loop_gain_at(folder, freq):
    """The main OTA's differential loop gain at freq from the pm_main injections."""
    f_v, voltage = loop.read_complex(os.path.join(folder, "dm_v.dat"))
    f_i, current = loop.read_complex(os.path.join(folder, "dm_i.dat"))
    if len(f_v) != len(f_i) or not np.allclose(f_v, f_i):
        raise ModelError("pm_main: the two injections were swept over different frequencies")
    if not f_v[0] <= freq <= f_v[-1]:
        raise ModelError(f"pm_main: {freq} Hz is outside the sweep")
    gain = loop.combine(voltage, current)
    logf = np.log(f_v)
    real = np.interp(math.log(freq), logf, gain.real)
    imag = np.interp(math.log(freq), logf, gain.imag)
    return complex(real, imag)


def block_runs(header, netlist, folder, root):
    """Quantities of the model from the project's benches at the corner."""
    pres_folder = os.path.join(folder, "pres")
    log = spice.run(spice.bench_deck(os.path.join(root, "benches/pres.sp"), header, netlist),
                    "pres", pres_folder, timeout=600, root=root)
    values = spice.printed(log, PRES_FIGURES, "pres")
    loop_folder = os.path.join(folder, "pm_main")
    spice.run(spice.bench_deck(os.path.join(root, "benches/pm_main.sp"), header, netlist),
              "pm_main", loop_folder, timeout=600, root=root)
    values["loop_gain"] = loop_gain_at(loop_folder, FTONE)
    values["rint"] = values.pop("rint_gohm") * 1e9
    values["rfb"] = values.pop("rfb_chord_gohm") * 1e9
    for name in ("cin", "cfb", "cdsl", "cint", "rint", "rfb"):
        if not values[name] > 0:
            raise ModelError(f"block runs: {name} = {values[name]!r} is not positive")
    return values


def transistor_gain(header, netlist, folder, root):
    """The gain bench's own runs at the corner, fitted as the gain row fits them."""
    gain_db, mean, _ = gain_bench.measure(header, netlist, root, os.path.join(folder, "gain"))
    return gain_db, mean


def feedback_corner(rfb, cfb):
    """High-pass corner of Cfb with Rfb's chord resistance."""
    return 1 / (2 * math.pi * rfb * cfb)


def feedback_check(corner_name, limit_hz, root):
    """The model's feedback corner at a corner of the limits file, from its own block runs.

    Runs outside the sign-off environment (a fault's own command), so the
    corner header and the cells come from the project's files. Returns the
    corner in Hz.
    """
    from kinetic_lead import opstart
    corners, cells, options = opstart.corners(os.path.join(root, "signoff", "channel.toml"))
    chosen = [corner for corner in corners if corner["name"] == corner_name]
    if len(chosen) != 1:
        raise ModelError(f"the limits file has no single corner named {corner_name}")
    corner = dict(chosen[0], temp=FEEDBACK_TEMP)
    folder = os.path.join(root, "build", "model_feedback", corner_name)
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for cell in cells:
            handle.write(f".include {os.path.join(root, 'spice', cell + '.spice')}\n")
    blocks = block_runs(opstart.header(corner, options), netlist, folder, root)
    return feedback_corner(blocks["rfb"], blocks["cfb"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kinetic_lead.model")
    parser.add_argument("--blocks-only", action="store_true",
                        help="the model from its block runs, without the transistor gain run")
    parser.add_argument("--feedback-check", metavar="CORNER",
                        help="fail when the model's feedback corner at CORNER and 70 C is past "
                             "the feedback_corner row (the planted model fault's own command)")
    args = parser.parse_args(argv)
    if args.feedback_check:
        try:
            corner = feedback_check(args.feedback_check, FEEDBACK_LIMIT_HZ, os.getcwd())
        except (ModelError, spice.SimulationError, loop.LoopError, OSError, KeyError) as error:
            print(f"model: {error}", file=sys.stderr)
            return 2
        print(f"model feedback corner {corner:.4g} Hz at {args.feedback_check}, {FEEDBACK_TEMP} C")
        if corner > FEEDBACK_LIMIT_HZ:
            print(f"model feedback corner over {FEEDBACK_LIMIT_HZ:.0f} Hz")
            return 1
        return 0
    try:
        folder, header, netlist = spice.command_env()
    except spice.SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        blocks = block_runs(header, netlist, folder, root)
        gain, terms = channel_gain(blocks)
        model_db = 20 * math.log10(gain)
        fs = servo_corner(blocks["cdsl"], blocks["cfb"], blocks["rint"], blocks["cint"])
        for name, value in terms.items():
            print(f"{name} = {value:.4f}")
        print(f"loop_gain_100hz = {abs(blocks['loop_gain']):.4g}")
        print(f"rfb_chord_gohm = {blocks['rfb'] / 1e9:.4g}")
        print(f"feedback_corner_hz = {feedback_corner(blocks['rfb'], blocks['cfb']):.4g}")
        print(f"model_gain_db = {model_db:.4f}")
        print(f"servo_corner_hz = {fs:.4g}")
        # a first-order servo settles from a step as exp(-2 pi fs t)
        print(f"servo_settle_1pct_s = {math.log(100) / (2 * math.pi * fs):.4g}")
        if args.blocks_only:
            return 0
        transistor_db, mean = transistor_gain(header, netlist, folder, root)
    except (ModelError, gain_bench.GainError, spice.SimulationError, loop.LoopError,
            fit.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"transistor_mean_mv = {mean * 1e3:.3f}")
    print(f"transistor_gain_db = {transistor_db:.4f}")
    print(f"gain_error_db = {abs(model_db - transistor_db):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
