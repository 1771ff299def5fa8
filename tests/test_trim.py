import pytest

from kinetic_lead import trim


def line(offset, step):
    return {code: offset + step * code for code in trim.SEARCH_CODES}


@pytest.mark.parametrize("offset, step, expected", [
    (0.37e-3, -0.1e-3, 4),
    (-0.37e-3, 0.1e-3, 4),
    (0.37e-3, 0.1e-3, -4),
    (0.02e-3, -0.1e-3, 0),
])
def test_code_is_the_zero_of_the_line_for_both_slopes(offset, step, expected):
    code, how = trim.trim_code(line(offset, step))
    assert code == expected
    assert how.startswith("zero of the line")


def test_code_ends_at_full_code_outside_range():
    code, how = trim.trim_code(line(2.0e-3, -0.1e-3))
    assert code == 15
    assert how.startswith("full code")
    code, _ = trim.trim_code(line(-2.0e-3, -0.1e-3))
    assert code == -15


def test_code_from_three_unsteady_points_follows_their_fit():
    # signed ripples that a mismatch sample's search printed at the typical
    # corner: the untrimmed point lies off the line through the full codes,
    # and the fitted line's zero (18.4) is past the range
    code, how = trim.trim_code({0: 10.50e-3, -15: 7.04e-3, 15: -1.61e-3})
    assert code == 15
    assert how.startswith("full code")


def test_flat_ripple_is_refused():
    with pytest.raises(trim.TrimError, match="does not move"):
        trim.trim_code({0: 1e-3, -15: 1e-3, 15: 1e-3})


def test_header_needs_temperature_and_supply():
    text = ".lib models mos_ss\n.temp 0\n.param vdd=3.0\n"
    changed = trim.header_at(text, 27, 3.3)
    assert ".temp 27" in changed and ".param vdd=3.3" in changed
    with pytest.raises(trim.TrimError):
        trim.header_at(".lib models mos_ss\n", 27, 3.3)
