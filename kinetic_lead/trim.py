"""Trim of the chopped offset: the ripple bench's command.

The row's figure is the magnitude of the 4 kHz fundamental, in-phase and
quadrature together, referred to the input by the behavioural model's gain
at the corner. It is the worse of two states: the settled state, and a
restart of the chopped domain with the servo settled (benches/restart.sp),
as after an overload or a power-up. Both are printed untrimmed and trimmed.

The two states weigh the chopped offset differently. Settled, Rfb holds the
offset at the OTA input at about unity gain at the output, beside the edges'
in-phase part, which is a current and shows through Rfb. Restarted, Cfb
holds no charge yet, so for Rfb.Cfb (0.2 s at 27 C, far longer in the cold)
the offset shows at about Cin/Cfb, a hundred times, while the edges' current
has not yet built up across Rfb. A code that nulls the settled ripple
therefore leaves the offset that cancels the edges' part, and the restart
shows it a hundred times (doc/failures.rst). The search is therefore made in
the restart state, where the offset is what the chip shows worst; at its
code the settled ripple is the edges' part, tens of microvolts at the input.

The search runs at 27 C and 3.3 V, at the corner's own process and mismatch
sample (alterparam keeps the sample's draw within each ngspice process). The
untrimmed restart gives the signed ripple; the full code +15 measures which
way the code moves it; the full code that opposes it is the bracket, and
where that does not cross zero the search ends there. Otherwise successive
approximation sets the four magnitude bits, each on one clock period. A code
whose three-period run is worse than code 0 is not kept.

The settled state is run at 27 C and 3.3 V, untrimmed and at the code found,
with the electrode and servo presets found on the running channel as the
gain bench finds them. At the slow and fast corners it is judged on those
runs (the plan's CI budget), and the restart, which dominates the row, is
run again at the corner's own supply and temperature, untrimmed and trimmed.
The residual offset after the filter comes from a lone servo's operating
point (kinetic_lead.residual).
"""

import argparse
import math
import os
import re
import sys

import numpy as np

from kinetic_lead import fit, gain, model, residual, spice

FCH = fit.FCH
FULL_CODE = 15
BITS = (8, 4, 2, 1)
OFFSET_V = 0.3
SEARCH_TEMP = 27
SEARCH_VDD = 3.3
RESTART_DECK = "benches/restart.sp"
TRIM_CELL = "trimdac"
TRIM_INSTANCE = "xch.xtrim"
TRIM_NET = "vbf"
TRIM_GATE = f"{TRIM_INSTANCE}.{TRIM_NET}"

# whole clock periods from the first edge
SETTLED_PERIODS = [(fit.FIRST_EDGE + k / FCH, fit.FIRST_EDGE + (k + 1) / FCH) for k in range(3)]
SETTLED_STOP = SETTLED_PERIODS[-1][1]
# a restart is fitted from its second clock period on: by then the bias, both
# common-mode loops and the main loop have come up (the first period's
# ripple is off by a sixth, the next three agree within 0.2 %, typical
# sample 6; runs/ripple.md)
RESTART_START = fit.FIRST_EDGE + 1 / FCH
RESTART_PERIODS = [(RESTART_START + k / FCH, RESTART_START + (k + 1) / FCH) for k in range(3)]
RESTART_STOP = RESTART_PERIODS[-1][1]
# each bit of the search is decided on that one period
BIT_PERIOD = RESTART_PERIODS[0]
BIT_STOP = BIT_PERIOD[1]
# every run of the command takes the channel runs' reltol (kinetic_lead.gain):
# the untrimmed restart of typical sample 6 reads 1.0725 mV at 1e-3 against
# 1.0742 mV at 1e-4, in 90 s against 159 s (runs/ripple.md)
# the supply ramp couples the trim gate through its 29.4 pF to vdd: a short
# probe past the ramp reads where the gate lands, and the gate's preset is
# moved by the difference so that it lands at its operating point
PROBE_AT = 15e-6
PROBE_STOP = 20e-6
GATE_TOLERANCE = 1e-3
PROBES = 3
# the three periods' input-referred ripples must agree within a tenth of
# the row's limit
STEADY_V = 0.1e-3


