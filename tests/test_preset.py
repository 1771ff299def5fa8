import os
import re
import shutil
import subprocess

import pytest

# hand values for 300 mV at the typical capacitor section (1.5 fF/um2):
# cin = 1.5f * 115.4^2 + 40a * 4 * 115.4 = 19.9942 pF, cdsl = 5.00317 pF,
# zin = 1/(2 * 4 kHz * cin) = 6.25181 Mohm,
# 0.3 * 6.25181 / (6.25181 + 0.102) = 0.295184 V at the chopper,
# servo -(cin/cdsl) * 0.295184 = -1.179647 V,
# electrode current 0.3 / 6.35381 Mohm = 47.216 nA
HAND = {"vservo": -1.179647, "ielec": 47.216e-9, "voffeff": 0.295184}


def test_preset_formula_against_hand_values(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "preset.sp"
    lines = ["preset check", ".param voff=0.3 vdd=3.3 cap_carea=1.5e-15 dvservo=0",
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
