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
    F     = 1 / (1 + j f / flpf)                output filter, for the response at fltp

Rfb enters at the amplitude that the tone puts across it: the pseudo-resistor
is not linear, so its chord resistance at the peak of half the output tone
is used (each side's Rfb sees half of outp - outn).

The block runs that give these quantities are the project's own benches at
the corner: the pres bench (lone Cin, Cfb, Cdsl, Cint and Rint chain, and a
lone Rfb unit's current at the tone's peak), the pm_main bench (the main
OTA's loop gain in the channel, choppers held), the rint_iv bench (one pres
unit's DC current) and the filter's block bench (its corner). The transistor
gain run is the
gain bench itself. The command prints the model's gain and servo corner, the
transistor gain and their difference.

Settling over seconds to hours is the servo's own loop. The output DC before
the filter, clipped at the rails, and the servo output Vs obey

    Vout  = clip((Cin D0 Voff + Cdsl Vs) / Cfb, -VDD, VDD)
    Cint dVs/dt = -2 Irint(Vout / 2)

where D0 is the electrode divider at DC and Irint the chain's DC current with
half the differential output across it (each chain runs from a filter output
to the servo's summing node). A chain of four units carries one unit's
current at a quarter of its voltage, from the rint_iv bench; beyond the swept
range the unit is taken as saturated at its last current. Near the settled
state this is the servo high-pass above, with Rint the chain's small-signal
resistance. Power-up starts with Vs at zero and the electrode offset
applied; the step starts from the state settled at zero offset.

Two baseband noise terms of the datasheet's budget are the model's, both
integrated from 0.5 to 100 Hz at the corner's temperature T:

    electrodes  v^2 = 2 * 4 k T Re * fe * (atan(100/fe) - atan(0.5/fe)),
                fe = 1 / (2 pi Re Ce)         two electrodes, each Re under Ce
    Rint        v^2 = 2 * (4 k T / Rint) * (Cdsl / (2 pi Cint Cin))^2
                      * (atan(100/fs) - atan(0.5/fs)) / fs

Rint's term is each side's thermal current (the chain sits at zero DC when
settled, so it is in equilibrium) integrated on Cint, referred to the input
by Cdsl/Cin and shaped by the servo's high-pass.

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
RINT_UNITS = 4
# output DC at which the servo counts as settled: the window that the gain
# needs, because Rfb conducts steeply beyond it
SETTLED_OUTPUT_V = 0.05


class ModelError(RuntimeError):
    pass


def electrode(freq):
    """Impedance of one electrode at freq (a number or an array)."""
    return 1 / (1 / R_ELECTRODE + 2j * np.pi * np.asarray(freq) * C_ELECTRODE)


def electrode_divider(cin, freq, fch=FCH):
    """D: the input chopper's 1/(2 fch Cin) against two electrodes; D0 at freq 0."""
    rin = 1 / (2 * fch * cin)
    return rin / (rin + 2 * electrode(freq))


def servo_corner(cdsl, cfb, rint, cint):
    return (cdsl / cfb) / (2 * math.pi * rint * cint)


def corner_of(blocks):
    """fs of the block figures."""
    return servo_corner(blocks["cdsl"], blocks["cfb"], blocks["rint"], blocks["cint"])


def small_signal_settle_s(fs):
    """A first-order servo settles from a step as exp(-2 pi fs t): time to 1 %."""
    return math.log(100) / (2 * math.pi * fs)


def droop(rfb, cfb, fch=FCH):
    h = 1 / (2 * fch * rfb * cfb)
    return math.tanh(h / 2) / (h / 2)


def gain_terms(blocks, freq, loop_gain, fch=FCH):
    """G0, D, L, S and P of the gain equation at freq, for the loop gain T given there."""
    freq = np.asarray(freq, dtype=float)
    servo = 1j * freq / (1j * freq + corner_of(blocks))
    return (blocks["cin"] / blocks["cfb"], electrode_divider(blocks["cin"], freq, fch),
            loop_gain / (1 + loop_gain), servo, droop(blocks["rfb"], blocks["cfb"], fch))


def channel_gain(blocks, freq=FTONE, fch=FCH):
    """The model's gain at freq, as a ratio, and its terms in dB."""
    g0, divider, finite, servo, feedback = gain_terms(blocks, freq, blocks["loop_gain"], fch)
    gain = g0 * abs(divider * finite * servo) * feedback
    db = lambda ratio: 20 * math.log10(ratio)
    terms = {"ideal_db": db(g0), "electrode_db": db(abs(divider)),
             "loop_db": db(abs(finite)), "servo_db": db(abs(servo)), "droop_db": db(feedback)}
    return gain, terms


def response(blocks, freqs, filtered=False):
    """The model's complex gain over freqs, at outp - outn or, filtered, at fltp - fltn."""
    freqs = np.asarray(freqs, dtype=float)
    g0, divider, finite, servo, feedback = gain_terms(blocks, freqs,
                                                      loop_gain_curve(blocks, freqs))
    result = g0 * divider * finite * servo * feedback
    if filtered:
        result = result / (1 + 1j * freqs / blocks["lpf_corner"])
    return result


def band_corners(freqs, gain):
    """The -3 dB frequencies below and above the response's peak."""
    db = 20 * np.log10(np.abs(gain))
    peak = int(np.argmax(db))
    target = db[peak] - 3
    logf = np.log(freqs)
    below = np.nonzero(db[:peak] < target)[0]
    above = np.nonzero(db[peak:] < target)[0]
    if not len(below) or not len(above):
        raise ModelError("the response does not fall 3 dB on both sides within the sweep")
    low, high = below[-1], peak + above[0]
    f_low = np.exp(np.interp(target, [db[low], db[low + 1]], [logf[low], logf[low + 1]]))
    f_high = np.exp(np.interp(-target, [-db[high - 1], -db[high]], [logf[high - 1], logf[high]]))
    return float(f_low), float(f_high), float(db[peak])


BOLTZMANN = 1.380649e-23
NOISE_BAND = (0.5, 100.0)


def _band_atan(corner, band=NOISE_BAND):
    return math.atan(band[1] / corner) - math.atan(band[0] / corner)


def _kt4(temp_c):
    return 4 * BOLTZMANN * (temp_c + 273.15)


def _rint_refer(blocks):
    """Cdsl / (2 pi Cint Cin): Rint's current to the input, times 1/f."""
    return blocks["cdsl"] / (2 * math.pi * blocks["cint"] * blocks["cin"])


def electrode_noise_density(freqs, temp_c):
    """V/rtHz of both electrodes: 4 k T Re(Ze) each."""
    return np.sqrt(2 * _kt4(temp_c) * electrode(freqs).real)


def rint_noise_density(blocks, freqs, temp_c):
    """V/rtHz at the input of both sides' Rint on Cint, through the servo high-pass."""
    freqs = np.asarray(freqs, dtype=float)
    return (np.sqrt(2 * _kt4(temp_c) / blocks["rint"]) * _rint_refer(blocks)
            / np.sqrt(freqs ** 2 + corner_of(blocks) ** 2))


def electrode_noise_uvrms(temp_c):
    """electrode_noise_density integrated over the band, in closed form."""
    fe = 1 / (2 * math.pi * R_ELECTRODE * C_ELECTRODE)
    return math.sqrt(2 * _kt4(temp_c) * R_ELECTRODE * fe * _band_atan(fe)) * 1e6


def rint_noise_uvrms(blocks, temp_c):
    """rint_noise_density integrated over the band, in closed form."""
    fs = corner_of(blocks)
    return math.sqrt(2 * _kt4(temp_c) / blocks["rint"] * _rint_refer(blocks) ** 2
                     * _band_atan(fs) / fs) * 1e6


def chain_current(blocks, volts):
    """DC current of a Rint chain with volts across it."""
    return np.interp(np.asarray(volts) / RINT_UNITS, blocks["unit_v"], blocks["unit_i"])


def settled_servo(blocks, voff):
    """Servo output that cancels an electrode offset: -(Cin/Cdsl) D0 Voff."""
    return -(blocks["cin"] / blocks["cdsl"]) * electrode_divider(blocks["cin"], 0.0).real * voff


def servo_transient(blocks, voff, start_voff=None, stop=None, points=400):
    """Output DC before the filter after power-up (start_voff None) or an offset step.

    Returns times from 1 ms to stop on a log scale and the output there.
    """
    from scipy.integrate import solve_ivp
    drive = blocks["cin"] * electrode_divider(blocks["cin"], 0.0).real * voff / blocks["cfb"]
    swing = blocks["vdd"]
    servo_gain = blocks["cdsl"] / blocks["cfb"]

    def output(vs):
        return np.clip(drive + servo_gain * vs, -swing, swing)

    def slope(_, state):
        return [-2 * chain_current(blocks, output(state[0]) / 2) / blocks["cint"]]

    if stop is None:
        stop = 3e4 / (2 * math.pi * corner_of(blocks))
    start = 0.0 if start_voff is None else settled_servo(blocks, start_voff)
    times = np.logspace(-3, math.log10(stop), points)
    times[-1] = stop
    solved = solve_ivp(slope, (0, stop), [start], t_eval=times, method="LSODA",
                       rtol=1e-8, atol=1e-12)
    if not solved.success:
        raise ModelError(f"servo transient: {solved.message}")
    return solved.t, output(solved.y[0])


def settle_time(times, vout, bound=SETTLED_OUTPUT_V):
    """First time from which the output DC stays within bound."""
    outside = np.nonzero(np.abs(vout) > bound)[0]
    if not len(outside):
        return float(times[0])
    if outside[-1] == len(times) - 1:
        raise ModelError(f"the output is still {vout[-1]:.3g} V from zero at {times[-1]:.3g} s")
    return float(times[outside[-1] + 1])


# block runs ---------------------------------------------------------------

def loop_sweep(folder):
    """The main OTA's differential loop gain from the pm_main injections."""
    f_v, voltage = loop.read_complex(os.path.join(folder, "dm_v.dat"))
    f_i, current = loop.read_complex(os.path.join(folder, "dm_i.dat"))
    if len(f_v) != len(f_i) or not np.allclose(f_v, f_i):
        raise ModelError("pm_main: the two injections were swept over different frequencies")
    return f_v, loop.combine(voltage, current)


def loop_gain_curve(blocks, freqs):
    """Loop gain at freqs; below the sweep its first point stands (the flat part)."""
    sweep_f, gain = blocks["loop_freq"], blocks["loop_sweep"]
    freqs = np.asarray(freqs, dtype=float)
    if np.any(freqs > sweep_f[-1]):
        raise ModelError(f"pm_main: the sweep ends at {sweep_f[-1]:.3g} Hz")
    logf = np.log(np.maximum(freqs, sweep_f[0]))
    return np.interp(logf, np.log(sweep_f), gain.real) + 1j * np.interp(logf, np.log(sweep_f),
                                                                        gain.imag)


def loop_gain_at(folder, freq):
    """The main OTA's differential loop gain at freq from the pm_main injections."""
    f_v, gain = loop_sweep(folder)
    if not f_v[0] <= freq <= f_v[-1]:
        raise ModelError(f"pm_main: {freq} Hz is outside the sweep")
    logf = np.log(f_v)
    real = np.interp(math.log(freq), logf, gain.real)
    imag = np.interp(math.log(freq), logf, gain.imag)
    return complex(real, imag)


def read_unit_iv(path):
    """Voltage and current of the rint_iv sweep, checked to rise through zero."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"rint_iv: {error}")
    if data.shape[1] != 2 or len(data) < 20:
        raise ModelError(f"{path}: expected a sweep of voltage and current")
    volts, amps = data[:, 0], data[:, 1]
    if np.any(np.diff(volts) <= 0) or not (amps[0] < 0 < amps[-1]):
        raise ModelError(f"{path}: the unit's current does not rise through zero with its voltage")
    return volts, amps


def pres_run(header, netlist, folder, root):
    """Capacitors, Rint and Rfb's chord from the pres bench at the corner."""
    pres_folder = os.path.join(folder, "pres")
    log = spice.run(spice.bench_deck(os.path.join(root, "benches/pres.sp"), header, netlist),
                    "pres", pres_folder, timeout=600, root=root)
    values = spice.printed(log, PRES_FIGURES, "pres")
    values["rint"] = values.pop("rint_gohm") * 1e9
    values["rfb"] = values.pop("rfb_chord_gohm") * 1e9
    for name in ("cin", "cfb", "cdsl", "cint", "rint", "rfb"):
        if not values[name] > 0:
            raise ModelError(f"pres bench: {name} = {values[name]!r} is not positive")
    return values


def block_runs(header, netlist, folder, root):
    """Quantities of the model from the project's benches at the corner."""
    values = pres_run(header, netlist, folder, root)
    loop_folder = os.path.join(folder, "pm_main")
    spice.run(spice.bench_deck(os.path.join(root, "benches/pm_main.sp"), header, netlist),
              "pm_main", loop_folder, timeout=600, root=root)
    values["loop_gain"] = loop_gain_at(loop_folder, FTONE)
    values["loop_freq"], values["loop_sweep"] = loop_sweep(loop_folder)
    iv_folder = os.path.join(folder, "rint_iv")
    log = spice.run(spice.bench_deck(os.path.join(root, "benches/rint_iv.sp"), header, netlist),
                    "rint_iv", iv_folder, timeout=600, root=root)
    values["vdd"] = spice.printed(log, ["vdd_v"], "rint_iv")["vdd_v"]
    values["unit_v"], values["unit_i"] = read_unit_iv(os.path.join(iv_folder, "rint_iv.dat"))
    lpf_folder = os.path.join(folder, "lpf")
    log = spice.run(spice.bench_deck(os.path.join(root, "benches/blocks/lpf_ac.sp"), header,
                                     netlist), "lpf_ac", lpf_folder, timeout=600, root=root)
    values["lpf_corner"] = spice.printed(log, ["corner_hz"], "lpf_ac")["corner_hz"]
    for name in ("vdd", "lpf_corner"):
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
    blocks = pres_run(opstart.header(corner, options), netlist, folder, root)
    return feedback_corner(blocks["rfb"], blocks["cfb"])


def corner_temp():
    """The corner's temperature in C, as signoff sets it for a command."""
    text = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise ModelError(f"SIGNOFF_TEMP is {text!r}, not a temperature")


def power_up(blocks):
    """{offset: (times, output)} from power-up at 300 and 500 mV of electrode offset.

    The model's only state is the servo output, which is zero at power-up and
    when settled at zero offset, so a step from zero offset recovers exactly
    as power-up does: the 500 mV curve is also the 500 mV step's.
    """
    return {voff: servo_transient(blocks, voff) for voff in (0.3, 0.5)}


def settling_figures(curves):
    """Seconds from power-up until the output DC stays within its window."""
    return {f"power_up_{voff * 1e3:.0f}mv_s": settle_time(*curve) for voff, curve in curves.items()}


LONG_FREQS = np.logspace(math.log10(0.05), 3, 241)
# corners are found on a wider grid, because the servo corner can lie far
# below the record's 0.05 Hz
CORNER_FREQS = np.logspace(-6, 4, 1001)


def long_record(blocks, folder):
    """The response's corners printed; the block figures written for the record."""
    import json
    low, high, peak = band_corners(CORNER_FREQS, response(blocks, CORNER_FREQS, filtered=True))
    print(f"response_peak_db = {peak:.4f}")
    print(f"response_low_hz = {low:.4g}")
    print(f"response_high_hz = {high:.4g}")
    for name, freq in (("response_0p5hz_db", 0.5), ("response_100hz_db", 100.0)):
        print(f"{name} = {20 * math.log10(abs(response(blocks, [freq], filtered=True)[0])):.4f}")
    record = {name: blocks[name] for name in ("cin", "cfb", "cdsl", "cint", "rint", "rfb", "vdd",
                                              "lpf_corner", "temp")}
    record["unit_v"] = [float(value) for value in blocks["unit_v"]]
    record["unit_i"] = [float(value) for value in blocks["unit_i"]]
    record["loop_freq"] = [float(value) for value in blocks["loop_freq"]]
    record["loop_real"] = [float(value) for value in blocks["loop_sweep"].real]
    record["loop_imag"] = [float(value) for value in blocks["loop_sweep"].imag]
    with open(os.path.join(folder, "model_long.json"), "w") as handle:
        json.dump(record, handle)


def blocks_from_record(record):
    """Block figures in the form block_runs returns, from a model_long record."""
    blocks = {name: float(record[name]) for name in ("cin", "cfb", "cdsl", "cint", "rint", "rfb",
                                                     "vdd", "lpf_corner", "temp")}
    blocks["unit_v"] = np.array(record["unit_v"])
    blocks["unit_i"] = np.array(record["unit_i"])
    blocks["loop_freq"] = np.array(record["loop_freq"])
    blocks["loop_sweep"] = np.array(record["loop_real"]) + 1j * np.array(record["loop_imag"])
    return blocks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kinetic_lead.model")
    parser.add_argument("--blocks-only", action="store_true",
                        help="the model from its block runs, without the transistor gain run")
    parser.add_argument("--long", action="store_true",
                        help="block runs only; the response from 0.05 Hz to 1 kHz and the servo's "
                             "settling, with the block figures written to model_long.json")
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
        blocks["temp"] = corner_temp()
        gain, terms = channel_gain(blocks)
        model_db = 20 * math.log10(gain)
        fs = corner_of(blocks)
        for name, value in terms.items():
            print(f"{name} = {value:.4f}")
        print(f"loop_gain_100hz = {abs(blocks['loop_gain']):.4g}")
        print(f"rfb_chord_gohm = {blocks['rfb'] / 1e9:.4g}")
        print(f"feedback_corner_hz = {feedback_corner(blocks['rfb'], blocks['cfb']):.4g}")
        print(f"model_gain_db = {model_db:.4f}")
        print(f"servo_corner_hz = {fs:.4g}")
        print(f"servo_settle_1pct_s = {small_signal_settle_s(fs):.4g}")
        for name, value in settling_figures(power_up(blocks)).items():
            print(f"{name} = {value:.4g}")
        print(f"rint_noise_uvrms = {rint_noise_uvrms(blocks, blocks['temp']):.4g}")
        print(f"electrode_noise_uvrms = {electrode_noise_uvrms(blocks['temp']):.4g}")
        if args.long:
            long_record(blocks, folder)
            return 0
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
