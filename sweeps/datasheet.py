#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py    tables of the datasheet's transistor runs
# ----------------------------------------------------------------------------

import datetime
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sweeps import input_range, sequencing
from sweeps.runs import RunFailed, RunFolder, status
from sweeps.table import number, read_table, write_table

CORNERS   = ("tt", "slow", "fast")
SETTINGS  = (100, 320, 1000)
RUNS      = ROOT / "build" / "datasheet"
TABLES    = ROOT / "doc" / "sweeps"
CONFIG    = "sweeps/datasheet.toml"
GENERATOR = "sweeps/datasheet.py (make datasheet-runs) from the transistors of the extracted macro"
REFERENCE_NA = 100.0


# ----------------------------------------------------------------------------
# Run records
# ----------------------------------------------------------------------------

def wall_seconds(path):
    """Elapsed time of one run, or None without a time record."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        return float(path.read_text().split()[-1])
    except (IndexError, ValueError):
        return None


class Run(RunFolder):
    """One signoff sim run of a bench at a corner, or at one point of a sweep."""

    def __init__(self, runs, name, bench, corner, point=None):
        folder = Path(runs) / name / "spec" / bench / (point or corner)
        failure = status(Path(runs) / f"{name}.log")
        if failure is None and not folder.is_dir():
            failure = f"no run folder {folder.relative_to(runs)}"
        super().__init__(folder, corner, failure)
        self.name = name
        self.bench = bench

    def date(self):
        log = self.folder / "run.log"
        if not log.is_file():
            return None
        return datetime.date.fromtimestamp(log.stat().st_mtime).isoformat()


def sweep_points(runs, name, bench, corner):
    """Runs of every --at point of one corner, by reference current in nA."""
    base = Path(runs) / name / "spec" / bench
    points = {}
    for folder in sorted(base.glob(f"{corner}_iref_*")):
        try:
            value = float(folder.name[len(f"{corner}_iref_"):]) * 1e9
        except ValueError:
            raise RunFailed(f"unreadable point folder {folder.name}") from None
        points[round(value, 3)] = Run(runs, name, bench, corner, folder.name)
    if not points:
        raise RunFailed(f"no iref points of {bench} at {corner} in {name}")
    return points


def run_line(runs, bench, corners=CORNERS, extra=""):
    """Command, date and corner conditions of one bench's runs."""
    conditions, dates = [], set()
    for corner in corners:
        run = Run(runs, f"{bench}-{corner}", bench, corner)
        conditions.append(f"{corner} ({run.conditions()})")
        if run.date():
            dates.add(run.date())
    when = ", ".join(sorted(dates)) or "no run"
    return (f"signoff sim {CONFIG} {bench} --corner CORNER --samples 0{extra}, {when}; "
            f"{', '.join(conditions)}")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def power_down_rows(runs):
    rows, held_rows, failures = [], [], []
    for corner in CORNERS:
        run = Run(runs, f"power_down-{corner}", "power_down", corner)
        try:
            for setting in SETTINGS:
                names = [f"{key}_{setting}_{unit}" for key, unit in
                         (("wake", "ms"), ("wake_settle", "ms"), ("wake_low", "na"),
                          ("wake_high", "na"), ("wake_large", "us"), ("wake_tone", "db"))]
                names.append(f"working_{setting}")
                found = run.figures("idd_off_na", *names)
                working = found[f"working_{setting}"] == 1
                rows.append([corner, setting, found["idd_off_na"]]
                            + [found[name] for name in names[:6]]
                            + ["" if working else "tone lost or idle output beyond 2.95 nA"])
            for setting in (100, 1000):
                names = [f"held_itune_{setting}_v"] + [f"held_{pin}_{setting}_na"
                                                       for pin in ("itune", "vdd", "vss", "iout")]
                found = run.figures(*names)
                held_rows.append([corner, setting] + [found[name] for name in names] + [""])
        except RunFailed as error:
            failures.append((f"power_down {corner}", str(error)))
            rows.append([corner, None] + [None] * 7 + [f"failed: {error}"])
            held_rows.append([corner, None] + [None] * 5 + [f"failed: {error}"])
    return rows, held_rows, failures


