#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# transistors.py    tables of the transistor sweeps
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from leapfrog.measure import db
from sweeps import band_edge_transistors, compliance, input_dc, ripple_sweep
from sweeps.runs import RunFailed, RunFolder, status
from sweeps.table import write_table

CORNERS = ("tt", "slow", "fast")
RUNS    = ROOT / "build" / "transistor-sweeps"
TABLES  = ROOT / "doc" / "sweeps"
SOURCE  = "transistors of the extracted macro"
GENERATOR = "sweeps/transistors.py (make transistor-sweeps) from the"


# ----------------------------------------------------------------------------
# Run records
# ----------------------------------------------------------------------------

class Run(RunFolder):
    """Copied run folder of one bench at one corner."""

    def __init__(self, runs, bench, corner):
        super().__init__(Path(runs) / bench / corner, corner,
                         status(Path(runs) / f"{bench}-{corner}.log"))
        self.bench = bench
        self.cpu_s = cpu_seconds(Path(runs) / f"{bench}-{corner}.time")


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
        rows.append([run.corner, float(f"{frequency:.4g}"), value, ", ".join(notes)])
    for frequency, direction in floor_crossings(f, rejection, ripple_sweep.FLOOR_DB):
        rows.append([run.corner, float(f"{frequency:.4g}"), ripple_sweep.FLOOR_DB,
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
        rows.append([run.corner, voltage, current * 1e9, gain_point, ", ".join(notes)])
    for end, value in (("lower", 0), ("upper", 1)):
        limits = []
        if idle_range[value] == both[value]:
            limits.append("idle output")
        if gain_range[value] == both[value]:
            limits.append("gain")
        rows.append([run.corner, both[value], None, None,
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
            rows.append([run.corner, stair.level * 1e9, stair.shift * 1e9,
                         stair.tones_db[0], stair.tones_db[1], stair.verdict])
        stripped, how = input_dc.reach(judged)
        held, how_held = input_dc.reach(judged, ("held", "tone lost"))
        for name, value, text in (("stripped", stripped, how), ("held", held, how_held)):
            if abs(value * 1e9 - found[f"{name}_{sign}_na"]) > 1e-3:
                raise RunFailed(f"the post's {name}_{sign}_na differs from its data")
        rows.append([run.corner, direction * stripped * 1e9, None, None, None,
                     f"largest DC stripped with both tones within 1 dB ({how})"])
        rows.append([run.corner, direction * held * 1e9, None, None, None,
                     f"largest DC with the output held, tones aside ({how_held})"])
    return rows


def band_edge_rows(run):
    found = run.figures("passband_db", "edge_khz")
    f, h = run.load("band_edge.txt", "i(vprobe)")
    try:
        passband_db, edge_hz = band_edge_transistors.band_edge(f, h)
    except ValueError as error:
        raise RunFailed(str(error)) from None
    if abs(edge_hz * 1e-3 / found["edge_khz"] - 1) > 1e-4:
        raise RunFailed("the post's band edge differs from its data")
    return [[run.corner, passband_db, edge_hz * 1e-3, ""]]


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# bench, table, rows, columns with their formats, notes
TABLE_SPECS = (
    ("ripple_sweep", "ripple_sweep.txt", ripple_rows,
     [("corner", "s"), ("frequency_hz", ".4g"), ("rejection_db", ".2f")],
     ["20 mV on vsupply through 1 ohm at the 320 Hz setting, input idle. The rejection is",
      "full scale over the output ripple, with full scale taken as the 1 kHz level at 1% THD",
      "that signoff run recorded for the dynamic bench (79.3 nA peak at tt, 80.9 at slow,",
      "75.7 at fast)."]),
    ("compliance", "compliance.txt", compliance_rows,
     [("corner", "s"), ("vout_v", ".4f"), ("idle_na", ".4f"), ("gain_db", ".4f")],
     ["320 Hz setting, vload swept from 0 V to vdd, gain at 3.2 kHz. The range is where the",
      "idle output stays within 1 nA and the gain within 0.1 dB of their values at 0.9 V."]),
    ("input_dc", "input_dc_transistors.txt", input_dc_rows,
     [("corner", "s"), ("level_na", ".1f"), ("shift_na", ".3f"), ("tone_1k_db", ".2f"),
      ("tone_2k_db", ".2f")],
     ["100 Hz setting, 16 ms DC stairs of 8 nA under 2 nA tones at 1 and 2 kHz. The shift is",
      "the settled output less the idle output, and the tone gains are against the lead-in."]),
    ("band_edge_transistors", "band_edge_transistors.txt", band_edge_rows,
     [("corner", "s"), ("passband_db", ".3f"), ("edge_khz", ".4g")],
     ["320 Hz setting, AC analysis of iin to iout up to 10 MHz. The passband gain is the",
      "largest gain of the sweep (dB), and the edge the half-power point above it (kHz),",
      "as in the model's band_edge.txt."]),
)


def table(bench, rows_of, columns, runs=RUNS, corners=CORNERS):
    """Run line and rows of one table, and the failed runs."""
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
            rows.append([corner] + [None] * (len(columns) - 1) + [f"failed: {reason}"])
    run_line = f"{SOURCE}, corners {', '.join(conditions)}"
    return run_line, rows, failed


def tables(runs=RUNS, out=TABLES, benches=None):
    """The tables of benches, every table by default, from the copied run
    folders; non-zero when a run failed."""
    known = [spec[0] for spec in TABLE_SPECS]
    unknown = sorted(set(benches or []) - set(known))
    if unknown:
        raise SystemExit(f"no table of {', '.join(unknown)}; benches: {', '.join(known)}")
    failures = 0
    for bench, name, rows_of, columns, notes in TABLE_SPECS:
        if benches and bench not in benches:
            continue
        run_line, rows, failed = table(bench, rows_of, columns, runs)
        write_table(Path(out) / name, f"{GENERATOR} {SOURCE}", run_line, notes, columns, rows)
        for corner in CORNERS:
            cpu = Run(runs, bench, corner).cpu_s
            print(f"{bench} {corner}: cpu {cpu:.1f} s" if cpu is not None
                  else f"{bench} {corner}: no time record")
        for corner, reason in failed:
            print(f"{bench} {corner}: failed, {reason}", file=sys.stderr)
        failures += len(failed)
    return 1 if failures else 0


def main(argv):
    if argv[1:2] == ["tables"]:
        return tables(benches=argv[2:])
    raise SystemExit("usage: transistors.py tables [BENCH ...]")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
