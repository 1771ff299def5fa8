"""Nodesets of the channel's held-chopper operating point.

The channel's operating point does not converge from ngspice's default
start. A 1 ms transient with the choppers held, from a start that pins every
node held only by capacitors or pseudo-resistors, ends near it, and its last
point is written as nodesets for each corner and electrode offset. Every
bench starts from them: the .op, .ac and .noise benches directly, and the
transients through benches/settled.inc, whose operating point with the clock
in phase 1 is the settled chopped state. They must be generated again after
any change to a netlist (make opstart). The pins exist only in this
generator's deck; no bench holds a node of the channel.
"""

import argparse
import concurrent.futures
import os
import sys
import tomllib

from kinetic_lead import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OFFSETS_MV = (0, 300, 500)
# the noise bench's lone copy of the servo and its filter start where the
# channel's own copies stand
LONE_PREFIXES = {"xch.xservo.": "xlone.", "xch.xfilter.": "xlonefilter."}
LONE_NODES = {"fltp": "lonefp", "fltn": "lonefn", "xch.svp": "lonesvp", "xch.svn": "lonesvn",
              "xch.ibs": "loneib"}


class OpstartError(RuntimeError):
    pass


def load_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def corners(config_path):
    """Corners of the included limits file, with the configuration's cells and options."""
    config = load_toml(config_path)
    limits_path = os.path.join(ROOT, config["include"])
    limits = load_toml(limits_path)
    found = limits.get("corner", [])
    if not found:
        raise OpstartError(f"{limits_path}: no [[corner]] tables")
    supplies = [corner["vdd"] for corner in found]
    if len(set(supplies)) != len(supplies):
        raise OpstartError("two corners share a supply, so benches/opstart.inc cannot tell them apart")
    cells = config["library"]["cells"]
    options = config.get("spice", {}).get("options", "")
    return found, cells, options


def header(corner, options):
    """The corner's model sections, as the sign-off runs load them."""
    process = corner["process"]
    if process not in ("tt", "ss", "ff"):
        raise OpstartError(f"corner {corner['name']}: process {process} has no diode section")
    models = os.path.join(spice.kit_models(), "models")
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed=1 {options}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines)


# the pinned start: .ic on every node that only capacitors or pseudo-resistors
# hold, released at t = 0 of the held transient
PINS = """.param vmid={vdd/2}
.param vinp0={vmid+voff/2-ielec*relec} vinn0={vmid-voff/2+ielec*relec}
.ic v(inp)={vinp0} v(inn)={vinn0} v(xch.chp)={vinp0} v(xch.chn)={vinn0}
.ic v(xch.vgp)={vmid} v(xch.vgn)={vmid} v(xch.vcm)={vmid}
.ic v(outp)={vmid} v(outn)={vmid} v(xch.fbp)={vmid} v(xch.fbn)={vmid}
.ic v(fltp)={vmid} v(fltn)={vmid}
.ic v(xch.svp)={vmid+vservo/2} v(xch.svn)={vmid-vservo/2}
.ic v(xch.dsp)={vmid+vservo/2} v(xch.dsn)={vmid-vservo/2}
.ic v(xch.xservo.sump)={vmid} v(xch.xservo.sumn)={vmid}
.ic v(xch.xrfbp.mid)={vmid} v(xch.xrfbn.mid)={vmid}
.ic v(xch.xservo.rp1)={vmid} v(xch.xservo.rp2)={vmid} v(xch.xservo.rp3)={vmid}
.ic v(xch.xservo.rn1)={vmid} v(xch.xservo.rn2)={vmid} v(xch.xservo.rn3)={vmid}
.ic v(xch.xservo.xrp1.mid)={vmid} v(xch.xservo.xrp2.mid)={vmid}
.ic v(xch.xservo.xrp3.mid)={vmid} v(xch.xservo.xrp4.mid)={vmid}
.ic v(xch.xservo.xrn1.mid)={vmid} v(xch.xservo.xrn2.mid)={vmid}
.ic v(xch.xservo.xrn3.mid)={vmid} v(xch.xservo.xrn4.mid)={vmid}
"""


def deck(corner, cells, options, offset_mv):
    includes = "\n".join(f".include spice/{cell}.spice" for cell in cells)
    return f"""held channel, {corner['name']} corner, {offset_mv} mV of electrode offset
{header(corner, options)}
{includes}
.param voff={offset_mv / 1000} amp=0 ftone=100 trim=0 held=1 acin=0 ramp=0 dvservo=0
.include benches/servo_dc.inc
.include spice/channel.spice
.include benches/channel.inc
{PINS}
.control
set filetype=ascii
tran 2u 1m 0.99m
write held.raw
.endc
.end
"""


