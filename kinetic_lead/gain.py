"""The gain bench's command, and the channel runs that the other benches share.

The channel starts from its held-chopper operating point. Its presets are
found on the running channel, not from formulas. A first short run gives the
mean current that the input chopper draws through each electrode, and each
47 nF is preset to that current's drop. Two more short runs without the
tone, at the formula's servo preset and a step beside it, give the output
mean as a line in the servo preset, whose zero is used (a secant). The tone
run follows in the same ngspice process, so a mismatch sample keeps its
draw.
"""

import argparse
import os
import re
import sys

import numpy as np

from kinetic_lead import fit, spice

DECK = "benches/gain.sp"
PRESET_STOP = 0.75e-3
PRESET_WINDOW = (0.25e-3, 0.75e-3)
# differential step of the servo preset: about 50 mV at the output
PRESET_STEP = 2e-3
STEP = "0.5u"
# some runs stop at a clock edge with 'timestep too small', and whether they
# do changes with the tolerances and even with the runs before them in the
# process (doc/failures.rst); the spike bench gives the same figures at
# reltol 1e-3 as at 1e-4
RETRIES = ["abstol=1e-12", "reltol=1e-3", "reltol=1e-4", "abstol=1e-12 reltol=1e-3",
           "abstol=1e-12 reltol=1e-4"]


def retries(tolerances):
    """The retry settings that change something against the session's tolerances."""
    held = set(tolerances.split())
    return [options for options in RETRIES if not set(options.split()) <= held]


# the last retry caps the step at a fifth: typical sample 5 of the CI run of
# commit e3fa230 stopped at its first clock edge at code +2 under every
# tolerance of RETRIES and under method=trap, maxord=1, trtol=7 and
# chgtol=1e-15, and passed it with the step at 0.1 us (runs/ripple.md)
FINE_STEP = "0.1u"


def run_settings(tolerances):
    """(options, step) of the first run and of each retry, in turn."""
    return ([(None, STEP)] + [(options, STEP) for options in retries(tolerances)]
            + [(None, FINE_STEP)])


# the long channel runs take reltol 1e-3 where the header has 1e-4. The gain
# bench at typical gives 39.8544 dB at both, hd2 -59.91 against -59.92 dBc
# and fch 1.988 against 1.977 mV, in 16.7 minutes beside five other runs
# against 36.1 minutes under the CI run's load (runs/ci.md). The drift bench
# keeps the header's: its common-mode drift, 0.02 uV a period at 1e-4, reads
# 0.05 at 1e-3.
CHANNEL_RELTOL = "1e-3"
ELECTRODE_RUN = 0.5e-3
# whole clock periods from mid-phase to mid-phase, clear of the edges' jumps;
# t = 0 is mid phase 1, so the middles fall on every half period
ELECTRODE_WINDOW = (0.5 / fit.FCH, 1.5 / fit.FCH)
# each electrode of benches/channel.inc: 51 kOhm || 47 nF
R_ELECTRODE = 51e3
C_ELECTRODE = 47e-9


class GainError(RuntimeError):
    pass


def open_session(header, netlist, root, folder, params, reltol=None):
    """The gain deck in one ngspice process; reltol, where given, replaces the header's."""
    text = spice.bench_deck(os.path.join(root, DECK), header, netlist, params)
    session = spice.Session(text, "channel", folder, root=root)
    # the corner's own tolerances, or reltol in their place, set after every reset
    tolerances = []
    for key, default in (("abstol", "1e-12"), ("reltol", "1e-3")):
        found = re.findall(rf"\b{key}=(\S+)", header)
        tolerances.append(f"{key}={found[-1] if found else default}")
    if reltol:
        tolerances[1] = f"reltol={reltol}"
    session.tolerances = " ".join(tolerances)
    session.command("set numdgt=16")
    session.command("set wr_singlescale")
    return session


def retried_tran(session, tolerances, name, tran):
    """Reset, set the tolerances and run tran(step), retrying 'timestep too small'.

    reset restores the deck's own .option line, so the tolerances and a
    retry's settings are set after it; each retry of run_settings is printed.
    Returns what the run printed.
    """
    settings = run_settings(tolerances)
    for attempt, (options, step) in enumerate(settings):
        if attempt:
            print(f"{name}: timestep too small, run again with {options or 'step ' + step}")
        session.command("reset")
        session.command(f"option {tolerances}")
        if options:
            session.command(f"option {options}")
        try:
            return session.command(tran(step), timeout=3600)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error) or attempt == len(settings) - 1:
                raise


def transient(session, stop, name, params, extra=()):
    """One run at the given parameters; returns time, outp - outn and the log.

    A run that stops on 'timestep too small' at a clock edge is run again
    with each setting of RETRIES that differs from the session's tolerances,
    in turn; each retry is printed. An
    operating point that ngspice reached through its transient fallback is
    refused, because that state need not be a DC solution. extra holds
    (label, expression) pairs, each written to NAME_LABEL.dat.
    """
    for key, value in params.items():
        session.command(f"alterparam {key}={value}")
    printed_text = retried_tran(session, session.tolerances, name,
                                lambda step: f"tran {step} {stop}")
    if "transient op" in printed_text.lower():
        raise GainError(f"{name}: the operating point came from ngspice's transient "
                        f"fallback, which need not be a DC solution (see {session.folder})")
    for label, expression in extra:
        session.command(f"let {label} = {expression}")
        session.command(f"wrdata {name}_{label}.dat {label}")
    session.command("let diff = v(outp) - v(outn)")
    session.command(f"wrdata {name}.dat diff")
    session.command("let dropp = v(ep) - v(inp)")
    session.command("let dropn = v(inn) - v(en)")
    session.command(f"wrdata {name}_electrodes.dat dropp dropn")
    session.command("let vg = v(xch.vgp) - v(xch.vgn)")
    log = session.command("meas tran vg_peak max vg\nmeas tran vg_trough min vg")
    session.command("destroy all")
    t, y = fit.read_wrdata(os.path.join(session.folder, name + ".dat"))
    return t, y, log


