import math

import numpy as np
import pytest

from kinetic_lead import trim


def channel(offset, step):
    """Signed ripple of a channel that is a line in the code; step is its polarity."""
    calls = []

    def measure(code):
        calls.append(code)
        return offset + step * code

    return measure, calls


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("offset, magnitude", [
    (0.37e-3, 4), (-0.37e-3, 4), (0.33e-3, 3), (0.02e-3, 0), (1.43e-3, 14), (1.47e-3, 15),
])
def test_search_finds_the_code_for_either_polarity(polarity, offset, magnitude):
    measure, calls = channel(offset, polarity * 0.1e-3)
    code, how, tried = trim.successive_approximation(offset, measure)
    # the code that nulls the ripple opposes it through the polarity
    expected = -magnitude if (offset > 0) == (polarity > 0) else magnitude
    assert code == expected
    assert how.startswith("successive approximation")
    # polarity from +15, the bracket where it opposes the ripple, then four
    # bits; nothing is measured after them
    assert calls[0] == 15 and len(calls) <= 6
    assert abs(tried[code]) <= min(abs(value) for value in tried.values())


def test_search_takes_its_polarity_from_the_full_code_run():
    # the same untrimmed ripple with the two polarities gives opposite codes
    measure, _ = channel(0.55e-3, 0.1e-3)
    up = trim.successive_approximation(0.55e-3, measure)[0]
    measure, _ = channel(0.55e-3, -0.1e-3)
    down = trim.successive_approximation(0.55e-3, measure)[0]
    # 0.55 mV lies half way between codes 5 and 6: the tie keeps the bits' code
    assert up == -down == -5


def test_search_says_when_the_bracket_does_not_cross():
    measure, calls = channel(2.0e-3, 0.1e-3)
    code, how, _ = trim.successive_approximation(2.0e-3, measure)
    assert code == -15 and how.startswith("full code: the bracket does not cross zero")
    assert calls == [15, -15]
    measure, calls = channel(2.0e-3, -0.1e-3)
    code, how, _ = trim.successive_approximation(2.0e-3, measure)
    assert code == 15 and "does not cross" in how and calls == [15]


def test_search_refuses_a_code_that_does_not_move_the_ripple():
    with pytest.raises(trim.TrimError, match="polarity"):
        trim.successive_approximation(0.3e-3, lambda code: 0.3e-3)


def test_a_code_worse_than_code_0_is_not_kept():
    assert trim.kept_code(-7, 0.2e-3, 0.3e-3) == (0, "code 0 kept: the code found measured worse")
    assert trim.kept_code(-7, 0.3e-3, 0.2e-3) == (-7, None)
    assert trim.kept_code(0, 0.3e-3, 0.3e-3) == (0, None)


def square_run(amplitudes, periods, mean=0.0, tau=None, stop=None):
    stop = stop or periods[-1][1]
    t = np.linspace(0, stop, 12001)
    y = np.full_like(t, mean)
    phase = np.sign(np.sin(2 * math.pi * trim.FCH * (t - trim.fit.PHASE1_EDGE)))
    for (start, end), amplitude in zip(periods, amplitudes):
        inside = (t >= start) & (t <= end)
        y[inside] += amplitude * phase[inside]
    if tau:
        y = mean + (y - mean) * np.exp(-(t - periods[0][0]) / tau)
    return t, y


def test_settled_ripple_refers_to_the_input_and_keeps_its_sign():
    t, y = square_run([10e-3] * 3, trim.SETTLED_PERIODS)
    signed, size = trim.settled_ripple(t, y, 100.0, "test")
    assert signed == pytest.approx(4 / math.pi * 10e-3 / 100, rel=0.02)
    assert size == pytest.approx(signed, rel=0.02)
    t, y = square_run([-20e-3] * 3, trim.SETTLED_PERIODS)
    signed_back, size_back = trim.settled_ripple(t, y, 100.0, "test")
    assert signed_back == pytest.approx(-2 * signed, rel=0.02)
    assert size_back == pytest.approx(2 * size, rel=0.02)


def test_magnitude_takes_the_quadrature_part():
    # a square a quarter period late has no in-phase part but its full size
    t = np.linspace(0, trim.SETTLED_STOP, 12001)
    y = 10e-3 * np.sign(np.sin(2 * math.pi * trim.FCH * (t - trim.fit.PHASE1_EDGE - 62.5e-6)))
    signed, size = trim.settled_ripple(t, y, 100.0, "test")
    assert abs(signed) < 0.02 * size
    assert size == pytest.approx(4 / math.pi * 10e-3 / 100, rel=0.02)


def test_settled_ripple_refuses_unsteady_periods_and_offset_means():
    t, y = square_run([5e-3, 10e-3, 40e-3], trim.SETTLED_PERIODS)
    with pytest.raises(trim.TrimError, match="differ"):
        trim.settled_ripple(t, y, 100.0, "test")
    t, y = square_run([10e-3] * 3, trim.SETTLED_PERIODS, mean=0.02)
    with pytest.raises(trim.fit.FitError, match="mean"):
        trim.settled_ripple(t, y, 100.0, "test")


def test_restart_ripple_is_read_at_the_window_start_through_its_decay():
    tau = 1.3e-3
    t, y = square_run([100e-3] * 3, trim.RESTART_PERIODS, tau=tau)
    signed, size = trim.restart_ripple(t, y, 100.0, tau, "test")
    assert size == pytest.approx(4 / math.pi * 100e-3 / 100, rel=0.02)
    # without the decay's correction the periods differ by 17 % each
    with pytest.raises(trim.TrimError, match="differ"):
        trim.restart_ripple(t, y, 100.0, 1e3, "test")


def test_header_needs_temperature_and_supply():
    text = ".lib models mos_ss\n.temp 0\n.param vdd=3.0\n"
    changed = trim.header_at(text, 27, 3.3)
    assert ".temp 27" in changed and ".param vdd=3.3" in changed
    with pytest.raises(trim.TrimError):
        trim.header_at(".lib models mos_ss\n", 27, 3.3)


NETLIST = """.subckt trimdac t4 ib op on vdd vss
X105 vbf vdd cap_cmim l=70u w=70u
X106 vdd vbf cap_cmim l=70u w=70u
X107 vbu vdd cap_cmim l=70u w=70u
.ends
.subckt other a b
X1 vbf b cap_cmim l=7u w=7u
.ends
"""


def test_mim_inner_nodes_follow_the_netlist():
    # only the top plates on the net, inside the named cell
    assert trim.mim_inner_nodes(NETLIST, "trimdac", "xch.xtrim", "vbf") == ["xch.xtrim.x105.1"]
    with pytest.raises(trim.TrimError, match="no subcircuit"):
        trim.mim_inner_nodes(NETLIST, "missing", "xch.xtrim", "vbf")
    with pytest.raises(trim.TrimError, match="no cap_cmim"):
        trim.mim_inner_nodes(NETLIST, "trimdac", "xch.xtrim", "nowhere")