class TrimError(RuntimeError):
    pass


def header_at(text, temp, vdd):
    """The corner header with its temperature and supply replaced."""
    if not re.search(r"^\.temp\s", text, re.M) or not re.search(r"^\.param\s+vdd\s*=", text, re.M):
        raise TrimError("the sign-off header has no .temp or .param vdd line")
    text = re.sub(r"^\.temp\s.*$", f".temp {temp}", text, flags=re.M)
    return re.sub(r"^\.param\s+vdd\s*=.*$", f".param vdd={vdd}", text, flags=re.M)


def steady(values, label):
    spread = max(values) - min(values)
    if spread > STEADY_V:
        raise TrimError(f"{label}: the three clock periods' ripples ("
                        + ", ".join(f"{value * 1e3:.4f}" for value in values)
                        + f" mV at the input) differ by more than {STEADY_V * 1e3:.2f} mV")


def settled_ripple(t, y, referral, label):
    """Input-referred fundamental of a settled run over three clock periods.

    Every period's mean must be settled and the periods' signed ripples must
    agree. Returns the signed in-phase part and the magnitude.
    """
    fit.settled_mean(t, y, SETTLED_PERIODS[0][0], SETTLED_PERIODS[-1][1], 1 / FCH)
    steady([fit.fit_ripple(t, y, FCH, fit.PHASE1_EDGE, start, stop, drift=False)["signed"]
            / referral for start, stop in SETTLED_PERIODS], label)
    result = fit.fit_ripple(t, y, FCH, fit.PHASE1_EDGE, SETTLED_PERIODS[0][0],
                            SETTLED_PERIODS[-1][1])
    return result["signed"] / referral, result["amplitude"] / referral


def bit_ripple(t, y, referral):
    """Input-referred signed in-phase ripple of a restart's first fitted period."""
    return fit.fit_ripple(t, y, FCH, fit.PHASE1_EDGE, *BIT_PERIOD, drift=False)["signed"] / referral


def restart_ripple(t, y, referral, tau, label):
    """Input-referred fundamental of a restart at the fit window's start.

    The chopped-domain charge decays with Rfb.Cfb (tau), which at the fast
    corner is about five clock periods, so each period is referred back to
    the window's start before the three are compared.
    """
    start = RESTART_PERIODS[0][0]
    periods = []
    for begin, stop in RESTART_PERIODS:
        part = fit.fit_ripple(t, y, FCH, fit.PHASE1_EDGE, begin, stop, drift=False)
        periods.append(part["amplitude"] * math.exp((begin - start) / tau) / referral)
    steady(periods, label)
    result = fit.fit_decaying_ripple(t, y, FCH, fit.PHASE1_EDGE, start, RESTART_PERIODS[-1][1],
                                     tau)
    return result["signed"] / referral, result["amplitude"] / referral


def crossed(value, untrimmed):
    return value == 0 or (value > 0) != (untrimmed > 0)


def successive_approximation(untrimmed, measure):
    """The trim code from the untrimmed signed ripple and a measure(code).

    The full code +15 gives the polarity, how the ripple moves with the
    code; the bracket is the full code that opposes the untrimmed ripple.
    Four magnitude bits follow, and of the two codes either side of the
    crossing the one whose ripple is nearer zero is kept. Returns the code,
    how it was found and every code measured with its ripple.
    """
    tried = {0: untrimmed}
    if untrimmed == 0:
        return 0, "untrimmed ripple is zero", tried
    tried[FULL_CODE] = measure(FULL_CODE)
    if tried[FULL_CODE] == untrimmed:
        raise TrimError("the full code does not move the ripple: no polarity")
    polarity = 1 if tried[FULL_CODE] > untrimmed else -1
    sign = -polarity if untrimmed > 0 else polarity
    bracket = sign * FULL_CODE
    if bracket not in tried:
        tried[bracket] = measure(bracket)
    if not crossed(tried[bracket], untrimmed):
        return bracket, (f"full code: the bracket does not cross zero ({polarity:+d} polarity, "
                         f"{tried[bracket] * 1e3:.5f} mV at {bracket:+d}), so the ripple "
                         f"exceeds the trim range"), tried
    magnitude = 0
    for bit in BITS:
        code = sign * (magnitude + bit)
        if code not in tried:
            tried[code] = measure(code)
        if not crossed(tried[code], untrimmed):
            magnitude += bit
    how = f"successive approximation ({polarity:+d} polarity)"
    # the bits leave the last code before the ripple crosses zero; the first
    # code past it was measured on the way (as the lowest bit not kept), and
    # of the two the one nearer zero is taken
    code, past = sign * magnitude, sign * (magnitude + 1)
    if past in tried and abs(tried[past]) < abs(tried[code]):
        code = past
        how += ", the code past the crossing nearer zero"
    return code, how, tried


