import pytest

from kinetic_lead import gmid


def test_worst_picks_in_both_orders():
    low = {"l_um": 1.0, "vgs": 0.70, "gm_id": 15.0, "id_w": 0.20, "gm_gds": 900.0, "ft_hz": 9e7}
    high = {"l_um": 1.0, "vgs": 0.80, "gm_id": 15.0, "id_w": 0.35, "gm_gds": 600.0, "ft_hz": 5e7}
    for order in ([low, high], [high, low]):
        result = gmid.worst(order)
        assert result["vgs"] == 0.80
        assert result["id_w"] == 0.35
        assert result["gm_gds"] == 600.0
        assert result["ft_hz"] == 5e7


def test_worst_refuses_mixed_figures_and_nothing():
    with pytest.raises(gmid.SweepError):
        gmid.worst([])
    with pytest.raises(gmid.SweepError):
        gmid.worst([{"vgs": 0.7}, {"gm_gds": 100.0}])


def test_table_and_interpolation_on_written_sweep():
    rows = gmid.table(gmid.read_sweep("tests/cases/sweep_nmos_short.dat"), 1.0)
    point = gmid.at_gm_id(rows, 15.0)
    assert 0.4 < point["vgs"] < 0.9
    with pytest.raises(gmid.SweepError, match="outside"):
        gmid.at_gm_id(rows, 80.0)


@pytest.mark.parametrize("name, message", [
    ("sweep_missing.dat", "no such"),
    ("sweep_garbled.dat", "garbled"),
    ("sweep_bad_header.dat", "header"),
    ("sweep_truncated.dat", "at least 10 rows"),
])
def test_bad_sweep_files_fail(name, message):
    with pytest.raises(gmid.SweepError, match=message):
        gmid.read_sweep(f"tests/cases/{name}")
