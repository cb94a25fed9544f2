# ----------------------------------------------------------------------------
# runs.py    figures and status of recorded transistor runs
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class RunFailed(Exception):
    """A run that gave no usable figures, with the reason."""


def figures(text):
    """Figures printed as name = value, refusing a value that is no number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise RunFailed(f"figure {name} reads '{value}'") from None
        if not math.isfinite(number):
            raise RunFailed(f"figure {name} is {value}")
        found[name] = number
    return found


def status(log):
    """Reason why the run of this log failed, or None when it passed."""
    log = Path(log)
    if not log.is_file():
        return "no log of the run"
    lines = [line.strip() for line in log.read_text().splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("exit "):
        return "run log without an exit status"
    if lines[-1] != "exit 0":
        summary = lines[0] if len(lines) > 1 else "no output"
        return f"{lines[-1]}, {summary}"
    return None
