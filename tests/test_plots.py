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


def test_model_long_plot_refuses_a_record_without_corners(tmp_path):
    path = tmp_path / "model_long.json"
    path.write_text('{"generated_by": "test", "commit": "0000000", "corners": {}}')
    assert plots.main(["--model-long", str(path), "--out", str(tmp_path)]) == 1


def test_plots_refuse_a_partial_bench_set(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["--gain", "g.dat", "--out", str(tmp_path)])
