"""Violation count from the log of layout/antenna.tcl."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .errors import MeasurementError

START = "Running antenna checks."
END = "antennacheck finished."
CELL = re.compile(r"^Cell: (\S+)$")
VIOLATION = re.compile(r"^Antenna violation detected at plane (\S+)( contact)?$")
RATIO = re.compile(r"^Effective antenna ratio (\S+) > limit (\S+)$")
RECT = re.compile(r"^(Gate|Antenna) rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$")
FEEDBACK = re.compile(r"^ANTENNA FEEDBACK (\d+)$")


@dataclass
class Violation:
    cell: str
    plane: str
    ratio: float = None
    limit: float = None
    rects: list = field(default_factory=list)

    def __str__(self):
        where = "; ".join(f"{kind} ({x1} {y1}) to ({x2} {y2})" for kind, x1, y1, x2, y2 in self.rects)
        return f"{self.cell}: {self.plane}, ratio {self.ratio:g} > {self.limit:g}, {where}"


def _grammar(lines, violations, cell):
    """Read violation lines into VIOLATIONS, returning the current cell and the lines it did
    not know."""
    unknown = []
    for line in lines:
        if not line:
            continue
        if match := CELL.match(line):
            cell = match.group(1)
        elif match := VIOLATION.match(line):
            if cell is None:
                raise MeasurementError(f"'{line}' names no cell")
            violations.append(Violation(cell, match.group(1) + (match.group(2) or "")))
        elif match := RATIO.match(line):
            if not violations or violations[-1].ratio is not None:
                raise MeasurementError(f"'{line}' follows no violation")
            violations[-1].ratio, violations[-1].limit = float(match.group(1)), float(match.group(2))
        elif match := RECT.match(line):
            if not violations:
                raise MeasurementError(f"'{line}' follows no violation")
            violations[-1].rects.append((match.group(1), *map(int, match.group(2, 3, 4, 5))))
        else:
            unknown.append(line)
    return cell, unknown


def parse(text, errors=""):
    """The violations in the output (TEXT) and error output (ERRORS) of layout/antenna.tcl,
    refusing a log that shows no finished check, an error, or a line of the check it does
    not know. Magic prints the violations on its error output."""
    lines = [line.strip() for line in text.splitlines()]
    error_lines = [line.strip() for line in errors.splitlines()]
    for line in lines + error_lines:
        if line.startswith("ANTENNA ERROR"):
            raise MeasurementError(line[len("ANTENNA ERROR"):].strip())
    if "ANTENNA DONE" not in lines:
        raise MeasurementError("the check did not finish (no ANTENNA DONE)")
    if lines.count(START) != 1 or lines.count(END) != 1:
        raise MeasurementError(f"the log holds no single antenna check between '{START}' and '{END}'")
    start, end = lines.index(START), lines.index(END)
    if end < start:
        raise MeasurementError(f"'{END}' comes before '{START}'")

    violations = []
    cell, unknown = _grammar(lines[start + 1:end], violations, None)
    if unknown:
        raise MeasurementError(f"unknown line in the antenna check: '{unknown[0]}'")
    cell, unknown = _grammar(error_lines, violations, cell)
    for line in lines[:start] + lines[end + 1:] + unknown:
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise MeasurementError(f"Magic reported '{line}'")
    for line in unknown:
        if "antenna" in line.lower() or " rect " in line.lower():
            raise MeasurementError(f"unknown line in the antenna check: '{line}'")
    for violation in violations:
        if violation.ratio is None:
            raise MeasurementError(f"{violation.cell}: a violation at {violation.plane} has no ratio")

    counts = [int(match.group(1)) for line in lines if (match := FEEDBACK.match(line))]
    if len(counts) != 1:
        raise MeasurementError("the log holds no single feedback count")
    if (counts[0] > 0) != bool(violations):
        raise MeasurementError(
            f"{len(violations)} violations printed against {counts[0]} feedback areas")
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dapwing.antenna")
    parser.add_argument("log", type=Path, help="output of layout/antenna.tcl")
    parser.add_argument("errors", type=Path, help="its error output")
    arguments = parser.parse_args(argv)
    try:
        violations = parse(arguments.log.read_text(errors="replace"),
                           arguments.errors.read_text(errors="replace"))
    except (MeasurementError, OSError) as error:
        print("dapwing.antenna: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    print(f"antenna violations: {len(violations)}")
    for violation in violations:
        print(f"  {violation}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
