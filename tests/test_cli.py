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
    for mode, source in (("hg", normal), ("lg", flipped), ("lin", flipped), ("lowest", normal)):
        for span in ("band", "wide"):
            for port in ("p1", "p2"):
                shutil.copy(source / f"sparam_{port}.raw", folder / f"sparam_{mode}_{span}_{port}.raw")

    result = figures(capsys, ["sparam", str(folder)])
    db = lambda ratio: 20 * math.log10(ratio)
    assert list(result) == [
        f"{figure}_{state}_{unit}"
        for state in ("hg", "lg", "lin", "lowest")
        for figure, unit in (("s21", "db"), ("s11", "db"), ("s22", "db"), ("k", "min"), ("delta", "max"))
    ] + ["gain_step_db"]
    assert result["s21_lin_db"] == pytest.approx(db(2 / 7), abs=1e-4)
    assert result["s11_lin_db"] == pytest.approx(db(1 / 7), abs=1e-4)
    assert result["s22_lin_db"] == pytest.approx(db(3 / 7), abs=1e-4)
    assert result["s11_lowest_db"] == pytest.approx(db(3 / 7), abs=1e-4)
    assert result["s22_lowest_db"] == pytest.approx(db(1 / 7), abs=1e-4)
    assert result["k_lin_min"] == pytest.approx(5.0, rel=1e-5)
    assert result["k_lowest_min"] == pytest.approx(5.0, rel=1e-5)
    assert result["delta_lowest_max"] == pytest.approx(1 / 7, rel=1e-5)
    assert result["s21_hg_db"] == pytest.approx(db(2 / 7), abs=1e-4)
    assert result["gain_step_db"] == pytest.approx(0.0, abs=1e-4)
    assert result["s11_hg_db"] == pytest.approx(db(3 / 7), abs=1e-4)
    assert result["s11_lg_db"] == pytest.approx(db(1 / 7), abs=1e-4)
    assert result["s22_hg_db"] == pytest.approx(db(1 / 7), abs=1e-4)
    assert result["k_lg_min"] == pytest.approx(5.0, rel=1e-5)
    assert result["delta_hg_max"] == pytest.approx(1 / 7, rel=1e-5)


def sparam_folder_less(run_deck, tmp_path, missing):
    source = run_deck("lpad_sparam.cir", tmp_path / "source")
    folder = tmp_path / "run"
    folder.mkdir()
    for mode in ("hg", "lg", "lin", "lowest"):
        for span in ("band", "wide"):
            for port in ("p1", "p2"):
                shutil.copy(source / f"sparam_{port}.raw", folder / f"sparam_{mode}_{span}_{port}.raw")
    (folder / missing).unlink()
    return folder


def test_sparam_needs_the_linear_states(run_deck, tmp_path, capsys):
    folder = sparam_folder_less(run_deck, tmp_path, "sparam_lowest_wide_p2.raw")
    assert main(["sparam", str(folder)]) == 1
    assert "sparam_lowest_wide_p2.raw" in capsys.readouterr().err


def test_noise(run_deck, tmp_path, capsys):
    source = run_deck("lpad_noise.cir")
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(source / "noise.raw", folder / "noise.raw")
    shutil.copy(source / "noise.raw", folder / "noise_lin.raw")
    result = figures(capsys, ["noise", str(folder), "--rs", "50"])
    assert result == pytest.approx({
        "nf_hg_db": 10.7918, "f_added_xseries": 2.0, "f_added_other": 9.0, "nf_lin_db": 10.7918,
    }, rel=1e-4)


def test_noise_needs_the_linear_range(run_deck, tmp_path, capsys):
    source = run_deck("lpad_noise.cir", tmp_path / "source")
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(source / "noise.raw", folder / "noise.raw")
    assert main(["noise", str(folder), "--rs", "50"]) == 1
    assert "noise_lin.raw" in capsys.readouterr().err


def test_standby_and_power(run_deck, tmp_path, capsys):
    source = run_deck("supply_load.cir", tmp_path / "source")
    for raw in ("supply_low_first.raw", "supply_high_first.raw"):
        shutil.copy(source / raw, tmp_path / "standby.raw")
        shutil.copy(source / raw, tmp_path / "power.raw")
        result = figures(capsys, ["standby", str(tmp_path), "--window", "1e-6", "4.5e-6", "--window", "6e-6", "9.5e-6"])
        assert result["i_vdd_ua"] == pytest.approx(3.0, rel=1e-5)
        assert sorted([result["i_vdd_w1_ua"], result["i_vdd_w2_ua"]]) == pytest.approx([1.0, 3.0], rel=1e-5)


def test_standby_takes_the_largest_of_four_windows(run_deck, tmp_path, capsys):
    source = run_deck("supply_load.cir", tmp_path / "source")
    windows = ["--window", "1e-6", "2.5e-6", "--window", "2.5e-6", "4.5e-6",
               "--window", "6e-6", "7.5e-6", "--window", "7.5e-6", "9.5e-6"]
    for raw, last in (("supply_low_first.raw", 3.0), ("supply_high_first.raw", 1.0)):
        shutil.copy(source / raw, tmp_path / "standby.raw")
        result = figures(capsys, ["standby", str(tmp_path), *windows])
        assert result["i_vdd_ua"] == pytest.approx(3.0, rel=1e-5)
        assert result["i_vdd_w4_ua"] == pytest.approx(last, rel=1e-5)


def test_power_with_lin_high(run_deck, tmp_path, capsys):
    source = run_deck("stage_currents.cir", tmp_path / "source")
    shutil.copy(source / "stage_currents_lin.raw", tmp_path / "power.raw")
    result = figures(capsys, ["power", str(tmp_path), "--window", "1e-6", "1.4e-6",
                              "--lin-window", "1.6e-6", "2e-6"])
    assert result["p_hg_mw"] == pytest.approx(1.8 * 3.6, rel=1e-4)
    assert result["p_lin_mw"] == pytest.approx(1.8 * 4.6, rel=1e-4)
    assert result["i_bias_ma"] == pytest.approx(0.1, rel=1e-4)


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
