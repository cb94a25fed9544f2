# ----------------------------------------------------------------------------
# runs.py    figures and status of recorded transistor runs
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from leapfrog.wrdata import read_wrdata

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


class RunFolder:
    """Run folder of one bench at one corner, with the reason it failed or
    None."""

    def __init__(self, folder, corner, failure):
        self.folder = Path(folder)
        self.corner = corner
        self.failure = failure

    def figures(self, *names):
        if self.failure is not None:
            raise RunFailed(self.failure)
        path = self.folder / "post.log"
        if not path.is_file():
            raise RunFailed(f"no post.log in {self.folder.name}")
        found = figures(path.read_text())
        missing = [name for name in names if name not in found]
        if missing:
            raise RunFailed(f"post.log lacks {', '.join(missing)}")
        return found

    def load(self, name, *vectors):
        try:
            data = read_wrdata(self.folder / name, vectors)
        except ValueError as error:
            raise RunFailed(str(error)) from None
        scale = next(iter(data.values()))
        return (scale,) + tuple(data[vector] for vector in vectors)

    def conditions(self):
        """Corner conditions from the title of the run's deck."""
        deck = self.folder / "run.sp"
        lines = deck.read_text().splitlines() if deck.is_file() else []
        if lines and lines[0].startswith("* run at "):
            return lines[0][len("* run at "):].strip()
        return self.corner
