import pytest

from kinetic_lead import trim


def linear(offset, step):
    return lambda code: offset + step * code


@pytest.mark.parametrize("offset, step, expected", [
    (0.37e-3, -0.1e-3, 4),
    (-0.37e-3, 0.1e-3, 4),
    (0.37e-3, 0.1e-3, -4),
    (0.02e-3, -0.1e-3, 0),
])
def test_search_finds_sign_change_both_slopes(offset, step, expected):
    code, log, how = trim.search(linear(offset, step))
    assert code == expected
    assert how == "sign change found"
    assert len(log) <= 8


def test_search_ends_at_full_code_outside_range():
    code, log, how = trim.search(linear(2.0e-3, -0.1e-3))
    assert code == 15
    assert how.startswith("full code")
    code, _, _ = trim.search(linear(-2.0e-3, -0.1e-3))
    assert code == -15


def test_search_refuses_codes_that_do_not_bracket():
    values = {-15: 0.1e-3, 15: 0.2e-3, 0: 0.5e-3}
    with pytest.raises(trim.TrimError, match="bracket"):
        trim.search(lambda code: values.get(code, 0.0))


def test_header_needs_temperature_and_supply():
    text = ".lib models mos_ss\n.temp 0\n.param vdd=3.0\n"
    changed = trim.header_at(text, 27, 3.3)
    assert ".temp 27" in changed and ".param vdd=3.3" in changed
    with pytest.raises(trim.TrimError):
        trim.header_at(".lib models mos_ss\n", 27, 3.3)
