import math

import numpy as np
import pytest

from kinetic_lead import loop


def two_pole(freq, gain=1e4, first=10.0, second=1e5):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def injections(loop_gain, ratio):
    # a loop of gain T broken where the driver and load impedances differ by
    # ratio: Tv = T (1 + 1/ratio) + 1/ratio and Ti = T (1 + ratio) + ratio
    return loop_gain * (1 + 1 / ratio) + 1 / ratio, loop_gain * (1 + ratio) + ratio


def test_margin_of_known_two_pole_loop():
    freq = np.logspace(0, 7, 701)
    true = two_pole(freq)
    voltage, current = injections(true, 0.3)
    combined = loop.combine(voltage, current)
    assert np.allclose(combined, true, rtol=1e-9)
    crossing, margin = loop.phase_margin(freq, combined)
    # |T| = 1 near 78.6 kHz, where the second pole leaves 51.8 deg
    expected_crossing = 78615.0
    expected = 180 - math.degrees(math.atan(expected_crossing / 10) + math.atan(expected_crossing / 1e5))
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)


def test_combination_is_symmetric_in_the_injections():
    freq = np.logspace(0, 7, 701)
    true = two_pole(freq)
    voltage, current = injections(true, 0.3)
    swapped = loop.combine(current, voltage)
    assert np.allclose(swapped, true, rtol=1e-9)


def test_positive_feedback_is_refused():
    freq = np.logspace(0, 7, 701)
    with pytest.raises(loop.LoopError, match="positive feedback"):
        loop.phase_margin(freq, -two_pole(freq))


def test_loop_that_never_crosses_is_refused():
    freq = np.logspace(0, 2, 50)
    with pytest.raises(loop.LoopError, match="never falls"):
        loop.phase_margin(freq, two_pole(freq))


@pytest.mark.parametrize("name", ["garbled.dat", "missing.dat"])
def test_bad_files_fail(name):
    with pytest.raises(loop.LoopError):
        loop.read_complex(f"tests/cases/{name}")


def test_follower_response_gives_back_the_loop_gain():
    freq = np.logspace(0, 7, 701)
    true = two_pole(freq)
    response = true / (1 + true)
    assert np.allclose(loop.from_follower(response), true, rtol=1e-9)
    crossing, margin = loop.phase_margin(freq, loop.from_follower(response))
    assert crossing == pytest.approx(78615.0, rel=0.01)


def test_follower_file_is_read(tmp_path, capsys):
    freq = np.logspace(0, 7, 141)
    response = two_pole(freq) / (1 + two_pole(freq))
    with open(tmp_path / "cm_h.dat", "w") as handle:
        for f, h in zip(freq, response):
            handle.write(f"{f:.10e} {h.real:.12e} {h.imag:.12e}\n")
    assert loop.main(["--follower", "cm", "--dir", str(tmp_path)]) == 0
    assert "cm_deg = 51." in capsys.readouterr().out


def test_missing_follower_file_fails(tmp_path):
    assert loop.main(["--follower", "cm", "--dir", str(tmp_path)]) == 1
