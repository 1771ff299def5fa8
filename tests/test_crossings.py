import pytest

from kinetic_lead import crossings


def test_figures_read_once_and_refuse_garbled_or_missing():
    log = "dm_deg = 61.5\ncm_deg = 58.0\n"
    assert crossings.figures(log, "ota_ac") == {"dm_deg": 61.5, "cm_deg": 58.0}
    with pytest.raises(crossings.CrossingError, match="no printed cm_deg"):
        crossings.figures("dm_deg = 61.5\n", "ota_ac")
    with pytest.raises(crossings.CrossingError, match="not a number"):
        crossings.figures("dm_deg = nan?\ncm_deg = 1\n", "ota_ac")
    with pytest.raises(crossings.CrossingError, match="different values"):
        crossings.figures(log + "dm_deg = 1\n", "ota_ac")
    # a measure's line and its echo print the same figure twice
    assert crossings.figures(log + "dm_deg             =  6.15e+01 at= 1\n", "ota_ac")["dm_deg"] == 61.5


@pytest.mark.parametrize("value, low, high, expected", [
    (54.9, 55, None, "missed"), (55.1, 55, None, "met"),
    (15.1, None, 15, "missed"), (14.9, None, 15, "met"),
    (14.0, 15, 52, "missed"), (53.0, 15, 52, "missed"), (30.0, 15, 52, "met"),
    (1.0, None, None, "recorded"),
])
def test_verdict_on_both_sides_of_each_bar(value, low, high, expected):
    assert crossings.verdict(value, low, high) == expected