def read_electrodes(path):
    if not os.path.exists(path):
        raise GainError(f"{path}: no electrode waveform written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise GainError(f"{path}: garbled electrode waveform ({error})")
    if data.shape[1] != 3 or len(data) < 10:
        raise GainError(f"{path}: expected time and two drops")
    return data


def electrode_current(data, start, stop):
    """Mean current into the channel through each electrode over a window.

    The resistor carries the drop over 51 kOhm and the capacitor the change
    of the drop; both sides' currents are averaged. Returns the mean current
    and the current that the run's preset assumed: its drop at t = 0, the
    middle of phase 1, where the sawtooth passes its mean (benches/settled.inc).
    """
    t = data[:, 0]
    currents = []
    for column in (1, 2):
        drop = data[:, column]
        resistor = fit.window_mean(t, drop, start, stop, stop - start) / R_ELECTRODE
        ends = np.interp([start, stop], t, drop)
        capacitor = C_ELECTRODE * (ends[1] - ends[0]) / (stop - start)
        currents.append(resistor + capacitor)
    preset = float(np.mean(data[0, 1:])) / R_ELECTRODE
    return float(np.mean(currents)), preset


def find_preset(session, offset_params):
    """Electrode and servo preset corrections at which the output mean is zero.

    Returns the servo correction (V, differential), the electrode current
    correction (A), the output mean at each of the two servo presets, and
    the first of those runs' waveform.
    """
    params = dict(offset_params, amp=0, dvservo=0, dielec=0)
    transient(session, ELECTRODE_RUN, "electrodes", params)
    drawn, assumed = electrode_current(
        read_electrodes(os.path.join(session.folder, "electrodes_electrodes.dat")),
        *ELECTRODE_WINDOW)
    dielec = drawn - assumed
    means = []
    runs = []
    for step in (0.0, PRESET_STEP):
        params = dict(offset_params, amp=0, dvservo=step, dielec=dielec)
        t, y, _ = transient(session, PRESET_STOP, f"preset_{len(runs)}", params)
        means.append(fit.window_mean(t, y, *PRESET_WINDOW, 1 / fit.FCH))
        runs.append((t, y))
    slope = (means[1] - means[0]) / PRESET_STEP
    # cdsl/cfb is 25: the output must move about that much per volt of preset
    if not 5 < abs(slope) < 100:
        raise GainError(f"the output mean moves {slope:.3g} V per V of servo preset, "
                        f"not near cdsl/cfb: the preset search cannot be trusted")
    return -means[0] / slope, dielec, means, runs[0]


def tone_gain(session, offset_params, correction, dielec, name="gain"):
    """The tone run at the found presets, fitted; returns gain, mean, fit and log."""
    params = dict(offset_params, amp=fit.TONE_AMPLITUDE, dvservo=correction, dielec=dielec)
    t, y, log = transient(session, fit.TONE_WINDOW[1], name, params)
    path = os.path.join(session.folder, name + ".dat")
    gain, mean, result = fit.settled_gain(path, fit.TONE_AMPLITUDE, fit.TONE_FREQ,
                                          *fit.TONE_WINDOW)
    return gain, mean, result, log


def measure(header, netlist, root, folder, voff=0.3):
    """Preset search and tone run at one electrode offset."""
    offset_params = {"voff": voff}
    with open_session(header, netlist, root, folder, dict(offset_params),
                      reltol=CHANNEL_RELTOL) as session:
        correction, dielec, means, _ = find_preset(session, offset_params)
        gain, mean, result, log = tone_gain(session, offset_params, correction, dielec)
    values = spice.printed(log, ["vg_peak", "vg_trough"], "tone run")
    result["vg_excursion"] = max(abs(values["vg_peak"]), abs(values["vg_trough"]))
    result["preset_means"] = means
    result["correction"] = correction
    result["dielec"] = dielec
    return gain, mean, result


def report(gain, mean, result, suffix=""):
    print(f"preset_mv{suffix} = {result['correction'] * 1e3:.4f}")
    print(f"electrode_na{suffix} = {result['dielec'] * 1e9:.4f}")
    print(f"preset_means_mv{suffix} = {result['preset_means'][0] * 1e3:.3f}")
    print(f"mean_mv{suffix} = {mean * 1e3:.3f}")
    print(f"hd2_dbc{suffix} = {result['hd2_dbc']:.2f}")
    print(f"fch_mv{suffix} = {result['fch'] * 1e3:.4f}")
    print(f"gain_db{suffix} = {gain:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kinetic_lead.gain")
    parser.parse_args(argv)
    try:
        folder, header, netlist = spice.command_env()
    except spice.SimulationError as error:
        print(f"gain: {error}", file=sys.stderr)
        return 2
    try:
        gain, mean, result = measure(header, netlist, os.getcwd(), folder)
    except (GainError, spice.SimulationError, fit.FitError) as error:
        print(f"gain: {error}", file=sys.stderr)
        return 1
    report(gain, mean, result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