def kept_code(code, untrimmed, trimmed):
    """The code found, or 0 where its magnitude measures worse than code 0."""
    if code != 0 and trimmed > untrimmed:
        return 0, "code 0 kept: the code found measured worse"
    return code, None


def model_blocks(header, netlist, folder, root):
    """Referral gain and Rfb.Cfb at a header's conditions, from the model's block runs."""
    blocks = model.block_runs(header, netlist, folder, root)
    ratio, _ = model.channel_gain(blocks)
    return ratio, blocks["rfb"] * blocks["cfb"]


def trim_gate(session, name):
    """The trim DAC's filtered gate at t = 0 of a settled run."""
    t, values = fit.read_wrdata(os.path.join(session.folder, f"{name}_gate.dat"))
    if not 0 < values[0] < 4:
        raise TrimError(f"{name}: the trim gate reads {values[0]!r} V")
    return float(values[0])


def mim_inner_nodes(netlist_text, cell, instance, net):
    """Inner nodes of the kit MIMs whose top plate is net, inside one cell.

    The kit's cap_cmim puts 55 mOhm between its top plate and an inner node,
    which a uic start leaves at 0 V unless it is named; the names come from
    the netlist that is simulated, extracted or not.
    """
    body = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise TrimError(f"the netlist has no subcircuit {cell}")
    nodes = []
    for line in body.group(0).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[3].lower() == "cap_cmim" and fields[1] == net:
            nodes.append(f"{instance}.{fields[0].lower()}.1")
    if not nodes:
        raise TrimError(f"no cap_cmim in {cell} has its top plate on {net}")
    return nodes


class Settled:
    """Settled runs at one supply and temperature, in one ngspice process."""

    def __init__(self, header, netlist, root, folder, referral):
        self.referral = referral
        self.offset = {"voff": OFFSET_V}
        self.session = gain.open_session(header, netlist, root, folder, dict(self.offset),
                                         reltol=gain.CHANNEL_RELTOL)
        self.correction, self.dielec, _, _ = gain.find_preset(self.session, self.offset)
        self.gate = None
        self.runs = {}

    def params(self, code):
        return dict(self.offset, amp=0, trim=code, dvservo=self.correction, dielec=self.dielec)

    def settled(self, code):
        """Signed and magnitude ripple of the settled run at a code, run once."""
        if code not in self.runs:
            name = f"settled_{code:+d}"
            t, y, _ = gain.transient(self.session, SETTLED_STOP, name, self.params(code),
                                     extra=[("gate", f"v({TRIM_GATE})")])
            self.gate = trim_gate(self.session, name)
            self.runs[code] = settled_ripple(t, y, self.referral, name)
        return self.runs[code]

    def close(self):
        self.session.close()


def operating_gate(header, netlist, root, folder, params):
    """The trim gate's operating point at a header's conditions.

    No DC flows through the gate filter, so the value is the same at every
    code (2.6247 V at codes 0 and +10, typical sample 6).
    """
    text = spice.bench_deck(os.path.join(root, gain.DECK), header, netlist, params)
    with spice.Session(text, "gate", folder, root=root) as session:
        printed = session.command("op", timeout=600)
        if "transient op" in printed.lower():
            raise TrimError(f"the gate's operating point came from ngspice's transient "
                            f"fallback (see {folder})")
        session.command(f"let gateop = v({TRIM_GATE})")
        value = spice.printed(session.command("print gateop"), ["gateop"],
                              "gate operating point")["gateop"]
    if not 0 < value < 4:
        raise TrimError(f"the trim gate's operating point reads {value!r} V")
    return value


