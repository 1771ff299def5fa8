import json
import math

import numpy as np
import pytest
from scipy.integrate import trapezoid

from kinetic_lead import model, model_long


def linear_blocks(unit_ohm=1e11):
    # a chain of four linear units: Rint = 4 Ru, and the unit's sweep is a line
    volts = np.linspace(-0.4, 0.4, 81)
    return {"cin": 10e-12, "cfb": 0.1e-12, "cdsl": 2.5e-12, "cint": 110e-12,
            "rint": 4 * unit_ohm, "rfb": 1e12, "vdd": 3.3, "lpf_corner": 500.0, "temp": 27.0,
            "unit_v": volts, "unit_i": volts / unit_ohm,
            "loop_freq": np.array([1.0, 1e4]), "loop_sweep": np.array([1e4 + 0j, 1e4 + 0j])}


def test_small_step_decays_with_the_servo_corner():
    blocks = linear_blocks()
    fs = model.servo_corner(blocks["cdsl"], blocks["cfb"], blocks["rint"], blocks["cint"])
    times, vout = model.servo_transient(blocks, 0.01, stop=5 / (2 * math.pi * fs))
    start = vout[0] / math.exp(-2 * math.pi * fs * times[0])
    assert np.allclose(vout, start * np.exp(-2 * math.pi * fs * times), rtol=1e-4, atol=1e-7)
    expected = math.log(start / model.SETTLED_OUTPUT_V) / (2 * math.pi * fs)
    assert model.settle_time(times, vout) == pytest.approx(expected, rel=0.03)


def test_large_offset_is_clipped_then_slews():
    blocks = linear_blocks()
    times, vout = model.servo_transient(blocks, 0.5)
    assert vout[0] == pytest.approx(blocks["vdd"])
    assert abs(vout[-1]) < model.SETTLED_OUTPUT_V


def test_settled_servo_cancels_the_offset():
    blocks = linear_blocks()
    times, vout = model.servo_transient(blocks, 0.5, start_voff=0.5, stop=1.0)
    assert np.max(np.abs(vout)) < 1e-9


def test_settle_time_refuses_an_output_still_outside():
    times = np.array([1.0, 2.0, 3.0])
    with pytest.raises(model.ModelError):
        model.settle_time(times, np.array([1.0, 0.5, 0.2]))


def test_band_corners_of_a_first_order_band_pass():
    freqs = np.logspace(-3, 5, 4001)
    gain = 100 * (1j * freqs / (1j * freqs + 0.5)) / (1 + 1j * freqs / 500)
    low, high, peak = model.band_corners(freqs, gain)
    assert low == pytest.approx(0.5, rel=0.01)
    assert high == pytest.approx(500, rel=0.01)
    assert peak == pytest.approx(40, abs=0.01)


def test_band_corners_refuse_a_response_without_both_sides():
    freqs = np.logspace(-3, 5, 101)
    with pytest.raises(model.ModelError):
        model.band_corners(freqs, 100 / (1 + 1j * freqs / 500))


def test_unit_iv_refuses_a_sweep_that_does_not_cross_zero(tmp_path):
    path = tmp_path / "rint_iv.dat"
    volts = np.linspace(-0.4, 0.4, 41)
    np.savetxt(path, np.column_stack([volts, np.abs(volts) * 1e-12]))
    with pytest.raises(model.ModelError):
        model.read_unit_iv(str(path))


def test_unit_iv_refuses_a_garbled_file():
    with pytest.raises(model.ModelError):
        model.read_unit_iv("tests/cases/garbled.dat")


def test_record_round_trip_and_collector_refuses_a_missing_corner(tmp_path):
    blocks = linear_blocks()
    record = {name: blocks[name] for name in ("cin", "cfb", "cdsl", "cint", "rint", "rfb",
                                              "vdd", "lpf_corner", "temp")}
    record.update(unit_v=list(blocks["unit_v"]), unit_i=list(blocks["unit_i"]),
                  loop_freq=list(blocks["loop_freq"]), loop_real=[1e4, 1e4], loop_imag=[0, 0])
    back = model.blocks_from_record(json.loads(json.dumps(record)))
    assert back["rint"] == blocks["rint"]
    for corner in ("typical", "slow"):
        folder = tmp_path / "spec" / "model_long" / corner
        folder.mkdir(parents=True)
        (folder / "model_long.json").write_text(json.dumps(record))
    with pytest.raises(model_long.RecordError, match="fast"):
        model_long.read_runs(str(tmp_path))


def test_electrode_noise_matches_the_plans_figure():
    # two 51 kOhm electrodes under 47 nF give about 0.33 uVrms from 0.5 to 100 Hz
    assert model.electrode_noise_uvrms(27.0) == pytest.approx(0.33, abs=0.01)


def test_rint_noise_of_a_low_corner_is_the_integrators_alone():
    blocks = linear_blocks(unit_ohm=1e13)
    fs = model.servo_corner(blocks["cdsl"], blocks["cfb"], blocks["rint"], blocks["cint"])
    assert fs < 0.01
    kt4 = 4 * model.BOLTZMANN * 300.15
    refer = blocks["cdsl"] / (2 * math.pi * blocks["cint"] * blocks["cin"])
    expected = math.sqrt(2 * kt4 / blocks["rint"] * refer ** 2 * (1 / 0.5 - 1 / 100)) * 1e6
    assert model.rint_noise_uvrms(blocks, 27.0) == pytest.approx(expected, rel=0.01)


def test_corner_temp_refuses_a_missing_setting(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(model.ModelError):
        model.corner_temp()


@pytest.mark.parametrize("unit_ohm", [1e13, 7e9])
def test_closed_form_noise_equals_its_density_integrated(unit_ohm):
    # the closed forms are the integrals of the densities that the noise plot draws
    blocks = linear_blocks(unit_ohm=unit_ohm)
    freqs = np.logspace(math.log10(0.5), 2, 20001)
    for density, closed in ((model.electrode_noise_density(freqs, 70.0),
                             model.electrode_noise_uvrms(70.0)),
                            (model.rint_noise_density(blocks, freqs, 70.0),
                             model.rint_noise_uvrms(blocks, 70.0))):
        assert math.sqrt(trapezoid(density ** 2, freqs)) * 1e6 == pytest.approx(closed, rel=1e-4)


def test_gain_at_the_tone_is_the_response_there():
    blocks = linear_blocks()
    blocks["loop_gain"] = complex(model.loop_gain_curve(blocks, [model.FTONE])[0])
    gain, _ = model.channel_gain(blocks)
    assert gain == pytest.approx(abs(model.response(blocks, [model.FTONE])[0]), rel=1e-12)
