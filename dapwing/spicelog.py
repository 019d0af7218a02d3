"""What an ngspice log says when a run cannot be trusted."""

import re
from pathlib import Path

from .errors import MeasurementError

# A DC point that fails both stepping methods falls back on a transient one, which ngspice
# reports only as a note, so those words count as a failure too.
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|singular matrix|gmin stepping failed"
    r"|source stepping failed|transient op|no convergence|simulation\(s\) aborted",
    re.IGNORECASE | re.MULTILINE,
)


def failure(text):
    """The first words of the log that void the run, or None."""
    match = FAILURE.search(text)
    return match.group(0).strip() if match else None


def check_transient_log(path):
    """Refuse a transient run whose log shows a failure or no initial transient solution."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the simulator log ({error.strerror})") from None
    reported = failure(text)
    if reported:
        raise MeasurementError(f"{path}: the operating point or the run failed ('{reported}')")
    if "Initial Transient Solution" not in text:
        raise MeasurementError(f"{path}: the log shows no initial transient solution")
