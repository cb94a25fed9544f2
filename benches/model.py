#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    model parameters from block testbenches, then agreement
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from leapfrog.bench import check_operating_point, load, report
from leapfrog.cards import card_text, read_card
from leapfrog.measure import cutoff_hz, integrated_noise, upper_edge_hz
from leapfrog.model import (card_drift_pct, complex_at, diode_bias, fit_tuning, junction_law,
                            level_at_distortion, limit_order, output_limit, pole_share, ratio,
                            signed_error_pct, supply_gate, worst_error_pct)
from leapfrog.ngspice import NgspiceError, run_deck
from leapfrog.noise import added_density, fit_noise
from leapfrog.operating_point import read_ascii_raw

DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "highpass.osdi"
CARDS = ROOT / "model" / "cards"
SETTINGS = (100, 320, 1000)
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
NGSPICE_SECONDS = 1200
SHIFT = 30e-9
PAD_CAPACITANCE = 1.5e-12
PAD_RESISTANCE = 1e9
NOISE_BAND = (20.0, 10e3)
NOISE_FIT = (10.0, 20e3)
NODES = ("s", "ca", "cb", "out")

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set")
    return value


RUN = Path(environment("SIGNOFF_DIR"))
HEADER = Path(environment("SIGNOFF_HEADER"))
NETLIST = Path(environment("SIGNOFF_NETLIST"))
VDD = float(environment("SIGNOFF_VDD"))
TEMPERATURE = float(environment("SIGNOFF_TEMP"))
CORNER = environment("SIGNOFF_CORNER")
OUTPUT_LEVEL = float(environment("SIGNOFF_VOUT"))
REFERENCE = float(environment("SIGNOFF_IREF"))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def compose(name, osdi=False):
    """The run deck of one block testbench: its title, the corner's header
    and netlist, then its body with every include made absolute."""
    source = (DECKS / f"{name}.sp").read_text().splitlines()
    lines = [source[0], f".include {HEADER}", f".include {NETLIST}"]
    for line in source[1:]:
        match = INCLUDE.match(line.strip())
        if match:
            target = match.group(1)
            beside = (DECKS / target).resolve()
            line = f".include {beside if beside.is_file() else RUN / target}"
        lines.append(line)
        if osdi and line.strip().lower() == ".control":
            lines.append(f"pre_osdi {OSDI}")
    deck = RUN / f"model_{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(name, osdi=False):
    """Run one deck, then check every operating point written so far; stop
    the bench on any ngspice error or false operating point."""
    try:
        text = run_deck(compose(name, osdi), RUN, RUN / f"model_{name}.log", NGSPICE_SECONDS)
    except NgspiceError as error:
        raise SystemExit(str(error)) from None
    check_operating_point()
    return text


def at_one_frequency(name, *vectors):
    """Complex values of a one-point AC analysis."""
    values = load(name, *vectors)
    if len(values[0]) != 1:
        raise SystemExit(f"{name}: expected one frequency, found {len(values[0])}")
    return (float(values[0][0]),) + tuple(complex(vector[0]) for vector in values[1:])


# ----------------------------------------------------------------------------
# Whole filter on transistors
# ----------------------------------------------------------------------------

log = simulate("filter")
supply_points, junction_points, reference_points, off_points = [], [], [], []
for line in log.splitlines():
    fields = line.split()
    if len(fields) == 3 and fields[0] == "supply":
        supply_points.append((float(fields[1]), float(fields[2])))
    if len(fields) == 3 and fields[0] == "junction":
        junction_points.append((float(fields[1]), float(fields[2])))
    if len(fields) == 3 and fields[0] == "reference":
        reference_points.append((float(fields[1]), float(fields[2])))
    if len(fields) == 2 and fields[0] == "off":
        off_points.append(float(fields[1]))
if (len(supply_points) < 8 or len(junction_points) != 2 or len(reference_points) != 1
        or len(off_points) != 1):
    raise SystemExit("filter: supply, junction, reference or off-state lines missing from the log")

cutoff = {}
for setting in SETTINGS:
    f, h = load(f"filter_{setting}.txt", "i(vprobe)")
    cutoff[setting] = cutoff_hz(f, h)

f, h = load("filter_band.txt", "i(vprobe)")
band_edge = upper_edge_hz(f, h)

f, density = load("filter_noise.txt", "onoise_spectrum")
noise_filter = integrated_noise(f, density, *NOISE_BAND)

t, supply = load("filter_supply.txt", "i(vsup)")
idle = t >= t[-1] / 2
idd = -float(np.mean(supply[idle]))

levels = read_ascii_raw(RUN / "op_320.raw")

