"""Sign of MOSFET drain currents in ngspice"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DECK = os.path.join(ROOT, "tests", "cases", "mos_current_sign.spice")
NAMES = ("pmos_id", "nmos_id", "fold_id", "gm_id", "switch_i")


def run_deck(corner="tt"):
    """Run the sign deck with the kit's models and return its printed values"""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    if not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A")):
        raise RuntimeError("PDK_ROOT holds no sky130A")
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    with tempfile.TemporaryDirectory() as folder:
        header = subprocess.run([os.path.join(ROOT, "benches", "header.sh"), corner], check=True,
                                capture_output=True, text=True).stdout
        with open(os.path.join(folder, "run.spice"), "w") as handle:
            handle.write("\n".join([lines[0], header] + lines[1:]) + "\n")

        # Bin multi-finger devices by their finger width, as sign-off runs do
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set ngbehavior=hsa\nset num_threads=1\n")
        run = subprocess.run(["ngspice", "-b", "run.spice"], capture_output=True, text=True, cwd=folder)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{run.stdout[-1500:]}{run.stderr[-1500:]}")
    return parse(run.stdout)


def parse(output):
    values = {}
    for line in output.splitlines():
        name, equals, text = line.partition(" = ")
        if equals and name in NAMES:
            values[name] = float(text)
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    return values


class ParseTest(unittest.TestCase):
    def test_missing_value_fails(self):
        print("current sign: output without switch_i fails")
        with self.assertRaises(ValueError):
            parse("pmos_id = 2e-4\nnmos_id = 1e-4\nfold_id = 1e-4\ngm_id = 1e-4\n")

    def test_garbled_value_fails(self):
        print("current sign: a value that is not a number fails")
        with self.assertRaises(ValueError):
            parse("pmos_id = 2e-4\nnmos_id = 1e-4\nfold_id = 1e-4\ngm_id = 1e-4\nswitch_i = nan(x\n")


class SignTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("current sign: running tests/cases/mos_current_sign.spice at tt")
        cls.values = run_deck()

    def test_pmos_positive_source_to_drain(self):
        print("current sign: a PMOS diode carrying 200 uA from source to drain reads +200 uA over m=4")
        self.assertAlmostEqual(self.values["pmos_id"] / 200e-6, 1, delta=1e-3)

    def test_nmos_positive_drain_to_source(self):
        print("current sign: an NMOS diode carrying 100 uA from drain to source reads +100 uA")
        self.assertAlmostEqual(self.values["nmos_id"] / 100e-6, 1, delta=1e-3)

    def test_switch_current_is_difference(self):
        print("current sign: folding current minus gm current equals the current leaving the F node")
        switch = self.values["switch_i"]
        self.assertGreater(switch, 20e-6)
        difference = self.values["fold_id"] - self.values["gm_id"]
        self.assertAlmostEqual(difference / switch, 1, delta=1e-3)


if __name__ == "__main__":
    unittest.main(verbosity=1)