class Restart:
    """Restarts of the chopped domain at one supply and temperature.

    Every run starts from 0 V with uic except the servo integrator, the
    electrodes and the trim gate (benches/restart.sp), in one ngspice process
    so that a mismatch sample keeps its draw. The gate's preset is set, code
    by code, so that it lands at its operating point once the supply is up.
    """

    def __init__(self, header, netlist, root, folder, referral, tau, params, gate):
        self.referral = referral
        self.tau = tau
        self.params = dict(params)
        self.gate = gate
        self.runs = {}
        # the gate preset's offset from the operating point, and how far the
        # landing moves per volt of preset, carried from code to code
        self.offset = 0.0
        self.slope = 1.0
        self.slope_measured = False
        text = spice.bench_deck(os.path.join(root, RESTART_DECK), header, netlist,
                                dict(params, vtrimgate=gate))
        with open(netlist) as handle:
            inner = mim_inner_nodes(handle.read(), TRIM_CELL, TRIM_INSTANCE, TRIM_NET)
        text = text.replace("\n.end\n", "".join(f"\n.ic v({node})={{vtrimgate-vdd}}"
                                                for node in inner) + "\n.end\n")
        self.session = spice.Session(text, "restart", folder, root=root)
        self.session.command("set numdgt=16")
        self.session.command("set wr_singlescale")

    def _landing(self, code, preset, stop):
        """Run to stop from a gate preset; returns where the gate stood past the ramp.

        The step is capped at the same value in probes and runs, so that both
        take the same steps through the ramp.
        """
        self.session.command(f"alterparam trim={code}")
        self.session.command(f"alterparam vtrimgate={preset!r}")
        gain.retried_tran(self.session, f"reltol={gain.CHANNEL_RELTOL}",
                          f"restart at code {code:+d}",
                          lambda step: f"tran {step} {stop!r} 0 {step} uic")
        log = self.session.command(f"meas tran landing find v({TRIM_GATE}) at={PROBE_AT!r}")
        return spice.printed(log, ["landing"], "restart")["landing"]

    def run(self, code, stop, name):
        """A restart at a code to stop; returns time and outp - outn.

        A short probe through the ramp reads where the gate lands from the
        last code's preset, and the preset moves by the miss over the
        landing's slope, measured by a second probe at the first code (the
        gate cells' capacitance makes the landing depend on the code: 2.5766
        and 2.5842 V from the same preset at codes 0 and +10, typical
        sample 6; the slope was 0.975 there).
        """
        preset = self.gate + self.offset
        landing = self._landing(code, preset, PROBE_STOP)
        self.session.command("destroy all")
        for _ in range(PROBES):
            if abs(landing - self.gate) <= GATE_TOLERANCE / 2:
                break
            step = (self.gate - landing) / self.slope
            preset += step
            if self.slope_measured:
                # one step on a measured slope lands well inside the
                # tolerance, which the run itself checks
                break
            last = landing
            landing = self._landing(code, preset, PROBE_STOP)
            self.session.command("destroy all")
            self.slope = (landing - last) / step
            self.slope_measured = True
        self.offset = preset - self.gate
        landing = self._landing(code, preset, stop)
        if abs(landing - self.gate) > GATE_TOLERANCE:
            raise TrimError(f"{name}: the trim gate lands at {landing:.4f} V past the ramp, "
                            f"not at its operating point {self.gate:.4f} V")
        self.session.command("let diff = v(outp) - v(outn)")
        self.session.command(f"wrdata {name}.dat diff")
        self.session.command("destroy all")
        return fit.read_wrdata(os.path.join(self.session.folder, name + ".dat"))

    def bit(self, code):
        """Signed input-referred ripple of one period after a restart at a code."""
        t, y = self.run(code, BIT_STOP, f"bit_{code:+d}")
        return bit_ripple(t, y, self.referral)

    def restart(self, code):
        """Signed and magnitude ripple over three periods after a restart, run once."""
        if code not in self.runs:
            name = f"restart_{code:+d}"
            t, y = self.run(code, RESTART_STOP, name)
            self.runs[code] = restart_ripple(t, y, self.referral, self.tau, name)
        return self.runs[code]

    def close(self):
        self.session.close()