# pins and supply: the gate of the supply, the output junction into vdd,
# the reference diode and the off state
v_half, v_knee = supply_gate(*zip(*supply_points))
i_junction, v_junction = junction_law([OUTPUT_LEVEL - supply for supply, _ in junction_points],
                                      [current for _, current in junction_points])
v_ref = levels["v(iref)"]
reference_low, pin_low = reference_points[0]
ref_slope = (v_ref - pin_low) / math.log(REFERENCE / reference_low)
if not ref_slope > 0:
    raise SystemExit(f"reference pin does not rise with its current ({pin_low:g} V at "
                     f"{reference_low:g} A, {v_ref:g} V at {REFERENCE:g} A)")
idd_off = off_points[0]
if not idd_off >= 0:
    raise SystemExit(f"supply current with no reference is {idd_off:g} A")
(RUN / "levels.spice").write_text(
    "* levels of the filter at the 320 Hz setting, written by model.py\n"
    f".param level_s  = {levels['v(xdut.s)']:.6f}\n"
    f".param level_ca = {levels['v(xdut.ca)']:.6f}\n"
    f".param level_cb = {levels['v(xdut.cb)']:.6f}\n")


# ----------------------------------------------------------------------------
# Integrators, capacitors, tuning pair and resistors
# ----------------------------------------------------------------------------

log = simulate("blocks")
resistor = {}
tune_points = []
for line in log.splitlines():
    fields = line.split()
    if len(fields) == 3 and fields[0] == "resistor":
        resistor[fields[1]] = float(fields[2])
    if len(fields) == 4 and fields[0] == "tune":
        tune_points.append(fields[1:])
if set(resistor) != {"rdeg", "rbench"} or len(tune_points) != 6:
    raise SystemExit("blocks: resistor or tuning lines missing from the log")
rhalf = resistor["rdeg"] / 2
rbench = resistor["rbench"]

frequency, s_current, ca_current = at_one_frequency("blocks_a_20.txt", "i(vhold_s)", "i(vhold_ca)")
gain_a = abs(s_current.real)
frequency, s_current, ca_current = at_one_frequency("blocks_a_1k.txt", "i(vhold_s)", "i(vhold_ca)")
cap_a = abs(ca_current.imag) / (2 * math.pi * frequency)
frequency, ca_current, cb_current = at_one_frequency("blocks_b_20.txt", "i(vhold_ca)", "i(vhold_cb)")
gain_b = abs(ca_current.real)
frequency, ca_current, cb_current = at_one_frequency("blocks_b_1k.txt", "i(vhold_ca)", "i(vhold_cb)")
cap_b = abs(cb_current.imag) / (2 * math.pi * frequency)

sweep, s_current = load("blocks_transfer.txt", "i(vhold_s)")
near = np.abs(sweep) <= 0.4
vswing = level_at_distortion(sweep[near], s_current[near], 0.01)
limit, limit_positive, limit_negative = output_limit(sweep, s_current)

rest = read_ascii_raw(RUN / "op_blocks.raw")
currents = [0.0]
differences = [rest["v(xcore.va)"] - rest["v(itune)"]]
gains = [gain_a]
for current, va, vb in tune_points:
    frequency, s_current = at_one_frequency(f"blocks_tune_{current}.txt", "i(vhold_s)")
    currents.append(float(current.replace("n", "e-9")))
    differences.append(float(va) - float(vb))
    gains.append(abs(s_current.real))
thermal_voltage = BOLTZMANN * (TEMPERATURE + 273.15) / CHARGE
ns, tune_quad, rf, kf_scale = fit_tuning(currents, differences, gains, thermal_voltage)


# ----------------------------------------------------------------------------
# Mirrors
# ----------------------------------------------------------------------------

simulate("mirrors")
frequency, out_in, ca_in, cb_in, pin = at_one_frequency(
    "mirrors_input.txt", "i(vprobe)", "i(vhold_ca)", "i(vhold_cb)", "v(iin)")
frequency, out_s, ca_s, cb_s = at_one_frequency(
    "mirrors_s.txt", "i(vprobe)", "i(vhold_ca)", "i(vhold_cb)")
mirror_out = abs(out_s)
mirror_ca = abs(ca_s)
mirror_cb = abs(cb_s)
gain_in = ratio(abs(out_in), mirror_out)
f, h = load("mirrors_band.txt", "i(vprobe)")
f_upper = upper_edge_hz(f, h)

# input diode: its law from the conductance at rest and shifted, its own
# capacitance from the admittance at 10 kHz less the bench's pad
conductance = {"rest": (1 / pin).real}
for shift in ("30n", "-30n"):
    frequency, shifted = at_one_frequency(f"mirrors_pin_{shift}.txt", "v(iin)")
    conductance[shift] = (1 / shifted).real
