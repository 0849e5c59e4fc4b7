"""Tests of the bench measurements"""

import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

F_LO = 4492.8e6
F_IF = 50e6
F_RF = F_LO + F_IF


def write_table(names, columns):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(" ".join(names) + "\n")
    for row in zip(*columns):
        handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    handle.close()
    return handle.name


def chain_record(rf_peak, i_peak, q_peak, q_lag_deg, stop=100e-9):
    # Uneven steps, as a transient writes them
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(2e-12, 8e-12, size=int(stop / 5e-12)))
    time = np.append(time[time < stop], stop)
    rf = rf_peak * np.cos(2 * math.pi * F_RF * time + 0.3)
    bbi = i_peak * np.cos(2 * math.pi * F_IF * time) + 0.2 * i_peak * np.cos(2 * math.pi * F_LO * time)
    bbq = q_peak * np.cos(2 * math.pi * F_IF * time - math.radians(q_lag_deg))
    return write_table(["time", "rf", "bbi", "bbq"], [time, rf, bbi, bbq])


class ToneTest(unittest.TestCase):
    def test_amplitude_and_phase(self):
        print("tone: known amplitude and phase")
        time = np.linspace(0, 40e-9, 4001)
        value = 0.3 * np.cos(2 * math.pi * F_IF * time + 0.5)
        amplitude = measure.tone(time, value, F_IF, 2)
        self.assertAlmostEqual(abs(amplitude), 0.3, places=4)
        self.assertAlmostEqual(np.angle(amplitude), 0.5, places=3)

    def test_short_record_fails(self):
        print("tone: a record shorter than two periods fails")
        time = np.linspace(0, 30e-9, 301)
        with self.assertRaises(measure.MeasureError):
            measure.tone(time, np.zeros_like(time), F_IF, 2)


class ChainTest(unittest.TestCase):
    def figures(self, *record):
        return measure.chain_figures(measure.read_table(chain_record(*record)), F_RF, F_IF)

    def test_gain_known(self):
        print("chain: 10 mV in, 100 mV and 50 mV out, Q 90 degrees behind I")
        figures = self.figures(0.01, 0.1, 0.05, 90)
        self.assertAlmostEqual(figures["cg_i_db"], 20.0, delta=0.05)
        self.assertAlmostEqual(figures["cg_q_db"], 20 * math.log10(5), delta=0.05)
        self.assertAlmostEqual(figures["cg_db"], 20 * math.log10(5), delta=0.05)
        self.assertAlmostEqual(figures["iq_gain_err_db"], 20 * math.log10(2), delta=0.05)
        self.assertAlmostEqual(figures["iq_phase_err_deg"], 0.0, delta=0.1)

    def test_gain_error_both_orders(self):
        print("chain: gain error is the same whichever channel is larger")
        larger_i = self.figures(0.01, 0.1, 0.09, 90)
        larger_q = self.figures(0.01, 0.09, 0.1, 90)
        self.assertAlmostEqual(larger_i["iq_gain_err_db"], larger_q["iq_gain_err_db"], delta=0.01)
        self.assertAlmostEqual(larger_i["iq_gain_err_db"], 20 * math.log10(0.1 / 0.09), delta=0.02)
        self.assertAlmostEqual(larger_i["cg_db"], larger_q["cg_db"], delta=0.01)

    def test_phase_error_sign(self):
        print("chain: phase error both sides of 90 degrees, and swapped quadrature")
        self.assertAlmostEqual(self.figures(0.01, 0.1, 0.1, 93)["iq_phase_err_deg"], 3.0, delta=0.1)
        self.assertAlmostEqual(self.figures(0.01, 0.1, 0.1, 87)["iq_phase_err_deg"], 3.0, delta=0.1)
        self.assertAlmostEqual(self.figures(0.01, 0.1, 0.1, -90)["iq_phase_err_deg"], 180.0, delta=0.1)

    def test_unsettled_record_fails(self):
        print("chain: a record measured before 60 ns fails, one measured from 60 ns passes")
        with self.assertRaises(measure.MeasureError):
            self.figures(0.01, 0.1, 0.1, 90, 99e-9)
        self.assertAlmostEqual(self.figures(0.01, 0.1, 0.1, 90, 100e-9)["cg_db"], 20.0, delta=0.05)

    def test_settled_window_at_250_mhz(self):
        print("chain: two 250 MHz periods end at 68 ns and pass, at 28 ns they fail")
        measure.check_settled(np.linspace(0, 68e-9, 6801), 2 / 250e6)
        with self.assertRaises(measure.MeasureError):
            measure.check_settled(np.linspace(0, 28e-9, 2801), 2 / 250e6)

    def test_missing_column_fails(self):
        print("chain: a record without the Q output fails")
        time = np.linspace(0, 100e-9, 10001)
        path = write_table(["time", "rf", "bbi"], [time, np.cos(time), np.cos(time)])
        with self.assertRaises(measure.MeasureError):
            measure.chain_figures(measure.read_table(path), F_RF, F_IF)


