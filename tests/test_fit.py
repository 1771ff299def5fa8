import math

import numpy as np
import pytest

from kinetic_lead import fit


def uneven_time(stop, seed=7, points=6000):
    # dense bursts at chopper-like edges, sparse in between, as ngspice steps
    generator = np.random.default_rng(seed)
    edges = np.arange(0, stop, 125e-6)
    burst = (edges[:, None] + np.geomspace(1e-9, 20e-6, 12)[None, :]).ravel()
    sparse = np.sort(generator.uniform(0, stop, points))
    return np.unique(np.concatenate([[0.0, stop], burst[burst < stop], sparse]))


def test_tone_amplitude_phase_offset_drift():
    t = uneven_time(12e-3)
    y = 0.1 * np.sin(2 * math.pi * 100 * t + 0.4) + 0.02 + 3.0 * (t - 7e-3)
    y += 0.002 * np.sign(np.sin(2 * math.pi * 4000 * t))
    result = fit.fit_tone(t, y, 100, 2e-3, 12e-3)
    assert result["amplitude"] == pytest.approx(0.1, rel=2e-3)
    assert result["phase"] == pytest.approx(0.4, abs=5e-3)
    assert result["offset"] == pytest.approx(0.02, abs=3e-4)
    assert result["drift"] == pytest.approx(3.0, rel=0.02)


def test_tone_catches_factor_two_and_sign():
    t = uneven_time(12e-3)
    base = fit.fit_tone(t, 0.1 * np.sin(2 * math.pi * 100 * t), 100, 2e-3, 12e-3)
    double = fit.fit_tone(t, 0.2 * np.sin(2 * math.pi * 100 * t), 100, 2e-3, 12e-3)
    flipped = fit.fit_tone(t, -0.1 * np.sin(2 * math.pi * 100 * t), 100, 2e-3, 12e-3)
    assert double["amplitude"] / base["amplitude"] == pytest.approx(2, rel=1e-3)
    assert abs(base["phase"]) < 0.01
    assert abs(abs(flipped["phase"]) - math.pi) < 0.01


def test_ripple_sign_catches_swapped_clock_phase():
    t = uneven_time(4e-3)
    edge = 10e-9
    square = 1e-3 * np.where(((t - edge) % 250e-6) < 125e-6, 1.0, -1.0)
    right = fit.fit_ripple(t, square, 4000, edge, 1e-3, 4e-3)
    swapped = fit.fit_ripple(t, square, 4000, edge + 125e-6, 1e-3, 4e-3)
    assert right["signed"] == pytest.approx(4 / math.pi * 1e-3, rel=0.02)
    assert swapped["signed"] == pytest.approx(-4 / math.pi * 1e-3, rel=0.02)


def test_decaying_ripple_is_read_at_its_start_with_its_sign():
    t = uneven_time(2e-3)
    edge = 10e-9
    tau = 1.3e-3
    square = np.where(((t - edge) % 250e-6) < 125e-6, 1.0, -1.0) * np.exp(-(t - 0.5e-3) / tau)
    right = fit.fit_decaying_ripple(t, 1e-3 * square, 4000, edge, 0.5e-3, 1.25e-3, tau)
    double = fit.fit_decaying_ripple(t, 2e-3 * square, 4000, edge, 0.5e-3, 1.25e-3, tau)
    swapped = fit.fit_decaying_ripple(t, 1e-3 * square, 4000, edge + 125e-6, 0.5e-3, 1.25e-3, tau)
    assert right["signed"] == pytest.approx(4 / math.pi * 1e-3, rel=0.02)
    assert double["amplitude"] == pytest.approx(2 * right["amplitude"], rel=1e-3)
    assert swapped["signed"] == pytest.approx(-right["signed"], rel=0.02)
    # the plain fit reads the window's mean amplitude, about 25 % lower here
    plain = fit.fit_ripple(t, 1e-3 * square, 4000, edge, 0.5e-3, 1.25e-3)
    assert plain["amplitude"] < 0.85 * right["amplitude"]


def test_decaying_ripple_needs_a_positive_time_constant():
    t = uneven_time(2e-3)
    with pytest.raises(fit.FitError, match="not positive"):
        fit.fit_decaying_ripple(t, np.sin(2 * math.pi * 4000 * t), 4000, 0, 0.5e-3, 1.25e-3, 0)


