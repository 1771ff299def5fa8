"""ngspice runs with the kit's compiled device models."""

import os
import re
import select
import subprocess
import time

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


def _spiceinit(folder, root):
    models = kit_models()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        if root:
            handle.write(f"setcs sourcepath = ( $sourcepath '{root}' )\n")
        for library in OSDI:
            handle.write(f"osdi {models}/osdi/{library}\n")


def run(deck_text, name, folder, timeout=1800, root=None):
    """Write and run one deck in folder; returns the log text.

    root, where given, joins ngspice's sourcepath, so that includes inside
    the project's bench files (written relative to the project) resolve.
    """
    os.makedirs(folder, exist_ok=True)
    _spiceinit(folder, root)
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


class Session:
    """One ngspice process in pipe mode, driven a command at a time.

    Runs that must share one mismatch draw (a preset search, a trim search)
    step a parameter with alterparam and reset inside this one process.
    """

    MARK = "@@ready"

    def __init__(self, deck_text, name, folder, root=None):
        os.makedirs(folder, exist_ok=True)
        _spiceinit(folder, root)
        self.folder = folder
        self.name = name
        with open(os.path.join(folder, name + ".sp"), "w") as handle:
            handle.write(deck_text)
        self.log = open(os.path.join(folder, name + ".log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", name + ".sp"], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        # the pipe is read in raw chunks, because select() cannot see lines
        # that a buffered reader has already taken
        self.pending = ""
        self.count = 0
        self.command("echo loaded", timeout=300)

    def command(self, line, timeout=1800):
        """Run one control line; returns what ngspice printed for it."""
        self.count += 1
        mark = f"{self.MARK} {self.count}"
        try:
            self.process.stdin.write(f"{line}\necho {mark}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError(f"{self.name}: ngspice is gone, see {self.folder}/{self.name}.log")
        deadline = time.monotonic() + timeout
        out = []
        while True:
            while "\n" not in self.pending:
                left = deadline - time.monotonic()
                if left <= 0:
                    self.close()
                    raise SimulationError(f"{self.name}: '{line}' ran past {timeout} s")
                ready, _, _ = select.select([self.process.stdout], [], [], left)
                if not ready:
                    continue
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    self.close()
                    raise SimulationError(f"{self.name}: ngspice stopped during '{line}', "
                                          f"see {self.folder}/{self.name}.log")
                self.pending += chunk.decode(errors="replace")
            text, self.pending = self.pending.split("\n", 1)
            self.log.write(text + "\n")
            if text.strip() == mark:
                break
            out.append(text + "\n")
        self.log.flush()
        printed_text = "".join(out)
        for bad in ("error", "no such command", "timestep too small", "simulation interrupted"):
            if bad in printed_text.lower():
                raise SimulationError(f"{self.name}: '{line}' failed ({bad}), "
                                      f"see {self.folder}/{self.name}.log")
        return printed_text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
