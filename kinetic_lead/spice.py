"""ngspice runs with the kit's compiled device models."""

import os
import re
import subprocess

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimulationError(RuntimeError):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    models = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not os.path.isdir(models):
        raise SimulationError(f"{models}: the IHP SG13G2 ngspice models are not there")
    return models


def run(deck_text, name, folder, timeout=1800, root=None):
    """Write and run one deck in folder; returns the log text.

    root, where given, joins ngspice's sourcepath, so that includes inside
    the project's bench files (written relative to the project) resolve.
    """
    os.makedirs(folder, exist_ok=True)
    models = kit_models()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        if root:
            handle.write(f"setcs sourcepath = ( $sourcepath '{root}' )\n")
        for library in OSDI:
            handle.write(f"osdi {models}/osdi/{library}\n")
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s")
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise SimulationError(f"{name}: ngspice failed, see {folder}/{name}.log")
    return log


def bench_deck(path, header, netlist, params=None):
    """A bench deck with the corner's header and cells after its title line.

    params replaces the value of named parameters on the deck's first .param
    line; a name that is not there is an error.
    """
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise SimulationError(f"{path}: empty deck")
    body = "\n".join(lines[1:])
    for name, value in (params or {}).items():
        body, count = re.subn(rf"^(\.param\s.*\b{name}=)\S+", rf"\g<1>{value}", body,
                              count=1, flags=re.M)
        if count != 1:
            raise SimulationError(f"{path}: no .param {name}= to set")
    return "\n".join([lines[0], header, f".include {netlist}", body, ""])


def printed(log, names, source):
    """Values that a deck printed as 'name = number'; each must be there once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if len(found) != 1:
            raise SimulationError(f"{source}: expected one printed {name}, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SimulationError(f"{source}: {name} = {found[0]!r} is not a number")
    return values


def command_env():
    """The run folder, corner header text and netlist path that signoff gives a command.

    Raises SimulationError naming what is missing.
    """
    try:
        folder = os.environ["SIGNOFF_DIR"]
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        netlist = os.environ["SIGNOFF_NETLIST"]
    except (KeyError, OSError) as error:
        raise SimulationError(f"the sign-off environment is incomplete ({error})")
    return folder, header, netlist
