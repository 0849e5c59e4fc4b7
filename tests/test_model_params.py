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


def chain_record(frequency, port, gain_i_db, gain_q_db, stop=100e-9, lead_deg=90.0):
    time = np.linspace(0, stop, int(stop / 4e-12) + 1)
    phase = 2 * math.pi * frequency * time
    rf = port * np.cos(2 * math.pi * (F_LO + frequency) * time)
    return write_table(["time", "rf", "bbi", "bbq"],
                       [time, rf, port * 10 ** (gain_i_db / 20) * np.cos(phase),
                        port * 10 ** (gain_q_db / 20) * np.cos(phase - math.radians(lead_deg))])


def iq_record(gain_db, lead_deg, names=("bbi", "bbq"), stop=60e-9):
    """I and Q at 50 MHz IF, Q scaled by gain_db and lagging I by lead_deg"""
    time = np.linspace(0, stop, int(stop / 10e-12) + 1)
    phase = 2 * math.pi * 50e6 * time
    return write_table(["time", *names],
                       [time, 0.01 * np.cos(phase),
                        0.01 * 10 ** (gain_db / 20) * np.cos(phase - math.radians(lead_deg))])


def two_tone_record(emf, iip3_dbm, stop=160e-9, drift=0.0, lo=0.0):
    """Transistor two-tone record whose lower third-order product gives iip3_dbm for tones of emf each

    drift adds a settling offset of that many times the tone, with a 100 ns time constant, and lo
    an LO feedthrough of that many times the tone.
    """
    iip3_emf = math.sqrt(8 * 100 * 1e-3 * 10 ** (iip3_dbm / 10))
    product = (emf / iip3_emf) ** 2
    time = np.linspace(0, stop, int(stop / 5e-12) + 1)
    out = (np.cos(2 * math.pi * 50e6 * time) + np.cos(2 * math.pi * 60e6 * time)
           + product * np.cos(2 * math.pi * 40e6 * time) + drift * np.exp(-time / 100e-9)
           + lo * np.cos(2 * math.pi * F_LO * time + 0.7))
    rf = emf / 2 * (np.cos(2 * math.pi * (F_LO + 50e6) * time) + np.cos(2 * math.pi * (F_LO + 60e6) * time))
    return write_table(["time", "rf", "bbi", "bbq"], [time, rf, out, out])


def headroom_record(margins, currents=None, start=0.0, stop=200e-9):
    """Device record with a constant Vds - Vdsat for each device, PMOS signs"""
    time = np.linspace(start, stop, 201)
    names, columns = ["time"], [time]
    for index, margin in enumerate(margins):
        device = f"@m.xdut.xmixer.xm{index}.msky130_fd_pr__pfet_01v8"
        current = 1e-3 if currents is None else currents[index]
        names += [device + "[vds]", device + "[vdsat]", device + "[id]"]
        columns += [-(0.2 + margin) + 0 * time, -0.2 + 0 * time, current + 0 * time]
    return read_table(write_table(names, columns))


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


def mixer_record(stop):
    """LNA output with tones at 50 and 250 MHz IF, I and Q through a gain of 0.8 and a 500 MHz pole"""
    time = np.linspace(0, stop, int(stop / 2e-12) + 1)
    lna, bbi, bbq = 0 * time, 0 * time, 0 * time
    for frequency in (50e6, 250e6):
        response = 0.8 / (1 + 1j * frequency / 500e6)
        lna = lna + 0.01 * np.cos(2 * math.pi * (F_LO + frequency) * time)
        phase = 2 * math.pi * frequency * time + np.angle(response)
        bbi = bbi + 0.01 * abs(response) * np.cos(phase)
        bbq = bbq + 0.01 * abs(response) * np.sin(phase)
    return read_table(write_table(["time", "lna", "bbi", "bbq"], [time, lna, bbi, bbq]))


class MixerFitTest(unittest.TestCase):
    def test_known_gain_and_pole(self):
        print("mixer: gain 0.8 and pole 500 MHz from a record measured from 60 to 100 ns")
        fit = model_params.mixer_fit(mixer_record(100e-9))
        for channel in ("i", "q"):
            self.assertAlmostEqual(fit[f"{channel}_gain"], 0.8, delta=0.01)
            self.assertAlmostEqual(fit[f"{channel}_pole_hz"] / 500e6, 1, delta=0.03)

    def test_unsettled_record_fails(self):
        print("mixer: a record measured from 20 ns fails")
        with self.assertRaises(MeasureError):
            model_params.mixer_fit(mixer_record(60e-9))


