#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# transistor_sweeps.py    tables and plot of the transistor sweeps
# ----------------------------------------------------------------------------

import csv
import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from leapfrog.measure import db
from leapfrog.wrdata import read_wrdata

CORNERS = ("tt", "slow", "fast")
RUNS    = ROOT / "build" / "transistor-sweeps"
TABLES  = ROOT / "doc" / "sweeps"
PLOT    = ROOT / "doc" / "ripple_sweep.png"
SOURCE  = "transistors, extracted core with schematic bias tree and mirrors"
FIGURE  = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def bench_module(name):
    """The post script of one bench, loaded without running it."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ripple_sweep = bench_module("ripple_sweep")
compliance   = bench_module("compliance")
input_dc     = bench_module("input_dc")
band_edge    = bench_module("band_edge")


# ----------------------------------------------------------------------------
# Run records
# ----------------------------------------------------------------------------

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


class Run:
    """Copied run folder of one bench at one corner."""

    def __init__(self, runs, bench, corner):
        self.bench = bench
        self.corner = corner
        self.folder = Path(runs) / bench / corner
        self.failure = status(Path(runs) / f"{bench}-{corner}.log")
        self.cpu_s = cpu_seconds(Path(runs) / f"{bench}-{corner}.time")

    def figures(self, *names):
        path = self.folder / "post.log"
        if not path.is_file():
            raise RunFailed("no post.log in the run folder")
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


def cpu_seconds(path):
    """User and system time of one run, or None without a time record."""
    path = Path(path)
    if not path.is_file():
        return None
    fields = path.read_text().split()
    try:
        return float(fields[-3]) + float(fields[-2])
    except (IndexError, ValueError):
        return None


# ----------------------------------------------------------------------------
# Table rows of each bench
# ----------------------------------------------------------------------------

def ripple_rows(run):
    found = run.figures("fullscale_na", "lowest_db", "lowest_hz")
    f, ripple = run.load("ripple_sweep.txt", "i(vprobe)")
    ripple_sweep.check_span(f)
    rejection = ripple_sweep.rejection_db(f, ripple, found["fullscale_na"] * 1e-9)
    lowest_db, lowest_hz = ripple_sweep.lowest(f, rejection)
    if abs(lowest_db - found["lowest_db"]) > 0.01 or abs(lowest_hz / found["lowest_hz"] - 1) > 1e-4:
        raise RunFailed("the post's lowest rejection differs from its data")
    rows = []
    for frequency, value in zip(f, rejection):
        notes = []
        if frequency == lowest_hz:
            notes.append("lowest")
        if value < ripple_sweep.FLOOR_DB:
            notes.append("below 40 dB")
        rows.append([run.corner, f"{frequency:.4g}", f"{value:.2f}", ", ".join(notes)])
    for frequency, direction in floor_crossings(f, rejection, ripple_sweep.FLOOR_DB):
        rows.append([run.corner, f"{frequency:.4g}", f"{ripple_sweep.FLOOR_DB:.2f}",
                     "falls through 40 dB, interpolated" if direction < 0
                     else "rises through 40 dB, interpolated"])
    return rows


def floor_crossings(f, values, floor):
    """Frequencies at which values cross floor, interpolated against log
    frequency, with -1 for a fall and +1 for a rise."""
    f = np.asarray(f, dtype=float)
    values = np.asarray(values, dtype=float)
    crossings = []
    for k in range(len(f) - 1):
        if (values[k] >= floor) != (values[k + 1] >= floor):
            share = (floor - values[k]) / (values[k + 1] - values[k])
            frequency = math.exp(math.log(f[k]) + share * math.log(f[k + 1] / f[k]))
            crossings.append((frequency, -1 if values[k + 1] < floor else 1))
    return crossings


def compliance_rows(run):
    found = run.figures("low_v", "high_v")
    v, idle, gain = run.load("compliance.txt", "idle", "gain")
    idle_range, gain_range, both = compliance.compliance(v, idle, gain)
    if abs(both[0] - found["low_v"]) > 1e-4 or abs(both[1] - found["high_v"]) > 1e-4:
        raise RunFailed("the post's range differs from its data")
    idle_centre = np.interp(compliance.CENTRE_V, v, idle)
    gain_db = db(gain)
    gain_centre = np.interp(compliance.CENTRE_V, v, gain_db)
    rows = []
    for voltage, current, gain_point in zip(v, idle, gain_db):
        notes = []
        if abs(voltage - compliance.CENTRE_V) < 1e-6:
            notes.append("reference")
        if abs(current - idle_centre) > compliance.IDLE_TOLERANCE_A:
            notes.append("idle moved over 1 nA")
        if abs(gain_point - gain_centre) > compliance.GAIN_TOLERANCE_DB:
            notes.append("gain moved over 0.1 dB")
        rows.append([run.corner, f"{voltage:.4f}", f"{current * 1e9:.4f}",
                     f"{gain_point:.4f}", ", ".join(notes)])
    for end, value in (("lower", 0), ("upper", 1)):
        limits = []
        if idle_range[value] == both[value]:
            limits.append("idle output")
        if gain_range[value] == both[value]:
            limits.append("gain")
        rows.append([run.corner, f"{both[value]:.4f}", "", "",
                     f"{end} end of the range, set by the {' and the '.join(limits)}"])
    return rows


def input_dc_rows(run):
    found = run.figures("stripped_pos_na", "stripped_neg_na", "held_pos_na", "held_neg_na")
    rows = []
    for sign, direction in (("pos", 1), ("neg", -1)):
        t, output, level = run.load(f"input_dc_{sign}.txt", "i(vprobe)", "v(level)")
        try:
            _, judged = input_dc.stairs(t, output, level)
        except ValueError as error:
            raise RunFailed(str(error)) from None
        if judged[0].level * direction < 0:
            raise RunFailed(f"input_dc_{sign}.txt holds stairs of the other sign")
        for stair in judged:
            rows.append([run.corner, f"{stair.level * 1e9:.1f}", f"{stair.shift * 1e9:.3f}",
                         f"{stair.tones_db[0]:.2f}", f"{stair.tones_db[1]:.2f}", stair.verdict])
        stripped, how = input_dc.reach(judged)
        held, how_held = input_dc.reach(judged, ("held", "tone lost"))
        for name, value, text in (("stripped", stripped, how), ("held", held, how_held)):
            if abs(value * 1e9 - found[f"{name}_{sign}_na"]) > 1e-3:
                raise RunFailed(f"the post's {name}_{sign}_na differs from its data")
        rows.append([run.corner, f"{direction * stripped * 1e9:.1f}", "", "", "",
                     f"largest DC stripped with both tones within 1 dB ({how})"])
        rows.append([run.corner, f"{direction * held * 1e9:.1f}", "", "", "",
                     f"largest DC with the output held, tones aside ({how_held})"])
    return rows


def band_edge_rows(run):
    found = run.figures("passband_db", "edge_khz")
    f, h = run.load("band_edge.txt", "i(vprobe)")
    try:
        passband_db, edge_hz = band_edge.band_edge(f, h)
    except ValueError as error:
        raise RunFailed(str(error)) from None
    if abs(edge_hz * 1e-3 / found["edge_khz"] - 1) > 1e-4:
        raise RunFailed("the post's band edge differs from its data")
    return [[run.corner, f"{passband_db:.3f}", f"{edge_hz * 1e-3:.2f}", ""]]


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

TABLE_SPECS = (
    ("ripple_sweep", "ripple_sweep.csv", ripple_rows,
     ["corner", "frequency_hz", "rejection_db", "note"],
     "20 mV on vsupply through 1 ohm at the 320 Hz setting, input idle; rejection is full scale "
     "over the output ripple, full scale taken as the 1 kHz level at 1% THD that signoff run "
     "recorded for the dynamic bench (79.3 nA peak at tt, 80.9 at slow, 75.7 at fast)"),
    ("compliance", "compliance.csv", compliance_rows,
     ["corner", "vout_v", "idle_na", "gain_db", "note"],
     "320 Hz setting, vload swept from 0 V to vdd; gain at 3.2 kHz; range where the idle output "
     "stays within 1 nA and the gain within 0.1 dB of their values at 0.9 V"),
    ("input_dc", "input_dc_transistors.csv", input_dc_rows,
     ["corner", "level_na", "shift_na", "tone_1k_db", "tone_2k_db", "note"],
     "100 Hz setting, 16 ms DC stairs of 8 nA under 2 nA tones at 1 and 2 kHz; shift is the "
     "settled output less the idle output, tone gains are against the lead-in"),
    ("band_edge", "band_edge_transistors.csv", band_edge_rows,
     ["corner", "passband_db", "edge_khz", "note"],
     "320 Hz setting, AC to 10 MHz; passband at 3.2 kHz, edge where the gain is 3.01 dB below it"),
)


def table(bench, name, rows_of, columns, about, runs=RUNS, corners=CORNERS):
    """Header, column names and rows of one table, and the failed runs."""
    rows, failed, conditions = [], [], []
    for corner in corners:
        run = Run(runs, bench, corner)
        conditions.append(f"{corner} ({run.conditions()})" if run.folder.is_dir() else corner)
        reason = run.failure
        if reason is None:
            try:
                rows += rows_of(run)
            except (RunFailed, ValueError, SystemExit) as error:
                reason = str(error)
        if reason is not None:
            failed.append((corner, reason))
            rows.append([corner] + [""] * (len(columns) - 2) + [f"failed: {reason}"])
    header = (f"# {name} from benches/transistor_sweeps.py (make transistor-sweeps), {SOURCE}, "
              f"corners {', '.join(conditions)}; {about}")
    return header, columns, rows, failed


def write_table(path, header, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(header + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def tables(runs=RUNS, out=TABLES):
    """Every table from the copied run folders; non-zero when a run failed."""
    failures = 0
    for bench, name, rows_of, columns, about in TABLE_SPECS:
        header, columns, rows, failed = table(bench, name, rows_of, columns, about, runs)
        write_table(Path(out) / name, header, columns, rows)
        for corner in CORNERS:
            cpu = Run(runs, bench, corner).cpu_s
            print(f"{bench} {corner}: cpu {cpu:.1f} s" if cpu is not None
                  else f"{bench} {corner}: no time record")
        for corner, reason in failed:
            print(f"{bench} {corner}: failed, {reason}", file=sys.stderr)
        failures += len(failed)
    return 1 if failures else 0


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def read_table(path):
    """Header line and rows of a table written by write_table."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such table, run make transistor-sweeps first")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise SystemExit(f"{path}: no header line")
    return lines[0], list(csv.DictReader(lines[1:]))


