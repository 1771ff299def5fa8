import pytest

from kinetic_lead import residual, spice

# fixture current against the input at the filter: -3 fA/mV, zero at +0.4 mV
SLOPE = -3e-12
ZERO = 0.4e-3


def current(vin, slope=SLOPE, zero=ZERO):
    return slope * (vin - zero)


def log_text(zero=ZERO, coarse_zero=ZERO, coarse_slope=SLOPE, held=-1.18, skip=None, garble=None):
    garble = garble or {}
    lines = []
    for run, vin, run_zero, slope in (("a", -1e-3, zero, SLOPE), ("b", 1e-3, zero, SLOPE),
                                      ("c", -1e-3, coarse_zero, coarse_slope),
                                      ("d", 1e-3, coarse_zero, coarse_slope)):
        half = current(vin, slope=slope, zero=run_zero) / 2
        values = {"vin": vin, "sum": 2e-8, "sv": held, "ifixp": half, "ifixn": -half}
        for quantity, value in values.items():
            name = f"{quantity}_{run}"
            if name == skip:
                continue
            text = garble.get(name, f"{value:.12e}")
            lines.append(f"{name} = {text}")
    lines.append("vservo = -1.18")
    return "\n".join(lines) + "\n"


def test_crossing_of_a_known_line():
    for first, second in ((-1e-3, 1e-3), (0.0, 2e-3), (1e-3, -5e-3)):
        found = residual.zero_crossing(first, current(first), second, current(second))
        assert found == pytest.approx(ZERO, rel=1e-9)


def test_crossing_catches_double_and_sign():
    base = residual.zero_crossing(-1e-3, current(-1e-3), 1e-3, current(1e-3))
    double = residual.zero_crossing(-1e-3, current(-1e-3, zero=2 * ZERO),
                                    1e-3, current(1e-3, zero=2 * ZERO))
    flipped = residual.zero_crossing(-1e-3, current(-1e-3, zero=-ZERO),
                                     1e-3, current(1e-3, zero=-ZERO))
    assert double / base == pytest.approx(2, rel=1e-9)
    assert flipped == pytest.approx(-base, rel=1e-9)
    steeper = residual.zero_crossing(-1e-3, current(-1e-3, slope=2 * SLOPE),
                                     1e-3, current(1e-3, slope=2 * SLOPE))
    assert steeper == pytest.approx(base, rel=1e-9)


def test_equal_currents_are_refused():
    with pytest.raises(residual.ResidualError):
        residual.zero_crossing(-1e-3, 5e-16, 1e-3, 5e-16)
    with pytest.raises(residual.ResidualError):
        residual.zero_crossing(1e-3, 5e-16, 1e-3, -5e-16)


def test_figure_from_a_log():
    fine, coarse = residual.evaluate(log_text(), "test")
    assert fine == pytest.approx(ZERO, rel=1e-9)
    assert residual.input_referred_uv(fine, coarse, "test") == pytest.approx(4.0, rel=1e-9)
    fine, coarse = residual.evaluate(log_text(zero=-ZERO, coarse_zero=-ZERO), "test")
    assert residual.input_referred_uv(fine, coarse, "test") == pytest.approx(4.0, rel=1e-9)


def test_missing_or_garbled_value_fails():
    with pytest.raises(spice.SimulationError):
        residual.evaluate(log_text(skip="ifixn_b"), "test")
    with pytest.raises(spice.SimulationError):
        residual.evaluate(log_text(garble={"vin_c": "1.2.3"}), "test")
    with pytest.raises(residual.ResidualError):
        residual.evaluate(log_text(garble={"sum_a": "nan"}), "test")
    with pytest.raises(spice.SimulationError):
        residual.evaluate(log_text() + "ifixp_a = 1e-16\n", "test")


def test_failed_operating_point_fails():
    with pytest.raises(residual.ResidualError):
        residual.evaluate("Note: Transient op started\n" + log_text(), "test")
    with pytest.raises(residual.ResidualError):
        residual.evaluate(log_text(held=0.0), "test")


def test_disagreeing_pairs_fail():
    fine, coarse = residual.evaluate(log_text(coarse_zero=ZERO + 0.2e-3), "test")
    with pytest.raises(residual.ResidualError):
        residual.input_referred_uv(fine, coarse, "test")


def test_disagreeing_or_rising_slopes_fail():
    with pytest.raises(residual.ResidualError):
        residual.evaluate(log_text(coarse_slope=0.5 * SLOPE), "test")
    with pytest.raises(residual.ResidualError):
        residual.evaluate(log_text(coarse_slope=-SLOPE), "test")
    fine, coarse = residual.evaluate(log_text(coarse_slope=1.1 * SLOPE), "test")
    assert coarse == pytest.approx(ZERO, rel=1e-9)