in_bias = diode_bias(SHIFT, conductance["rest"], conductance["30n"], conductance["-30n"])
in_slope = in_bias / conductance["rest"]
frequency, pin = at_one_frequency("mirrors_pin.txt", "v(iin)")
c_in = (1 / pin).imag / (2 * math.pi * frequency) - PAD_CAPACITANCE
if not c_in > 0:
    raise SystemExit(f"input pin capacitance {c_in:g} F is not positive")
v_in = read_ascii_raw(RUN / "op_mirrors.raw")["v(iin)"]


# ----------------------------------------------------------------------------
# Noise of the blocks
# ----------------------------------------------------------------------------

# Each node's own noise is read with the nb line held and the integrators
# off. An integrator's noise is what it adds when it works, referred to its
# capacitor through its gain. The nb line's noise is read in the source
# that holds it, and its share at each node is the transfer from the iref
# pin.

line_levels = read_ascii_raw(RUN / "op_320.raw")
(RUN / "noise_levels.spice").write_text(
    "* nb line and va levels of the filter at the 320 Hz setting, written by model.py\n"
    f".param level_nb = {line_levels['v(iref)']:.6f}\n"
    f".param level_va = {line_levels['v(xdut.xcore_va)']:.6f}\n")
simulate("noise")


def spectrum(name, grid=None):
    """One held-node density of the noise deck, on the grid of the others."""
    f, density = load(f"noise_{name}.txt", "onoise_spectrum")
    if grid is not None and not np.array_equal(f, grid):
        raise SystemExit(f"noise_{name}.txt: frequencies differ from the other spectra")
    return f, density


f_noise, density = spectrum("nb_on")
own = {"line": density}
for node in NODES:
    own[node] = spectrum(f"{node}_off", f_noise)[1]
frequency, gain_noise_a = at_one_frequency("noise_gain_a.txt", "i(vhold_s)")
frequency, gain_noise_b = at_one_frequency("noise_gain_b.txt", "i(vhold_ca)")
try:
    own["a"] = added_density(spectrum("s_on", f_noise)[1], own["s"]) / abs(gain_noise_a)
    own["b"] = added_density(spectrum("ca_on", f_noise)[1], own["ca"]) / abs(gain_noise_b)
except ValueError as error:
    raise SystemExit(f"integrator noise: {error}") from None
frequency, *shares = at_one_frequency("noise_line.txt", "i(vhold_s)", "i(vhold_ca)",
                                      "i(vhold_cb)", "i(vprobe)")

noise = {}
for source, density in own.items():
    white, flicker, slope = fit_noise(f_noise, density, *NOISE_FIT)
    noise.update({f"noise_{source}_white": white, f"noise_{source}_flicker": flicker,
                  f"noise_{source}_slope": slope})
for node, share in zip(NODES, shares):
    noise[f"line_{node}"] = share.real


# ----------------------------------------------------------------------------
# S node
# ----------------------------------------------------------------------------

# The S diode's standing current is y_dc, which CB's balance sets: its sink,
# the nb line's share at CB times iref, over the CB copy. When the diode's
# current falls, part of the S node's time constant grows as 1/current,
# which distorts a large tone at 1 kHz; that share comes from the band edge
# with the current lowered.
s_bias = abs(noise["line_cb"]) * REFERENCE / mirror_cb
f, h = load("mirrors_band_low.txt", "i(vprobe)")
try:
    s_share = pole_share(SHIFT, s_bias, f_upper, upper_edge_hz(f, h))
except ValueError as error:
    raise SystemExit(f"S node: {error}") from None


# ----------------------------------------------------------------------------
# Model at the three settings
# ----------------------------------------------------------------------------

# The gain at rest carries n at zero tuning current, so kf is the gain at
# n = 1 from the tuning fit, times the degeneration half. The model's limit
# is symmetric, at the side where the integrator rails (a follower's M4 cuts
# off), taken to n = 1. The other side keeps rising, so the model is the
# more cautious of the two there.
gain_unit = gain_a * kf_scale
i_sat = limit * kf_scale
clip_order = limit_order(vswing * gain_unit / i_sat)
parameters = {
    "cap_a": cap_a, "cap_b": cap_b,
    "rhalf": rhalf, "kf_a": gain_a * kf_scale * rhalf, "kf_b": gain_b * kf_scale * rhalf,
    "ns": ns, "tune_quad": tune_quad, "rf": rf, "rbench": rbench, "i_sat": i_sat, "clip_order": clip_order,
    "gain_in": gain_in, "mirror_out": mirror_out, "mirror_ca": mirror_ca, "mirror_cb": mirror_cb,
    "f_upper": f_upper, "s_bias": s_bias, "s_share": s_share,
    "in_bias": in_bias, "in_slope": in_slope, "c_in": c_in, "v_in": v_in,
    **noise,
    "idd": idd, "idd_off": idd_off, "v_half": v_half, "v_knee": v_knee,
    "i_junction": i_junction, "v_junction": v_junction,
    "i_ref": REFERENCE - v_ref / PAD_RESISTANCE, "v_ref": v_ref, "ref_slope": ref_slope,
    "temp": TEMPERATURE, "vdd": VDD,
}
(RUN / "model_parameters.spice").write_text(card_text(CORNER, parameters))