def blocked_record(i_peak, q_peak, blocker_peak=0.0, stop=100e-9):
    """Chain record with a blocker at 5192.8 MHz at the port and its 700 MHz product at baseband"""
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(2e-12, 8e-12, size=int(stop / 5e-12)))
    time = np.append(time[time < stop], stop)
    product = 0.5 * blocker_peak * np.cos(2 * math.pi * 700e6 * time + 1.1)
    rf = 0.004 * np.cos(2 * math.pi * F_RF * time + 0.3) + blocker_peak * np.cos(2 * math.pi * 5192.8e6 * time)
    bbi = i_peak * np.cos(2 * math.pi * F_IF * time) + product
    bbq = q_peak * np.cos(2 * math.pi * F_IF * time - math.pi / 2) + product
    return write_table(["time", "rf", "bbi", "bbq"], [time, rf, bbi, bbq])


class DesenseTest(unittest.TestCase):
    def run_desense(self, reference, blocked):
        args = measure.argparse.Namespace(reference=reference, blocked=list(blocked), frf=F_RF, fif=F_IF)
        return measure.cmd_desense(args)

    def test_equal_records_read_zero(self):
        print("desense: equal records, and a 28 mV blocker with its 700 MHz product, read 0 dB")
        reference = blocked_record(0.16, 0.16)
        figures = self.run_desense(reference, [f"5192:{reference}"])
        self.assertAlmostEqual(figures["desense_db"], 0.0, places=9)
        # Linear interpolation of the 4.5 GHz port tone on steps of up to 8 ps reads it up to 0.03 dB low
        self.assertAlmostEqual(figures["cg_db"], 20 * math.log10(40), delta=0.04)
        figures = self.run_desense(reference, [f"5192:{blocked_record(0.16, 0.16, 0.028)}"])
        self.assertAlmostEqual(figures["desense_db"], 0.0, delta=0.005)

    def test_loss_sign(self):
        print("desense: I falls by 1 dB and Q rises by 0.5 dB, the loss reads +1 dB")
        reference = blocked_record(0.16, 0.16)
        blocked = blocked_record(0.16 * 10 ** (-1 / 20), 0.16 * 10 ** (0.5 / 20), 0.028)
        figures = self.run_desense(reference, [f"5192:{blocked}"])
        self.assertAlmostEqual(figures["loss_5192_i_db"], 1.0, delta=0.02)
        self.assertAlmostEqual(figures["loss_5192_q_db"], -0.5, delta=0.02)
        self.assertAlmostEqual(figures["desense_db"], 1.0, delta=0.02)

    def test_rise_does_not_win(self):
        print("desense: gains that rise by 2 dB and fall by 0.3 dB give a loss of 0.3 dB")
        reference = blocked_record(0.16, 0.16)
        blocked = blocked_record(0.16 * 10 ** (2 / 20), 0.16 * 10 ** (-0.3 / 20), 0.028)
        figures = self.run_desense(reference, [f"5192:{blocked}"])
        self.assertAlmostEqual(figures["loss_5192_i_db"], -2.0, delta=0.02)
        self.assertAlmostEqual(figures["desense_db"], 0.3, delta=0.02)

    def test_largest_loss_both_orders(self):
        print("desense: losses of 0.4 dB and 1.5 dB, the largest wins in either order and channel")
        reference = blocked_record(0.16, 0.16)
        small = blocked_record(0.16 * 10 ** (-0.4 / 20), 0.16, 0.028)
        large = blocked_record(0.16, 0.16 * 10 ** (-1.5 / 20), 0.028)
        for blocked in ([f"5192:{small}", f"5792:{large}"], [f"5192:{large}", f"5792:{small}"]):
            figures = self.run_desense(reference, blocked)
            self.assertAlmostEqual(figures["desense_db"], 1.5, delta=0.02)
        self.assertAlmostEqual(figures["loss_5192_q_db"], 1.5, delta=0.02)
        self.assertAlmostEqual(figures["loss_5792_i_db"], 0.4, delta=0.02)
        self.assertAlmostEqual(figures["loss_5792_q_db"], 0.0, delta=0.02)

    def test_bad_records_fail(self):
        print("desense: a missing, garbled or unnamed record, or none at all, fails")
        reference = blocked_record(0.16, 0.16)
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("time rf bbi bbq\n0 1 2 3\n1e-9 1 two 3\n2e-9 1 2 3\n")
        handle.close()
        cases = [("/nonexistent/reference.txt", [f"5192:{reference}"]),
                 (reference, ["5192:/nonexistent/blocker.txt"]),
                 (handle.name, [f"5192:{reference}"]),
                 (reference, [f"5192:{handle.name}"]),
                 (reference, [reference]),
                 (reference, [f"5192:{reference}", f"5192:{reference}"]),
                 (reference, [])]
        for reference_path, blocked in cases:
            with self.assertRaises(measure.MeasureError):
                self.run_desense(reference_path, blocked)

    def test_unsettled_records_fail(self):
        print("desense: a reference or a blocker record measured from 20 ns fails")
        settled = blocked_record(0.16, 0.16)
        early = blocked_record(0.16, 0.16, 0.028, stop=60e-9)
        for reference_path, blocked in ((early, [f"5192:{settled}"]), (settled, [f"5192:{early}"])):
            with self.assertRaises(measure.MeasureError):
                self.run_desense(reference_path, blocked)