def last_point(path):
    """Names and last values of an ngspice ascii raw file's real vectors."""
    with open(path) as handle:
        text = handle.read()
    head, sep, values = text.partition("Values:\n")
    if not sep:
        raise OpstartError(f"{path}: no Values section")
    lines = head.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:")
    except (StopIteration, ValueError):
        raise OpstartError(f"{path}: no variable table")
    names = [line.split()[1] for line in lines[start + 1:start + 1 + count]]
    tokens = values.split()
    if len(tokens) % (count + 1) or not tokens:
        raise OpstartError(f"{path}: {len(tokens)} values do not fill rows of {count}")
    row = tokens[-count:]
    try:
        return names, [float(value) for value in row]
    except ValueError:
        raise OpstartError(f"{path}: a value of the last row is not a number")


# nodes that follow the static trim code: the trim DAC's complements and its
# group gates, which sit at vdd when off and at the unit reference when on.
# They are written as expressions of the run's own code (the trimbit
# parameters of benches/trimcode.inc), because nodesets at code 0 voided the
# operating point at every other code. The code pins themselves are driven
# by sources and get none: an expression nodeset on a top-level node that a
# deck lacks (the residual bench's) is an error, not a warning
TRIM_BITS = range(5)
GROUP_BITS = range(4)
TRIM_PINS = {f"t{bit}" for bit in TRIM_BITS}
TRIM_REFERENCE = "xch.xtrim.vbu"


def trim_nodes(reference):
    """Nodeset expressions of the code-dependent nodes, given the reference's voltage."""
    nodes = {}
    for bit in TRIM_BITS:
        nodes[f"xch.xtrim.t{bit}b"] = f"{{vdd*(1-trimbit{bit})}}"
    for bit in GROUP_BITS:
        nodes[f"xch.xtrim.g{bit}"] = f"{{trimbit{bit}*{reference:.7g}+(1-trimbit{bit})*vdd}}"
    return nodes


def nodesets(names, values):
    """.nodeset lines for every node voltage that a bench can name."""
    voltages = {}
    for name, value in zip(names, values):
        if name == "time" or "#" in name or name.startswith("i("):
            continue
        node = name[2:-1] if name.startswith("v(") else name
        voltages[node] = value
    if not voltages:
        raise OpstartError("no node voltages in the transient")
    if TRIM_REFERENCE not in voltages:
        raise OpstartError(f"the transient has no {TRIM_REFERENCE}")
    coded = trim_nodes(voltages[TRIM_REFERENCE])
    missing = sorted(set(coded) - set(voltages))
    if missing:
        raise OpstartError("the transient lacks the trim nodes " + ", ".join(missing))
    lines = [f".nodeset v({node})={coded.get(node, f'{value:.7g}')}"
             for node, value in voltages.items() if node not in TRIM_PINS]
    lone = []
    for line in lines:
        node, value = line[len(".nodeset v("):].split(")=")
        alias = LONE_NODES.get(node)
        for prefix, replacement in LONE_PREFIXES.items():
            if node.startswith(prefix):
                alias = replacement + node[len(prefix):]
        if alias:
            lone.append(f".nodeset v({alias})={value}")
    if not lone:
        raise OpstartError("the transient has no servo nodes for the lone servo")
    return lines, lone


def generate(config_path, out_dir, work_dir, jobs):
    found, cells, options = corners(config_path)
    os.makedirs(out_dir, exist_ok=True)
    cases = [(corner, offset_mv) for corner in found for offset_mv in OFFSETS_MV]

    def simulate(case):
        corner, offset_mv = case
        folder = os.path.join(work_dir, f"{corner['name']}_{offset_mv}mv")
        spice.run(deck(corner, cells, options, offset_mv), "held", folder, root=ROOT)
        return folder

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        folders = list(pool.map(simulate, cases))
    for (corner, offset_mv), folder in zip(cases, folders):
        name = f"{corner['name']}_{offset_mv}mv"
        names, values = last_point(os.path.join(folder, "held.raw"))
        channel, lone = nodesets(names, values)
        # the lone servo's nodesets go in a file of their own, because the
        # residual bench has no channel and an expression nodeset on a node
        # that a deck lacks is an error there
        for suffix, lines, what in (("", channel, "the channel"),
                                    ("_lone", lone, "the lone servo and filter of the noise and residual benches")):
            path = os.path.join(out_dir, name + suffix + ".inc")
            with open(path, "w") as handle:
                handle.write(f"* generated by python3 -m kinetic_lead.opstart: do not edit\n"
                             f"* node voltages after 1 ms with the choppers held, {corner['name']} corner "
                             f"({corner['process']}, {corner['vdd']} V, {corner['temp']} C), "
                             f"{offset_mv} mV of electrode offset, for {what}\n")
                handle.write("\n".join(lines) + "\n")
            print(f"{path}: {len(lines)} nodes")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kinetic_lead.opstart")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "channel.toml"))
    parser.add_argument("--out", default=os.path.join(ROOT, "benches", "opstart"))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "opstart"))
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        generate(args.config, args.out, args.work, args.jobs)
    except (OpstartError, spice.SimulationError, OSError, KeyError) as error:
        print(f"opstart: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