if not OSDI.is_file():
    raise SystemExit(f"{OSDI} is missing; make model builds it")
simulate("check", osdi=True)
model_cutoff = {}
gain_error = {}
for setting in SETTINGS:
    f, h = load(f"check_{setting}.txt", "i(vprobe)")
    model_cutoff[setting] = cutoff_hz(f, h)

    # signed gain at ten times the transistors' cutoff, read straight from
    # both sweeps with no sign or level turned round
    f_transistors, h_transistors = load(f"filter_{setting}.txt", "i(vprobe)")
    target = 10 * cutoff[setting]
    gain_error[setting] = signed_error_pct(complex_at(f, h, target),
                                           complex_at(f_transistors, h_transistors, target))

f, density = load("check_noise.txt", "onoise_spectrum")
noise_model = integrated_noise(f, density, *NOISE_BAND)
if not noise_model > 0:
    raise SystemExit("the model makes no noise")

# The card is the parameters with the model's own cutoffs beside them. A
# card that differs from the committed one means a design change without
# new cards; a missing committed card reads as a drift far past any bound.
card = dict(parameters)
card.update({f"fc_{setting}": model_cutoff[setting] for setting in SETTINGS})
(RUN / "model_parameters.spice").write_text(card_text(CORNER, card))
committed_path = CARDS / f"highpass_{CORNER}.spice"
if committed_path.is_file():
    drift, drift_name = card_drift_pct(card, read_card(committed_path))
    print(f"card drift: largest at hp_{drift_name}", file=sys.stderr)
else:
    print(f"card drift: {committed_path} is missing", file=sys.stderr)
    drift = 1000.0


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

for setting in SETTINGS:
    report(f"fc_{setting}_hz", cutoff[setting])
    report(f"model_fc_{setting}_hz", model_cutoff[setting])
report("fc_error_pct", worst_error_pct(model_cutoff, cutoff))
for setting in SETTINGS:
    report(f"gain_error_{setting}_pct", gain_error[setting])
report("gain_error_pct", max(gain_error.values()))
report("card_drift_pct", min(drift, 1000.0))

report("kf_a", parameters["kf_a"])
report("kf_b", parameters["kf_b"])
report("ns", ns)
report("tune_quad", tune_quad)
report("rhalf_mohm", rhalf / 1e6)
report("rf_mohm", rf / 1e6)
report("rbench_mohm", rbench / 1e6)
report("cap_a_pf", cap_a * 1e12)
report("cap_b_pf", cap_b * 1e12)
report("vswing_v", vswing)
report("limit_positive_na", limit_positive * 1e9)
report("limit_negative_na", limit_negative * 1e9)
report("clip_order", clip_order)
report("gain_in", gain_in)
report("mirror_out", mirror_out)
report("mirror_ca", mirror_ca)
report("mirror_cb", mirror_cb)
report("f_upper_khz", f_upper / 1e3)
report("s_bias_na", s_bias * 1e9)
report("s_share", s_share)
report("in_bias_na", in_bias * 1e9)
report("in_slope_mv", in_slope * 1e3)
report("c_in_pf", c_in * 1e12)
report("band_edge_khz", band_edge / 1e3)
report("noise_pa", noise_filter * 1e12)
report("model_noise_pa", noise_model * 1e12)
report("noise_error_db", 20 * math.log10(ratio(noise_model, noise_filter)))
for source in ("s", "ca", "cb", "out", "line"):
    report(f"noise_{source}_white_fa", noise[f"noise_{source}_white"] * 1e15)
    report(f"noise_{source}_flicker_pa", noise[f"noise_{source}_flicker"] * 1e12)
for source in ("a", "b"):
    report(f"noise_{source}_white_uv", noise[f"noise_{source}_white"] * 1e6)
    report(f"noise_{source}_flicker_uv", noise[f"noise_{source}_flicker"] * 1e6)
for node in NODES:
    report(f"line_{node}", noise[f"line_{node}"])
report("idd_ua", idd * 1e6)
report("idd_off_na", idd_off * 1e9)
report("v_half_v", v_half)
report("v_knee_mv", v_knee * 1e3)
report("v_junction_mv", v_junction * 1e3)
report("v_ref_v", v_ref)
report("ref_slope_mv", ref_slope * 1e3)
