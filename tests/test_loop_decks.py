"""The loop-gain decks' probes and ratio formulas, run on a behavioural loop of known margin."""

import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from kinetic_lead import loop

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# two-stage loop with a finite driver impedance at the break: first stage
# gm1 into r1 || c1 (10 Hz), output stage gm2 with 20 kohm of output
# resistance, 160 pF on each output after the probe (a 49.7 kHz pole)
GM1, R1, C1 = 1e-3, 1e6, 15.9155e-9
GM2, RO, CL = 1e-3, 20e3, 160e-12
GCM = 1e-4

CORE = f"""
.subckt core inp inn outp outn vcm
g1p 0 x1p inp inn {GM1 / 2}
g1n 0 x1n inn inp {GM1 / 2}
gcp1 0 x1p vcm outp {GCM / 2}
gcp2 0 x1p vcm outn {GCM / 2}
gcn1 0 x1n vcm outp {GCM / 2}
gcn2 0 x1n vcm outn {GCM / 2}
r1p x1p 0 {R1}
r1n x1n 0 {R1}
c1p x1p 0 {C1}
c1n x1n 0 {C1}
g2p 0 outp x1p 0 {GM2}
g2n 0 outn x1n 0 {GM2}
rop outp 0 {RO}
ron outn 0 {RO}
.ends
"""

PROBES = re.compile(r"^\s*[vi]probe\w*\s", re.IGNORECASE)


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def fixture_lines(path, ota):
    """The probe parameters, and the probe sources and OTA instance, of a bench fixture, verbatim."""
    text = read(path)
    params = [line for line in text.splitlines() if line.startswith(".param") and "probe" not in line]
    probes = [line for line in text.splitlines() if PROBES.match(line)]
    instance = [line for line in text.splitlines() if line.split()[:1] == ["xota"] and line.split()[-1] == ota]
    if len(params) != 1 or len(probes) != 5 or len(instance) != 1:
        raise AssertionError(f"{path}: expected one .param line, five probes and one xota {ota}")
    return params, probes + instance


def control_block(text):
    found = re.search(r"^\.control$.*?^\.endc$", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise AssertionError("the deck has no .control block")
    return found.group(0)


def broken_loop(fixture, ota_ports, loop_ports, feedback, loose, outer):
    """A fixture's probes and OTA instance around a behavioural amplifier.

    The OTA is the behavioural core under the fixture's subcircuit name, its
    outputs carry CL after the probes and return to its inputs at unity
    through the feedback sources; loose nodes get 1 kohm to ground, and the
    outer lines put the loop where the deck's vector names find it.
    """
    ota = ota_ports.split()[0]
    params, lines = fixture_lines(fixture, ota)
    return [
        "behavioural loop",
        *params,
        CORE,
        f".subckt {ota_ports}",
        "xcore inp inn outp outn vcm core",
        ".ends",
        f".subckt {loop_ports}",
        *lines,
        *feedback,
        f"clp outp 0 {CL}",
        f"cln outn 0 {CL}",
        *[f"r{node} {node} 0 1k" for node in loose],
        ".ends",
        *outer,
    ]


def servo_loop(deck_text):
    """The servo fixture's probes around a behavioural integrator."""
    lines = broken_loop("benches/servo_dc.inc", "ota_servo inp inn outp outn vcm ib vdd vss",
                        "servo inp inn outp outn vcm ib vdd vss",
                        ["efbp sump 0 outp 0 1", "efbn sumn 0 outn 0 1"], (),
                        [".subckt channel vcm", "xservo fltp fltn svp svn vcm ibs vdd vss servo",
                         *[f"r{node} {node} 0 1k" for node in ("fltp", "fltn", "ibs", "vdd", "vss")],
                         ".ends", "xch 0 channel"])
    return "\n".join([*lines, control_block(deck_text), ".end"])


def main_loop(deck_text):
    """The main probe copy's probes around a behavioural amplifier."""
    lines = broken_loop("benches/channel_probe.inc", "ota inp inn outp outn fp fn c1b c2b vcm ib vdd vss",
                        "channel outp outn vcm",
                        ["efbp vgn 0 outp 0 1", "efbn vgp 0 outn 0 1"],
                        ("fp", "fn", "c1b", "c2b", "ibm", "vdd", "vss"),
                        ["xch outp outn 0 channel"])
    return "\n".join([*lines, control_block(deck_text), ".end"])


def known_margins():
    freq = np.logspace(0, 8, 161)
    s = 2j * np.pi * freq
    first = R1 / (1 + s * R1 * C1)
    second = RO / (1 + s * RO * CL)
    dm = loop.phase_margin(freq, GM1 * first * GM2 * second)[1]
    cm = loop.phase_margin(freq, GCM * first * GM2 * second)[1]
    return dm, cm


def measured_margins(tmp_path, netlist, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "loop.sp").write_text(netlist)
    run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "error" not in (run.stdout + run.stderr).lower(), run.stdout + run.stderr
    capsys.readouterr()
    status = loop.main(["dm", "--follower", "cm", "--dir", str(tmp_path)])
    printed = capsys.readouterr()
    assert status == 0, printed.err
    figures = dict(re.findall(r"^(\w+) = (\S+)$", printed.out, re.MULTILINE))
    return float(figures["dm_deg"]), float(figures["cm_deg"])


DECKS = {"pm_servo": ("benches/pm_servo.sp", servo_loop), "pm_main": ("benches/pm_main.sp", main_loop)}


def test_known_loop_has_a_low_margin():
    dm, cm = known_margins()
    # about 28 deg, where a flipped current ratio reads 109
    assert 25 < dm < 31
    assert cm > 60


@pytest.mark.parametrize("bench", sorted(DECKS))
def test_deck_reads_the_known_margin(bench, tmp_path, capsys):
    path, build = DECKS[bench]
    dm, cm = measured_margins(tmp_path, build(read(path)), capsys)
    known_dm, known_cm = known_margins()
    assert dm == pytest.approx(known_dm, abs=0.5)
    assert cm == pytest.approx(known_cm, abs=0.5)


@pytest.mark.parametrize("bench", sorted(DECKS))
def test_flipped_current_ratio_is_caught(bench, tmp_path, capsys):
    path, build = DECKS[bench]
    copy = tmp_path / "deck"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, path), copy / path)
    patch = os.path.join(ROOT, "tests", "faults", f"{bench}_current_sign.patch")
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", patch], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    dm, _ = measured_margins(tmp_path, build((copy / path).read_text()), capsys)
    known_dm, _ = known_margins()
    assert abs(dm - known_dm) > 20
