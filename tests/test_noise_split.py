import math

import pytest

from kinetic_lead import noise_split

CHOPPED = noise_split.CHOPPED


def terms(names_values, total):
    lines = [f"inoise_total = {total:.6e}"]
    for name, value in names_values:
        lines.append(f"inoise_total_{name} = {value:.6e}")
        lines.append(f"inoise_total_{name}_flicker = {value * 0.9:.6e}")
        lines.append(f"inoise_total_{name}_idid = {value * 0.1:.6e}")
    return "\n".join(lines) + "\n"


def test_split_sums_each_side_in_power(tmp_path):
    entries = [(f"n.xo.{device}.nsg13_hv_pmos", 1e-6) for device in CHOPPED]
    entries += [("n.xo.xml1.nsg13_hv_pmos", 3e-6), ("n.xo.xml2.nsg13_hv_pmos", 4e-6),
                ("n.xfilter.xr1.rhigh", 9e-6)]
    path = tmp_path / "noise_terms.txt"
    path.write_text(terms(entries, 1e-5))
    devices, total = noise_split.device_shares(str(path))
    assert total == 1e-5
    assert "n.xo.xml1.nsg13_hv_pmos_flicker" not in devices
    chopped, outside = noise_split.split(devices)
    assert chopped == pytest.approx(math.sqrt(len(CHOPPED)) * 1e-6)
    assert outside == pytest.approx(5e-6)


def test_renumbered_devices_are_refused(tmp_path):
    path = tmp_path / "noise_terms.txt"
    path.write_text(terms([("n.xo.x54.nsg13_hv_pmos", 1e-6)], 1e-6))
    devices, _ = noise_split.device_shares(str(path))
    with pytest.raises(noise_split.SplitError, match="--schematic"):
        noise_split.split(devices)


def test_a_file_without_totals_is_refused(tmp_path):
    path = tmp_path / "noise_terms.txt"
    path.write_text("nothing here\n")
    with pytest.raises(noise_split.SplitError):
        noise_split.device_shares(str(path))


@pytest.mark.parametrize("text", ["noise_gain = 1.26", "noise_gain = 0.5", "gain = 1.26", ""])
def test_noise_gain_is_read_or_refused(tmp_path, text):
    path = tmp_path / "noise_gain.txt"
    path.write_text(text + "\n")
    if text == "noise_gain = 1.26":
        assert noise_split.noise_gain(str(path)) == 1.26
    else:
        with pytest.raises(noise_split.SplitError):
            noise_split.noise_gain(str(path))
