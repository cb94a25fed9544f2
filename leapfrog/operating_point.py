# ----------------------------------------------------------------------------
# operating_point.py    false operating points caught from ASCII rawfiles
# ----------------------------------------------------------------------------

from pathlib import Path

MARGIN_V = 0.1


def read_ascii_raw(path, kind="voltage"):
    """Node voltages of one operating point written by ngspice's write command
    with filetype=ascii, or with kind="current" its branch currents. Raises
    ValueError on a file that cannot be read whole."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]

    try:
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except ValueError:
        raise ValueError(f"{path}: no Variables or Values section") from None

    header = {}
    for line in lines[:start]:
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    if header.get("No. Points") != "1":
        raise ValueError(f"{path}: not a single operating point")

    variables = [line.split() for line in lines[start + 1:values_at]]
    values = [line.split()[-1] for line in lines[values_at + 1:]]
    if not variables or len(values) != len(variables):
        raise ValueError(f"{path}: {len(variables)} variables against {len(values)} values")
    if str(len(variables)) != header.get("No. Variables"):
        raise ValueError(f"{path}: variable count differs from the header")

    if kind not in ("voltage", "current"):
        raise ValueError(f"kind {kind!r}: voltage or current")
    found = {}
    for fields, value in zip(variables, values):
        if len(fields) != 3:
            raise ValueError(f"{path}: unreadable variable line {' '.join(fields)}")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{path}: non-numeric value {value}") from None
        if fields[2] == kind:
            found[fields[1]] = number
    if not found:
        raise ValueError(f"{path}: no {kind}")
    return found


def outside_rails(voltages, vdd, margin=MARGIN_V):
    """Nodes whose voltage lies beyond either rail by more than the margin,
    worst first."""
    low, high = -margin, vdd + margin
    outside = [(name, value) for name, value in voltages.items() if not low <= value <= high]
    return sorted(outside, key=lambda item: -max(low - item[1], item[1] - high))


def check_run(folder, vdd, pattern="op_*.raw"):
    """Refuse a run whose operating points put any node outside the rails, or
    that wrote no operating point at all. Returns the number of files read."""
    files = sorted(Path(folder).glob(pattern))
    if not files:
        raise SystemExit(f"no operating point ({pattern}) in {folder}")
    for path in files:
        try:
            voltages = read_ascii_raw(path)
        except ValueError as error:
            raise SystemExit(str(error)) from None
        outside = outside_rails(voltages, vdd)
        if outside:
            listed = ", ".join(f"{name} at {value:.4g} V" for name, value in outside[:5])
            raise SystemExit(f"false operating point in {path.name}: {len(outside)} nodes "
                             f"outside the rails, {listed}")
    return len(files)
