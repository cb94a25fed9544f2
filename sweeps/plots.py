#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    figures of the recorded sweep tables
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FormatStrFormatter

from sweeps.common import CORNERS, ROOT, SETTINGS, TABLES
from sweeps.table import number, read_table

FIGURES = ROOT / "doc"
SIZE = (6.4, 4.2)    # inches at 100 dpi, 640 x 420 pixels
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}

missing = []


def load(name):
    """Run line and rows of one table, noting every missing figure."""
    run, columns, rows = read_table(TABLES / name)
    for row in rows:
        for column in columns[:-1]:
            if row[column] == "-":
                missing.append(f"{name}: {column} in the row of {row[columns[0]]}")
    return run, rows


def column(rows, name):
    return [number(row[name]) for row in rows]


def figure(title, run):
    fig, axes = plt.subplots(figsize=SIZE, dpi=100, layout="constrained")
    axes.set_title(f"{title}\n{run}", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, name):
    fig.savefig(FIGURES / name, dpi=100)
    plt.close(fig)
    print(f"wrote doc/{name}")


# ----------------------------------------------------------------------------
# THD against level
# ----------------------------------------------------------------------------

def thd_level():
    run, rows = load("thd.txt")
    levels = [row for row in rows if row["level_na"] != "full_scale"]
    full_scale = [row for row in rows if row["level_na"] == "full_scale"]
    fig, axes = figure("THD of a 1 kHz tone at the 320 Hz setting", run)
    for corner in CORNERS:
        axes.loglog(column(levels, "level_na"), column(levels, f"thd_{corner}_pct"),
                    "o-", markersize=3, color=COLOURS[corner], label=corner)
        for row in full_scale:
            axes.plot(number(row[f"thd_{corner}_pct"]), 1.0, "D", color=COLOURS[corner])
    axes.axhline(1.0, color="black", linestyle=":", linewidth=1)
    axes.set_xlabel("input level (nA peak)")
    axes.set_ylabel("THD (%)")
    axes.legend(title="full scale at 1% (diamonds)", fontsize=8, title_fontsize=8)
    save(fig, "thd_level.png")


# ----------------------------------------------------------------------------
# Tuning range
# ----------------------------------------------------------------------------

def tuning_range():
    run, rows = load("tuning.txt")
    settings = {setting: row for setting, vtune in SETTINGS.items() for row in rows
                if abs(number(row["vtune_mv"]) - 1e3 * vtune) < 1e-6}
    fig, axes = figure("Cutoff over the tuning range", run)
    for corner in CORNERS:
        axes.semilogy(column(rows, "vtune_mv"), column(rows, f"fc_{corner}_hz"),
                      "-", color=COLOURS[corner], label=corner)
        axes.semilogy(column(settings.values(), "vtune_mv"),
                      column(settings.values(), f"fc_{corner}_hz"), "o", color=COLOURS[corner])
    for setting, row in settings.items():
        axes.axvline(number(row["vtune_mv"]), color="grey", linestyle=":", linewidth=1)
        # labels clear of the curves, which rise from left to right
        upper = setting < 1000
        axes.annotate(f"{setting} Hz setting", (number(row["vtune_mv"]), 0.98 if upper else 0.02),
                      xycoords=("data", "axes fraction"), rotation=90, fontsize=8,
                      ha="right", va="top" if upper else "bottom")
    axes.set_xlabel("PTAT tuning voltage at 300.15 K (mV)")
    axes.set_ylabel("cutoff (Hz)")
    axes.legend(fontsize=8)
    save(fig, "tuning_range.png")


# ----------------------------------------------------------------------------
# Temperature
# ----------------------------------------------------------------------------

