import os
import shutil
import subprocess
from pathlib import Path

import pytest

from dapwing.antenna import main, parse
from dapwing.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

CLEAN = """\
Sourcing design .magicrc for technology sky130A ...
Extracting lna_core into lna_core.ext:
Reading extract file.
Building flattened netlist.
Running antenna checks.
antennacheck finished.
ANTENNA FEEDBACK 0
ANTENNA DONE
"""

VIOLATIONS = """\
Reading extract file.
Building flattened netlist.
Running antenna checks.
Cell: probe
Antenna violation detected at plane metal1
Effective antenna ratio 2285.6 > limit 400
Gate rect (85 0) to (115 84)
Antenna rect (70 130) to (40000 144)
Antenna violation detected at plane via1 contact
Effective antenna ratio 25 > limit 18
Gate rect (85 0) to (115 84)
antennacheck finished.
ANTENNA FEEDBACK 7
ANTENNA DONE
"""


def test_clean_log():
    assert parse(CLEAN) == []


def test_violations_in_order():
    found = parse(VIOLATIONS)
    assert [(item.cell, item.plane, item.ratio, item.limit) for item in found] == [
        ("probe", "metal1", 2285.6, 400.0),
        ("probe", "via1 contact", 25.0, 18.0),
    ]
    assert found[0].rects == [("Gate", 85, 0, 115, 84), ("Antenna", 70, 130, 40000, 144)]


@pytest.mark.parametrize("broken", [
    CLEAN.replace("ANTENNA DONE\n", ""),
    CLEAN.replace("antennacheck finished.\n", ""),
    CLEAN.replace("Running antenna checks.\n", ""),
    CLEAN.replace("ANTENNA FEEDBACK 0\n", ""),
    CLEAN.replace("ANTENNA FEEDBACK 0", "ANTENNA FEEDBACK 3"),
    VIOLATIONS.replace("ANTENNA FEEDBACK 7", "ANTENNA FEEDBACK 0"),
    VIOLATIONS.replace("Effective antenna ratio 25 > limit 18\n", ""),
    VIOLATIONS.replace("Cell: probe\n", ""),
    CLEAN.replace("antennacheck finished.", "Antenna error at plane metal1\nantennacheck finished."),
    CLEAN.replace("Reading extract file.", "Error parsing \"antenna.tcl\": invalid command name"),
    CLEAN + "ANTENNA ERROR no file lna_core.mag\n",
    "",
])
def test_broken_logs_fail(broken):
    with pytest.raises(MeasurementError):
        parse(broken)


def test_violations_on_error_output():
    check = VIOLATIONS.index("Cell: probe")
    finished = VIOLATIONS.index("antennacheck finished.")
    output = VIOLATIONS[:check] + VIOLATIONS[finished:]
    errors = "Warning:  snap setting is also changing units.\n" + VIOLATIONS[check:finished]
    assert [item.plane for item in parse(output, errors)] == ["metal1", "via1 contact"]
    with pytest.raises(MeasurementError):
        parse(output, errors.replace("Effective antenna", "Antenna ratio"))
    with pytest.raises(MeasurementError):
        parse(CLEAN, "Error: cell not found\n")


def test_command_exit(tmp_path, capsys):
    (tmp_path / "clean.log").write_text(CLEAN)
    (tmp_path / "bad.log").write_text(VIOLATIONS)
    (tmp_path / "empty.err").write_text("")
    empty = str(tmp_path / "empty.err")
    assert main([str(tmp_path / "clean.log"), empty]) == 0
    assert "antenna violations: 0" in capsys.readouterr().out
    assert main([str(tmp_path / "bad.log"), empty]) == 1
    assert "antenna violations: 2" in capsys.readouterr().out
    assert main([str(tmp_path / "missing.log"), empty]) == 1


def run_magic(folder, script, **environment):
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(
        [shutil.which("magic") or "magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
         str(script)],
        cwd=folder, env={**os.environ, **environment}, stdin=subprocess.DEVNULL,
        capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout, result.stderr


@pytest.mark.parametrize("length, count", [(200, 1), (2, 0)])
def test_probe_through_magic(tmp_path, length, count):
    # 0.063 um2 of gate against 400 um of metal1 edge at 0.36 um is a ratio near 2300
    run_magic(tmp_path, CASES / "antenna_probe.tcl", PROBE_LENGTH=str(length))
    found = parse(*run_magic(tmp_path, ROOT / "layout" / "antenna.tcl", ANTENNA_CELL="antenna_probe"))
    assert len(found) == count
    if count:
        assert found[0].plane == "metal1"
        assert 2000 < found[0].ratio < 2600


def test_missing_cell_fails(tmp_path):
    output = run_magic(tmp_path, ROOT / "layout" / "antenna.tcl", ANTENNA_CELL="nothing_here")
    with pytest.raises(MeasurementError):
        parse(*output)