@pytest.mark.parametrize("start, stop", [(2e-3, 7e-3), (2e-3, 11.5e-3), (2e-3, 2.5e-3)])
def test_tone_refuses_part_or_short_window(start, stop):
    t = uneven_time(12e-3)
    with pytest.raises(fit.FitError):
        fit.fit_tone(t, np.sin(2 * math.pi * 100 * t), 100, start, stop)


def test_tone_refuses_window_beyond_data():
    t = uneven_time(8e-3)
    with pytest.raises(fit.FitError, match="not covered"):
        fit.fit_tone(t, np.sin(2 * math.pi * 100 * t), 100, 2e-3, 12e-3)


def test_gain_refuses_unsettled_mean(tmp_path):
    t = uneven_time(12e-3)
    y = 0.1 * np.sin(2 * math.pi * 100 * t) + 0.08
    path = tmp_path / "gain.dat"
    np.savetxt(path, np.column_stack([t, y]))
    with pytest.raises(fit.FitError, match="mean"):
        fit.settled_gain(str(path), 1e-3, 100, 2e-3, 12e-3)


def test_gain_from_file(tmp_path):
    t = uneven_time(12e-3)
    np.savetxt(tmp_path / "gain.dat", np.column_stack([t, 0.1 * np.sin(2 * math.pi * 100 * t)]))
    gain, mean, _ = fit.settled_gain(str(tmp_path / "gain.dat"), 1e-3, 100, 2e-3, 12e-3)
    assert gain == pytest.approx(40.0, abs=0.01)
    assert abs(mean) < 1e-4


@pytest.mark.parametrize("name", ["garbled.dat", "three_columns.dat", "missing.dat"])
def test_bad_waveform_file_fails(name):
    with pytest.raises(fit.FitError):
        fit.read_wrdata(f"tests/cases/{name}")


def test_settled_mean_refuses_an_unsettled_channel():
    time = np.linspace(0, 1.5e-3, 301)
    with pytest.raises(fit.FitError, match="over 5 mV"):
        fit.settled_mean(time, np.full_like(time, 0.03), 0.5e-3, 1.5e-3, 0.25e-3)
    assert fit.settled_mean(time, np.full_like(time, 0.004), 0.5e-3, 1.5e-3,
                            0.25e-3) == pytest.approx(0.004)


def test_settled_mean_refuses_a_drift_that_averages_out():
    # a ramp from -8 to +8 mV has a zero mean, but its first and last clock
    # periods are off by more than the bound
    time = np.linspace(0, 1.5e-3, 1501)
    ramp = 0.016 * (time - 1.0e-3) / 1.0e-3
    with pytest.raises(fit.FitError, match="clock period"):
        fit.settled_mean(time, ramp, 0.5e-3, 1.5e-3, 0.25e-3)


def test_gain_prints_second_harmonic_and_clock_component(tmp_path):
    t = uneven_time(10.5e-3)
    y = (0.1 * np.sin(2 * math.pi * 100 * t) + 0.001 * np.sin(2 * math.pi * 200 * t + 1)
         + 0.004 * np.sin(2 * math.pi * 4000 * t))
    np.savetxt(tmp_path / "gain.dat", np.column_stack([t, y]))
    gain, _, result = fit.settled_gain(str(tmp_path / "gain.dat"), 1e-3, 100, 0.5e-3, 10.5e-3)
    assert gain == pytest.approx(40.0, abs=0.01)
    assert result["hd2_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert result["fch"] == pytest.approx(0.004, rel=0.01)
    # a doubled harmonic reads 6 dB higher, not the same
    y2 = y + 0.001 * np.sin(2 * math.pi * 200 * t + 1)
    np.savetxt(tmp_path / "gain.dat", np.column_stack([t, y2]))
    _, _, doubled = fit.settled_gain(str(tmp_path / "gain.dat"), 1e-3, 100, 0.5e-3, 10.5e-3)
    assert doubled["hd2_dbc"] - result["hd2_dbc"] == pytest.approx(6.02, abs=0.1)
