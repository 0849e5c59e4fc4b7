"""Tests of the headroom report"""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import margins  # noqa: E402
from measure import MeasureError  # noqa: E402

TIME = np.linspace(0, 1e-9, 101)
ON = np.full_like(TIME, 1e-3)


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class GroupTest(unittest.TestCase):
    def test_groups(self):
        print("margins: unit copies, halves and numbered switches group, plain numbers do not")
        groups = margins.group_names({"xm2a", "xm2b", "xm1p", "xm1n", "xmip1", "xmip2", "xm9", "xm10", "xmtail"})
        self.assertEqual(groups["xm2a"], "m2")
        self.assertEqual(groups["xm2b"], "m2")
        self.assertEqual(groups["xm1p"], "m1")
        self.assertEqual(groups["xm1n"], "m1")
        self.assertEqual(groups["xmip1"], "mip")
        self.assertEqual(groups["xm9"], "m9")
        self.assertEqual(groups["xm10"], "m10")
        self.assertEqual(groups["xmtail"], "mtail")


class LeastTest(unittest.TestCase):
    def test_known_answer(self):
        print("margins: Vds of 0.5 V + 0.2 V cos over 1 ns and Vdsat of 0.1 V give 0.2 V at 0.5 ns, PMOS by magnitude")
        vds = 0.5 + 0.2 * np.cos(2 * math.pi * TIME / 1e-9)
        for sign in (1, -1):
            rows = [("mixer", "xmfp", sign * vds, sign * np.full_like(TIME, 0.1), sign * ON)]
            margin, device, moment = margins.least_margins(TIME, rows)[("mixer", "mfp")]
            self.assertAlmostEqual(margin, 0.2, places=9)
            self.assertEqual(device, "xmfp")
            self.assertAlmostEqual(moment, 0.5e-9, places=15)

    def test_least_in_both_orders(self):
        print("margins: the least of 0.3 V and 0.1 V is 0.1 V, in either order of devices and of time")
        ramp = np.linspace(0.3, 0.5, len(TIME))
        first = ("lna_core", "xm1p", ramp + 0.2, np.full_like(TIME, 0.2), ON)
        second = ("lna_core", "xm1n", -(ramp[::-1] + 0.3), np.full_like(TIME, -0.5), -ON)
        for rows in ([first, second], [second, first]):
            margin, device, moment = margins.least_margins(TIME, rows)[("lna_core", "m1")]
            self.assertAlmostEqual(margin, 0.1)
            self.assertEqual(device, "xm1n")
            self.assertEqual(moment, TIME[-1])
        margin, device, moment = margins.least_margins(TIME, [first])[("lna_core", "m1p")]
        self.assertAlmostEqual(margin, 0.3)
        self.assertEqual(moment, TIME[0])

    def test_points_without_current_are_left_out(self):
        print("margins: points under 1 uA are left out, and a device that never carries 1 uA is too")
        vds = np.full_like(TIME, 0.8)
        vds[10] = 0.05
        current = ON.copy()
        current[10] = 1e-9
        vds[20] = 0.4
        rows = [("bias", "xm1", vds, np.full_like(TIME, 0.1), current),
                ("bias", "xm16", np.zeros_like(TIME), np.full_like(TIME, 0.5), np.full_like(TIME, 1e-12))]
        least = margins.least_margins(TIME, rows)
        self.assertEqual(set(least), {("bias", "m1")})
        margin, device, moment = least[("bias", "m1")]
        self.assertAlmostEqual(margin, 0.3)
        self.assertEqual(moment, TIME[20])

    def test_negative_margin_is_kept(self):
        print("margins: a device in triode keeps its negative margin")
        rows = [("mixer", "xmdiv", np.full_like(TIME, -0.01), np.full_like(TIME, -0.6), -ON)]
        margin, _, _ = margins.least_margins(TIME, rows)[("mixer", "mdiv")]
        self.assertAlmostEqual(margin, -0.59)

    def test_short_series_fails(self):
        print("margins: a device with fewer values than time points fails")
        rows = [("bias", "xm1", np.full(5, 0.8), np.full(5, 0.1), np.full(5, 1e-3))]
        with self.assertRaises(ValueError):
            margins.least_margins(TIME, rows)