def sequencing_rows(runs):
    curve, limits, failures = [], [], []
    for corner in CORNERS:
        run = Run(runs, f"sequencing-{corner}", "sequencing", corner)
        try:
            names = ["pass_v"]
            for setting in SETTINGS:
                names += [f"{key}_{setting}_{unit}" for key, unit in
                          (("pass", "v"), ("iout_0v", "ua"), ("iout_quiet", "v"),
                           ("iref_peak", "v"), ("iref_rated", "v"), ("itune_low", "v"),
                           ("itune_high", "v"))] + [f"polarity_{setting}"]
            found = run.figures(*names)
            sweeps = {}
            for setting in SETTINGS:
                try:
                    sweeps[setting] = sequencing.read_sweep(run.folder / f"sequencing_{setting}.txt")
                except ValueError as error:
                    raise RunFailed(str(error)) from None
                if abs(sequencing.passes_from(sweeps[setting]) - found[f"pass_{setting}_v"]) > 1e-4:
                    raise RunFailed(f"the post's pass_{setting}_v differs from its data")
            base = sweeps[320]
            for k, supply in enumerate(base.vdd):
                gains = [20 * math.log10(max(abs(sweeps[s].gain[k]), 1e-30)) for s in SETTINGS]
                curve.append([corner, supply, base.iout[k] * 1e6] + gains + [""])
            for setting in SETTINGS:
                limits.append([corner, setting] + [found[f"{key}_{setting}_{unit}"] for key, unit in
                              (("pass", "v"), ("iout_0v", "ua"), ("iout_quiet", "v"),
                               ("iref_peak", "v"), ("iref_rated", "v"), ("itune_low", "v"),
                               ("itune_high", "v"))]
                              + ["positive" if found[f"polarity_{setting}"] > 0 else "negative"])
        except RunFailed as error:
            failures.append((f"sequencing {corner}", str(error)))
            curve.append([corner] + [None] * 5 + [f"failed: {error}"])
            limits.append([corner, None] + [None] * 7 + [f"failed: {error}"])
    return curve, limits, failures


def pin_rows(runs):
    pins, stairs, failures = [], [], []
    for corner in CORNERS:
        full = Run(runs, f"full_scale-{corner}", "full_scale", corner)
        dc = Run(runs, f"input_range-{corner}", "input_range", corner)
        for setting in SETTINGS:
            try:
                scale = full.figures(f"fullscale_{setting}_na", f"itune_{setting}_na")
                names = [f"{key}_{setting}_{sign}_na" for sign in ("pos", "neg")
                         for key in ("dc", "held")]
                found = dc.figures(*names)
                for sign in ("pos", "neg"):
                    t, output, level = dc.load(f"input_dc_{setting}_{sign}.txt", "i(vprobe)", "v(level)")
                    try:
                        judged = input_range.judged(t, output, level, setting, sign)
                    except ValueError as error:
                        raise RunFailed(str(error)) from None
                    stripped, _, held, _ = input_range.ranges(judged, sign)
                    if abs(stripped * 1e9 - found[f"dc_{setting}_{sign}_na"]) > 1e-3:
                        raise RunFailed(f"the post's dc_{setting}_{sign}_na differs from its data")
                    for stair in judged:
                        stairs.append([corner, setting, stair.level * 1e9, stair.shift * 1e9,
                                       stair.tones_db[0], stair.tones_db[1], stair.verdict])
                pins.append([corner, setting, scale[f"fullscale_{setting}_na"]]
                            + [found[name] for name in names]
                            + [scale[f"itune_{setting}_na"], ""])
            except RunFailed as error:
                failures.append((f"pin currents {corner} {setting} Hz", str(error)))
                pins.append([corner, setting] + [None] * 6 + [f"failed: {error}"])
    return pins, stairs, failures


REFERENCE_FIGURES = (
    ("tuning", "fc_100_hz"), ("tuning", "fc_320_hz"), ("tuning", "fc_1000_hz"),
    ("response", "gain_10fc_db"), ("response", "atten_quarter_db"), ("response", "peaking_db"),
    ("full_scale", "fullscale_100_na"), ("full_scale", "fullscale_320_na"),
    ("full_scale", "fullscale_1000_na"),
)


def reference_rows(runs):
    rows, moves, failures = [], [], []
    for corner in CORNERS:
        name = f"reference-{corner}"
        try:
            points = {bench: sweep_points(runs, name, bench, corner)
                      for bench in ("tuning", "response", "full_scale")}
            currents = sorted(points["tuning"])
            if any(sorted(points[bench]) != currents for bench in points):
                raise RunFailed("the benches ran at different reference currents")
            if REFERENCE_NA not in currents or len(currents) < 3:
                raise RunFailed(f"reference points {currents} lack 100 nA or an end")
            values = {}
            for current in currents:
                values[current] = {figure: points[bench][current].figures(figure)[figure]
                                   for bench, figure in REFERENCE_FIGURES}
                rows.append([corner, current] + [values[current][figure]
                                                 for _, figure in REFERENCE_FIGURES] + [""])
            nominal = values[REFERENCE_NA]
            for _, figure in REFERENCE_FIGURES:
                changes = []
                for current in (80.0, 90.0, 110.0, 120.0):
                    if current not in values:
                        changes.append(None)
                    elif figure.endswith("_db"):
                        changes.append(values[current][figure] - nominal[figure])
                    else:
                        changes.append(100 * (values[current][figure] / nominal[figure] - 1))
                moves.append([corner, figure] + changes
                             + ["dB" if figure.endswith("_db") else "%"])
        except RunFailed as error:
            failures.append((f"reference {corner}", str(error)))
            rows.append([corner] + [None] * (len(REFERENCE_FIGURES) + 1) + [f"failed: {error}"])
            moves.append([corner, None] + [None] * 4 + [f"failed: {error}"])
    return rows, moves, failures


