import pytest

from kinetic_lead import results

HEADER = "row,where,value,unit,netlist\n"


def test_values_are_grouped_by_corner_and_sample(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "ripple,typical_sample_1,0.13,mV,extracted\n"
                    "ripple,typical_sample_2,0.19,mV,extracted\n"
                    "noise,fast,0.95,uVrms,schematic\n")
    values = results.read_values(str(path))
    assert values[("ripple", "typical")] == [(0.13, "extracted"), (0.19, "extracted")]
    assert results.cell(values[("ripple", "typical")], 6) == "0.13 to 0.19 (2 of 6) x"
    assert results.cell(values[("noise", "fast")], None) == "0.95 s"


@pytest.mark.parametrize("line", ["noise,nokit,0.5,uVrms,schematic",
                                  "noise,typical,0.5,uVrms,guessed",
                                  "noise,typical,fast,uVrms,schematic",
                                  "noise,typical,nan,uVrms,schematic"])
def test_a_bad_line_is_refused(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + line + "\n")
    with pytest.raises(results.ResultsError):
        results.read_values(str(path))


def test_a_changed_header_is_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,corner,value\nnoise,typical,0.5\n")
    with pytest.raises(results.ResultsError):
        results.read_values(str(path))


def test_readme_markers_must_stand_once():
    with pytest.raises(results.ResultsError):
        results.readme_with("no markers here", "table")
    text = f"a\n{results.BEGIN}\nold\n{results.END}\nb\n"
    assert results.readme_with(text, "new") == "a\nnew\nb\n"


def test_committed_tables_agree_with_the_committed_run():
    # README's results, doc/results.rst and doc/open_items.rst are generated
    # from runs/ci/ and signoff/pending; this fails when either was edited alone
    assert results.main(["--check"]) == 0


def ripple_csv(tmp_path, rows):
    path = tmp_path / "ripple_samples.csv"
    lines = [",".join(results.RIPPLE_FIELDS)]
    for corner, values, code, refused in rows:
        lines.append(",".join([corner, "1", *values, code, "", refused]))
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_ripple_states_take_ranges_and_codes_by_corner(tmp_path):
    figures = ["0.5", "0.1", "0.02", "0.01", "0.5", "0.1"]
    path = ripple_csv(tmp_path, [
        ("typical", figures, "-4", ""),
        ("typical", ["0.7", "0.2", "0.03", "0.02", "0.7", "0.2"], "-6", ""),
        ("typical", [""] * 6, "", "trim: refused"),
        ("slow", figures, "+3", ""),
        ("fast", figures, "+3", "")])
    rows = results.ripple_states(path)
    typical = rows[0]
    assert typical[("restart", "before")] == "0.5 to 0.7"
    assert typical[("settled", "after")] == "0.01 to 0.02"
    assert typical["codes"] == "-6, -4"
    assert (typical["given"], typical["samples"]) == (2, 3)


def test_ripple_states_refuse_a_corner_without_samples_or_a_garbled_figure(tmp_path):
    figures = ["0.5", "0.1", "0.02", "0.01", "0.5", "0.1"]
    path = ripple_csv(tmp_path, [("typical", figures, "-4", ""), ("slow", figures, "+3", "")])
    with pytest.raises(results.ResultsError, match="fast"):
        results.ripple_states(path)
    path = ripple_csv(tmp_path, [("typical", ["x"] + figures[1:], "-4", ""),
                                 ("slow", figures, "+3", ""), ("fast", figures, "+3", "")])
    with pytest.raises(results.ResultsError, match="not a number"):
        results.ripple_states(path)