class ReadTest(unittest.TestCase):
    DEVICES = [("bias", "xdut.xbias.xm1", "nfet_01v8")]
    NAMES = [margins.vector("xdut.xbias.xm1", "nfet_01v8", parameter) for parameter in margins.PARAMETERS]

    def table_text(self, rows):
        return " time " + " ".join(self.NAMES) + "\n" + "".join(" ".join(row) + "\n" for row in rows)

    def test_read(self):
        print("margins: a wrdata file is read into device rows with cell and instance")
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "devices0.txt", self.table_text(
                [["0", "0.9", "0.1", "5e-3"], ["1e-12", "0.8", "0.1", "5e-3"], ["2e-12", "0.7", "0.1", "5e-3"]]))
            time, rows = margins.rows_from_tables([margins.read_table(path)], self.DEVICES)
        self.assertEqual(list(time), [0, 1e-12, 2e-12])
        cell, instance, vds, vdsat, current = rows[0]
        self.assertEqual((cell, instance), ("bias", "xm1"))
        self.assertEqual(list(vds), [0.9, 0.8, 0.7])
        self.assertEqual(list(current), [5e-3] * 3)

    def test_garbled_inputs_fail(self):
        print("margins: a missing value, a word, a nan or time running back fails")
        cases = [[["0", "0.9", "0.1", "5e-3"], ["1e-12", "0.8", "0.1"], ["2e-12", "0.7", "0.1", "5e-3"]],
                 [["0", "0.9", "0.1", "5e-3"], ["1e-12", "0.8", "x", "5e-3"], ["2e-12", "0.7", "0.1", "5e-3"]],
                 [["0", "0.9", "0.1", "5e-3"], ["1e-12", "nan", "0.1", "5e-3"], ["2e-12", "0.7", "0.1", "5e-3"]]]
        with tempfile.TemporaryDirectory() as folder:
            for rows in cases:
                path = write(folder, "devices0.txt", self.table_text(rows))
                with self.assertRaises(MeasureError):
                    margins.read_table(path)
            path = write(folder, "devices0.txt", self.table_text(
                [["0", "0.9", "0.1", "5e-3"], ["2e-12", "0.8", "0.1", "5e-3"], ["1e-12", "0.7", "0.1", "5e-3"]]))
            with self.assertRaises(ValueError):
                margins.rows_from_tables([margins.read_table(path)], self.DEVICES)

    def test_missing_column_fails(self):
        print("margins: a device without its id column fails")
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "devices0.txt", " time " + " ".join(self.NAMES[:2]) + "\n0 0.9 0.1\n1e-12 0.8 0.1\n")
            with self.assertRaises(ValueError):
                margins.rows_from_tables([margins.read_table(path)], self.DEVICES)

    def test_missing_file_fails(self):
        print("margins: a missing device file fails")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                margins.read_table(os.path.join(folder, "devices0.txt"))

    def test_no_time_axis_fails(self):
        print("margins: device files without a time column fail")
        with self.assertRaises(ValueError):
            margins.rows_from_tables([{"v": np.array([0.0, 1.0])}], [])

    def test_time_axes_must_agree(self):
        print("margins: device files on different time points fail")
        first = {"time": np.array([0, 1e-12])}
        second = {"time": np.array([0, 2e-12])}
        with self.assertRaises(ValueError):
            margins.rows_from_tables([first, second], [])


class BoundTest(unittest.TestCase):
    def test_met_and_missed(self):
        print("margins: the M7 bound of 0.15 V is met at 0.2 V and missed at 0.1 V, whatever else is listed")
        for margin, met in ((0.2, True), (0.1, False)):
            least = {("bias", "m7"): (margin, "xm7a", 0.0), ("bias", "m1"): (-0.3, "xm1", 0.0)}
            (cell, group, found, bound), = margins.check_bounds(least)
            self.assertEqual((cell, group, found, bound), ("bias", "m7", margin, 0.15))
            self.assertEqual(found >= bound, met)

    def test_missing_group_fails(self):
        print("margins: a bound on a group that carries no current fails")
        with self.assertRaises(ValueError):
            margins.check_bounds({("bias", "m6"): (0.4, "xm6a", 0.0)})

    def test_notes(self):
        print("margins: an intended negative margin is named, any other is flagged, a positive one is not")
        self.assertIn("intended", margins.note(("mixer", "mdiv"), -0.6))
        self.assertEqual(margins.note(("mixer", "mt"), -0.01), "out of saturation")
        self.assertEqual(margins.note(("mixer", "mdiv"), 0.1), "")


class DeckTest(unittest.TestCase):
    def test_blocker_level(self):
        print("margins: -30 dBm available from 100 ohm is 14.14 mV peak on each half source")
        self.assertAlmostEqual(margins.blocker_peak(), 14.142e-3, delta=0.001e-3)

    def test_window(self):
        print("margins: the window starts at 50 ns and spans two beat periods, 700 and 1300 MHz")
        self.assertGreaterEqual(margins.SETTLE, 50e-9)
        self.assertAlmostEqual(margins.stop_time(5192.8e6) - margins.SETTLE, 2 / 700e6, delta=1e-15)
        self.assertAlmostEqual(margins.stop_time(5792.8e6) - margins.SETTLE, 2 / 1300e6, delta=1e-15)


if __name__ == "__main__":
    unittest.main(verbosity=1)