class SettleTest(unittest.TestCase):
    def test_known_exponential(self):
        print("settle: tau 50 ns from a 100 ns release settles to 1 % at 100 + 50 ln 100 ns")
        time = np.linspace(0, 1.3e-6, 13001)
        tau = 50e-9
        value = np.where(time < 100e-9, 0.0, 1e-3 * (1 - np.exp(-(time - 100e-9) / tau)))
        settled = measure.settle_time(time, value, 1e-3, 0.01, 10e-9)
        self.assertAlmostEqual(settled, 100e-9 + tau * math.log(100), delta=6e-9)

    def test_falling_signal(self):
        print("settle: a signal falling to its final value")
        time = np.linspace(0, 1e-6, 10001)
        value = 1.0 + 0.5 * np.exp(-time / 100e-9)
        settled = measure.settle_time(time, value, 1.0, 0.01, 10e-9)
        self.assertAlmostEqual(settled, 100e-9 * math.log(50), delta=6e-9)

    def test_ripple_is_averaged(self):
        print("settle: LO ripple of 5 % is removed by the centred mean")
        time = np.linspace(0, 1e-6, 200001)
        value = 1.0 + 0.05 * np.sin(2 * math.pi * F_LO * time)
        window = 45 / F_LO
        self.assertLess(measure.settle_time(time, value, 1.0, 0.01, window), 20e-9)

    def test_unsettled_fails(self):
        print("settle: a signal 9 % off at the end fails")
        time = np.linspace(0, 1e-6, 10001)
        value = 1.0 - 0.09 * np.exp(-time / 500e-9)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, value, 1.0, 0.01, 10e-9)

    def test_dead_bias_against_live_final(self):
        print("settle: a record stuck near zero fails against a live final value")
        time = np.linspace(0, 1e-6, 10001)
        value = np.full_like(time, 1e-9)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, value, 100e-6, 0.01, 10e-9)


def wake_record(taus, names=("iref",), finals=(40e-6,), stuck=False):
    """Settled phase to 60 ns, power-down to a 1.1 us release, then an exponential rise"""
    time = np.linspace(0, 2.3e-6, 46001)
    columns = []
    for tau, final in zip(taus, finals):
        rise = 0.0 if stuck else final * (1 - np.exp(-np.clip(time - 1.1e-6, 0, None) / tau))
        columns.append(np.where(time <= 60e-9, final, np.where(time < 1.1e-6, 0.0, rise)))
    return write_table(["time", *names], [time, *[measure.running_integral(time, c) for c in columns]])


