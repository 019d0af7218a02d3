import pytest

from dapwing import wakemodel
from dapwing.errors import MeasurementError


def _write(folder, bench, corner, name, figures):
    path = folder / "spec" / bench / corner / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{key} = {value!r}\n" for key, value in figures.items()))


def _wakes(folder, corner, long_sleep, warm, power_up):
    for bench in ("wakeup_hg", "wakeup_lg"):
        _write(folder, bench, corner, "post.log", {
            "wake_ns": max(long_sleep, warm, power_up), "gain_db": 20.0,
            "wake_sleep_1_ns": long_sleep, "wake_sleep_2_ns": warm,
            "wake_powerup_1_ns": power_up,
        })


def test_difference_against_the_worst_wake(tmp_path):
    _write(tmp_path, "model", "tt", "command.log",
           {"model_wake_hg_ns": 440.0, "model_wake_lg_ns": 300.0})
    _wakes(tmp_path, "tt", 400.0, 30.0, 350.0)
    rows = wakemodel.compare(tmp_path, tmp_path, ["tt"])
    assert [row["difference"] for row in rows] == pytest.approx([10.0, -25.0])
    assert rows[0]["which"] == "long sleep"
    assert wakemodel.failures(rows) == []


def test_power_up_worst_and_too_long_fails(tmp_path):
    _write(tmp_path, "model", "ss_cold", "command.log",
           {"model_wake_hg_ns": 400.0, "model_wake_lg_ns": 700.0})
    _wakes(tmp_path, "ss_cold", 350.0, 30.0, 500.0)
    rows = wakemodel.compare(tmp_path, tmp_path, ["ss_cold"])
    assert rows[0]["which"] == "power-up"
    assert rows[0]["difference"] == pytest.approx(-20.0)
    assert rows[1]["difference"] == pytest.approx(40.0)
    assert len(wakemodel.failures(rows)) == 1


def test_missing_or_garbled_figure_fails(tmp_path, capsys):
    _write(tmp_path, "model", "tt", "command.log", {"model_wake_hg_ns": 400.0})
    _wakes(tmp_path, "tt", 400.0, 30.0, 350.0)
    (tmp_path / "spec" / "wakeup_lg" / "tt" / "post.log").write_text("wake_ns = lots\n")
    rows = wakemodel.compare(tmp_path, tmp_path, ["tt", "ff_hot"])
    assert len(wakemodel.failures(rows)) == 3

    class Arguments:
        model_run = wake_run = tmp_path
        corners = "tt"

    with pytest.raises(MeasurementError):
        wakemodel.compare_text(Arguments)
    assert "missing" in capsys.readouterr().out
