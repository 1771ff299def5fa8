import os
import re
import shutil
import subprocess

import pytest

# hand values for 300 mV: zin = 1/(2 * 4 kHz * 20 pF) = 6.25 Mohm,
# 0.3 * 6.25 / (6.25 + 0.102) = 0.295183 V at the chopper,
# servo -4 * 0.295183 = -1.180730 V, electrode current 0.3 / 6.352 Mohm = 47.229 nA
HAND = {"vservo": -1.180730, "ielec": 47.229e-9, "voffeff": 0.295183}


def test_preset_formula_against_hand_values(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "preset.sp"
    lines = ["preset check", ".param voff=0.3 vdd=3.3",
             f".include {os.getcwd()}/benches/preset.inc",
             "v1 a 0 dc 1", "r1 a 0 1k"]
    for name in HAND:
        lines.append(f"e{name} {name} 0 a 0 {{{name}}}")
    lines += [".control", "op", "print " + " ".join(f"v({name})" for name in HAND), ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=60)
    assert result.returncode == 0, result.stderr
    for name, value in HAND.items():
        match = re.search(rf"v\({name}\)\s*=\s*(\S+)", result.stdout)
        assert match, f"ngspice printed no v({name})"
        assert float(match.group(1)) == pytest.approx(value, rel=1e-4)
