import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import liberty_difference  # noqa: E402

LIBERTY = ROOT / "lib" / "ixtrak_15t__{corner}.lib"
CORNER = "tt_025C_1v80"

# inv_4 at the typical corner, fourth slew and fifth load, read from its committed tables
TABLE_PS = {"cell_rise": 150.2706, "cell_fall": 101.8941, "rise_transition": 144.2033, "fall_transition": 77.14702}
CAPACITANCE_FF = {"rise": 9.460328, "fall": 9.460217}


def log_text(**changes):
    figures = {"cap_rise_ff": 9.9, "cap_fall_ff": 9.0, "slew_ps": 122.475, "load_ff": 54.1202,
               "cell_rise_ps": 152.2706, "cell_fall_ps": 100.8941, "rise_transition_ps": 144.2033,
               "fall_transition_ps": 80.0}
    figures.update(changes)
    lines = ["  Measurements for Transient Analysis", ""]
    lines += [f"{name:<20}=  {value}" for name, value in figures.items() if value is not None]
    return "\n".join(lines) + "\n"


def run(tmp_path, monkeypatch, capsys, text, cell="ixtrak_15t__inv_4", liberty=str(LIBERTY)):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)
    status = liberty_difference.main([cell, "A", "Y", "--liberty", liberty])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def test_differences_worked_by_hand(tmp_path, monkeypatch, capsys):
    status, figures, error = run(tmp_path, monkeypatch, capsys, log_text())
    assert status == 0, error
    assert figures["cap_rise_pct"] == pytest.approx(100 * (9.9 - CAPACITANCE_FF["rise"]) / CAPACITANCE_FF["rise"])
    assert figures["cap_fall_pct"] == pytest.approx(100 * (9.0 - CAPACITANCE_FF["fall"]) / CAPACITANCE_FF["fall"])
    assert figures["cell_rise_diff_ps"] == pytest.approx(2.0, abs=1e-4)
    assert figures["cell_rise_diff_pct"] == pytest.approx(200 / 150.2706, rel=1e-4)
    assert figures["cell_rise_margin_ps"] == pytest.approx(0.05 * 150.2706 - 2.0, abs=1e-4)
    assert figures["cell_fall_diff_ps"] == pytest.approx(-1.0, abs=1e-4)
    assert figures["rise_transition_margin_ps"] == pytest.approx(0.05 * 144.2033, abs=1e-4)
    assert figures["fall_transition_diff_ps"] == pytest.approx(80.0 - 77.14702, abs=1e-4)


@pytest.mark.parametrize("table, bench, left", [
    (20.0, 21.9, 0.1), (20.0, 22.1, -0.1), (20.0, 18.1, 0.1), (20.0, 17.9, -0.1),
    (100.0, 104.9, 0.1), (100.0, 105.1, -0.1), (100.0, 95.1, 0.1), (100.0, 94.9, -0.1),
])
def test_margin_just_inside_and_past_each_bound(table, bench, left):
    # 2 ps holds below 40 ps and 5 % above
    assert liberty_difference.margin_ps(bench, table) == pytest.approx(left, abs=1e-9)


@pytest.mark.parametrize("changes, message", [
    ({"cell_fall_ps": None}, "cell_fall_ps is missing"),
    ({"cap_rise_ff": "failed"}, "cap_rise_ff is not a number"),
    ({"slew_ps": 150.0}, "is not a point of the index"),
    ({"load_ff": 60.0}, "is not a point of the index"),
])
def test_a_missing_or_garbled_figure_fails(tmp_path, monkeypatch, capsys, changes, message):
    status, figures, error = run(tmp_path, monkeypatch, capsys, log_text(**changes))
    assert status == 1
    assert message in error
    assert not figures


def test_a_figure_printed_twice_with_different_values_fails(tmp_path, monkeypatch, capsys):
    status, _, error = run(tmp_path, monkeypatch, capsys, log_text() + "cell_rise_ps = 1.0\n")
    assert status == 1
    assert "printed twice" in error


def test_missing_inputs_fail(tmp_path, monkeypatch, capsys):
    status, _, error = run(tmp_path, monkeypatch, capsys, log_text(), cell="ixtrak_15t__nocell")
    assert status == 1 and "no cell ixtrak_15t__nocell" in error
    status, _, error = run(tmp_path, monkeypatch, capsys, log_text(), liberty=str(tmp_path / "nokit_{corner}.lib"))
    assert status == 1 and "no such Liberty file" in error
    (tmp_path / "run.log").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)
    assert liberty_difference.main(["ixtrak_15t__inv_4", "A", "Y", "--liberty", str(LIBERTY)]) == 1
    assert "no such log" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert liberty_difference.main(["ixtrak_15t__inv_4", "A", "Y"]) == 1


def test_other_thresholds_fail(tmp_path, monkeypatch, capsys):
    source = pathlib.Path(str(LIBERTY).format(corner=CORNER)).read_text()
    changed = tmp_path / f"other_{CORNER}.lib"
    changed.write_text(source.replace("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;"))
    status, _, error = run(tmp_path, monkeypatch, capsys, log_text(), liberty=str(tmp_path / "other_{corner}.lib"))
    assert status == 1
    assert "slew_lower_threshold_pct_rise is 10" in error


def test_a_garbled_liberty_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(str(LIBERTY).format(corner=CORNER), tmp_path / f"cut_{CORNER}.lib")
    text = (tmp_path / f"cut_{CORNER}.lib").read_text()
    (tmp_path / f"cut_{CORNER}.lib").write_text(text.replace("0.1502706", "0.15O2706"))
    status, _, error = run(tmp_path, monkeypatch, capsys, log_text(), liberty=str(tmp_path / "cut_{corner}.lib"))
    assert status == 1
    assert "is not a number" in error
