import shutil

import numpy as np
import pytest
import skrf

from dapwing import sparams, touchstone
from dapwing.__main__ import main
from dapwing.errors import MeasurementError

LEAVES = ("lna_stage1", "lna_stage2", "lna_stage3", "lna_gain_switch", "lna_lin_switch", "lna_bias", "lna_pdn")


def bench_run(run_deck, tmp_path, folder, band_deck="lpad_sparam.cir", wide_deck="lpad_sparam_wide.cir"):
    """A sparam run folder whose two ranges are both the L-pad."""
    band = run_deck(band_deck, tmp_path / "band")
    wide = run_deck(wide_deck, tmp_path / "wide")
    folder.mkdir(parents=True)
    for mode in ("hg", "lg"):
        for span, source in (("band", band), ("wide", wide)):
            for port in ("p1", "p2"):
                shutil.copy(source / f"sparam_{port}.raw", folder / f"sparam_{mode}_{span}_{port}.raw")
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.include cells.spice\n")
    cells = [f"* {cell}, extracted by Magic\n.subckt {cell} a\n.ends\n" for cell in LEAVES]
    (folder / "cells.spice").write_text("* The cells of bench sparam\n" + "".join(cells))
    return folder


def test_lpad_round_trip(run_deck, tmp_path):
    folder = run_deck("lpad_sparam.cir")
    network = sparams.two_port(folder / "sparam_p1.raw", folder / "sparam_p2.raw")
    path = touchstone.write(network, tmp_path / "lpad.s2p", ["L-pad, 100 ohm series and 50 ohm shunt"])

    text = path.read_text()
    assert text.startswith("! L-pad, 100 ohm series and 50 ohm shunt\n")
    read = skrf.Network(str(path))
    assert np.allclose(read.f, network.f, rtol=1e-12)
    assert np.allclose(read.z0, 50.0)
    assert np.allclose(read.s[:, 0, 0], 3 / 7, atol=1e-6)
    assert np.allclose(read.s[:, 1, 1], -1 / 7, atol=1e-6)
    assert np.allclose(read.s[:, 1, 0], 2 / 7, atol=1e-6)
    assert np.allclose(read.s[:, 0, 1], 2 / 7, atol=1e-6)


def test_band_replaces_wide_inside_it(run_deck, tmp_path):
    folder = bench_run(run_deck, tmp_path, tmp_path / "run", band_deck="lpad_flipped_sparam.cir")
    band = touchstone.sweep(folder, "hg", "band")
    wide = touchstone.sweep(folder, "hg", "wide")
    merged = touchstone.merge(band, wide)

    # the wide sweep's 2.40 GHz point gives way to the band's
    assert merged.f.size == 100 - 1 + 9
    assert np.all(np.diff(merged.f) > 0)
    inside = (merged.f >= 2.40e9) & (merged.f <= 2.48e9)
    assert np.allclose(merged.f[inside], band.f)
    assert np.allclose(merged.s[inside, 0, 0], -1 / 7, atol=1e-6)
    assert np.allclose(merged.s[~inside, 0, 0], 3 / 7, atol=1e-6)


def test_band_outside_wide_fails(run_deck, tmp_path):
    folder = bench_run(run_deck, tmp_path, tmp_path / "run")
    band = touchstone.sweep(folder, "hg", "band")
    wide = touchstone.sweep(folder, "hg", "wide")
    with pytest.raises(MeasurementError, match="outside the wide sweep"):
        touchstone.merge(wide, band)


def test_command_writes_every_corner(run_deck, tmp_path, capsys):
    bench_run(run_deck, tmp_path, tmp_path / "bench" / "tt")
    output = tmp_path / "touchstone"
    argv = ["touchstone", str(tmp_path / "bench"), str(output), "--corners", "tt", "--command", "make it"]
    assert main(argv) == 0
    assert capsys.readouterr().out.split() == [
        str(output / "dapwing_tt_hg.s2p"), str(output / "dapwing_tt_lg.s2p"),
    ]

    comments = [line for line in (output / "dapwing_tt_lg.s2p").read_text().splitlines() if line.startswith("!")]
    assert "low gain" in comments[0] and "corner tt (tt, 1.8 V, 27 C)" in comments[0]
    assert comments[1].startswith("! 108 points from 0.1 to 10 GHz")
    assert "extracted layout" in comments[2]
    assert comments[3] == "! Simulated by: make it"


def test_missing_corner_fails(run_deck, tmp_path, capsys):
    bench_run(run_deck, tmp_path, tmp_path / "bench" / "tt")
    argv = ["touchstone", str(tmp_path / "bench"), str(tmp_path / "out"), "--corners", "tt,ss_hot", "--command", "x"]
    assert main(argv) == 1
    assert "ss_hot/sparam_hg_band_p1.raw: no such run file" in capsys.readouterr().err


def test_run_without_its_deck_fails(run_deck, tmp_path):
    folder = bench_run(run_deck, tmp_path, tmp_path / "run")
    (folder / "run.sp").unlink()
    with pytest.raises(MeasurementError, match="netlist is unknown"):
        touchstone.write_corners(folder.parent, tmp_path / "out", ["run"], "x")


def test_schematic_leaves_are_named():
    assert touchstone.netlist_kind({"lna_stage1": "schematic"}) == "schematic"
    mixed = {"lna_stage1": "extracted by Magic", "lna_bias": "schematic"}
    assert touchstone.netlist_kind(mixed) == "extracted lna_stage1, the other leaves schematic"