class CompressionTest(unittest.TestCase):
    def compression_table(self, turn=0.0, size=1.0):
        """Cubic chain with A_iip3 = 30 mV; turn sets the angle of its third-order term, 0 for compression,
        and size 0 leaves the gain flat"""
        ends = model_params.COMPRESSION_ENDS
        time = np.arange(0, ends[-1] + 1e-12, 2e-12)
        levels = np.select([time <= ends[0], time <= ends[1], time <= ends[2]], [2e-3, 10e-3, 15e-3], 20e-3)
        gain = 40 * (1 - size * np.exp(1j * turn) * levels ** 2 / 0.03 ** 2)
        rf = levels * np.cos(2 * math.pi * (F_LO + 50e6) * time)
        phase = 2 * math.pi * 50e6 * time + np.angle(gain)
        return read_table(write_table(["time", "rf", "bbi", "bbq"],
                                      [time, rf, np.abs(gain) * levels * np.cos(phase),
                                       np.abs(gain) * levels * np.sin(phase)]))

    def test_turning_gain(self):
        print("compression: a third-order term turned by 60 degrees gives 30 mV from the complex gain")
        fit = model_params.compression_fit(self.compression_table(math.radians(60)), headroom_record([0.3]))
        self.assertAlmostEqual(fit["iip3_port_v"] / 0.03, 1, delta=0.005)
        self.assertAlmostEqual(fit["compression_top_deg"], math.degrees(np.angle(1 - np.exp(1j * math.pi / 3) * 4 / 9)),
                               delta=0.05)

    def test_expansion_gives_size(self):
        print("compression: a gain that rises with level gives the size of its term, 30 mV, one that stays fails")
        fit = model_params.compression_fit(self.compression_table(math.pi), headroom_record([0.3]))
        self.assertAlmostEqual(fit["iip3_port_v"] / 0.03, 1, delta=0.01)
        self.assertGreater(fit["compression_top_db"], 0)
        with self.assertRaises(MeasureError):
            model_params.compression_fit(self.compression_table(size=0.0), headroom_record([0.3]))

    def test_known_iip3(self):
        print("compression: cubic chain with A_iip3 = 30 mV at the port, 0.12 V of headroom left")
        fit = model_params.compression_fit(self.compression_table(), headroom_record([0.3, 0.12, 0.2]))
        self.assertAlmostEqual(fit["iip3_port_v"] / 0.03, 1, delta=0.005)
        self.assertAlmostEqual(fit["compression_top_db"], 20 * math.log10(1 - (20 / 30) ** 2), delta=0.02)
        self.assertAlmostEqual(fit["compression_headroom_v"], 0.12, places=9)
        self.assertEqual(fit["compression_headroom_device"], "xdut.xmixer.xm1")

    def test_out_of_headroom_fails(self):
        print("compression: a device out of saturation at the top level fails the fit")
        with self.assertRaises(MeasureError):
            model_params.compression_fit(self.compression_table(), headroom_record([0.3, -0.01]))

    def test_headroom_record_before_top_fails(self):
        print("compression: a headroom record that ends before the top level fails")
        with self.assertRaises(MeasureError):
            model_params.compression_fit(self.compression_table(), headroom_record([0.3], stop=100e-9))


class HeadroomTest(unittest.TestCase):
    def test_least_in_both_orders(self):
        print("headroom: the least of 0.25 V and 0.05 V, in either order")
        for margins, device in (([0.25, 0.05], "xdut.xmixer.xm1"), ([0.05, 0.25], "xdut.xmixer.xm0")):
            margin, where = model_params.least_headroom(headroom_record(margins), 50e-9, 150e-9)
            self.assertAlmostEqual(margin, 0.05, places=9)
            self.assertEqual(where, device)

    def test_device_without_current_ignored(self):
        print("headroom: a device carrying less than 1 uA does not count")
        margin, _ = model_params.least_headroom(headroom_record([0.25, -0.3], [1e-3, 1e-7]), 50e-9, 150e-9)
        self.assertAlmostEqual(margin, 0.25, places=9)

    def test_only_the_window_counts(self):
        print("headroom: a dip before the window does not count")
        table = headroom_record([0.25])
        vds = "@m.xdut.xmixer.xm0.msky130_fd_pr__pfet_01v8[vds]"
        table[vds] = np.where(table["time"] < 40e-9, -0.1, table[vds])
        margin, _ = model_params.least_headroom(table, 50e-9, 150e-9)
        self.assertAlmostEqual(margin, 0.25, places=9)

    def test_no_device_fails(self):
        print("headroom: a record without devices or without a device's vdsat fails")
        with self.assertRaises(MeasureError):
            model_params.least_headroom(headroom_record([]), 50e-9, 150e-9)
        table = headroom_record([0.25])
        del table["@m.xdut.xmixer.xm0.msky130_fd_pr__pfet_01v8[vdsat]"]
        with self.assertRaises(MeasureError):
            model_params.least_headroom(table, 50e-9, 150e-9)


