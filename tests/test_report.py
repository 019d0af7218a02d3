import pytest

from dapwing.__main__ import main
from dapwing.errors import MeasurementError
from dapwing.report import corner_table, sweep_table


def write_runs(folder, runs):
    for name, text in runs.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "post.log").write_text(text)


def test_table_orders_corners_and_gives_change_from_tt(tmp_path):
    write_runs(tmp_path, {
        "ff_cold": "i_stage2_ma = 1.25\n",
        "tt": "i_stage2_ma = 1.0\n",
        "ss_hot": "i_stage2_ma = 0.8\n",
    })
    lines = corner_table(tmp_path, ["i_stage2_ma"]).splitlines()
    assert lines[0] == "| figure | tt | ss_hot | ff_cold |"
    assert lines[2] == "| i_stage2_ma | 1 | 0.8 (-20 %) | 1.25 (+25 %) |"


def test_table_marks_a_run_without_figures(tmp_path):
    write_runs(tmp_path, {"tt": "p_hg_mw = 8.6\n"})
    (tmp_path / "ff_cold").mkdir()
    (tmp_path / "ff_cold" / "run.log").write_text("")
    lines = corner_table(tmp_path, ["p_hg_mw"]).splitlines()
    assert lines[0] == "| figure | tt | ff_cold |"
    assert lines[2] == "| p_hg_mw | 8.6 | no value |"


def test_table_refuses_a_missing_figure(tmp_path):
    write_runs(tmp_path, {"tt": "p_hg_mw = 8.6\n", "ss_hot": "other = 1\n"})
    with pytest.raises(MeasurementError, match="ss_hot: no figure p_hg_mw"):
        corner_table(tmp_path, ["p_hg_mw"])


def test_table_refuses_a_garbled_log(tmp_path, capsys):
    write_runs(tmp_path, {"tt": "p_hg_mw = 8.6\nTraceback (most recent call last):\n"})
    assert main(["table", str(tmp_path), "p_hg_mw"]) == 1
    assert "unreadable line" in capsys.readouterr().err


def test_table_refuses_an_empty_folder(tmp_path):
    with pytest.raises(MeasurementError, match="no run holds a post.log"):
        corner_table(tmp_path, ["p_hg_mw"])


def test_sweep_table_gives_a_row_per_value(tmp_path):
    write_runs(tmp_path, {
        "ff_cold_edge_34.0": "switch_ns = 40\n",
        "tt_edge_34.0": "switch_ns = 20\n",
        "tt_edge_14.0": "switch_ns = 90\n",
    })
    (tmp_path / "ff_cold_edge_14.0").mkdir()
    (tmp_path / "ff_cold_edge_14.0" / "run.log").write_text("")
    lines = sweep_table(tmp_path, ["switch_ns"], "edge").splitlines()
    assert lines[0] == "| figure, edge | tt | ff_cold |"
    assert lines[2] == "| switch_ns, 14 | 90 | no value |"
    assert lines[3] == "| switch_ns, 34 | 20 | 40 |"


def test_sweep_table_marks_a_missing_run(tmp_path):
    write_runs(tmp_path, {"tt_change_12.0": "wake_ns = 5\n", "ss_hot_change_21.0": "wake_ns = 7\n"})
    lines = sweep_table(tmp_path, ["wake_ns"], "change").splitlines()
    assert lines[2] == "| wake_ns, 12 | 5 | no run |"
    assert lines[3] == "| wake_ns, 21 | no run | 7 |"


def test_sweep_table_refuses_a_run_of_another_parameter(tmp_path, capsys):
    write_runs(tmp_path, {"tt_edge_12.0": "switch_ns = 5\n"})
    assert main(["table", str(tmp_path), "switch_ns", "--by", "change"]) == 1
    assert "not a run of a sweep of change" in capsys.readouterr().err


def test_sweep_table_marks_a_refused_run(tmp_path):
    write_runs(tmp_path, {
        "tt_edge_14.0": "dapwing: tt_edge_14.0/switch.raw: the envelope moved -36.25 dB\n",
        "tt_edge_23.0": "switch_ns = 14.5\n",
    })
    lines = sweep_table(tmp_path, ["switch_ns"], "edge").splitlines()
    assert lines[2] == "| switch_ns, 14 | no value |"
    assert lines[3] == "| switch_ns, 23 | 14.5 |"


def test_table_refuses_an_error_mixed_with_figures(tmp_path):
    write_runs(tmp_path, {"tt": "switch_ns = 14.5\ndapwing: late failure\n"})
    with pytest.raises(MeasurementError, match="unreadable line"):
        corner_table(tmp_path, ["switch_ns"])
