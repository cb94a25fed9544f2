# ----------------------------------------------------------------------------
# wrdata.py    reader for ngspice wrdata files
# ----------------------------------------------------------------------------

from collections.abc import Iterable
from pathlib import Path

import numpy as np


def read_wrdata(path, names: Iterable[str] | None = None) -> dict[str, np.ndarray]:
    """Read a file written by ngspice wrdata with wr_vecnames and wr_singlescale.

    The first column is the scale (time or frequency). A complex vector is
    written as two adjacent columns under the same name, real part first, and
    is returned as one complex array. Every vector in names must be present.
    Raises ValueError on any file that cannot be read completely.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0].split()
    if len(lines) < 2:
        raise ValueError(f"{path}: header without data")

    # numeric columns
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(
                f"{path}:{number}: {len(fields)} columns, header names {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric entry in '{line.strip()}'") from None
    table = np.array(rows)
    if np.isnan(table).any() or np.isinf(table).any():
        row = int(np.argwhere(~np.isfinite(table))[0][0]) + 2
        raise ValueError(f"{path}:{row}: NaN or infinite entry")

    # vectors by name
    vectors: dict[str, np.ndarray] = {header[0]: table[:, 0]}
    column = 1
    while column < len(header):
        name = header[column]
        if name == header[0]:
            raise ValueError(f"{path}: scale '{name}' repeated, file written without wr_singlescale")
        if name in vectors:
            raise ValueError(f"{path}: vector '{name}' appears twice")
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1

    missing = [name for name in (names or []) if name not in vectors]
    if missing:
        raise ValueError(
            f"{path}: vector(s) {', '.join(missing)} absent, file has {', '.join(vectors)}")
    return vectors
