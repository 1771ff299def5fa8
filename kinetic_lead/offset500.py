"""The offset500 bench's command: gain at 0 and at 500 mV of electrode offset.

The servo preset of benches/preset.inc is off by about 0.1 % of the offset
(the drawn cin/cdsl ratio and the choppers' parasitics), which leaves 30 to
60 mV on the output's mean at the slow corner, and the servo, with its corner
near 0.05 Hz there, does not remove it within a run. So each offset first
gets two short calibration runs with no tone (benches' own trim deck, preset
correction 0 and CAL_STEP_V), whose output means give the correction that
puts the mean at zero to first order. Then the two 12 ms transients of
benches/offset500.sp, one at each offset with its correction, run side by
side (one ngspice process each). Each is fitted as the gain row fits its
run, with the same settled-mean bound, and the bench prints the gain change
between them.
"""

import argparse
import concurrent.futures
import os
import sys

from kinetic_lead import fit, spice, trim

OFFSETS = {"zero": 0.0, "full": 0.5}
AMPLITUDE = 1e-3
FTONE = 100.0
WINDOW = (2e-3, 12e-3)
CAL_STOP = 1.5e-3
CAL_WINDOW = (0.5e-3, 1.5e-3)
CAL_STEP_V = 2e-3
FCH = 4000.0


class CalibrationError(RuntimeError):
    pass


def correction(mean_at_zero, mean_at_step, step=CAL_STEP_V):
    """Preset correction that brings the output mean to zero, from two runs."""
    slope = (mean_at_step - mean_at_zero) / step
    if not slope > 0:
        raise CalibrationError(f"the output mean moves by {slope:.3g} V/V with the servo preset;"
                               " it must follow it")
    return -mean_at_zero / slope, slope


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kinetic_lead.offset500")
    parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        netlist = os.environ["SIGNOFF_NETLIST"]
    except (KeyError, OSError) as error:
        print(f"offset500: the sign-off environment is incomplete ({error})", file=sys.stderr)
        return 2
    root = os.getcwd()
    deck = os.path.join(root, "benches/offset500.sp")

    def calibrate(job):
        name, dv = job
        run = f"cal_{name}_{'step' if dv else 'zero'}"
        run_folder = os.path.join(folder, run)
        text = trim.deck(header, netlist, root, 0, CAL_STOP, "cal.dat",
                         voff=OFFSETS[name], dvservo=dv)
        spice.run(text, run, run_folder, timeout=1800, root=root)
        data = trim.read_columns(os.path.join(run_folder, "cal.dat"), 1)
        return fit.window_mean(data[:, 0], data[:, 1], *CAL_WINDOW, 1 / FCH)

    def simulate(job):
        name, dv = job
        text = spice.bench_deck(deck, header, netlist, {"voff": OFFSETS[name], "dvservo": f"{dv:.6g}"})
        return spice.run(text, name, os.path.join(folder, name), timeout=3600, root=root)

    try:
        jobs = [(name, dv) for name in OFFSETS for dv in (0.0, CAL_STEP_V)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            means = dict(zip(jobs, pool.map(calibrate, jobs)))
        corrections = {}
        for name in OFFSETS:
            dv, slope = correction(means[(name, 0.0)], means[(name, CAL_STEP_V)])
            corrections[name] = dv
            print(f"calibration_{name}_mean_mv = {means[(name, 0.0)] * 1e3:.3f}")
            print(f"calibration_{name}_slope = {slope:.4g}")
            print(f"dvservo_{name}_mv = {dv * 1e3:.4f}")
        runs = list(corrections.items())
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
            logs = dict(zip(OFFSETS, pool.map(simulate, runs)))
        results = {}
        for name in OFFSETS:
            path = os.path.join(folder, name, "offset.dat")
            results[name] = fit.settled_gain(path, AMPLITUDE, FTONE, *WINDOW)
        excursion = spice.printed(logs["full"], ["vg_excursion_mv"], "full")["vg_excursion_mv"]
    except (spice.SimulationError, fit.FitError, trim.TrimError, CalibrationError) as error:
        print(f"offset500: {error}", file=sys.stderr)
        return 1
    for name in OFFSETS:
        gain, mean, _ = results[name]
        print(f"gain_{name}_db = {gain:.4f}")
        print(f"mean_{name}_mv = {mean * 1e3:.3f}")
    print(f"vg_excursion_mv = {excursion:.3f}")
    print(f"gain_shift_db = {abs(results['full'][0] - results['zero'][0]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