def temperature():
    run, rows = load("temperature.txt")
    temperatures = [name for name in rows[0] if name.startswith("fc_") and name.endswith("c_hz")]
    degrees = [float(name[3:-4]) for name in temperatures]
    styles = {"silicon": "-", "bound": "-.", "extracted": "--"}
    fig, axes = figure("Cutoff against temperature, silicon solid, bound dash-dot, extracted dashed",
                       run)
    for row in rows:
        style = styles[row["estimate"]]
        label = row["corner"] if row["estimate"] == "silicon" and row["setting_hz"] == "320" else None
        axes.semilogy(degrees, [number(row[name]) for name in temperatures], style,
                      marker="o" if style == "-" else None, markersize=3,
                      color=COLOURS[row["corner"]], label=label)
    for setting in SETTINGS:
        axes.axhline(setting, color="black", linestyle=":", linewidth=1)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("cutoff (Hz)")
    axes.legend(fontsize=8, ncol=3, loc="center", bbox_to_anchor=(0.5, 0.31))
    save(fig, "temperature.png")


# ----------------------------------------------------------------------------
# Noise spectrum
# ----------------------------------------------------------------------------

def noise_spectrum():
    run, rows = load("noise.txt")
    spectrum = [row for row in rows if row["f_hz"] != "rms"]
    total = next((row for row in rows if row["f_hz"] == "rms"), None)
    if total is None:
        missing.append("noise.txt: no rms row")
    fig, axes = figure("Output noise at the 320 Hz setting (transistors dashed)", run)
    for corner in CORNERS:
        rms = number(total[f"{corner}_pa_rthz"]) if total else math.nan
        axes.loglog(column(spectrum, "f_hz"), column(spectrum, f"{corner}_pa_rthz"),
                    color=COLOURS[corner], label=f"{corner} model, {rms:.0f} pA rms 20 Hz to 10 kHz")
        rms = number(total[f"{corner}_transistors_pa_rthz"]) if total else math.nan
        axes.loglog(column(spectrum, "f_hz"), column(spectrum, f"{corner}_transistors_pa_rthz"),
                    color=COLOURS[corner], linestyle="--",
                    label=f"{corner} transistors, {rms:.0f} pA rms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (pA/sqrt(Hz))")
    axes.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axes.legend(fontsize=8)
    save(fig, "noise_spectrum.png")


# ----------------------------------------------------------------------------
# Response
# ----------------------------------------------------------------------------

def response():
    run, rows = load("response.txt")
    fig, axes = figure("Response at the three settings", run)
    for setting, colour in zip(SETTINGS, ("tab:purple", "tab:orange", "tab:cyan")):
        axes.semilogx(column(rows, "f_hz"), column(rows, f"gain_{setting}_db"),
                      "o-", markersize=3, color=colour, label=f"{setting} Hz setting")
    axes.axhline(-3.01, color="black", linestyle=":", linewidth=1)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain iin to iout (dB)")
    axes.legend(fontsize=8)
    save(fig, "response.png")


# ----------------------------------------------------------------------------
# Supply ripple on transistors
# ----------------------------------------------------------------------------

RIPPLE_FLOOR_DB = 40.0


def ripple_sweep():
    run, rows = load("ripple_sweep.txt")
    points = [row for row in rows if "interpolated" not in row["note"]]
    # the run line lists every corner's conditions, too long for a title
    fig, axes = figure("Supply ripple rejection, 20 mV on vdd, 320 Hz setting",
                       run.split(", corners ")[0])
    for corner in CORNERS:
        curve = [row for row in points if row["corner"] == corner]
        if not curve:
            missing.append(f"ripple_sweep.txt: no points of {corner}")
            continue
        axes.semilogx(column(curve, "frequency_hz"), column(curve, "rejection_db"),
                      "o-", markersize=3, color=COLOURS[corner], label=corner)
    axes.axhline(RIPPLE_FLOOR_DB, color="grey", linestyle="--", linewidth=1, label="40 dB")
    axes.set_xlabel("ripple frequency (Hz)")
    axes.set_ylabel("full scale over output ripple (dB)")
    axes.legend(fontsize=8)
    save(fig, "ripple_sweep.png")


# ----------------------------------------------------------------------------
# Every plot
# ----------------------------------------------------------------------------

for draw in (thd_level, tuning_range, temperature, noise_spectrum, response, ripple_sweep):
    try:
        draw()
    except (ValueError, KeyError) as error:
        missing.append(f"{draw.__name__}: {error!r}")

for entry in missing:
    print(f"missing: {entry}")
sys.exit(1 if missing else 0)
