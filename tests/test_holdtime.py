import numpy as np
import pytest

from dapwing import holdtime
from dapwing.__main__ import main
from dapwing.errors import MeasurementError
from dapwing.rawfile import RawFileError

EDGE = 1e-6
AWAKE = {"vb1": 0.70, "vb2": 1.00, "vb3": 0.85, "vcash": 1.50}
SLOPES = {"vb1": -1.0, "vb2": 2.0, "vb3": -3.0, "vcash": 0.5}


def sleep_raw(path, raw_writer, stop=10.01e-3, edges=(EDGE,)):
    """EN falls at each edge; each held node drifts at its own slope (V/s) after the first."""
    time = np.unique(np.concatenate((np.linspace(0, stop, 4001), [EDGE - 50e-12, EDGE + 50e-12])))
    enable = np.full_like(time, 1.8)
    for number, edge in enumerate(edges):
        down = np.clip((time - edge) / 100e-12 + 0.5, 0, 1)
        enable = enable - 1.8 * down if number % 2 == 0 else enable + 1.8 * down
    columns = {"time": time, "v(en)": enable}
    for node, level in AWAKE.items():
        columns[f"v(xdut.xcore.{node})"] = level + SLOPES[node] * np.clip(time - EDGE, 0, None)
    return raw_writer(path, columns)


def test_held_voltages_at_each_sleep(tmp_path, raw_writer):
    figures = holdtime.held_voltages(sleep_raw(tmp_path / "sleep.raw", raw_writer))
    for node, level in AWAKE.items():
        assert figures[f"{node}_awake_v"] == pytest.approx(level, abs=1e-9)
        for sleep in holdtime.SLEEPS:
            expected = level + SLOPES[node] * sleep
            assert figures[f"{node}_{holdtime.tag(sleep)}_v"] == pytest.approx(expected, abs=1e-6)


def test_tags():
    assert [holdtime.tag(sleep) for sleep in holdtime.SLEEPS] == ["0p15ms", "1ms", "10ms"]


def test_short_run_fails(tmp_path, raw_writer):
    path = sleep_raw(tmp_path / "sleep.raw", raw_writer, stop=5e-3)
    with pytest.raises(MeasurementError, match="short of 10 ms"):
        holdtime.held_voltages(path)


def test_en_that_rises_again_fails(tmp_path, raw_writer):
    path = sleep_raw(tmp_path / "sleep.raw", raw_writer, edges=(EDGE, 2e-3))
    with pytest.raises(MeasurementError, match="fall once"):
        holdtime.held_voltages(path)


def test_missing_node_fails(tmp_path, raw_writer):
    time = np.linspace(0, 11e-3, 100)
    path = raw_writer(tmp_path / "sleep.raw", {"time": time, "v(en)": 1.8 * (time < EDGE)})
    with pytest.raises(RawFileError, match="vb1"):
        holdtime.held_voltages(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "sleep.raw"
    path.write_bytes(b"Title: x\nPlotname: Transient Analysis\nNo. Variables: 2\nBinary:\n\x00\x01")
    with pytest.raises((MeasurementError, RawFileError)):
        holdtime.held_voltages(path)


# a tree of run folders as make holdtime leaves it

def _post(folder, figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("".join(f"{name} = {value!r}\n" for name, value in figures.items()))


def _held(shift=0.0):
    figures = {}
    for node, level in AWAKE.items():
        figures[f"{node}_awake_v"] = level
        for sleep in holdtime.SLEEPS:
            figures[f"{node}_{holdtime.tag(sleep)}_v"] = level + SLOPES[node] * sleep + shift
    return figures


def tree(root, tenth_shift=0.0, skip_wake=None):
    for corner in holdtime.CORNERS:
        for gain_range, level in holdtime.RANGES.items():
            run = f"{corner}_hg_level_{level}.0"
            offset = 0.01 * level
            for bench, shift in (("sleep_default", 2e-3), ("sleep", 0.0), ("sleep_tenth", tenth_shift)):
                figures = {name: value + offset for name, value in _held(shift).items()}
                _post(root / "sleep" / "spec" / bench / run, figures)
            for number, sleep in enumerate(holdtime.SLEEPS):
                name = holdtime.wake_name(corner, gain_range, sleep)
                if name == skip_wake:
                    continue
                folder = root / "wake" / name / "spec" / "wakeup_held" / f"{corner}_hg_level_x"
                _post(folder, {"wake_ns": 40.0 + number, "wake_held_1_ns": 40.0 + number})
            _post(root / "wakeup" / "spec" / f"wakeup_{gain_range}" / corner,
                  {"wake_sleep_1_ns": 400.0, "wake_sleep_2_ns": 30.0, "wake_powerup_1_ns": 350.0})
    return root


def test_starts_carry_each_range_and_sleep(tmp_path):
    lines = holdtime.starts(tree(tmp_path)).splitlines()
    assert len(lines) == len(holdtime.CORNERS) * len(holdtime.RANGES) * len(holdtime.SLEEPS)
    first = dict(item.split("=") for item in lines[0].split()[1:] if "=" in item)
    assert lines[0].startswith("tt_hg_0p15ms --corner tt ")
    assert first["hg_level"] == "1"
    assert float(first["vb2_start"]) == pytest.approx(1.00 + 2.0 * 0.15e-3 + 0.01)
    low = [line for line in lines if line.startswith("ff_hot_lg_10ms ")][0]
    values = dict(item.split("=") for item in low.split()[1:] if "=" in item)
    assert values["hg_level"] == "0"
    assert float(values["vb3_start"]) == pytest.approx(0.85 - 3.0 * 10e-3)


def test_starts_without_sleep_runs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no sleep runs"):
        holdtime.starts(tmp_path)


def _record(root, capsys):
    with pytest.raises(SystemExit) as exit_status:
        main(["holdtime", "record", str(root)])
    return exit_status.value.code, capsys.readouterr().out


def test_record_passes_small_gmin_moves(tmp_path, capsys):
    status, text = _record(tree(tmp_path, tenth_shift=0.9e-3), capsys)
    assert status == 0, text
    assert "| tt | high gain | 30 | 40 | 41 | 42 | 400 |" in text
    assert "| tt | high gain | VB1 | 10 | 0.70200 | 0.70000 | 0.70090 | -2.000 | +0.900 |" in text


@pytest.mark.parametrize("shift", [1.2e-3, -1.2e-3])
def test_record_fails_a_gmin_move_of_either_sign(tmp_path, capsys, shift):
    status, text = _record(tree(tmp_path, tenth_shift=shift), capsys)
    assert status == 1
    assert f"moves it {shift * 1e3:+.3f} mV" in text


def test_record_fails_a_missing_wake(tmp_path, capsys):
    status, text = _record(tree(tmp_path, skip_wake="ff_hot_lg_1ms"), capsys)
    assert status == 1
    assert "| ff_hot | low gain | 30 | 40 | failed | 42 | 400 |" in text
    assert "the wake after the 1 ms sleep at ff_hot, low gain, gave no figure" in text


def test_timed_out_reference_reads_its_first_transient_and_fails(tmp_path, capsys, raw_writer):
    from test_wakeup import overshoot, run, settled

    root = tree(tmp_path)
    folder = root / "wakeup" / "spec" / "wakeup_lg" / "ff_hot"
    (folder / "post.log").unlink()
    run(folder / "wakeup_sleep.raw", raw_writer, [overshoot, settled])
    status, text = _record(root, capsys)
    assert status == 1
    assert "| ff_hot | low gain | 1 | 40 | 41 | 42 | 601 |" in text
    assert "wakeup_lg at ff_hot gave no figures" in text
