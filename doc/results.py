#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results.py    datasheet results table from the sign-off values
# ----------------------------------------------------------------------------

import csv
import datetime
import math
import re
import string
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = Path("doc/results.rst")
CONFIGS = (
    ("signoff/highpass.toml", "build/signoff/highpass/spec/values.csv"),
    ("signoff/core.toml", "build/signoff/core/spec/values.csv"),
)
CORNERS = ("tt", "slow", "fast")
HEADER = ["row", "where", "value", "unit", "netlist"]
MISSING = "not measured"
NOT_HELD = "not held here"
UNITS = {"uA": "µA", "deg": "°"}

FILTER = "extracted macro"
SOURCES = {
    "tuning":     FILTER,
    "response":   FILTER,
    "dynamic":    FILTER,
    "ripple":     FILTER,
    "offset":     FILTER,
    "supply":     FILTER,
    "highpass":   FILTER,
    "startup":    FILTER,
    "loop":       "schematic copies with extracted wiring",
    "model":      "model against extracted macro",
    "unity_gain": "extracted core",
}

PLAIN = re.compile(r"^(\w+)$")
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
STATISTIC = re.compile(r"^(\w+), (.+)$")


class ResultsError(Exception):
    """A sign-off output or configuration that cannot be tabled."""


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def load_specs(root, path):
    """Every [[spec]] row of a configuration, included files first."""
    file = Path(root) / path
    try:
        config = tomllib.loads(file.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ResultsError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None

    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    specs = []
    for name in included:
        specs += load_specs(root, name)
    specs += config.get("spec", [])

    for spec in specs:
        if "name" not in spec or "figure" not in spec:
            raise ResultsError(f"{path}: a [[spec]] row without name or figure")
        bench = spec["figure"].split(".")[0]
        if bench not in SOURCES:
            raise ResultsError(f"{path}: row {spec['name']}: no source known for bench '{bench}'")
    return specs


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def read_values(root, path, specs):
    """Values of one run by row and corner, each a list of (where, value)."""
    file = Path(root) / path
    if not file.is_file():
        raise ResultsError(f"{path}: no such file, run make signoff first")
    names = {spec["name"] for spec in specs}
    values = {}
    with open(file, newline="", encoding="utf-8") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise ResultsError(f"{path}: header is not {','.join(HEADER)}")

    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise ResultsError(f"{path}:{number}: {len(fields)} fields, {len(HEADER)} expected")
        row, where, text = fields[0], fields[1], fields[2]
        if row not in names:
            raise ResultsError(f"{path}:{number}: row '{row}' is not in the configuration")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ResultsError(f"{path}:{number}: value '{text}' is not a number")
        corner = corner_of(where)
        if corner is None:
            raise ResultsError(f"{path}:{number}: '{where}' names no corner of {', '.join(CORNERS)}")
        values.setdefault((row, corner), []).append((where, value))

    stamp = datetime.datetime.fromtimestamp(file.stat().st_mtime, tz=datetime.timezone.utc)
    return values, stamp.date().isoformat()


def corner_of(where):
    for pattern in (PLAIN, SAMPLE, STATISTIC):
        match = pattern.match(where)
        if match and match.group(1) in CORNERS:
            return match.group(1)
    return None


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def number(value):
    """Four significant figures, trailing zeros kept."""
    return f"{value:#.4g}".rstrip(".").replace(".e", "e")


def limit(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "none"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def margin(spec, value):
    """Distance of a value inside its nearest limit, negative outside."""
    margins = []
    if spec.get("min") is not None:
        margins.append(value - spec["min"])
    if spec.get("max") is not None:
        margins.append(spec["max"] - value)
    if not margins:
        raise ResultsError(f"row {spec['name']}: no limit to pick a worst sample by")
    return min(margins)


def cell(spec, entries, corner):
    """Table cell of one row at one corner."""
    if not entries:
        # Mismatch rows run their samples at the typical corner alone.
        held = spec.get("corners") or (["tt"] if spec.get("samples") else None)
        return NOT_HELD if held and corner not in held else MISSING
    if len(entries) == 1:
        where, value = entries[0]
        match = STATISTIC.match(where)
        if match:
            return f"{number(value)} ({match.group(2)})"
        if SAMPLE.match(where) is None:
            return number(value)

    # Several samples, or one sample alone, give the worst of them.
    if not all(SAMPLE.match(where) for where, _ in entries):
        raise ResultsError(f"row {spec['name']}: several values at one corner that are not samples")
    worst = min((value for _, value in entries), key=lambda value: margin(spec, value))
    return f"{number(worst)} (worst of {len(entries)} samples)"


def escape(text):
    """Text safe inside a table cell."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def render(runs):
    """The include file; runs is a list of (configuration, date, specs, values)."""
    dates = ", ".join(f"{Path(config).stem} on {date}" for config, date, _, _ in runs)
    lines = [
        f".. generated by doc/results.py (make results) from the whole signoff runs {dates}",
        "",
        f"The figures come from the last whole sign-off run of each configuration ({dates}).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 40 12 12 12 12 6 20",
        "",
    ]
    table = [["Row", "Limit", "tt", "slow", "fast", "Unit", "Source"]]
    for _, _, specs, values in runs:
        for spec in specs:
            about = spec.get("about", spec["name"])
            bench = spec["figure"].split(".")[0]
            unit = UNITS.get(spec.get("unit", ""), spec.get("unit", ""))

            # A lone % would read as a section adornment.
            if len(unit) == 1 and unit in string.punctuation:
                unit = "\\" + unit
            table.append([f"{escape(about)} (``{spec['name']}``)", limit(spec)]
                         + [cell(spec, values.get((spec["name"], corner), []), corner) for corner in CORNERS]
                         + [unit, SOURCES[bench]])
    for row in table:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {text}".rstrip() for text in row[1:]]
    return "\n".join(lines) + "\n"


def main(root=ROOT):
    runs = []
    for config, values_path in CONFIGS:
        specs = load_specs(root, config)
        values, date = read_values(root, values_path, specs)
        runs.append((config, date, specs, values))
    text = render(runs)
    (Path(root) / OUTPUT).write_text(text, encoding="utf-8")
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    try:
        main()
    except ResultsError as error:
        sys.exit(f"results: {error}")
