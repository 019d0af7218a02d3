import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


@pytest.fixture
def project_root():
    return ROOT


@pytest.fixture
def run_deck(tmp_path):
    """Run a deck from tests/cases in batch mode with tmp_path as its folder."""

    def run(name, folder=None, deck=None):
        folder = Path(folder or tmp_path)
        folder.mkdir(parents=True, exist_ok=True)
        if deck is None:
            deck = CASES / name
        (folder / ".spiceinit").write_text(SPICEINIT)
        result = subprocess.run(
            [shutil.which("ngspice") or "ngspice", "-b", str(deck)],
            cwd=folder, capture_output=True, text=True, timeout=60,
        )
        assert result.returncode == 0, result.stdout + result.stderr
        return folder

    return run


def write_raw(path, columns, plotname="Transient Analysis"):
    """Write real vectors as an ngspice binary raw file (scale first)."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    kinds = {"time": "time", "frequency": "frequency"}
    lines = [
        "Title: synthetic",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0]}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = kinds.get(name, "current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    Path(path).write_bytes(("\n".join(lines) + "\n").encode() + table.tobytes())
    return Path(path)


@pytest.fixture
def raw_writer():
    return write_raw