class WakeTest(unittest.TestCase):
    def run_settle(self, path, check=("iref:15e-6:100e-6",), ready=None):
        args = measure.argparse.Namespace(data=path, final_at=59e-9, release=1.1e-6, window=10.016e-9,
                                          tolerance=0.01, check=list(check), ready=ready)
        return measure.cmd_settle(args)

    def ready_file(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def test_ready_margin_known(self):
        print("wake: ready at 807 ns against settling at 100 ln 100 ns, margin of both signs")
        record = wake_record((100e-9,))
        figures = self.run_settle(record, ready=self.ready_file("t_ready_ns = 807\n"))
        self.assertAlmostEqual(figures["ready_margin_ns"], 807 - 100 * math.log(100), delta=6)
        figures = self.run_settle(record, ready=self.ready_file("t_ready_ns = 300\n"))
        self.assertAlmostEqual(figures["ready_margin_ns"], 300 - 100 * math.log(100), delta=6)
        self.assertLess(figures["ready_margin_ns"], 0)

    def test_ready_missing_or_garbled_fails(self):
        print("wake: a missing, empty, doubled or garbled ready record fails")
        record = wake_record((50e-9,))
        for ready in ("/nonexistent/ready.txt", self.ready_file(""),
                      self.ready_file("t_ready_ns = 807\nt_ready_ns = 808\n"),
                      self.ready_file("t_ready_ns = soon\n"), self.ready_file("t_ready_ns = nan\n")):
            with self.assertRaises(measure.MeasureError):
                self.run_settle(record, ready=ready)

    def test_known_settling(self):
        print("wake: tau 50 ns and 100 ns, the latest sets t_settle_ns")
        for order in ((50e-9, 100e-9), (100e-9, 50e-9)):
            figures = self.run_settle(wake_record(order, names=("iref", "cm_bb_i"), finals=(40e-6, 1.0)))
            self.assertAlmostEqual(figures["t_settle_ns"], 100 * math.log(100), delta=6)
            self.assertAlmostEqual(min(figures["t_iref_ns"], figures["t_cm_bb_i_ns"]), 50 * math.log(100), delta=6)

    def test_stuck_bias_fails(self):
        print("wake: a bias that never starts after the release fails")
        with self.assertRaises(measure.MeasureError):
            self.run_settle(wake_record((50e-9,), stuck=True))

    def test_dead_settled_phase_fails(self):
        print("wake: a settled phase outside the design range fails")
        with self.assertRaises(measure.MeasureError):
            self.run_settle(wake_record((50e-9,), finals=(1e-9,)))


def flat_record(name, level, stop=200e-9):
    time = np.linspace(0, stop, 2001)
    return write_table(["time", name], [time, np.full_like(time, level)])


class StartupTest(unittest.TestCase):
    def run_startup(self, final, cases):
        args = measure.argparse.Namespace(final=flat_record("iref", final),
                                          cases=[flat_record("iref", level) for level in cases],
                                          range="iref:50e-6:200e-6", tail=20e-9)
        return measure.cmd_startup(args)

    def test_worst_case_both_orders(self):
        print("startup: the worst of 0.5 % low and 2 % high is 2 %, in either order")
        for cases in ([99.5e-6, 102e-6], [102e-6, 99.5e-6]):
            self.assertAlmostEqual(self.run_startup(100e-6, cases)["iref_err_pct"], 2.0, places=6)

    def test_dead_case_is_large(self):
        print("startup: a case stuck in the zero state reads 100 %")
        self.assertAlmostEqual(self.run_startup(100e-6, [1e-9])["iref_err_pct"], 100.0, delta=0.01)

    def test_dead_final_fails(self):
        print("startup: a settled run outside the design range fails")
        with self.assertRaises(measure.MeasureError):
            self.run_startup(1e-9, [1e-9])

    def test_missing_case_fails(self):
        print("startup: a missing case record fails")
        args = measure.argparse.Namespace(final=flat_record("iref", 100e-6), cases=["/nonexistent/case.txt"],
                                          range="iref:50e-6:200e-6", tail=20e-9)
        with self.assertRaises(measure.MeasureError):
            measure.cmd_startup(args)


class RatioTest(unittest.TestCase):
    def test_half_is_minus_six(self):
        print("ratio: half the current at 4.5 GHz reads -6.02 dB, and +6.02 dB the other way round")
        time = np.cumsum(np.full(6000, 2e-12))
        gm = 1e-3 * np.cos(2 * math.pi * 4.5e9 * time) + 2e-3
        switches = 0.5e-3 * np.cos(2 * math.pi * 4.5e9 * time + 1.0) + 0.3e-3 * np.cos(2 * math.pi * 4.4928e9 * 2 * time)
        path = write_table(["time", "gm", "switches"], [time, gm, switches])
        args = measure.argparse.Namespace(data=[path], num="switches", den="gm", freq=4.5e9, span=10e-9,
                                          name="loss_db")
        self.assertAlmostEqual(measure.cmd_ratio(args)["loss_db"], -6.02, delta=0.05)
        args.num, args.den = "gm", "switches"
        self.assertAlmostEqual(measure.cmd_ratio(args)["loss_db"], 6.02, delta=0.05)


def noise_raw(m1, rf, total=None):
    """An ascii raw noise plot at two frequencies with an M1 and an Rf share"""
    names = ["frequency", "inoise_spectrum", "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8",
             "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8.id", "onoise_r.x1.xrf.rbody", "onoise_r.x1.xrf.rhead",
             "onoise_r.x1.xrf.rbody_thermal", "onoise_spectrum"]
    total = total if total is not None else math.sqrt(m1 + rf)
    points = [[4.2e9, 1e-9, math.sqrt(m1 / 2), math.sqrt(m1 / 2), math.sqrt(rf / 4), math.sqrt(rf / 4), 0.0, total / 2],
              [4.8e9, 2e-9, math.sqrt(m1), math.sqrt(m1), math.sqrt(rf / 2), math.sqrt(rf / 2), 0.0, total]]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", f"No. Variables: {len(names)}",
             "No. Points: 2", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(f" {index}\t{point[0]:.10e}")
        lines += [f"\t{value:.10e}" for value in point[1:]]
    handle = tempfile.NamedTemporaryFile("w", suffix=".raw", delete=False)
    handle.write("\n".join(lines) + "\n")
    handle.close()
    return handle.name


class NoiseTest(unittest.TestCase):
    def test_known_shares(self):
        print("noise: 0.75 from M1 and 0.25 from Rf's two parts, at the worst frequency")
        frequency, shares = measure.noise_shares(measure.read_ascii_raw(noise_raw(0.75, 0.25)))
        self.assertEqual(frequency, 4.8e9)
        self.assertAlmostEqual(shares["m.x1.xm1"], 0.75, places=6)
        self.assertAlmostEqual(shares["r.x1.xrf"], 0.25, places=6)

    def test_shares_must_add_up(self):
        print("noise: shares that do not add up to the total fail")
        with self.assertRaises(measure.MeasureError):
            measure.noise_shares(measure.read_ascii_raw(noise_raw(0.75, 0.25, total=2.0)))

    def test_garbled_raw_fails(self):
        print("noise: a file that is no raw file fails")
        handle = tempfile.NamedTemporaryFile("w", suffix=".raw", delete=False)
        handle.write("Title: test\nNo. Variables: two\n")
        handle.close()
        with self.assertRaises(measure.MeasureError):
            measure.read_ascii_raw(handle.name)


class CommandTest(unittest.TestCase):
    def run_main(self, argv):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = measure.main(argv)
        return code, out.getvalue(), err.getvalue()

    def test_missing_file_fails(self):
        print("command: a missing record fails")
        code, out, _ = self.run_main(["chain", "/nonexistent/record.txt", "--frf", str(F_RF), "--fif", str(F_IF)])
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_garbled_file_fails(self):
        print("command: a garbled record fails")
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("time rf bbi bbq\n0 1 2 3\n1e-9 1 two 3\n2e-9 1 2 3\n")
        handle.close()
        code, out, _ = self.run_main(["chain", handle.name, "--frf", str(F_RF), "--fif", str(F_IF)])
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_chain_prints_figures(self):
        print("command: chain prints every figure")
        code, out, _ = self.run_main(["chain", chain_record(0.01, 0.1, 0.1, 90), "--frf", str(F_RF),
                                      "--fif", str(F_IF)])
        self.assertEqual(code, 0)
        names = [line.split(" = ")[0] for line in out.splitlines()]
        self.assertEqual(names, ["cg_db", "cg_i_db", "cg_q_db", "iq_gain_err_db", "iq_phase_err_deg"])

    def test_desense_prints_figures(self):
        print("command: desense prints every figure, and fails with no output on a missing record")
        reference = blocked_record(0.16, 0.16)
        blocked = blocked_record(0.15, 0.16, 0.028)
        code, out, _ = self.run_main(["desense", reference, "--blocked", f"5192:{blocked}", "--blocked",
                                      f"5792:{reference}", "--frf", str(F_RF), "--fif", str(F_IF)])
        self.assertEqual(code, 0)
        names = [line.split(" = ")[0] for line in out.splitlines()]
        self.assertEqual(names, ["cg_db", "loss_5192_i_db", "loss_5192_q_db", "loss_5792_i_db", "loss_5792_q_db",
                                 "desense_db"])
        code, out, _ = self.run_main(["desense", reference, "--blocked", "5192:/nonexistent/blocker.txt",
                                      "--frf", str(F_RF), "--fif", str(F_IF)])
        self.assertEqual(code, 1)
        self.assertEqual(out, "")


if __name__ == "__main__":
    unittest.main(verbosity=1)