def ripple_curves(rows):
    """Frequency and rejection of each corner's sweep points."""
    curves = {}
    for row in rows:
        note = row.get("note") or ""
        if note.startswith("failed") or "interpolated" in note:
            continue
        try:
            point = (float(row["frequency_hz"]), float(row["rejection_db"]))
        except (KeyError, TypeError, ValueError):
            raise SystemExit(f"ripple table: unreadable row {row}") from None
        curves.setdefault(row["corner"], []).append(point)
    if not curves:
        raise SystemExit("ripple table: no sweep points")
    return {corner: np.array(points).T for corner, points in curves.items()}


def plot(table_path=TABLES / "ripple_sweep.csv", out=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    _, rows = read_table(table_path)
    curves = ripple_curves(rows)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for corner, (f, rejection) in curves.items():
        axes.semilogx(f, rejection, marker="o", markersize=3, label=corner)
    axes.axhline(ripple_sweep.FLOOR_DB, color="grey", linestyle="--", linewidth=1, label="40 dB")
    axes.set_xlabel("ripple frequency (Hz)")
    axes.set_ylabel("full scale over output ripple (dB)")
    axes.set_title("make transistor-sweeps: ripple_sweep, 20 mV on vdd, 320 Hz setting")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return 0


def main(argv):
    if argv[1:] == ["tables"]:
        return tables()
    if argv[1:] == ["plot"]:
        return plot()
    raise SystemExit("usage: transistor_sweeps.py tables | plot")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