class IqTest(unittest.TestCase):
    def test_balance_known(self):
        print("iq: Q 0.3 dB above I and lagging it by 90.5 degrees, then 0.3 dB below and by 89.5")
        gain, phase = model_params.iq_balance(read_table(iq_record(0.3, 90.5)), "bbi", "bbq", 1)
        self.assertAlmostEqual(gain, 0.3, delta=1e-3)
        self.assertAlmostEqual(phase, 0.5, delta=1e-3)
        gain, phase = model_params.iq_balance(read_table(iq_record(-0.3, 89.5)), "bbi", "bbq", 1)
        self.assertAlmostEqual(gain, -0.3, delta=1e-3)
        self.assertAlmostEqual(phase, -0.5, delta=1e-3)

    def test_drift_free_tone_known(self):
        print("iq: 10 mV at 50 MHz, 25 degrees, on an offset of 10 mV still settling by 2 mV with tau 30 ns")
        time = np.linspace(0, 80e-9, 8001)
        value = (0.01 * np.cos(2 * math.pi * 50e6 * time + math.radians(25))
                 + 0.01 + 0.002 * np.exp(-time / 30e-9))
        amplitude = model_params.drift_free_tone(time, value, 50e6, 1)
        self.assertAlmostEqual(abs(amplitude) / 0.01, 1, delta=2e-3)
        self.assertAlmostEqual(math.degrees(np.angle(amplitude)), 25, delta=0.1)

    def test_drift_free_balance_known(self):
        print("iq: Q 0.05 dB below I and lagging it by 90.1 degrees, both outputs drifting")
        time = np.linspace(0, 80e-9, 8001)
        phase = 2 * math.pi * 50e6 * time
        drift = 0.004 * np.exp(-time / 40e-9)
        table = {"time": time, "bbi": 0.02 * np.cos(phase) - drift,
                 "bbq": 0.02 * 10 ** (-0.05 / 20) * np.cos(phase - math.radians(90.1)) + 0.5 * drift}
        gain, phase_error = model_params.iq_balance(table, "bbi", "bbq", 1, model_params.drift_free_tone)
        self.assertAlmostEqual(gain, -0.05, delta=2e-3)
        self.assertAlmostEqual(phase_error, 0.1, delta=0.01)

    def test_drift_free_tone_short_record_fails(self):
        print("iq: a record shorter than one period fails")
        time = np.linspace(0, 15e-9, 1501)
        with self.assertRaises(MeasureError):
            model_params.drift_free_tone(time, np.cos(2 * math.pi * 50e6 * time), 50e6, 1)

    def test_fit_reproduces_balance(self):
        print("iq: the fitted Q gain and phase give back 0.02 dB and -0.07 degree through unequal poles")
        params = {"i_gain": 0.95, "i_pole_hz": 450e6, "q_pole_hz": 470e6}
        fit = model_params.iq_fit(params, 0.02, -0.07)
        f = model_params.IQ_IF
        i_channel = params["i_gain"] / (1 + 1j * f / params["i_pole_hz"])
        q_channel = (fit["q_gain"] * np.exp(-1j * math.radians(90 + fit["q_phase_deg"]))
                     / (1 + 1j * f / params["q_pole_hz"]))
        self.assertAlmostEqual(20 * math.log10(abs(q_channel / i_channel)), 0.02, delta=1e-9)
        self.assertAlmostEqual(math.degrees(np.angle(i_channel / q_channel)) - 90, -0.07, delta=1e-9)

    def test_fit_equal_poles(self):
        print("iq: with equal poles the fit is the balance itself")
        fit = model_params.iq_fit({"i_gain": 2.0, "i_pole_hz": 4e8, "q_pole_hz": 4e8}, 0.1, 0.3)
        self.assertAlmostEqual(fit["q_gain"], 2.0 * 10 ** (0.1 / 20), places=12)
        self.assertAlmostEqual(fit["q_phase_deg"], 0.3, places=12)

    def test_spread_known(self):
        print("iq: four samples 0.04 dB and 0.2 degree about the nominal part in each direction")
        nominal = (0.01, -0.05)
        samples = [(0.05, 0.15), (-0.03, -0.25), (0.05, -0.25), (-0.03, 0.15)]
        gain, phase = model_params.iq_spread(nominal, samples)
        self.assertAlmostEqual(gain, 0.04, places=12)
        self.assertAlmostEqual(phase, 0.2, places=12)

    def test_spread_about_nominal(self):
        print("iq: samples offset together by 0.1 dB spread by 0.1 dB about the nominal part")
        gain, phase = model_params.iq_spread((0.0, 0.0), [(0.1, 0.01), (0.1, -0.01)])
        self.assertAlmostEqual(gain, 0.1, places=12)
        self.assertAlmostEqual(phase, 0.01, places=12)

    def test_spread_needs_distinct_samples(self):
        print("iq: one sample, two identical samples or a sample equal to the nominal part fail")
        with self.assertRaises(MeasureError):
            model_params.iq_spread((0.0, 0.0), [(0.1, 0.1)])
        with self.assertRaises(MeasureError):
            model_params.iq_spread((0.0, 0.0), [(0.1, 0.1), (0.1, 0.1)])
        with self.assertRaises(MeasureError):
            model_params.iq_spread((0.0, 0.0), [(0.1, 0.1), (0.0, 0.0)])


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
                              "--chain-if250", chain_record(250e6, 2e-3, 30.0, 30.0, stop=68e-9)])

    def test_compare_known(self):
        print("compare: 0.3 dB below on I at 50 MHz, 0.5 dB above on Q at 250 MHz")
        code, out, _ = self.compare(model_record(250e6, 2e-3, 30.1, 30.5))
        self.assertEqual(code, 0)
        figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
        self.assertAlmostEqual(figures["cg_err_if50_db"], 0.3, delta=0.02)
        # The RF window holds 37.9 periods at 250 MHz IF, so the port tone reads up to 0.03 dB off
        self.assertAlmostEqual(figures["cg_err_if250_db"], 0.5, delta=0.04)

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

    def iq(self, model, chain):
        code, out, _ = self.run_main(["iq", "--model", model, "--chain", chain])
        figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
        return code, figures

    def test_iq_known(self):
        print("iq: model 0.02 dB and 0.05 degree, chain -0.01 dB and -0.02 degree, then the other way round")
        model = iq_record(0.02, 90.05, names=("bb_i", "bb_q"), stop=40e-9)
        chain = chain_record(50e6, 2e-3, 24.0, 23.99, lead_deg=89.98)
        code, figures = self.iq(model, chain)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["iq_gain_model_db"], 0.02, delta=1e-3)
        self.assertAlmostEqual(figures["iq_gain_chain_db"], -0.01, delta=1e-3)
        self.assertAlmostEqual(figures["iq_gain_fit_err_db"], 0.03, delta=1e-3)
        self.assertAlmostEqual(figures["iq_phase_model_deg"], 0.05, delta=1e-3)
        self.assertAlmostEqual(figures["iq_phase_chain_deg"], -0.02, delta=1e-3)
        self.assertAlmostEqual(figures["iq_phase_fit_err_deg"], 0.07, delta=1e-3)
        code, figures = self.iq(iq_record(-0.01, 89.98, names=("bb_i", "bb_q"), stop=40e-9),
                                chain_record(50e6, 2e-3, 24.0, 24.02, lead_deg=90.05))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["iq_gain_fit_err_db"], 0.03, delta=1e-3)
        self.assertAlmostEqual(figures["iq_phase_fit_err_deg"], 0.07, delta=1e-3)

    def test_iq_missing_or_garbled_fails(self):
        print("iq: a missing chain record or a garbled model record fails")
        model = iq_record(0.0, 90.0, names=("bb_i", "bb_q"), stop=40e-9)
        code, figures = self.iq(model, "/nonexistent/chain_if50.txt")
        self.assertEqual((code, figures), (1, {}))
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("time bb_i bb_q\n0 1 0\n1e-9 1 nan\n2e-9 1 0\n")
        handle.close()
        code, figures = self.iq(handle.name, chain_record(50e6, 2e-3, 24.0, 24.0))
        self.assertEqual((code, figures), (1, {}))

    def model_two_tone(self):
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
        return data, lna

    def iip3(self, chain, emf):
        data, lna = self.model_two_tone()
        code, out, _ = self.run_main(["iip3", data, "--lna", lna, "--chain", *chain,
                                      "--emf", *(f"{value}" for value in emf)])
        return code, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}

    def test_model_iip3_known(self):
        print("iip3: cubic envelope with A_iip3 = 40 mV, tones at 2 mV, port half the EMF, chain at -10 and -11 dBm")
        model_dbm = 10 * math.log10(0.08 ** 2 / 800 * 1e3)
        code, figures = self.iip3([two_tone_record(5.03e-3, -10.0), two_tone_record(15.9e-3, -11.0)],
                                  [5.03e-3, 15.9e-3])
        self.assertEqual(code, 0)
        # The lower tone is compressed by 3 (2/40)^2, so the extrapolation reads 0.4 % low
        self.assertAlmostEqual(figures["iip3_port_v"] / 0.04, 1, delta=0.01)
        self.assertAlmostEqual(figures["iip3_dbm"], model_dbm, delta=0.1)
        self.assertAlmostEqual(figures["chain_iip3_i_dbm_1"], -10.0, delta=0.01)
        self.assertAlmostEqual(figures["chain_iip3_q_dbm_2"], -11.0, delta=0.01)
        self.assertAlmostEqual(figures["iip3_chain_dbm"], -11.0, delta=0.01)
        self.assertAlmostEqual(figures["iip3_err_db"], abs(figures["iip3_dbm"] - figures["iip3_chain_dbm"]), delta=1e-4)
        self.assertNotIn("chain_iip3_dbm", figures)

    def test_chain_iip3_lower_level_in_either_order(self):
        print("iip3: the chain's lower figure is taken whichever level holds it")
        for first, second in ((-12.0, -9.0), (-9.0, -12.0)):
            code, figures = self.iip3([two_tone_record(5.03e-3, first), two_tone_record(15.9e-3, second)],
                                      [5.03e-3, 15.9e-3])
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["iip3_chain_dbm"], -12.0, delta=0.01)
            self.assertAlmostEqual(figures["iip3_err_db"], abs(figures["iip3_dbm"] - figures["iip3_chain_dbm"]),
                                   delta=1e-4)

    def test_model_above_and_below_chain(self):
        print("iip3: the error is the size of the difference, model above or below the chain")
        model_dbm = 10 * math.log10(0.08 ** 2 / 800 * 1e3)
        for offset in (0.7, -0.7):
            chain_dbm = model_dbm + offset
            code, figures = self.iip3([two_tone_record(5.03e-3, chain_dbm)], [5.03e-3])
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["iip3_err_db"], 0.7, delta=0.1)

    def test_drift_is_not_a_product(self):
        print("iip3: an offset of 0.02 of a tone settling with tau 100 ns leaves -10 dBm within 0.1 dB")
        # A plain transform of the same record reads -11.4 dBm
        plain = model_params.chain_iip3([two_tone_record(5.03e-3, -10.0)], [5.03e-3], 50e6, 60e6)
        drifting = model_params.chain_iip3([two_tone_record(5.03e-3, -10.0, drift=0.02)], [5.03e-3], 50e6, 60e6)
        self.assertAlmostEqual(plain["iip3_dbm"], -10.0, delta=0.01)
        self.assertAlmostEqual(drifting["iip3_dbm"], -10.0, delta=0.1)

    def test_lo_is_not_a_product(self):
        print("iip3: an LO at the outputs of 0.2 of a tone leaves -8 dBm within 0.1 dB")
        # Without the average over one LO period the same record reads -7.5 dBm
        figures = model_params.chain_iip3([two_tone_record(5.03e-3, -8.0, lo=0.2)], [5.03e-3], 50e6, 60e6)
        self.assertAlmostEqual(figures["iip3_dbm"], -8.0, delta=0.1)

    def test_unsettled_records_fail(self):
        print("iip3 and iq: a transistor record measured before 60 ns fails")
        code, figures = self.iip3([two_tone_record(5.03e-3, -10.0, stop=150e-9)], [5.03e-3])
        self.assertEqual((code, figures), (1, {}))
        code, figures = self.iq(iq_record(0.0, 90.0, names=("bb_i", "bb_q"), stop=40e-9),
                                chain_record(50e6, 2e-3, 24.0, 24.0, stop=60e-9))
        self.assertEqual((code, figures), (1, {}))

    def test_chain_iip3_mismatched_levels_fail(self):
        print("iip3: two chain records for one level, or a missing chain record, fail")
        code, figures = self.iip3([two_tone_record(5.03e-3, -10.0), two_tone_record(15.9e-3, -10.0)], [5.03e-3])
        self.assertEqual((code, figures), (1, {}))
        code, figures = self.iip3(["/nonexistent/two_tone_5.03e-3.txt"], [5.03e-3])
        self.assertEqual((code, figures), (1, {}))


if __name__ == "__main__":
    unittest.main(verbosity=1)
