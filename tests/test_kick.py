import math
import shutil
import subprocess

import numpy as np
import pytest
from conftest import CASES, SPICEINIT

from dapwing import kick
from dapwing.__main__ import main
from dapwing.errors import MeasurementError
from dapwing.rawfile import RawFileError

# tank values of tests/cases/kick_tanks.cir
CAPACITANCE = 2.127e-12
DECAYING = (15e3, 20e3, 12e3)
SWAPPED = (12e3, 20e3, 15e3)
GROWING = (12e3, -30e3, 15e3)
OK_LOG = "Initial Transient Solution\n--------------------------\n\nNo. of Data Rows : 34516\n"


def expected_fall(resistance):
    rate = 1.0 / (2.0 * resistance * CAPACITANCE)
    if rate > 0:
        return 20.0 * math.log10(math.e) * rate * kick.SPAN
    # a growing envelope peaks at the end of the peak span and is read at the end of the level span
    return 20.0 * math.log10(math.e) * rate * (kick.SPAN + kick.LEVEL_SPAN - kick.PEAK_SPAN)


@pytest.fixture(scope="module")
def tanks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kick")
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(
        [shutil.which("ngspice") or "ngspice", "-b", str(CASES / "kick_tanks.cir")],
        cwd=folder, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def falls(path):
    return [result.fall_db for result in kick.ringdowns(path)]


def run_folder(folder, high, low, log=OK_LOG, linear=None, lowest=None):
    folder.mkdir()
    shutil.copy(high, folder / "kick_hg.raw")
    shutil.copy(low, folder / "kick_lg.raw")
    shutil.copy(linear or high, folder / "kick_lin.raw")
    shutil.copy(lowest or low, folder / "kick_lowest.raw")
    (folder / "run.log").write_text(log)
    return folder


def figures(capsys, folder):
    assert main(["kick", str(folder)]) == 0
    pairs = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    return {name: float(value) for name, value in pairs}


def test_known_decay(tanks):
    expected = [expected_fall(resistance) for resistance in DECAYING]
    assert falls(tanks / "kick_decay.raw") == pytest.approx(expected, abs=0.5)


def test_growing_tank_gives_negative_fall(tanks):
    result = falls(tanks / "kick_growing.raw")
    assert result[1] < 0
    assert result[1] == pytest.approx(expected_fall(GROWING[1]), abs=0.5)


def test_smallest_fall_in_either_order(tanks, tmp_path, capsys):
    decaying, swapped = tanks / "kick_decay.raw", tanks / "kick_swapped.raw"
    smallest = expected_fall(20e3)
    for name, high, low in (("first", decaying, swapped), ("second", swapped, decaying)):
        result = figures(capsys, run_folder(tmp_path / name, high, low))
        assert result["ringdown_db"] == pytest.approx(smallest, abs=0.5)
        assert result["ringdown_db"] == min(value for key, value in result.items() if key != "ringdown_db")
    assert result["ringdown_hg_d1_db"] == pytest.approx(expected_fall(SWAPPED[0]), abs=0.5)
    assert result["ringdown_lg_d3_db"] == pytest.approx(expected_fall(DECAYING[2]), abs=0.5)


def test_growing_range_sets_the_figure(tanks, tmp_path, capsys):
    folder = run_folder(tmp_path / "run", tanks / "kick_decay.raw", tanks / "kick_growing.raw")
    result = figures(capsys, folder)
    assert result["ringdown_db"] == result["ringdown_lg_d2_db"] < 0


def test_growing_linear_state_sets_the_figure(tanks, tmp_path, capsys):
    decaying = tanks / "kick_decay.raw"
    for name, linear, lowest in (("lin", tanks / "kick_growing.raw", decaying),
                                 ("lowest", decaying, tanks / "kick_growing.raw")):
        folder = run_folder(tmp_path / name, decaying, decaying, linear=linear, lowest=lowest)
        result = figures(capsys, folder)
        assert result["ringdown_db"] == result[f"ringdown_{name}_d2_db"] < 0
        assert result["ringdown_hg_d2_db"] == pytest.approx(expected_fall(DECAYING[1]), abs=0.5)


def test_missing_linear_state_fails(tanks, tmp_path, capsys):
    folder = run_folder(tmp_path / "run", tanks / "kick_decay.raw", tanks / "kick_decay.raw")
    (folder / "kick_lowest.raw").unlink()
    assert main(["kick", str(folder)]) == 1
    assert "kick_lowest.raw: cannot read raw file" in capsys.readouterr().err


def test_kick_that_never_came_fails(tanks):
    with pytest.raises(MeasurementError, match="never came"):
        kick.ringdowns(tanks / "kick_none.raw")


def test_short_record_fails(tanks):
    with pytest.raises(MeasurementError, match="short of"):
        kick.ringdowns(tanks / "kick_short.raw")


def test_missing_range_fails(tanks, tmp_path, capsys):
    folder = run_folder(tmp_path / "run", tanks / "kick_decay.raw", tanks / "kick_decay.raw")
    (folder / "kick_lg.raw").unlink()
    assert main(["kick", str(folder)]) == 1
    assert "kick_lg.raw: cannot read raw file" in capsys.readouterr().err


def test_garbled_raw_fails(tanks, tmp_path):
    data = (tanks / "kick_decay.raw").read_bytes()
    garbled = tmp_path / "kick_hg.raw"
    garbled.write_bytes(data[: len(data) // 2])
    with pytest.raises(RawFileError, match="truncated"):
        kick.ringdowns(garbled)


def test_failed_operating_point_fails(tanks, tmp_path, capsys):
    log = OK_LOG.replace("Initial Transient Solution", "Warning: gmin stepping failed\nNote: Transient op started")
    folder = run_folder(tmp_path / "run", tanks / "kick_decay.raw", tanks / "kick_decay.raw", log)
    assert main(["kick", str(folder)]) == 1
    assert "operating point" in capsys.readouterr().err


def test_ringing_near_the_floor_fails(tmp_path, raw_writer):
    # a decaying tone after the kick, only 30 dB above a steady tone before it
    time = np.arange(0.0, 345e-9, 10e-12)
    tone = np.sin(2 * np.pi * 2.44e9 * time)
    after = np.clip((time - 20e-9) / 50e-12, 0, 1)
    ringing = 1e-3 * tone * np.exp(-(time - 20e-9).clip(0) / 30e-9) * after + 10 ** (-30 / 20) * 1e-3 * tone
    columns = {"time": time, "v(kick)": after}
    columns.update({f"v({node})": 1.8 + ringing for node in kick.NODES})
    with pytest.raises(MeasurementError, match="above its envelope before the kick"):
        kick.ringdowns(raw_writer(tmp_path / "kick_hg.raw", columns))
