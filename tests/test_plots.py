import shutil
from pathlib import Path

import pytest
from PIL import Image

from dapwing import plots
from dapwing.__main__ import main
from dapwing.errors import MeasurementError
from test_touchstone import bench_run
from test_wakeup import overshoot, run as wake_run

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "dapwing.limits.toml"
ROWS = ROOT / "tests" / "cases" / "own_rows.toml"
CONDITIONS = {
    "tt": "tt, 1.8 V, 27 C",
    "ss_hot": "ss, 1.62 V, 85 C",
    "ss_cold": "ss, 1.62 V, -40 C",
    "ff_hot": "ff, 1.98 V, 85 C",
    "ff_cold": "ff, 1.98 V, -40 C",
}


def signoff_run(run_deck, tmp_path, raw_writer):
    """A run folder of L-pad S-parameter and noise runs and synthetic wakes."""
    run = tmp_path / "spec"
    noise = run_deck("lpad_noise.cir", tmp_path / "noise_source")
    for corner in plots.CORNERS:
        folders = [run / "noise" / corner]
        folders.append(bench_run(run_deck, tmp_path / corner, run / "sparam" / corner))
        if corner == plots.WAKE_CORNER:
            folders.append(run / plots.WAKE_BENCH / corner)
        folders[0].mkdir(parents=True)
        shutil.copy(noise / "noise.raw", folders[0] / "noise.raw")
        for folder in folders:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.sp").write_text(f"* run at {CONDITIONS[corner]}\n")
            (folder / "cells.spice").write_text("* lna_stage1, extracted by Magic\n")

    wake = run / plots.WAKE_BENCH / plots.WAKE_CORNER
    wake_run(wake / "wakeup_sleep.raw", raw_writer, [overshoot, overshoot])
    wake_run(wake / "wakeup_powerup.raw", raw_writer, [overshoot])
    return run


def test_every_plot_is_small_and_700_px_wide(run_deck, tmp_path, raw_writer, capsys):
    run = signoff_run(run_deck, tmp_path, raw_writer)
    output = tmp_path / "doc"
    argv = ["plots", str(run), str(output), "--source", "L-pad run", "--limits", str(LIMITS), "--rows", str(ROWS)]
    assert main(argv) == 0

    names = [Path(line).name for line in capsys.readouterr().out.split()]
    assert names == ["sparam_band.png", "sparam_wide.png", "sparam_s22.png", "noise_figure.png", "wakeup_ss_cold.png"]
    for name in names:
        path = output / name
        assert path.stat().st_size < 100_000
        with Image.open(path) as image:
            assert image.width == 700


def test_missing_wake_run_fails(run_deck, tmp_path, raw_writer, capsys):
    run = signoff_run(run_deck, tmp_path, raw_writer)
    (run / plots.WAKE_BENCH / plots.WAKE_CORNER / "wakeup_powerup.raw").unlink()
    argv = ["plots", str(run), str(tmp_path / "doc"), "--limits", str(LIMITS), "--rows", str(ROWS)]
    assert main(argv) == 1
    assert "wakeup_powerup.raw: no such run file" in capsys.readouterr().err


def test_missing_linear_range_fails(run_deck, tmp_path, raw_writer, capsys):
    run = signoff_run(run_deck, tmp_path, raw_writer)
    (run / "sparam" / "ff_hot" / "sparam_lin_band_p2.raw").unlink()
    argv = ["plots", str(run), str(tmp_path / "doc"), "--limits", str(LIMITS), "--rows", str(ROWS)]
    assert main(argv) == 1
    assert "ff_hot/sparam_lin_band_p2.raw: no such run file" in capsys.readouterr().err


def test_own_rows_join_the_locked_ones():
    table = plots.limits(LIMITS, ROWS)
    assert table["s22_hg"] == (None, -10)
    assert table["nf_hg"] == (None, 4.5)


def test_limits_come_from_the_locked_rows():
    table = plots.limits(LIMITS)
    assert table["nf_hg"] == (None, 4.5)
    assert table["s21_hg"][0] == 14
    with pytest.raises(MeasurementError, match="no row 'nothing'"):
        plots._bound(table, "nothing", "max")


def twotone_runs(root, iip3_by_corner):
    """make iip3's folders of the linear range, ideal lines with the IIP3 given per corner."""
    for corner, iip3 in iip3_by_corner.items():
        for backoff in (0.0, 5.0, 10.0):
            folder = root / "iip3_lin" / f"{corner}_backoff_{backoff}"
            folder.mkdir(parents=True)
            pin = -22.0 - backoff
            figures = {"pin_dbm": pin, "fund_dbm": pin + 2, "im3_dbm": 3 * pin + 2 - 2 * iip3, "iip3_dbm": iip3}
            (folder / "post.log").write_text("".join(f"{name} = {value!r}\n" for name, value in figures.items()))
            (folder / "run.sp").write_text(f"* run at {CONDITIONS[corner]}\n")
            (folder / "cells.spice").write_text("* lna_stage1, extracted by Magic\n")
    return root