def reference_line(runs):
    """Command, date and corner conditions of the reference runs."""
    conditions, dates = [], set()
    for corner in CORNERS:
        try:
            run = next(iter(sweep_points(runs, f"reference-{corner}", "tuning", corner).values()))
        except RunFailed:
            conditions.append(corner)
            continue
        conditions.append(f"{corner} ({run.conditions().split(' iref')[0]})")
        if run.date():
            dates.add(run.date())
    return (f"signoff sim {CONFIG} tuning response full_scale --corner CORNER --samples 0 "
            f"--at iref=8e-8,9e-8,1e-7,1.1e-7,1.2e-7 (tt) or iref=8e-8,1e-7,1.2e-7, "
            f"{', '.join(sorted(dates)) or 'no run'}; {', '.join(conditions)}")


def row_status(runs, corner):
    """The sign-off tool's own verdict on each row over the reference points."""
    table = Path(runs) / f"reference-{corner}" / "spec" / "table.md"
    if not table.is_file():
        return f"{corner}: no row table"
    verdicts = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 8:
            verdicts.append(cells[-1])
    if not verdicts:
        return f"{corner}: no rows"
    unmet = [verdict for verdict in verdicts if verdict != "met"]
    return (f"{corner}: all {len(verdicts)} rows met" if not unmet
            else f"{corner}: {len(unmet)} of {len(verdicts)} rows not met")


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def tables(runs=RUNS, out=TABLES):
    """Every table from the run folders; non-zero when a run failed."""
    runs, out = Path(runs), Path(out)
    failures = []

    rows, held, failed = power_down_rows(runs)
    failures += failed
    line = run_line(runs, "power_down")
    write_table(out / "power_down.txt", GENERATOR, line,
                ["Off state: supply up, reference and tuning current held at zero from the",
                 "operating point. idd_off is the supply source's current over the last 0.5 ms",
                 "off. The reference and tuning current return in 10 us at 1 ms, and a 10 nA",
                 "4 kHz tone follows 20 ms later. wake is the time from the return until the",
                 "idle output stays within 2.95 nA (4% of the smallest full scale) with the",
                 "tone within 1 dB, settle until it stays within 1 nA of its idle level. low",
                 "and high are the output's extremes against its idle level, positive out of iout,",
                 "and large_us the time it spends more than 100 nA from that level."],
                [("corner", "s"), ("setting_hz", "d"), ("idd_off_na", ".3f"), ("wake_ms", ".2f"),
                 ("settle_ms", ".2f"), ("low_na", ".1f"), ("high_na", ".1f"), ("large_us", ".1f"),
                 ("tone_db", ".2f")],
                rows)
    write_table(out / "tuning_held.txt", GENERATOR, line,
                ["Tuning current held on while the reference is off, operating point. itune is",
                 "the current into the pin, and vdd, vss and iout the change of the current out",
                 "of each pin from the off state, which together carry it."],
                [("corner", "s"), ("setting_hz", "d"), ("itune_v", ".3f"), ("itune_na", ".2f"),
                 ("vdd_na", ".3f"), ("vss_na", ".2f"), ("iout_na", ".4f")],
                held)

    curve, limits, failed = sequencing_rows(runs)
    failures += failed
    line = run_line(runs, "sequencing")
    write_table(out / "sequencing.txt", GENERATOR, line,
                ["Operating point and AC at 4 kHz at each supply step, output node at 0.9 V,",
                 "reference and tuning current on throughout. iout is out of the pin into the",
                 "0.9 V node at the 320 Hz setting; gains are iin to iout at each setting."],
                [("corner", "s"), ("vdd_v", ".2f"), ("iout_ua", ".4g"), ("gain_100_db", ".2f"),
                 ("gain_320_db", ".2f"), ("gain_1000_db", ".2f")],
                curve)
    write_table(out / "sequencing_limits.txt", GENERATOR, line,
                ["From the same sweep: pass is the lowest supply from which the gain at 4 kHz",
                 "stays within 1 dB, quiet the lowest from which |iout| stays below 1 uA, rated",
                 "the lowest from which the iref pin stays at or below 1.95 V. iref_peak and",
                 "the itune extremes are over the whole sweep. The note gives the sign of the",
                 "output current for a positive input current at 1.62 V."],
                [("corner", "s"), ("setting_hz", "d"), ("pass_v", ".3f"), ("iout_0v_ua", ".2f"),
                 ("quiet_v", ".3f"), ("iref_peak_v", ".2f"), ("rated_v", ".3f"),
                 ("itune_low_v", ".3f"), ("itune_high_v", ".3f")],
                limits)

    pins, stairs, failed = pin_rows(runs)
    failures += failed
    line = run_line(runs, "full_scale") + "; " + run_line(runs, "input_range")
    write_table(out / "pin_currents.txt", GENERATOR, line,
                ["fullscale is the input tone peak at 1% THD, tone at 3.125 times the setting",
                 "(312.5 Hz, 1 kHz, 3.125 kHz). dc is the largest input DC of each sign stripped",
                 "with both passband tones within 1 dB, held the largest with the output held",
                 "within 1 nA, tones aside. itune is the tuning source's current at the",
                 "operating point, positive into the pin."],
                [("corner", "s"), ("setting_hz", "d"), ("fullscale_na", ".1f"),
                 ("dc_pos_na", ".1f"), ("held_pos_na", ".1f"), ("dc_neg_na", ".1f"),
                 ("held_neg_na", ".1f"), ("itune_na", ".2f")],
                pins)
    write_table(out / "input_range.txt", GENERATOR, run_line(runs, "input_range"),
                ["DC stairs after an 8 ms lead-in, 16 ms each (8 ms at the 1000 Hz setting),",
                 "under two 2 nA tones (1 and 2 kHz, 3.2 and 6.4 kHz, 5 and 10 kHz). shift is",
                 "the settled output less the idle output, tone gains are against the lead-in,",
                 "and the note is the stair's verdict."],
                [("corner", "s"), ("setting_hz", "d"), ("level_na", ".1f"), ("shift_na", ".3f"),
                 ("tone1_db", ".2f"), ("tone2_db", ".2f")],
                stairs)

    rows, moves, failed = reference_rows(runs)
    failures += failed
    line = reference_line(runs)
    status = "; ".join(row_status(runs, corner) for corner in CORNERS)
    write_table(out / "reference.txt", GENERATOR, line,
                ["Cutoffs (tuning bench), response at the 320 Hz setting (response bench) and",
                 "full scale (full_scale bench) against the reference current.",
                 f"Rows of the specification over these points, as signoff judged them: {status}."],
                [("corner", "s"), ("iref_na", ".0f")]
                + [(figure, ".4g") for _, figure in REFERENCE_FIGURES],
                rows)
    write_table(out / "reference_moves.txt", GENERATOR, line,
                ["Change of each figure from its value at 100 nA, in % or in dB as the note says."],
                [("corner", "s"), ("figure", "s"), ("at_80na", ".2f"), ("at_90na", ".2f"),
                 ("at_110na", ".2f"), ("at_120na", ".2f")],
                moves)

    for path in sorted(runs.glob("*.time")):
        seconds = wall_seconds(path)
        print(f"{path.stem}: wall {seconds:.0f} s" if seconds is not None
              else f"{path.stem}: no time record")
    for where, reason in failures:
        print(f"{where}: failed, {reason}", file=sys.stderr)
    return 1 if failures else 0


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def sequencing_curves(rows):
    """Supply, |iout| and the 320 Hz setting's gain of each corner's sweep."""
    curves = {}
    for row in rows:
        if row["note"].startswith("failed"):
            continue
        point = [number(row[name]) for name in ("vdd_v", "iout_ua", "gain_320_db")]
        if any(math.isnan(value) for value in point):
            raise SystemExit(f"sequencing table: unreadable row {row}")
        curves.setdefault(row["corner"], []).append(point)
    if not curves:
        raise SystemExit("sequencing table: no sweep points")
    return {corner: np.array(points).T for corner, points in curves.items()}


def plot(table=TABLES / "sequencing.txt", out=ROOT / "doc" / "sequencing.png"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, _, rows = read_table(table)
    curves = sequencing_curves(rows)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100, sharex=True,
                                          layout="constrained")
    for corner, (vdd, iout, gain) in curves.items():
        upper.semilogy(vdd, np.abs(iout), label=corner)
        lower.plot(vdd, gain, label=corner)
    upper.set_ylabel("|iout| (uA)")
    lower.set_ylabel("gain at 4 kHz (dB)")
    lower.set_xlabel("vdd (V), iout held at 0.9 V")
    lower.set_ylim(-30, 10)
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend()
    command, date = run.split(";")[0].rsplit(", ", 1)
    upper.set_title(f"{command}\n320 Hz setting, transistors of the extracted macro, {date}",
                    fontsize=8)
    figure.savefig(out)
    plt.close(figure)
    return 0


def main(argv):
    if argv[1:] == ["tables"]:
        return tables()
    if argv[1:] == ["plot"]:
        return plot()
    raise SystemExit("usage: datasheet.py tables | plot")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
