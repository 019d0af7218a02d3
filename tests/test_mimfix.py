from pathlib import Path

import pytest

from dapwing.errors import MeasurementError
from dapwing.mimfix import OVERLAP_F_PER_UM2, correct, difference_table

CASES = Path(__file__).parent / "cases"
LEAVES = (CASES / "mimfix_leaves.spice").read_text()


def capacitors(text):
    values = {}
    cell = None
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0] == ".subckt":
            cell = tokens[1]
        elif tokens and tokens[0].startswith("Cw"):
            values[(cell, tokens[0])] = float(tokens[3].rstrip("f")) * (1e-15 if tokens[3].endswith("f") else 1)
    return values


def test_overlap_taken_off_each_pair():
    text, changes = correct(LEAVES)
    before, after = capacitors(LEAVES), capacitors(text)
    # 100 um2 between D and VDD, and two MIMs of 100 um2 between IN and gate in both plate orders
    assert after[("leaf_a", "Cw0")] == pytest.approx(1.0e-14 - 100 * OVERLAP_F_PER_UM2, rel=1e-6)
    assert after[("leaf_a", "Cw1")] == pytest.approx(20e-15 - 200 * OVERLAP_F_PER_UM2, rel=1e-6)
    assert after[("leaf_a", "Cw2")] == before[("leaf_a", "Cw2")]
    assert after[("leaf_b", "Cw0")] == before[("leaf_b", "Cw0")]
    assert [(cell, first, second, count) for cell, first, second, count, *_ in changes] == [
        ("leaf_a", "D", "VDD", 1), ("leaf_a", "IN", "gate", 2)]
    assert OVERLAP_F_PER_UM2 == pytest.approx(84.03e-18)


def test_other_lines_unchanged():
    text, _ = correct(LEAVES)
    kept = [line for line in LEAVES.splitlines() if not line.startswith("Cw")]
    assert [line for line in text.splitlines() if not line.startswith("Cw")] == kept


@pytest.mark.parametrize("broken", [
    LEAVES.replace("Cw0 D VDD 1.0e-14\n", ""),
    LEAVES.replace("Cw0 D VDD 1.0e-14", "Cw0 D VDD 5e-15"),
    LEAVES.replace("Cw2 D VSS 3e-15", "Cw2 VDD D 3e-15"),
    LEAVES.replace("l=10 w=10", "l=10"),
    LEAVES.replace("l=10 w=10", "l=10 w=ten"),
    LEAVES.replace("Cw1 IN gate 20f", "Cw1 IN gate"),
    LEAVES.replace(".ends leaf_b", ""),
    LEAVES.replace("X0 D VDD", "X0 D D"),
    LEAVES.replace("sky130_fd_pr__cap_mim_m3_1 l=10", "sky130_fd_pr__cap_mim_m4_2 l=10"),
    LEAVES.replace("Cw1 IN gate 20f", "Cw1 IN gate 20f\n+ m=1"),
])
def test_broken_netlists_fail(broken):
    with pytest.raises(MeasurementError):
        correct(broken)


def write_runs(folder, values):
    for corner, figures in values.items():
        run = folder / corner
        run.mkdir(parents=True)
        (run / "post.log").write_text("".join(f"{name} = {value!r}\n" for name, value in figures.items()))
    return folder


def test_difference_marks_moves_over_threshold(tmp_path):
    magic = write_runs(tmp_path / "magic", {"tt": {"s21_hg_db": 21.0, "k_hg_min": 5.0},
                                            "ss_hot": {"s21_hg_db": 18.0, "k_hg_min": 7.0}})
    fixed = write_runs(tmp_path / "fixed", {"tt": {"s21_hg_db": 20.7, "k_hg_min": 4.0},
                                            "ss_hot": {"s21_hg_db": 18.1, "k_hg_min": 7.0}})
    table, moved = difference_table(magic, fixed)
    assert moved == [("s21_hg_db", "tt", pytest.approx(-0.3))]
    assert "| s21_hg_db | tt | 21.000 | 20.700 | -0.300 * |" in table
    _, moved = difference_table(fixed, magic)
    assert moved == [("s21_hg_db", "tt", pytest.approx(0.3))]
    _, moved = difference_table(magic, fixed, threshold=1e-6, every=True)
    assert [(name, corner) for name, corner, _ in moved] == [
        ("s21_hg_db", "tt"), ("k_hg_min", "tt"), ("s21_hg_db", "ss_hot")]


def test_difference_refuses_unequal_runs(tmp_path):
    magic = write_runs(tmp_path / "magic", {"tt": {"s21_hg_db": 21.0}})
    fixed = write_runs(tmp_path / "fixed", {"ss_hot": {"s21_hg_db": 18.0}})
    with pytest.raises(MeasurementError):
        difference_table(magic, fixed)
    other = write_runs(tmp_path / "other", {"tt": {"s22_hg_db": 21.0}})
    with pytest.raises(MeasurementError):
        difference_table(magic, other)


def test_bench_deck_includes_after_title(tmp_path):
    from dapwing.mimfix import bench_deck

    deck = tmp_path / "bench.sp"
    deck.write_text("* a bench\n.include benches/board.spice\nr1 a 0 50\n.end\n")
    lines = bench_deck("/h/header.spice", tmp_path / "cells.spice", deck).splitlines()
    assert lines[:4] == ["* a bench", ".include /h/header.spice",
                         f".include {tmp_path / 'cells.spice'}", ".include benches/board.spice"]
    deck.write_text("r1 a 0 50\n.end\n")
    with pytest.raises(MeasurementError):
        bench_deck("/h/header.spice", tmp_path / "cells.spice", deck)
