import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dapwing.__main__ import main

ROOT = Path(__file__).resolve().parents[1]


def figures(capsys, argv):
    assert main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    pairs = [line.split(" = ") for line in lines]
    return {name: float(value) for name, value in pairs}


def test_sparam(run_deck, tmp_path, capsys):
    normal = run_deck("lpad_sparam.cir", tmp_path / "normal")
    flipped = run_deck("lpad_flipped_sparam.cir", tmp_path / "flipped")
    folder = tmp_path / "run"
    folder.mkdir()
    for mode, source in (("hg", normal), ("lg", flipped)):
        for span in ("band", "wide"):
            for port in ("p1", "p2"):
                shutil.copy(source / f"sparam_{port}.raw", folder / f"sparam_{mode}_{span}_{port}.raw")

    result = figures(capsys, ["sparam", str(folder)])
    db = lambda ratio: 20 * math.log10(ratio)
    assert list(result) == [
        "s21_hg_db", "s21_lg_db", "gain_step_db", "s11_hg_db", "s11_lg_db", "k_hg_min",
        "k_lg_min", "delta_hg_max", "delta_lg_max", "s22_hg_db", "s22_lg_db",
    ]
    assert result["s21_hg_db"] == pytest.approx(db(2 / 7), abs=1e-4)
    assert result["gain_step_db"] == pytest.approx(0.0, abs=1e-4)
    assert result["s11_hg_db"] == pytest.approx(db(3 / 7), abs=1e-4)
    assert result["s11_lg_db"] == pytest.approx(db(1 / 7), abs=1e-4)
    assert result["s22_hg_db"] == pytest.approx(db(1 / 7), abs=1e-4)
    assert result["k_lg_min"] == pytest.approx(5.0, rel=1e-5)
    assert result["delta_hg_max"] == pytest.approx(1 / 7, rel=1e-5)


def test_noise(run_deck, capsys):
    folder = run_deck("lpad_noise.cir")
    result = figures(capsys, ["noise", str(folder), "--rs", "50"])
    assert result == pytest.approx({"nf_hg_db": 10.7918, "f_added_xseries": 2.0, "f_added_other": 9.0}, rel=1e-4)


def test_standby_and_power(run_deck, tmp_path, capsys):
    source = run_deck("supply_load.cir", tmp_path / "source")
    for raw in ("supply_low_first.raw", "supply_high_first.raw"):
        shutil.copy(source / raw, tmp_path / "standby.raw")
        shutil.copy(source / raw, tmp_path / "power.raw")
        result = figures(capsys, ["standby", str(tmp_path), "--window", "1e-6", "4.5e-6", "--window", "6e-6", "9.5e-6"])
        assert result["i_vdd_ua"] == pytest.approx(3.0, rel=1e-5)
        assert sorted([result["i_vdd_w1_ua"], result["i_vdd_w2_ua"]]) == pytest.approx([1.0, 3.0], rel=1e-5)


def test_power_and_stage_currents(run_deck, tmp_path, capsys):
    source = run_deck("stage_currents.cir", tmp_path / "source")
    shutil.copy(source / "stage_currents.raw", tmp_path / "power.raw")
    result = figures(capsys, ["power", str(tmp_path), "--window", "1e-6", "2e-6"])
    assert result == pytest.approx({
        "p_hg_mw": 1.8 * 3.6, "i_stage1_ma": 1.0, "i_stage2_ma": 0.5, "i_stage3_ma": 2.0,
        "i_bias_ma": 0.1,
    }, rel=1e-4)


def test_power_refuses_a_stage_feeding_the_supply(run_deck, tmp_path, capsys):
    source = run_deck("stage_currents.cir", tmp_path / "source")
    shutil.copy(source / "stage_currents_reversed.raw", tmp_path / "power.raw")
    assert main(["power", str(tmp_path), "--window", "1e-6", "2e-6"]) == 1
    assert "stage 2 current" in capsys.readouterr().err


def test_power_needs_the_coil_currents(run_deck, tmp_path, capsys):
    source = run_deck("supply_load.cir", tmp_path / "source")
    shutil.copy(source / "supply_low_first.raw", tmp_path / "power.raw")
    assert main(["power", str(tmp_path), "--window", "1e-6", "4.5e-6"]) == 1
    assert "l.xdut.xl1.l1" in capsys.readouterr().err


def test_wakeup_names(tmp_path, raw_writer, capsys):
    from test_wakeup import overshoot, run, settled

    run(tmp_path / "wakeup_cold.raw", raw_writer, [overshoot])
    run(tmp_path / "wakeup_warm.raw", raw_writer, [settled, settled])
    result = figures(capsys, ["wakeup", str(tmp_path), "--tone", "2.44e9"])
    assert set(result) == {
        "wake_ns", "gain_db", "wake_cold_1_ns", "gain_cold_1_db", "wake_warm_1_ns",
        "gain_warm_1_db", "wake_warm_2_ns", "gain_warm_2_db",
    }
    assert result["wake_ns"] == pytest.approx(600, abs=3)


def test_failure_is_one_line_from_repository_root(tmp_path):
    (tmp_path / "noise.raw").write_bytes(b"Title: x\nPlotname: noise1\nFlags: real sparse\n")
    result = subprocess.run(
        [sys.executable, "-m", "dapwing", "noise", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "unknown flag 'sparse'" in result.stderr
