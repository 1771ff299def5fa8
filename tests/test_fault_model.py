"""The planted model fault: a leaf-block slip must move a model figure past its row.

The model's block runs (kinetic_lead.model --blocks-only) are run at the
typical corner on the product and on a copy with tests/faults/
pres_thin_oxide.patch applied. The product's servo corner must be inside the
servo_corner row (at most 0.5 Hz) and the patched copy's outside it. The
12 ms transistor run of the model bench is not run here.
"""

import os
import re
import shutil
import subprocess
import sys

import pytest

from kinetic_lead import opstart

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCH = os.path.join(ROOT, "tests", "faults", "pres_thin_oxide.patch")
SERVO_CORNER_MAX_HZ = 0.5   # the servo_corner row of the specification


def blocks_only(tree, folder):
    """The model's figures from its block runs at typical, in a tree."""
    corners, cells, options = opstart.corners(os.path.join(tree, "signoff", "channel.toml"))
    typical = [corner for corner in corners if corner["name"] == "typical"]
    assert len(typical) == 1, "the limits file has no single typical corner"
    os.makedirs(folder)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(opstart.header(typical[0], options) + "\n")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for cell in cells:
            with open(os.path.join(tree, "spice", f"{cell}.spice")) as source:
                handle.write(source.read() + "\n")
    env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist)
    result = subprocess.run([sys.executable, "-m", "kinetic_lead.model", "--blocks-only"],
                            cwd=tree, env=env, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, f"model block runs failed in {tree}:\n{result.stderr}"
    found = re.findall(r"^servo_corner_hz = (\S+)$", result.stdout, re.M)
    assert len(found) == 1, f"no servo_corner_hz in:\n{result.stdout}"
    return float(found[0])


@pytest.fixture
def trees(tmp_path):
    ignore = shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache")
    product = tmp_path / "product"
    shutil.copytree(ROOT, product, ignore=ignore)
    faulty = tmp_path / "faulty"
    shutil.copytree(ROOT, faulty, ignore=ignore)
    applied = subprocess.run(["patch", "-p1", "--batch", "-i", PATCH], cwd=faulty,
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"the patch does not apply:\n{applied.stdout}{applied.stderr}"
    return product, faulty, tmp_path


def test_thin_oxide_pseudo_resistor_moves_the_servo_corner_past_its_row(trees):
    product, faulty, work = trees
    good = blocks_only(str(product), str(work / "run_product"))
    bad = blocks_only(str(faulty), str(work / "run_faulty"))
    assert good <= SERVO_CORNER_MAX_HZ, f"the product's servo corner is {good} Hz"
    assert bad > SERVO_CORNER_MAX_HZ, f"the planted fault left the servo corner at {bad} Hz"
