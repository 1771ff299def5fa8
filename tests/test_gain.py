import numpy as np
import pytest

from kinetic_lead import gain


def relaxing(drawn, assumed, stop=0.5e-3):
    # each 47 nF relaxes from the preset's mean drop towards the drawn current's
    t = np.linspace(0, stop, 2001)
    tau = gain.R_ELECTRODE * gain.C_ELECTRODE
    final = drawn * gain.R_ELECTRODE
    start = assumed * gain.R_ELECTRODE
    drop = final + (start - final) * np.exp(-t / tau)
    return np.column_stack([t, drop, drop])


def test_electrode_current_from_a_relaxing_drop():
    drawn, assumed = gain.electrode_current(relaxing(50e-9, 48e-9), 0.25e-3, 0.5e-3)
    assert drawn == pytest.approx(50e-9, rel=2e-3)
    assert assumed == pytest.approx(48e-9, rel=1e-9)


def test_electrode_current_catches_double_and_sign():
    base, _ = gain.electrode_current(relaxing(50e-9, 48e-9), 0.25e-3, 0.5e-3)
    double, _ = gain.electrode_current(relaxing(100e-9, 48e-9), 0.25e-3, 0.5e-3)
    flipped, _ = gain.electrode_current(relaxing(-50e-9, 48e-9), 0.25e-3, 0.5e-3)
    assert double / base == pytest.approx(2, rel=1e-3)
    assert flipped == pytest.approx(-base, rel=1e-3)


def test_garbled_electrode_file_fails(tmp_path):
    path = tmp_path / "electrodes.dat"
    path.write_text("0 1 x\n")
    with pytest.raises(gain.GainError):
        gain.read_electrodes(str(path))
    with pytest.raises(gain.GainError):
        gain.read_electrodes(str(tmp_path / "missing.dat"))


def test_retries_change_something_against_the_session():
    assert gain.retries("abstol=1e-13 reltol=1e-3") == [
        "abstol=1e-12", "reltol=1e-4", "abstol=1e-12 reltol=1e-3", "abstol=1e-12 reltol=1e-4"]
    assert "reltol=1e-4" not in gain.retries("abstol=1e-13 reltol=1e-4")


def test_the_last_retry_takes_a_finer_step():
    settings = gain.run_settings("abstol=1e-13 reltol=1e-3")
    assert settings[0] == (None, gain.STEP)
    assert settings[-1] == (None, gain.FINE_STEP)
    assert all(step == gain.STEP for _, step in settings[:-1])
