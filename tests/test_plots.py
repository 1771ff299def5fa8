import math

import numpy as np
import pytest

from kinetic_lead import plots


def test_gain_plot_fits_the_tone(tmp_path):
    t = np.linspace(0, 12e-3, 24001)
    y = 0.1 * np.sin(2 * math.pi * 100 * t + 0.2) + 0.004
    path = tmp_path / "gain.dat"
    np.savetxt(path, np.column_stack([t, y]))
    gain = plots.gain_plot(str(path), str(tmp_path / "gain.png"), "synthetic")
    assert gain == pytest.approx(40.0, abs=1e-3)
    assert (tmp_path / "gain.png").stat().st_size > 1000


def test_missing_loop_files_are_refused(tmp_path):
    assert plots.main(["--gain", str(tmp_path / "none.dat"), "--loop", str(tmp_path),
                       "--label", "x", "--out", str(tmp_path)]) == 1


def test_missing_servo_loop_files_are_refused(tmp_path):
    assert plots.main(["--servo-loop", str(tmp_path), "--label", "x", "--out", str(tmp_path)]) == 1


def test_servo_loop_needs_a_label(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["--servo-loop", str(tmp_path), "--out", str(tmp_path)])


def test_model_long_plot_refuses_a_record_without_corners(tmp_path):
    path = tmp_path / "model_long.json"
    path.write_text('{"generated_by": "test", "commit": "0000000", "corners": {}}')
    assert plots.main(["--model-long", str(path), "--out", str(tmp_path)]) == 1


def test_plots_refuse_a_partial_bench_set(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["--gain", "g.dat", "--out", str(tmp_path)])


def test_ripple_plot_draws_samples_and_gaps(tmp_path):
    path = tmp_path / "ripple_samples.csv"
    path.write_text("corner,sample,ripple_untrimmed_mv,ripple_mv,trim_code,residual_uv,"
                    "refused_because\ntypical,1,0.16,0.13,-15,1.2,\n"
                    "slow,1,,,,,trim: operating point failed\n")
    plots.ripple_plot(str(path), str(tmp_path / "ripple.png"), "synthetic")
    assert (tmp_path / "ripple.png").stat().st_size > 1000


def test_ripple_plot_refuses_a_bad_sample_number(tmp_path):
    path = tmp_path / "ripple_samples.csv"
    path.write_text("corner,sample,ripple_untrimmed_mv,ripple_mv\ntypical,one,0.1,0.1\n")
    with pytest.raises(plots.PlotError):
        plots.ripple_plot(str(path), str(tmp_path / "ripple.png"), "synthetic")


def test_layout_plot_draws_one_top_cell_and_refuses_others(tmp_path):
    import gdstk
    library = gdstk.Library()
    cell = library.new_cell("block")
    cell.add(gdstk.rectangle((0, 0), (10, 4), layer=8, datatype=0))
    good = tmp_path / "block.gds"
    library.write_gds(str(good))
    area = plots.layout_plot(str(good), str(tmp_path / "block.png"), "block")
    assert abs(area - 40) < 1e-6
    assert (tmp_path / "block.png").stat().st_size > 1000

    library.new_cell("stray").add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    two = tmp_path / "two.gds"
    library.write_gds(str(two))
    with pytest.raises(plots.PlotError, match="2 top cells"):
        plots.layout_plot(str(two), str(tmp_path / "two.png"), "two")

    other = gdstk.Library()
    other.new_cell("marker").add(gdstk.rectangle((0, 0), (1, 1), layer=63))
    empty = tmp_path / "empty.gds"
    other.write_gds(str(empty))
    with pytest.raises(plots.PlotError, match="none of the drawn layers"):
        plots.layout_plot(str(empty), str(tmp_path / "empty.png"), "empty")
