#!/usr/bin/env python3
"""umbrx datasheet curves"""

import math
import os
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import read_ascii_raw, read_table  # noqa: E402
from model_params import read_params  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = dict(zip(CORNERS, ("black", "tab:blue", "tab:purple", "tab:green", "tab:red")))
RUNS = os.path.join(ROOT, "build", "signoff")
BOLTZMANN_T0 = 1.380649e-23 * 290


def run_folder(bench, corner):
    path = os.path.join(RUNS, f"umbrx.sim.{bench}", "spec", bench, corner)
    if not os.path.isdir(path):
        sys.exit(f"plots: no run of {bench} at {corner} in {path}; run make plots")
    return path


def printed(path, name):
    with open(path) as handle:
        values = re.findall(rf"^{name} = (\S+)$", handle.read(), re.MULTILINE)
    if len(values) != 1:
        sys.exit(f"plots: {path} holds {len(values)} lines of {name}")
    return float(values[0])


def model_gain_db(params, frequency, channel):
    direct = params["lna_direct_re"] + 1j * params["lna_direct_im"]
    resonant = params["lna_resonant_re"] + 1j * params["lna_resonant_im"]
    pole = params["lna_pole_hz"] + 1j * params["lna_pole_imag_hz"]
    lna = np.abs(direct + resonant / (1 + 1j * frequency / pole))
    baseband = params[f"{channel}_gain"] / np.abs(1 + 1j * frequency / params[f"{channel}_pole_hz"])
    return 20 * np.log10(lna * baseband)


def save(figure, name):
    path = os.path.join(ROOT, "doc", name)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote doc/{name}")


# Plot conversion gain against IF
print("conversion gain against IF")
figure, axes = plt.subplots(figsize=(6, 3.6))
frequency = np.linspace(5e6, 300e6, 120)
for corner in CORNERS:
    folder = run_folder("model", corner)
    params = read_params(os.path.join(folder, "params.txt"))
    axes.plot(frequency / 1e6, model_gain_db(params, frequency, "i"), color=COLOURS[corner], label=corner)
    log = os.path.join(folder, "command.log")
    points = [printed(log, f"chain_cg_i_{name}_db") for name in ("if50", "if250")]
    axes.plot([50, 250], points, "o", color=COLOURS[corner], markerfacecolor="none")
axes.axhline(18, color="grey", linestyle=":", linewidth=1)
axes.axhline(15, color="grey", linestyle=":", linewidth=1)
axes.set_xlabel("IF (MHz), RF above the LO")
axes.set_ylabel("I conversion gain (dB)")
axes.set_title("Model (lines) and transistor chain (circles)", fontsize=10)
axes.legend(fontsize=8, ncol=5, loc="lower left")
axes.grid(alpha=0.3)
save(figure, "conversion_gain.png")

# Plot NF and S11 against frequency
print("noise figure and S11 against frequency")
figure, (noise_axes, match_axes) = plt.subplots(1, 2, figsize=(7.5, 3.4))
for corner in CORNERS:
    plot = read_ascii_raw(os.path.join(run_folder("lna_noise", corner), "noise.raw"))
    nf = 10 * np.log10(1 + plot["inoise_spectrum"] ** 2 / (4 * BOLTZMANN_T0 * 100))
    noise_axes.plot(plot["frequency"] / 1e9, nf, color=COLOURS[corner], label=corner)
    with open(os.path.join(run_folder("lna_match", f"{corner}_lbond_1.2e-09"), "run.log")) as handle:
        rows = re.findall(r"^\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$", handle.read(), re.MULTILINE)
    if len(rows) != 13:
        sys.exit(f"plots: lna_match at {corner} printed {len(rows)} rows, not 13")
    rows = np.array(rows, dtype=float)
    match_axes.plot(rows[:, 0] / 1e9, rows[:, 1], color=COLOURS[corner], label=corner)
noise_axes.axhline(5, color="grey", linestyle=":", linewidth=1)
match_axes.axhline(-7, color="grey", linestyle=":", linewidth=1)
noise_axes.set_xlabel("Frequency (GHz)")
noise_axes.set_ylabel("LNA noise figure (dB)")
match_axes.set_xlabel("Frequency (GHz)")
match_axes.set_ylabel("S11 (dB), 1.2 nH bondwire")
noise_axes.legend(fontsize=8)
for axes in (noise_axes, match_axes):
    axes.grid(alpha=0.3)
save(figure, "noise_match.png")

# Plot the supply currents of the enable step
print("supply currents after the enables")
figure, axes = plt.subplots(figsize=(6, 3.4))
table = read_table(os.path.join(run_folder("model", "tt"), "enable.txt"))
time = table["time"] * 1e9
for name, label in (("bias", "bias"), ("lna", "LNA"), ("mix", "mixer"), ("bb", "buffers")):
    axes.plot(time, table[name] * 1e3, label=label)
axes.axvline(20, color="grey", linestyle=":", linewidth=1)
axes.axvline(270, color="grey", linestyle=":", linewidth=1)
axes.text(25, 9.5, "en_bias", fontsize=8)
axes.text(275, 9.5, "en_rf", fontsize=8)
axes.set_xlabel("Time (ns)")
axes.set_ylabel("Supply current (mA)")
axes.set_title("Enable step at tt, LO static", fontsize=10)
axes.legend(fontsize=8, loc="center right")
axes.grid(alpha=0.3)
save(figure, "wakeup_currents.png")
