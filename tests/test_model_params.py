"""Tests of the model parameters and model figures"""

import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_params  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

F_LO = model_params.F_LO


def write_table(names, columns):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(" ".join(names) + "\n")
    for row in zip(*columns):
        handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    handle.close()
    return handle.name


def model_record(frequency, port, gain_i_db, gain_q_db, periods=2, step=50e-12):
    time = np.arange(round(periods / frequency / step) + 1) * step
    phase = 2 * math.pi * frequency * time
    return write_table(["time", "rf_i", "rf_q", "bb_i", "bb_q"],
                       [time, port * np.cos(phase), port * np.sin(phase),
                        port * 10 ** (gain_i_db / 20) * np.cos(phase),
                        port * 10 ** (gain_q_db / 20) * np.sin(phase)])


def chain_record(frequency, port, gain_i_db, gain_q_db, stop=60e-9):
    time = np.linspace(0, stop, int(stop / 4e-12) + 1)
    phase = 2 * math.pi * frequency * time
    rf = port * np.cos(2 * math.pi * (F_LO + frequency) * time)
    return write_table(["time", "rf", "bbi", "bbq"],
                       [time, rf, port * 10 ** (gain_i_db / 20) * np.cos(phase),
                        port * 10 ** (gain_q_db / 20) * np.sin(phase)])


class LnaFitTest(unittest.TestCase):
    def lna_table(self, response):
        frequency = F_LO + np.linspace(-250e6, 250e6, 11)
        gain = response(frequency - F_LO)
        port = np.full_like(frequency, 0.4)
        return read_table(write_table(["frequency", "lna_re", "lna_im", "port_re", "port_im"],
                                      [frequency, gain.real, gain.imag, port, 0 * port]))

    def test_known_section(self):
        print("lna: direct 4 - 2j plus 9j over a pole at 1.5 GHz + 0.8j GHz")
        pole = 1.5e9 + 0.8e9j
        fit = model_params.lna_fit(self.lna_table(lambda f: (4 - 2j) + 9j / (1 + 1j * f / pole)))
        self.assertAlmostEqual(fit["lna_direct_re"], 4, delta=1e-3)
        self.assertAlmostEqual(fit["lna_direct_im"], -2, delta=1e-3)
        self.assertAlmostEqual(fit["lna_resonant_re"], 0, delta=1e-3)
        self.assertAlmostEqual(fit["lna_resonant_im"], 9, delta=1e-3)
        self.assertAlmostEqual(fit["lna_pole_hz"] / 1.5e9, 1, delta=1e-4)
        self.assertAlmostEqual(fit["lna_pole_imag_hz"] / 0.8e9, 1, delta=1e-4)
        self.assertAlmostEqual(fit["lna_gain_db"], 20 * math.log10(abs(4 + 7j)), delta=1e-4)
        self.assertAlmostEqual(fit["port_gain"], 0.4, places=6)

    def test_unstable_fails(self):
        print("lna: a gain whose fit needs a pole in the right half-plane fails")
        with self.assertRaises(MeasureError):
            model_params.lna_fit(self.lna_table(lambda f: 10 / (1 + 1j * f / -2e9)))


class OnePoleTest(unittest.TestCase):
    def test_known_pole(self):
        print("one pole: gain 3 and pole 400 MHz through 50 and 250 MHz")
        gain = lambda f: 3 / math.sqrt(1 + (f / 400e6) ** 2)  # noqa: E731
        fitted, pole = model_params.one_pole(50e6, gain(50e6), 250e6, gain(250e6))
        self.assertAlmostEqual(fitted, 3, places=6)
        self.assertAlmostEqual(pole / 400e6, 1, places=6)

    def test_rising_fails(self):
        print("one pole: gain rising with frequency fails")
        with self.assertRaises(MeasureError):
            model_params.one_pole(50e6, 1.0, 250e6, 1.1)


class CompressionTest(unittest.TestCase):
    def test_known_iip3(self):
        print("compression: cubic chain with A_iip3 = 30 mV at the port")
        time = np.arange(0, 115e-9 + 1e-12, 2e-12)
        levels = np.select([time <= 40e-9, time <= 65e-9, time <= 90e-9], [2e-3, 10e-3, 15e-3], 20e-3)
        gain = 40 * (1 - levels ** 2 / 0.03 ** 2)
        rf = levels * np.cos(2 * math.pi * (F_LO + 50e6) * time)
        phase = 2 * math.pi * 50e6 * time
        table = read_table(write_table(["time", "rf", "bbi", "bbq"],
                                       [time, rf, gain * levels * np.cos(phase), gain * levels * np.sin(phase)]))
        fit = model_params.compression_fit(table)
        self.assertAlmostEqual(fit["iip3_port_v"] / 0.03, 1, delta=0.005)
        self.assertAlmostEqual(fit["compression_top_db"], 20 * math.log10(1 - (20 / 30) ** 2), delta=0.02)


