"""Tests of the chain noise estimate"""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "benches", "noise_dsb.py")

F_LO = 4492.8e6
F_IF = 50e6
SIDEBANDS = [F_LO - F_IF, F_LO + F_IF]

# EMF noise of 100 ohm at 290 K, in V^2/Hz; every power below is a multiple of it
SOURCE = 4 * 1.380649e-23 * 290 * 100

LNA = "onoise.m.xdut.xlna.xcore.x2.msky130_fd_pr__nfet_01v8"
GATE_RESISTOR = "onoise_r.xdut.xmixer.xrgp.rbody"
SWITCH = "onoise.m.xdut.xmixer.xmip1.msky130_fd_pr__pfet_01v8"
BUFFER = "onoise.m.xdut.xbbip.xmr.msky130_fd_pr__pfet_01v8"
ENABLE = "onoise_ren_rf"


def write_raw(path, frequencies, powers, gain_squared):
    """ngspice ascii noise plot from device powers, each part doubling its device"""
    vectors = {}
    for name, power in powers.items():
        vectors[name] = np.sqrt(np.array(power, dtype=float) * SOURCE)
        suffix = "_thermal" if name.startswith("onoise_") else ".id"
        vectors[name + suffix] = vectors[name]
    total = sum(vectors[name] ** 2 for name in powers)
    vectors["onoise_spectrum"] = np.sqrt(total)
    vectors["inoise_spectrum"] = np.sqrt(total / np.array(gain_squared, dtype=float))

    names = ["frequency"] + list(vectors)
    lines = ["Title: test plot", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(frequencies):
        lines.append(f" {point}\t{frequency:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in names[1:]]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_gain(path, emf_peak, output_peak, stop=60e-9):
    # Uneven steps, as a transient writes them
    rng = np.random.default_rng(11)
    time = np.cumsum(rng.uniform(1e-12, 3e-12, size=int(stop / 2e-12)))
    time = time[time <= stop]
    emf = emf_peak * np.cos(2 * math.pi * (F_LO + F_IF) * time + 0.4)
    output = output_peak * np.cos(2 * math.pi * F_IF * time) + 0.1 * output_peak * np.cos(2 * math.pi * F_LO * time)
    with open(path, "w") as handle:
        handle.write("time emf bbi\n")
        for row in zip(time, emf, output):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_case(folder):
    """Two phases, 0 and 180 degrees.

    F-node gain squared 300 at LO - IF and 100 at LO + IF. RF-side noise of
    300 source units at each sideband gives F_rf = 1 + 600 / 400 = 2.5, which
    a plain mean of the two sidebands (2 and 4) would read as 3. Baseband-side
    noise of 100 and 300 units at the two phases averages 200. The gain from
    4 mV of EMF to 40 mV out is 20 dB, so the switching gain squared is
    100 / 100 = 1 and F_baseband = 200 / (1 x 400) = 0.5. F = 3, or 4.7712 dB.
    A device counted on the wrong side moves F by 0.05 or more.
    """
    rf = {LNA: [200, 250], GATE_RESISTOR: [100, 50], SWITCH: [50, 50], ENABLE: [10, 10]}
    for phase in (0, 180):
        write_raw(os.path.join(folder, f"rf_{phase}.raw"), SIDEBANDS, rf, [300, 100])
    write_raw(os.path.join(folder, "bb_0.raw"), [F_IF], {SWITCH: [80], BUFFER: [20], GATE_RESISTOR: [500]}, [1])
    write_raw(os.path.join(folder, "bb_180.raw"), [F_IF], {SWITCH: [200], BUFFER: [100], LNA: [500]}, [1])
    write_gain(os.path.join(folder, "gain.txt"), 4e-3, 40e-3)


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    result = subprocess.run([sys.executable, SCRIPT, "gain.txt", "--flo", str(F_LO), "--fif", str(F_IF),
                             "--step", "180"], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


class EstimateTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="noise_dsb_")
        write_case(self.folder)

    def test_known_answer(self):
        print("noise_dsb: F_rf 2.5 and F_baseband 0.5 give 4.7712 dB")
        result, figures = run(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("estimate", result.stdout.lower())
        self.assertAlmostEqual(figures["f_rf"], 2.5, delta=1e-4)
        self.assertAlmostEqual(figures["nf_rf_db"], 10 * math.log10(2.5), delta=1e-3)
        self.assertAlmostEqual(figures["cg_emf_db"], 20.0, delta=0.01)
        self.assertAlmostEqual(figures["f_baseband"], 0.5, delta=0.005)
        self.assertAlmostEqual(figures["nf_dsb_est_db"], 4.7712, delta=0.01)

    def test_missing_phase_fails(self):
        print("noise_dsb: a missing phase fails")
        os.remove(os.path.join(self.folder, "bb_180.raw"))
        result, figures = run(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("bb_180.raw", result.stderr)
        self.assertNotIn("nf_dsb_est_db", figures)

    def test_missing_gain_fails(self):
        print("noise_dsb: a missing gain record fails")
        os.remove(os.path.join(self.folder, "gain.txt"))
        result, figures = run(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("gain.txt", result.stderr)
        self.assertNotIn("nf_dsb_est_db", figures)

    def test_garbled_raw_fails(self):
        print("noise_dsb: a noise plot with a word among its values fails")
        path = os.path.join(self.folder, "rf_180.raw")
        with open(path) as handle:
            lines = handle.read().splitlines()
        lines[-3] = "\tgarbage"
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        result, figures = run(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("rf_180.raw", result.stderr)
        self.assertNotIn("nf_dsb_est_db", figures)

    def test_truncated_raw_fails(self):
        print("noise_dsb: a noise plot cut short fails")
        path = os.path.join(self.folder, "bb_0.raw")
        with open(path) as handle:
            lines = handle.read().splitlines()
        with open(path, "w") as handle:
            handle.write("\n".join(lines[:-4]) + "\n")
        result, figures = run(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("nf_dsb_est_db", figures)

    def test_garbled_gain_fails(self):
        print("noise_dsb: a gain record with a word among its numbers fails")
        path = os.path.join(self.folder, "gain.txt")
        with open(path) as handle:
            lines = handle.read().splitlines()
        lines[100] = lines[100].split()[0] + " nothing 0"
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        result, figures = run(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("nf_dsb_est_db", figures)

    def test_wrong_frequency_fails(self):
        print("noise_dsb: a baseband plot at 250 MHz fails")
        write_raw(os.path.join(self.folder, "bb_0.raw"), [250e6], {SWITCH: [80], BUFFER: [20]}, [1])
        result, figures = run(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("nf_dsb_est_db", figures)


if __name__ == "__main__":
    unittest.main(verbosity=1)
