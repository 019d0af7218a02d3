"""What an ngspice log says when a run cannot be trusted."""

import re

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
