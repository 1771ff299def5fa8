import math

import numpy as np
import pytest

from kinetic_lead import trim


def channel(offset, step):
    """Signed ripple of a channel that is a line in the code."""
    calls = []

    def measure(code):
        calls.append(code)
        return offset + trim.POLARITY * step * code

    return measure, calls


@pytest.mark.parametrize("offset, expected", [
    (0.37e-3, -3), (-0.37e-3, 3), (0.02e-3, 0), (1.43e-3, -14),
])
def test_search_keeps_the_last_code_that_has_not_crossed(offset, expected):
    measure, calls = channel(offset, 0.1e-3)
    code, how, tried = trim.successive_approximation(offset, measure)
    assert code == expected
    assert how == "successive approximation"
    # the bracket first, then at most four magnitude steps
    assert calls[0] == (-15 if offset > 0 else 15) and len(calls) <= 5
    assert crossed_or_equal(tried, code, offset)


def crossed_or_equal(tried, code, offset):
    # the code one lsb further has crossed zero, or the code is the full code
    step = 1 if code >= 0 else -1
    beyond = tried.get(code + step) if code != 0 else tried.get(-1 if offset > 0 else 1)
    return beyond is None or (beyond > 0) != (offset > 0) or abs(code) == 15


def test_search_ends_at_full_code_when_the_bracket_does_not_cross():
    measure, calls = channel(2.0e-3, 0.1e-3)
    code, how, _ = trim.successive_approximation(2.0e-3, measure)
    assert code == -15 and how.startswith("full code")
    assert calls == [-15]
    measure, _ = channel(-2.0e-3, 0.1e-3)
    assert trim.successive_approximation(-2.0e-3, measure)[0] == 15


def test_search_follows_the_sign_of_the_untrimmed_ripple():
    # a flipped untrimmed sign must flip the code, not keep it
    measure, _ = channel(0.55e-3, 0.1e-3)
    positive = trim.successive_approximation(0.55e-3, measure)[0]
    measure, _ = channel(-0.55e-3, 0.1e-3)
    negative = trim.successive_approximation(-0.55e-3, measure)[0]
    assert positive == -negative == -5


def square_run(amplitudes, mean=0.0):
    t = np.linspace(0, trim.RUN_STOP, 8001)
    y = np.full_like(t, mean)
    for (start, stop), amplitude in zip(trim.PERIODS, amplitudes):
        inside = (t >= start) & (t <= stop)
        y[inside] += amplitude * np.sign(np.sin(2 * math.pi * trim.FCH * t[inside]))
    return t, y


def test_judged_ripple_refers_to_the_input_and_keeps_its_sign():
    t, y = square_run([10e-3] * 3)
    value = trim.judged_ripple(t, y, 100.0, "test")
    assert value == pytest.approx(4 / math.pi * 10e-3 / 100, rel=0.02)
    t, y = square_run([-20e-3] * 3)
    assert trim.judged_ripple(t, y, 100.0, "test") == pytest.approx(-2 * value, rel=0.02)


def test_judged_ripple_refuses_unsteady_periods_and_offset_means():
    t, y = square_run([5e-3, 10e-3, 40e-3])
    with pytest.raises(trim.TrimError, match="differ"):
        trim.judged_ripple(t, y, 100.0, "test")
    t, y = square_run([10e-3] * 3, mean=0.02)
    with pytest.raises(trim.fit.FitError, match="mean"):
        trim.judged_ripple(t, y, 100.0, "test")


def test_header_needs_temperature_and_supply():
    text = ".lib models mos_ss\n.temp 0\n.param vdd=3.0\n"
    changed = trim.header_at(text, 27, 3.3)
    assert ".temp 27" in changed and ".param vdd=3.3" in changed
    with pytest.raises(trim.TrimError):
        trim.header_at(".lib models mos_ss\n", 27, 3.3)