def report(prefix, untrimmed, trimmed):
    print(f"{prefix}_untrimmed_mv = {untrimmed * 1e3:.5f}")
    print(f"{prefix}_mv = {trimmed * 1e3:.5f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kinetic_lead.trim")
    parser.parse_args(argv)
    try:
        folder, header, netlist = spice.command_env()
    except spice.SimulationError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    root = os.getcwd()
    errors = (TrimError, gain.GainError, model.ModelError, fit.FitError, spice.SimulationError)
    sessions = []

    try:
        referral, tau = model_blocks(header, netlist, os.path.join(folder, "model"), root)
        print(f"referral_gain = {referral:.3f}")
        print(f"rfb_cfb_ms = {tau * 1e3:.4g}")
        search_header = header_at(header, SEARCH_TEMP, SEARCH_VDD)
        if search_header == header:
            search_referral, search_tau = referral, tau
        else:
            search_referral, search_tau = model_blocks(search_header, netlist,
                                                       os.path.join(folder, "search_model"),
                                                       root)
            print(f"search: referral gain {search_referral:.3f}, "
                  f"Rfb.Cfb {search_tau * 1e3:.4g} ms at {SEARCH_TEMP} C and {SEARCH_VDD} V")

        # presets and the untrimmed settled run, at 27 C and 3.3 V
        settled = Settled(search_header, netlist, root, os.path.join(folder, "settled"),
                          search_referral)
        sessions.append(settled)
        settled_untrimmed = settled.settled(0)[1]
        presets = settled.params(0)

        # the search, in the restart state at 27 C and 3.3 V
        search = Restart(search_header, netlist, root, os.path.join(folder, "search"),
                         search_referral, search_tau, presets, settled.gate)
        sessions.append(search)
        untrimmed, untrimmed_size = search.restart(0)
        print(f"search code +0: {untrimmed * 1e3:.5f} mV")

        def measure(code):
            value = search.bit(code)
            print(f"search code {code:+d}: {value * 1e3:.5f} mV")
            return value

        code, how, _ = successive_approximation(untrimmed, measure)
        if code != 0:
            code, refused = kept_code(code, untrimmed_size, search.restart(code)[1])
            how = refused or how
        print(f"search: {how}, code {code:+d}")

        settled_trimmed = settled.settled(code)[1]
        settled.close()

        # the restart at the corner's own supply and temperature
        if search_header == header:
            corner = search
        else:
            gate = operating_gate(header, netlist, root, os.path.join(folder, "corner_gate"),
                                  dict(presets, trim=0))
            corner = Restart(header, netlist, root, os.path.join(folder, "corner"),
                             referral, tau, presets, gate)
            sessions.append(corner)
            print("ripple_settled is read at 27 C and 3.3 V, the search's runs")
        restart_untrimmed = corner.restart(0)[1]
        restart_trimmed = corner.restart(code)[1]
    except errors as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        for session in sessions:
            session.close()

    # the residual offset is a stretch row: a refused measurement leaves its
    # figure out, which fails that row alone, and the ripple figures stand
    try:
        residual_uv = residual.residual_uv(header, netlist, os.path.join(folder, "residual"),
                                           root)
        print(f"residual_uv = {residual_uv:.4f}")
    except (residual.ResidualError, spice.SimulationError) as error:
        print(f"residual: refused: {error}")

    report("ripple_settled", settled_untrimmed, settled_trimmed)
    report("ripple_restart", restart_untrimmed, restart_trimmed)
    print(f"ripple_untrimmed_mv = {max(settled_untrimmed, restart_untrimmed) * 1e3:.5f}")
    print(f"ripple_mv = {max(settled_trimmed, restart_trimmed) * 1e3:.5f}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
