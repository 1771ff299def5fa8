"""The drift bench's command: the settled channel held at a trim code.

The presets are found once at code 0, as the gain bench finds them. Each code
then runs ten whole clock periods from the settled state, in a process of its
own, and two drifts are read a clock period at a time: the common mode of the
virtual grounds, from its mean over each period, and the output's in-phase
4 kHz ripple, from a fit over each period. A trim current that pumps the
virtual grounds shows in both.
"""

import argparse
import concurrent.futures
import os
import sys

import numpy as np

from kinetic_lead import fit, gain, spice

CODES = (0, 1, -1, 15, -15)
OFFSET_V = 0.3
PERIODS = 10
RUN_STOP = fit.FIRST_EDGE + PERIODS / fit.FCH
VG_COMMON = ("vgcm", "(v(xch.vgp) + v(xch.vgn))/2")


class DriftError(RuntimeError):
    pass


def label(code):
    return f"p{code}" if code > 0 else f"m{-code}" if code < 0 else "0"


def slope(values):
    """Least-squares slope of values against their index."""
    values = np.asarray(values, float)
    if len(values) < 3:
        raise DriftError(f"a drift needs at least three periods, got {len(values)}")
    index = np.arange(len(values))
    return float(np.polyfit(index, values, 1)[0])


def periods():
    return [(fit.FIRST_EDGE + k / fit.FCH, fit.FIRST_EDGE + (k + 1) / fit.FCH)
            for k in range(PERIODS)]


def drifts(t, out, t_cm, common):
    """Common-mode drift (V a period) and in-phase ripple drift (V a period)."""
    windows = periods()
    means = [fit.window_mean(t_cm, common, start, stop, 1 / fit.FCH) for start, stop in windows]
    ripples = [fit.fit_ripple(t, out, fit.FCH, fit.PHASE1_EDGE, start, stop,
                              drift=False)["signed"] for start, stop in windows]
    return slope(means), slope(ripples), means, ripples


def run_code(header, netlist, root, folder, code, correction, dielec):
    params = {"voff": OFFSET_V, "amp": 0, "trim": code, "dvservo": correction,
              "dielec": dielec}
    name = f"code_{label(code)}"
    with gain.open_session(header, netlist, root, os.path.join(folder, name),
                           dict(params)) as session:
        t, out, _ = gain.transient(session, RUN_STOP, name, params, extra=[VG_COMMON])
        t_cm, common = fit.read_wrdata(os.path.join(session.folder, f"{name}_vgcm.dat"))
    return drifts(t, out, t_cm, common)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kinetic_lead.drift")
    parser.parse_args(argv)
    try:
        folder, header, netlist = spice.command_env()
    except spice.SimulationError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 2
    root = os.getcwd()
    offset = {"voff": OFFSET_V}
    try:
        with gain.open_session(header, netlist, root, os.path.join(folder, "preset"),
                               dict(offset)) as session:
            correction, dielec, _, _ = gain.find_preset(session, offset)
        print(f"preset_mv = {correction * 1e3:.4f}")
        print(f"electrode_na = {dielec * 1e9:.4f}")
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(CODES)) as pool:
            jobs = {code: pool.submit(run_code, header, netlist, root, folder, code,
                                      correction, dielec) for code in CODES}
            found = {code: job.result() for code, job in jobs.items()}
    except (DriftError, gain.GainError, fit.FitError, spice.SimulationError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    for code in CODES:
        cm, ripple, means, ripples = found[code]
        name = label(code)
        print(f"vg_cm_first_mv_{name} = {means[0] * 1e3:.4f}")
        print(f"ripple_first_mv_{name} = {ripples[0] * 1e3:.4f}")
        print(f"cm_drift_uv_{name} = {cm * 1e6:.4f}")
        print(f"ripple_drift_mv_{name} = {ripple * 1e3:.5f}")
    print(f"cm_drift_uv = {max(abs(found[code][0]) for code in CODES) * 1e6:.4f}")
    print(f"ripple_drift_mv = {max(abs(found[code][1]) for code in CODES) * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
