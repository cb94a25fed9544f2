# ----------------------------------------------------------------------------
# ngspice.py    one batch ngspice run, refused on any error
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

# ngspice can print an error in the middle of a progress line, and a
# stopped transient says only that it was aborted.
ERROR = re.compile(r"\berror\b|\bfatal\b|simulation\(s\) aborted", re.IGNORECASE)


class NgspiceError(RuntimeError):
    """A run that did not start, failed, or printed an error."""


def run_deck(deck, folder, log, timeout):
    """Run deck in folder on one thread, write its output to log and return
    it. Raises NgspiceError on a non-zero exit, a time-out or an error line."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise NgspiceError(f"ngspice did not run: {error}") from None
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exit {result.returncode} on {Path(deck).name}")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise NgspiceError(f"{Path(deck).name}: " + "; ".join(errors[:3]))
    return text