def test_twotone_plot_picks_the_worst_corner(tmp_path, capsys):
    # the lower IIP3 in the second corner given, so the pick does not follow the order
    root = twotone_runs(tmp_path / "spec", {"tt": -4.0, "ff_cold": -6.5})
    output = tmp_path / "iip3_lin.png"
    argv = ["iip3plot", str(root), str(output), "--corners", "tt,ff_cold", "--at", "backoff=0,5,10"]
    assert main(argv) == 0
    assert capsys.readouterr().out.split() == [str(output)]
    assert output.stat().st_size < 100_000
    rows = plots.twotone.table_rows(root, ["tt", "ff_cold"], "backoff", [0, 5, 10], ("iip3_lin",))
    assert plots.worst_fit(rows, "iip3_lin")["corner"] == "ff_cold"
    assert plots.worst_fit(list(reversed(rows)), "iip3_lin")["corner"] == "ff_cold"


def test_twotone_plot_refuses_a_corner_without_a_fit(tmp_path, capsys):
    root = twotone_runs(tmp_path / "spec", {"tt": -4.0, "ff_cold": -6.5})
    (root / "iip3_lin" / "tt_backoff_5.0" / "post.log").unlink()
    argv = ["iip3plot", str(root), str(tmp_path / "p.png"), "--corners", "tt,ff_cold", "--at", "backoff=0,5,10"]
    assert main(argv) == 1
    assert "no fit at tt" in capsys.readouterr().err


def bend_lowest_level(root, corner):
    """Lift the lowest level's IM3 by 10 dB, so that the fit's slope falls below 2.7."""
    log = root / "iip3_lin" / f"{corner}_backoff_10.0" / "post.log"
    figures = dict(line.split(" = ") for line in log.read_text().splitlines())
    figures["im3_dbm"] = repr(float(figures["im3_dbm"]) + 10.0)
    log.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_twotone_plot_refuses_a_failed_lowest_fit(tmp_path, capsys):
    root = twotone_runs(tmp_path / "spec", {"tt": -4.0, "ff_cold": -6.5})
    bend_lowest_level(root, "ff_cold")
    argv = ["iip3plot", str(root), str(tmp_path / "p.png"), "--corners", "tt,ff_cold", "--at", "backoff=0,5,10"]
    assert main(argv) == 1
    assert "the lowest fit, at ff_cold, failed: IM3 slope" in capsys.readouterr().err


def test_twotone_plot_names_a_failed_fit_above_the_lowest(tmp_path):
    root = twotone_runs(tmp_path / "spec", {"tt": -4.0, "ff_cold": -9.0})
    bend_lowest_level(root, "tt")
    rows = plots.twotone.table_rows(root, ["tt", "ff_cold"], "backoff", [0, 5, 10], ("iip3_lin",))
    assert [row["status"].startswith("IM3 slope") for row in rows if row["level"] == "fit"] == [True, False]
    assert plots.worst_fit(rows, "iip3_lin")["corner"] == "ff_cold"


def switch_runs(tmp_path, raw_writer, slow_corner="ss_cold", skip=None):
    """Switch row folders at the five corners, the HG edges slowest at one corner."""
    from test_switching import HIGH_DB, LOUD, LOW_DB, run as switch_run, settling
    conditions = {"tt": "1.8 V, 27 C", "ss_hot": "1.62 V, 85 C", "ss_cold": "1.62 V, -40 C",
                  "ff_hot": "1.98 V, 85 C", "ff_cold": "1.98 V, -40 C"}
    runs = tmp_path / "runs"
    for corner in plots.CORNERS:
        tau = 60e-9 if corner == slow_corner else 10e-9
        for edge in plots.HG_EDGES:
            if (corner, edge) == skip:
                continue
            folder = runs / "switch" / f"{corner}_edge_{edge}"
            if edge == 21:
                switch_run(folder, raw_writer, settling(LOW_DB, HIGH_DB, tau), before_db=LOW_DB,
                           after_db=HIGH_DB, hg=(0.0, 1.8))
            else:
                emf = LOUD if edge == 112 else None
                kwargs = {"emf": emf} if emf else {}
                switch_run(folder, raw_writer, settling(HIGH_DB, LOW_DB, tau, **kwargs), **kwargs)
            (folder / "run.sp").write_text(f"* run at {corner}, {conditions[corner]}\n")
            (folder / "cells.spice").write_text("* lna_pdn, extracted by Magic\n")
    return runs


def test_switch_plot_is_small_and_700_px_wide(tmp_path, raw_writer, capsys):
    runs = switch_runs(tmp_path, raw_writer)
    argv = ["switchplot", str(runs), str(tmp_path / "doc"), "--source", "synthetic runs",
            "--limits", str(LIMITS), "--rows", str(ROOT / "signoff" / "dapwing.toml")]
    assert main(argv) == 0
    path = Path(capsys.readouterr().out.split()[0])
    assert path.name == "switch_hg.png"
    assert path.stat().st_size < 100_000
    with Image.open(path) as image:
        assert image.width == 700


@pytest.mark.parametrize("slow", ["ss_cold", "ff_hot"])
def test_switch_plot_picks_the_slowest_corner(tmp_path, raw_writer, slow):
    corner, results = plots.slowest_switch_corner(switch_runs(tmp_path, raw_writer, slow_corner=slow))
    assert corner == slow
    assert len(results) == len(plots.CORNERS) * len(plots.HG_EDGES)


def test_switch_plot_without_an_edge_run_fails(tmp_path, raw_writer, capsys):
    runs = switch_runs(tmp_path, raw_writer, skip=("ff_hot", 112))
    argv = ["switchplot", str(runs), str(tmp_path / "doc"),
            "--limits", str(LIMITS), "--rows", str(ROOT / "signoff" / "dapwing.toml")]
    assert main(argv) != 0
    assert "ff_hot_edge_112" in capsys.readouterr().err
