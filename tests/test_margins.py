"""Tests of the headroom report"""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import margins  # noqa: E402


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
    def test_least_in_both_orders(self):
        print("margins: the least of 0.3 V and 0.1 V is 0.1 V, in either order, PMOS by magnitude")
        rows = [("lna_core", "xm1p", 0.5, 0.2, 1e-3), ("lna_core", "xm1n", -0.4, -0.3, -1e-3)]
        for order in (rows, rows[::-1]):
            margin, device = margins.least_margins(order)[("lna_core", "m1")]
            self.assertAlmostEqual(margin, 0.1)
            self.assertEqual(device, "xm1n")

    def test_off_devices_are_left_out(self):
        print("margins: a device carrying under 1 uA is left out")
        rows = [("bias", "xm16", 0.0, 0.5, 1e-12), ("bias", "xm1", 0.8, 0.1, 40e-6)]
        self.assertEqual(set(margins.least_margins(rows)), {("bias", "m1")})


class ParseTest(unittest.TestCase):
    def test_garbled_line_fails(self):
        print("margins: a garbled device line fails")
        with self.assertRaises(ValueError):
            margins.parse("device bias xdut.xbias.xm1 0.8 0.1\n")

    def test_no_device_fails(self):
        print("margins: ngspice output without devices fails")
        with self.assertRaises(ValueError):
            margins.parse("Error: no such vector\n")

    def test_parse(self):
        print("margins: a device line is read with its cell and instance")
        rows = margins.parse("device lna_core xdut.xlna.xcore.xm1p 0.9 0.1 5e-3\n")
        self.assertEqual(rows, [("lna_core", "xm1p", 0.9, 0.1, 5e-3)])


if __name__ == "__main__":
    unittest.main(verbosity=1)
