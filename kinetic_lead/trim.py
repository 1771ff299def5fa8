"""Trim of the chopped offset: the ripple bench's command.

The search runs in the settled state at 27 C and 3.3 V, at the corner's own
process and mismatch sample, in one ngspice process (alterparam keeps the
sample's draw). The electrode and servo presets are found on the running
channel as the gain bench finds them, and the untrimmed run at those presets
gives the signed 4 kHz ripple. The full code +15 then measures which way the
code moves the ripple; the full code that opposes the untrimmed ripple is the
bracket, and where it does not cross zero the search ends there. Otherwise
successive approximation sets the four magnitude bits, each on one clock
period. A code whose three-period run is worse than code 0 is not kept.

The row's figure is the magnitude of the fundamental, in-phase and
quadrature together, referred to the input by the behavioural model's gain
at the corner, at the code found and the corner's own supply and
temperature. It is the worse of two states: the settled state, and a restart
of the chopped domain with the servo settled (benches/restart.sp), where the
chopped offset shows about a hundred times until Rfb.Cfb has passed. Both
states are printed untrimmed and trimmed. The residual offset after the
filter comes from a lone servo's operating point (kinetic_lead.residual).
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
BIT_PERIOD = SETTLED_PERIODS[0]
BIT_STOP = BIT_PERIOD[1]
# the restart is fitted over three whole periods once the bias, both common
# mode loops and the main loop have come up
RESTART_SETTLE = 0.5e-3
RESTART_PERIODS = [(RESTART_SETTLE + fit.FIRST_EDGE + k / FCH,
                    RESTART_SETTLE + fit.FIRST_EDGE + (k + 1) / FCH) for k in range(3)]
RESTART_STOP = RESTART_PERIODS[-1][1]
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
    """Input-referred signed in-phase ripple of one clock period."""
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
    Returns the code, how it was found and every code measured with its
    ripple.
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
    return sign * magnitude, f"successive approximation ({polarity:+d} polarity)", tried


def kept_code(code, untrimmed, trimmed):
    """The code found, or 0 where its magnitude measures worse than code 0."""
    if code != 0 and trimmed > untrimmed:
        return 0, "code 0 kept: the code found measured worse"
    return code, None


def model_blocks(header, netlist, folder, root):
    """Referral gain and Rfb.Cfb at the corner, from the model's block runs."""
    blocks = model.block_runs(header, netlist, os.path.join(folder, "model"), root)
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


class Corner:
    """The settled and restart runs at one supply and temperature."""

    def __init__(self, header, netlist, root, folder, referral, tau):
        self.header = header
        self.netlist = netlist
        self.root = root
        self.folder = folder
        self.referral = referral
        self.tau = tau
        self.offset = {"voff": OFFSET_V}
        self.session = gain.open_session(header, netlist, root, os.path.join(folder, "settled"),
                                         dict(self.offset))
        self.correction, self.dielec, _, _ = gain.find_preset(self.session, self.offset)
        self.gates = {}
        self.settled_runs = {}

    def params(self, code):
        return dict(self.offset, amp=0, trim=code, dvservo=self.correction, dielec=self.dielec)

    def settled(self, code):
        """Signed and magnitude ripple of the settled run at a code, run once."""
        if code not in self.settled_runs:
            name = f"settled_{code:+d}"
            t, y, _ = gain.transient(self.session, SETTLED_STOP, name, self.params(code),
                                     extra=[("gate", f"v({TRIM_GATE})")])
            self.gates[code] = trim_gate(self.session, name)
            self.settled_runs[code] = settled_ripple(t, y, self.referral, name)
        return self.settled_runs[code]

    def bit(self, code):
        name = f"bit_{code:+d}"
        t, y, _ = gain.transient(self.session, BIT_STOP, name, self.params(code))
        return bit_ripple(t, y, self.referral)

    def restart(self, code):
        if code not in self.gates:
            raise TrimError(f"no settled run at code {code:+d} gave the trim gate's value")
        name = f"restart_{code:+d}"
        params = dict(self.params(code), vtrimgate=self.gates[code])
        text = spice.bench_deck(os.path.join(self.root, RESTART_DECK), self.header,
                                self.netlist, params)
        with open(self.netlist) as handle:
            inner = mim_inner_nodes(handle.read(), TRIM_CELL, TRIM_INSTANCE, TRIM_NET)
        text = text.replace("\n.end\n", "".join(f"\n.ic v({node})={{vtrimgate}}"
                                                for node in inner) + "\n.end\n")
        with spice.Session(text, "restart", os.path.join(self.folder, name),
                           root=self.root) as session:
            session.command("set numdgt=16")
            session.command("set wr_singlescale")
            session.command(f"tran {gain.STEP} {RESTART_STOP} uic", timeout=3600)
            session.command("let diff = v(outp) - v(outn)")
            session.command(f"wrdata {name}.dat diff")
            t, y = fit.read_wrdata(os.path.join(session.folder, name + ".dat"))
        return restart_ripple(t, y, self.referral, self.tau, name)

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

    try:
        referral, tau = model_blocks(header, netlist, folder, root)
        print(f"referral_gain = {referral:.3f}")
        print(f"rfb_cfb_ms = {tau * 1e3:.4g}")

        # search, settled, at 27 C and 3.3 V
        search_header = header_at(header, SEARCH_TEMP, SEARCH_VDD)
        search = Corner(search_header, netlist, root, os.path.join(folder, "search"),
                        referral, tau)
        corner = search
        try:
            untrimmed, untrimmed_size = search.settled(0)
            print(f"search code +0: {untrimmed * 1e3:.5f} mV")

            def measure(code):
                value = search.bit(code)
                print(f"search code {code:+d}: {value * 1e3:.5f} mV")
                return value

            code, how, _ = successive_approximation(untrimmed, measure)
            if code != 0:
                _, found_size = search.settled(code)
                code, refused = kept_code(code, untrimmed_size, found_size)
                how = refused or how
            print(f"search: {how}, code {code:+d}")

            # the corner's own supply and temperature
            if search_header != header:
                search.close()
                corner = Corner(header, netlist, root, os.path.join(folder, "corner"),
                                referral, tau)
            settled_untrimmed = corner.settled(0)[1]
            settled_trimmed = corner.settled(code)[1] if code != 0 else settled_untrimmed
            restart_untrimmed = corner.restart(0)[1]
            restart_trimmed = corner.restart(code)[1] if code != 0 else restart_untrimmed
        finally:
            search.close()
            corner.close()
    except errors as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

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