class EnableTest(unittest.TestCase):
    def test_known_settling(self):
        print("enable: bias settles with tau 20 ns, the RF branches with tau 60 ns")
        time = np.arange(0, 1e-6, 0.2e-9)
        bias_step = np.where(time < 20e-9, 0, 1 - np.exp(-(time - 20e-9) / 20e-9))
        rf_step = np.where(time < 270e-9, 0, 1 - np.exp(-(time - 270e-9) / 60e-9))
        bias = 0.4e-3 * bias_step
        lna, mix, bb = 10e-3 * rf_step, 5e-3 * rf_step, 2e-3 * rf_step
        idd = 1e-7 + bias + lna + mix + bb
        table = read_table(write_table(["time", "idd", "bias", "lna", "mix", "bb", "bb_cm"],
                                       [time, idd, bias, lna, mix, bb, 1.0 * rf_step]))
        fit = model_params.enable_fit(table)
        self.assertAlmostEqual(fit["t_bias_s"], 20e-9 * math.log(100), delta=3e-9)
        self.assertAlmostEqual(fit["t_rf_s"], 60e-9 * math.log(100), delta=3e-9)
        self.assertAlmostEqual(fit["idd_off_a"], 1e-7, delta=1e-9)
        self.assertAlmostEqual(fit["idd_bias_a"] / 0.4e-3, 1, delta=0.01)
        self.assertAlmostEqual(fit["idd_active_a"] / 17.4e-3, 1, delta=0.001)


class NoiseTest(unittest.TestCase):
    def test_known_density(self):
        print("noise: 3.01 dB doubles the source's noise at a matched port")
        density = model_params.noise_density(10 * math.log10(2), 0.5)
        self.assertAlmostEqual(density, math.sqrt(4 * 1.380649e-23 * 290 * 100) * 0.5, delta=1e-13)


class GainErrorTest(unittest.TestCase):
    def test_both_signs(self):
        print("gain error: model above and below the transistors, in either channel")
        self.assertAlmostEqual(model_params.gain_error({"i": 30.4, "q": 30.0}, {"i": 30.0, "q": 30.1}), 0.4)
        self.assertAlmostEqual(model_params.gain_error({"i": 29.6, "q": 30.0}, {"i": 30.0, "q": 30.1}), 0.4)
        self.assertAlmostEqual(model_params.gain_error({"i": 30.0, "q": 29.3}, {"i": 30.0, "q": 30.0}), 0.7)
        self.assertAlmostEqual(model_params.gain_error({"i": 30.0, "q": 30.7}, {"i": 30.0, "q": 30.0}), 0.7)

    def test_model_gain_known(self):
        print("model gain: 2 mV in, 31 dB on I and 30 dB on Q")
        gain = model_params.model_gain(read_table(model_record(50e6, 2e-3, 31.0, 30.0)), 50e6)
        self.assertAlmostEqual(gain["i"], 31.0, delta=0.01)
        self.assertAlmostEqual(gain["q"], 30.0, delta=0.01)


class CommandTest(unittest.TestCase):
    def run_main(self, argv):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = model_params.main(argv)
        return code, out.getvalue(), err.getvalue()

    def compare(self, model_if250):
        return self.run_main(["compare", "--model-if50", model_record(50e6, 2e-3, 32.0, 32.2),
                              "--model-if250", model_if250,
                              "--chain-if50", chain_record(50e6, 2e-3, 32.3, 32.0),
                              "--chain-if250", chain_record(250e6, 2e-3, 30.0, 30.0, stop=28e-9)])

    def test_compare_known(self):
        print("compare: 0.3 dB below on I at 50 MHz, 0.5 dB above on Q at 250 MHz")
        code, out, _ = self.compare(model_record(250e6, 2e-3, 30.1, 30.5))
        self.assertEqual(code, 0)
        figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
        self.assertAlmostEqual(figures["cg_err_if50_db"], 0.3, delta=0.02)
        self.assertAlmostEqual(figures["cg_err_if250_db"], 0.5, delta=0.02)

    def test_missing_record_fails(self):
        print("compare: a missing model record fails")
        code, out, _ = self.compare("/nonexistent/model_if250.txt")
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_garbled_record_fails(self):
        print("compare: a garbled model record fails")
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("time rf_i rf_q bb_i bb_q\n0 1 0 2 0\n1e-9 1 x 2 0\n2e-9 1 0 2 0\n")
        handle.close()
        code, out, _ = self.compare(handle.name)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_model_iip3_known(self):
        print("iip3: cubic envelope with A_iip3 = 40 mV, tones at 2 mV, port half the EMF")
        step = 50e-12
        time = np.arange(round(100e-9 / step) + 1) * step
        envelope = 2e-3 * (np.exp(2j * math.pi * 50e6 * time) + np.exp(2j * math.pi * 60e6 * time))
        output = 20 * envelope * (1 - np.abs(envelope) ** 2 / 0.04 ** 2)
        data = write_table(["time", "rf_i", "rf_q", "bb_i", "bb_q"],
                           [time, envelope.real, envelope.imag, output.real, output.imag])
        frequency = F_LO + np.linspace(-250e6, 250e6, 11)
        response = 12 / (1 + 1j * (frequency - F_LO) / 2e9)
        lna = write_table(["frequency", "lna_re", "lna_im", "port_re", "port_im"],
                          [frequency, response.real, response.imag, 0 * frequency + 0.5, 0 * frequency])
        code, out, _ = self.run_main(["iip3", data, "--lna", lna])
        self.assertEqual(code, 0)
        figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
        # The lower tone is compressed by 3 (2/40)^2, so the extrapolation reads 0.4 % low
        self.assertAlmostEqual(figures["iip3_port_v"] / 0.04, 1, delta=0.01)
        self.assertAlmostEqual(figures["iip3_dbm"], 10 * math.log10(0.08 ** 2 / 800 * 1e3), delta=0.1)


if __name__ == "__main__":
    unittest.main(verbosity=1)
