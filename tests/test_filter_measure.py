"""Tests of the filter bench measurements"""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import filter_measure as measure  # noqa: E402

FREQ = np.logspace(6, 9, 151)


def temporary(text, suffix=".txt"):
    handle = tempfile.NamedTemporaryFile("w", suffix=suffix, delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def write_table(names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    return temporary("\n".join(lines) + "\n")


def write_raw(vectors):
    """ngspice ascii raw file of one plot, the first vector being the scale"""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: test", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    return temporary("\n".join(lines) + "\n", ".raw")


def chebyshev(freq, edge, ripple_db=0.1, order=5):
    """Magnitude of an all-pole Chebyshev low-pass with its ripple edge at edge"""
    epsilon = math.sqrt(10 ** (ripple_db / 10) - 1)
    x = freq / edge
    inside = np.cos(order * np.arccos(np.clip(x, -1, 1)))
    outside = np.cosh(order * np.arccosh(np.maximum(x, 1)))
    polynomial = np.where(x <= 1, inside, outside)
    return 1 / np.sqrt(1 + (epsilon * polynomial) ** 2)


def response_record(edge, transimpedance=2000.0, gain=1.25):
    output = transimpedance * chebyshev(FREQ, edge)
    return write_table(["frequency", "output", "node1"], [FREQ, output, np.full_like(FREQ, transimpedance / gain)])


class RippleTest(unittest.TestCase):
    def test_prototype_edge(self):
        print("ripple: a 0.1 dB Chebyshev with its edge at 270 MHz reads 270 MHz, and 135 MHz reads 135 MHz")
        self.assertAlmostEqual(measure.ripple_bandwidth(FREQ, chebyshev(FREQ, 270e6)) / 1e6, 270, delta=0.3)
        self.assertAlmostEqual(measure.ripple_bandwidth(FREQ, chebyshev(FREQ, 135e6)) / 1e6, 135, delta=0.15)

    def test_level_and_uneven_ripple(self):
        print("ripple: the gain level does not matter, and 0.5 dB of ripple moves the edge by its -3 dB point")
        self.assertAlmostEqual(measure.ripple_bandwidth(FREQ, 37 * chebyshev(FREQ, 270e6)) / 1e6, 270, delta=0.3)
        uneven = measure.ripple_bandwidth(FREQ, chebyshev(FREQ, 250e6, ripple_db=0.5))
        epsilon = math.sqrt(10 ** 0.05 - 1)
        corner = 250e6 * math.cosh(math.acosh(math.sqrt(10 ** 0.3 - 1) / epsilon) / 5)
        self.assertAlmostEqual(uneven, corner / measure.EDGE_RATIO, delta=0.3e6)
        self.assertLess(uneven, 250e6)

    def test_no_fall_fails(self):
        print("ripple: a flat response, or one with a zero, fails")
        with self.assertRaises(measure.MeasureError):
            measure.ripple_bandwidth(FREQ, np.ones_like(FREQ))
        with self.assertRaises(measure.MeasureError):
            measure.ripple_bandwidth(FREQ, np.where(FREQ > 5e8, 0.0, 1.0))

    def test_response_figures(self):
        print("response: 0.1 dB of ripple in 1 to 250 MHz at a 300 MHz edge, stopband and 1.94 dB of gain")
        figures = measure.response_figures(measure.read_table(response_record(300e6)))
        self.assertAlmostEqual(figures["flatness_db"], 0.1, delta=0.005)
        epsilon = math.sqrt(10 ** 0.01 - 1)
        stop = 10 * math.log10(1 + (epsilon * math.cosh(5 * math.acosh(700 / 300))) ** 2)
        self.assertAlmostEqual(figures["stop_700_db"], stop, delta=0.05)
        self.assertAlmostEqual(figures["gain_db"], 20 * math.log10(1.25), delta=0.01)
        self.assertAlmostEqual(figures["ripple_bw_hz"] / 1e6, 300, delta=0.3)

    def test_droop_reads_as_flatness(self):
        print("flatness: a 0.8 dB droop or rise at 250 MHz reads 0.8 dB")
        for sign in (-1, 1):
            level = sign * 0.8 * np.clip(np.log(FREQ / 1e6) / np.log(250), 0, 1) + 3.0
            self.assertAlmostEqual(measure.flatness(FREQ, level, (1e6, 250e6)), 0.8, delta=0.001)


class SearchTest(unittest.TestCase):
    def family(self, codes=32, top=470e6, slope=0.06):
        return [top / (1 + slope * code) for code in range(codes)]

    def test_nearest_code(self):
        print("search: the code nearest 270 MHz wins from either side")
        bandwidths = self.family()
        nearest = int(np.argmin([abs(value - 270e6) for value in bandwidths]))
        self.assertEqual(measure.pick_code(bandwidths), nearest)
        bandwidths[nearest + 1] = 270.1e6
        self.assertEqual(measure.pick_code(bandwidths), nearest + 1)
        bandwidths[nearest + 1] = 280e6
        bandwidths[nearest] = 269.9e6
        self.assertEqual(measure.pick_code(bandwidths), nearest)

    def test_rising_family(self):
        print("search: a family that rises with the code is searched as well")
        bandwidths = self.family()[::-1]
        self.assertEqual(measure.pick_code(bandwidths), 31 - measure.pick_code(self.family()))

    def test_no_bracket_fails(self):
        print("search: every code above, or every code below 270 MHz, fails")
        with self.assertRaises(measure.MeasureError):
            measure.pick_code(self.family(top=1e9, slope=0.01))
        with self.assertRaises(measure.MeasureError):
            measure.pick_code(self.family(top=266e6))
        with self.assertRaises(measure.MeasureError):
            measure.pick_code(self.family(codes=31))
        bandwidths = self.family()
        bandwidths[5] = math.nan
        with self.assertRaises(measure.MeasureError):
            measure.pick_code(bandwidths)

    def run_search(self, edges, report="trim"):
        folder = tempfile.mkdtemp()
        for code, edge in enumerate(edges):
            os.rename(response_record(edge), os.path.join(folder, f"search_{code}.txt"))
        args = measure.argparse.Namespace(records=os.path.join(folder, "search_{code}.txt"), target=270e6,
                                          code_file=os.path.join(folder, "code.spice"), report=report)
        return folder, measure.cmd_search(args)

    def test_search_records(self):
        print("search: 32 synthetic records give code 11, its edge error, the reset code's edge and the code file")
        edges = [400e6 - 11.5e6 * code for code in range(32)]
        folder, figures = self.run_search(edges)
        self.assertEqual(figures["code"], 11)
        self.assertAlmostEqual(figures["ripple_bw_mhz"], 273.5, delta=0.3)
        self.assertAlmostEqual(figures["edge_err_pct"], 3.5 / 270 * 100, delta=0.15)
        self.assertAlmostEqual(figures["reset_bw_mhz"], 216, delta=0.3)
        self.assertEqual(figures["code_margin"], 11)
        self.assertAlmostEqual(figures["gain_db"], 20 * math.log10(1.25), delta=0.01)
        with open(os.path.join(folder, "code.spice")) as handle:
            self.assertIn(".param code=11", handle.read())

    def test_margin_near_top(self):
        print("search: a code of 29 leaves a margin of 2")
        edges = [560e6 - 10e6 * code for code in range(32)]
        self.assertEqual(self.run_search(edges)[1]["code_margin"], 2)

    def test_missing_or_garbled_record_fails(self):
        print("search: a missing or garbled record fails")
        folder, _ = self.run_search([400e6 - 11.5e6 * code for code in range(32)])
        os.remove(os.path.join(folder, "search_7.txt"))
        args = measure.argparse.Namespace(records=os.path.join(folder, "search_{code}.txt"), target=270e6,
                                          code_file=None, report="code")
        with self.assertRaises(measure.MeasureError):
            measure.cmd_search(args)
        with open(os.path.join(folder, "search_7.txt"), "w") as handle:
            handle.write("frequency output node1\n1e6 2000 1600\n2e6 two 1600\n3e6 2000 1600\n")
        with self.assertRaises(measure.MeasureError):
            measure.cmd_search(args)


def two_tone_record(amplitude, iip3, gain=1.2, extra=(0.0, 0.0), stop=140e-9):
    """Cubic output y = g (x - 4 x^3 / (3 iip3^2)), with extra products at 40 and 70 MHz"""
    time = np.linspace(0, stop, 7001)
    node1 = amplitude * (np.cos(2 * math.pi * 50e6 * time) + np.cos(2 * math.pi * 60e6 * time))
    output = gain * (node1 - 4 * node1 ** 3 / (3 * iip3 ** 2))
    output += extra[0] * np.cos(2 * math.pi * 40e6 * time) + extra[1] * np.cos(2 * math.pi * 70e6 * time)
    return write_table(["time", "node1", "output"], [time, node1, output])


class TwoToneTest(unittest.TestCase):
    def run_two_tone(self, records, start=40e-9, stop=140e-9):
        args = measure.argparse.Namespace(records=records, f1=50e6, f2=60e6, start=start, stop=stop, spread=10.0)
        return measure.cmd_two_tone(args)

    def test_known_iip3(self):
        print("two-tone: a cubic with an IIP3 of 2.5 V reads 2.5 V, and one of 1.25 V reads 1.25 V")
        figures = self.run_two_tone([two_tone_record(0.03, 2.5), two_tone_record(0.095, 2.5)])
        self.assertAlmostEqual(figures["iip3_v"], 2.5, delta=0.01)
        figures = self.run_two_tone([two_tone_record(0.015, 1.25), two_tone_record(0.0475, 1.25)])
        self.assertAlmostEqual(figures["iip3_v"], 1.25, delta=0.01)

    def test_worse_product_and_level_win(self):
        print("two-tone: the stronger product and the worse level win in either order")
        # A product added in phase with the cubic's own lowers that product's IIP3
        base = two_tone_record(0.1, 2.5)
        product = 1.2 * 3 / 4 * 4 / (3 * 2.5 ** 2) * 0.03 ** 3
        expected = 0.03 * math.sqrt(1.2 * 0.03 / (product + 40e-6))
        low = self.run_two_tone([base, two_tone_record(0.03, 2.5, extra=(-40e-6, 0))])["iip3_v"]
        high = self.run_two_tone([two_tone_record(0.03, 2.5, extra=(0, -40e-6)), base])["iip3_v"]
        self.assertAlmostEqual(low, expected, delta=0.01)
        self.assertAlmostEqual(high, expected, delta=0.01)
        worse = two_tone_record(0.03, 2.0)
        self.assertAlmostEqual(self.run_two_tone([base, worse])["iip3_v"], 2.0, delta=0.01)
        self.assertAlmostEqual(self.run_two_tone([worse, base])["iip3_v"], 2.0, delta=0.01)

    def test_bad_input_fails(self):
        print("two-tone: a broken window, one level, levels 6 dB apart, a missing column or file fails")
        record, loud = two_tone_record(0.03, 2.5), two_tone_record(0.1, 2.5)
        cases = [dict(records=[record, loud], start=40e-9, stop=135e-9),
                 dict(records=[record, loud], start=40e-9, stop=150e-9),
                 dict(records=[record]),
                 dict(records=[record, two_tone_record(0.06, 2.5)]),
                 dict(records=[record, "/nonexistent/two_tone.txt"])]
        for case in cases:
            with self.assertRaises(measure.MeasureError):
                self.run_two_tone(**case)
        time = np.linspace(0, 140e-9, 1001)
        missing = write_table(["time", "node1"], [time, np.cos(time)])
        with self.assertRaises(measure.MeasureError):
            self.run_two_tone([missing, missing])


FILTER_A = "onoise.m.xdut.xi.xf1.xmnp.msky130_fd_pr__nfet_01v8_lvt"
FILTER_B = "onoise_r.xdut.xi.xbias.xrgp.rbody"
SOURCE = "onoise_r.xrmip.rbody"


def noise_files(gain=2.0, filter_nv=20.0, source_nv=30.0, rise=False, transfer_freq=None):
    """Filter devices A and B in a 3:1 power split, and the source's resistor"""
    freq = np.logspace(6, 9, 151)
    shape = np.sqrt(freq / 1e6) if rise else np.ones_like(freq)
    filter_power = (filter_nv * 1e-9 * shape) ** 2
    vectors = {"frequency": freq, "inoise_spectrum": np.ones_like(freq),
               FILTER_A: np.sqrt(0.75 * filter_power), FILTER_A + ".id": np.sqrt(0.75 * filter_power),
               FILTER_B: np.sqrt(0.25 * filter_power), FILTER_B + "_thermal": np.sqrt(0.25 * filter_power),
               SOURCE: np.full_like(freq, source_nv * 1e-9)}
    vectors["onoise_spectrum"] = np.sqrt(filter_power + (source_nv * 1e-9) ** 2)
    scale = freq if transfer_freq is None else transfer_freq
    transfer = write_table(["frequency", "output", "node1"], [scale, np.full_like(freq, 2000 * gain),
                                                              np.full_like(freq, 2000.0)])
    return write_raw(vectors), transfer


class NoiseTest(unittest.TestCase):
    def figures(self, raw, transfer):
        return measure.noise_figures(measure.read_raw(raw), measure.read_table(transfer), (1e6, 250e6), "xdut.")

    def test_known_density(self):
        print("noise: 20 nV at the output behind a gain of 2 reads 10 nV at node 1, the source left out")
        figures = self.figures(*noise_files())
        self.assertAlmostEqual(figures["noise_nv"], 10.0, delta=0.01)
        self.assertAlmostEqual(figures["noise_all_nv"], math.sqrt(400 + 900) / 2, delta=0.01)
        self.assertAlmostEqual(figures["shares"]["xdut.xi.xf1"], 0.75, delta=0.001)
        self.assertAlmostEqual(figures["shares"]["xdut.xi.xbias"], 0.25, delta=0.001)
        self.assertEqual(len(figures["shares"]), 2)

    def test_power_average(self):
        print("noise: a density rising as sqrt(f) averages as a power, and its worst is at 250 MHz")
        figures = self.figures(*noise_files(gain=1.0, rise=True))
        expected = 20 * math.sqrt((250e6 ** 2 - 1e6 ** 2) / 2 / 1e6 / (250e6 - 1e6))
        self.assertAlmostEqual(figures["noise_nv"], expected, delta=0.01 * expected)
        self.assertAlmostEqual(figures["worst_hz"] / 1e6, 250, delta=12)

    def test_bad_input_fails(self):
        print("noise: a missing or garbled plot, differing sweeps, or a plot without the filter fails")
        raw, transfer = noise_files()
        cases = [("/nonexistent/noise.raw", transfer), (raw, "/nonexistent/transfer.txt"),
                 (temporary("No. Variables: 3\nNo. Points: 2\nVariables:\nValues:\n"), transfer),
                 noise_files(transfer_freq=np.logspace(6, 9, 151) * 1.01)]
        for case in cases:
            with self.assertRaises(measure.MeasureError):
                self.figures(*case)
        with self.assertRaises(measure.MeasureError):
            measure.noise_figures(measure.read_raw(raw), measure.read_table(transfer), (1e6, 250e6), "xfilter.")
        with self.assertRaises(measure.MeasureError):
            measure.noise_figures(measure.read_raw(raw), measure.read_table(transfer), (1e6, 2e9), "xdut.")

    def test_shares_must_add_up(self):
        print("noise: device noise that does not add up to the total fails")
        raw, transfer = noise_files()
        plot = measure.read_raw(raw)
        plot["onoise_spectrum"] = plot["onoise_spectrum"] * 1.5
        with self.assertRaises(measure.MeasureError):
            measure.noise_figures(plot, measure.read_table(transfer), (1e6, 250e6), "xdut.")


NETLIST = """* test filter
.subckt filter_channel inp inn outp outn fc4 fc3 fc2 fc1 fc0 settle vf vss
xbias inp inn gp gn n2p n2n outp outn settle vf vss filter_bias
xin gn gp n1p n1n vf vss filter_gm
xf n1n n1p n2p n2n vf
+ vss filter_gm
xn1 n1p n1n fc4 fc3 fc2 fc1 fc0 vf vss filter_node1
.ends filter_channel
.subckt filter inip inin outip outin inqp inqn outqp outqn fc4 fc3 fc2 fc1 fc0 rf_on settle vdd vss
xheader rf_on rail vdd vss filter_header
xi inip inin outip outin fc4 fc3 fc2 fc1 fc0 settle rail vss filter_channel
xq inqp inqn outqp outqn fc4 fc3 fc2 fc1 fc0 settle rail vss filter_channel
.ends filter
"""


class ProbeTest(unittest.TestCase):
    def test_ammeters(self):
        print("probe: an ammeter on every rail pin, in the channel and at the filter level")
        text, currents, rail = measure.probe_netlist(NETLIST)
        self.assertEqual(rail, "v(xdut.rail)")
        self.assertIn("i(v.xdut.xi.vprobe_references_xbias_9)", currents)
        self.assertIn("i(v.xdut.xq.vprobe_arrays_xf_4)", currents)
        self.assertIn("i(v.xdut.vprobe_header_xheader_1)", currents)
        self.assertIn("i(v.xdut.vprobe_header_xheader_2)", currents)
        self.assertEqual(len(currents), 2 + 2 * 4)
        self.assertIn("xf n1n n1p n2p n2n vf_vprobe_arrays_xf_4 vss filter_gm", text)
        self.assertIn("vprobe_arrays_xf_4 vf vf_vprobe_arrays_xf_4 0", text)
        self.assertIn("xi inip inin outip outin fc4 fc3 fc2 fc1 fc0 settle rail vss filter_channel", text)
        self.assertEqual(text.count(".subckt"), 2)
        self.assertEqual(text.count(".ends"), 2)

    def test_settle_nets(self):
        print("probe: the channels' own nets, their outputs and the rail are settled")
        nets = measure.settle_nets(NETLIST)
        for net in ("xdut.xi.gp", "xdut.xi.n1n", "xdut.xq.n2p", "outip", "outqn", "xdut.rail"):
            self.assertIn(net, nets)
        for net in ("inip", "xdut.xi.inp", "xdut.xi.vf", "xdut.xi.fc4", "xdut.xi.settle", "xdut.vdd"):
            self.assertNotIn(net, nets)
        self.assertEqual(len(nets), 2 * 8 + 1)

    def test_broken_netlist_fails(self):
        print("probe: a missing subcircuit, a wrong port count or an open subcircuit fails")
        cases = [NETLIST.replace("filter_channel inp inn", "filter_chan inp inn"),
                 NETLIST.replace("settle vf vss\nxbias", "settle vf\nxbias"),
                 NETLIST.replace(".ends filter\n", ""),
                 NETLIST.replace("settle rail vss filter_channel\nxq", "settle vf vss filter_channel\nxq")]
        for text in cases:
            with self.assertRaises(measure.MeasureError):
                measure.probe_netlist(text)
        for text in cases[:3]:
            with self.assertRaises(measure.MeasureError):
                measure.settle_nets(text)


def supply_raw(total=2.4e-3, arrays=(1.1e-3, 1.1e-3), references=(0.05e-3, 0.05e-3), drop=0.03):
    time = np.linspace(0, 60e-9, 601)
    ripple = 1 + 0.01 * np.sin(2 * math.pi * 100e6 * time)
    vectors = {"time": time, "i(vfilt)": total * ripple, "v(vdd_filt)": np.full_like(time, 1.8),
               "v(xdut.vf)": np.full_like(time, 1.8 - drop),
               "v(bbip)": np.full_like(time, 1.13), "v(bbin)": np.full_like(time, 1.09),
               "i(v.xdut.vprobe_header_xheader_2)": total * ripple}
    for name, value in zip(("xi", "xq"), arrays):
        vectors[f"i(v.xdut.{name}.vprobe_arrays_xf1_4)"] = np.full_like(time, value / 2)
        vectors[f"i(v.xdut.{name}.vprobe_arrays_xn1_7)"] = np.full_like(time, value / 2)
    for name, value in zip(("xi", "xq"), references):
        vectors[f"i(v.xdut.{name}.vprobe_references_xbias_9)"] = np.full_like(time, value)
    return write_raw(vectors)


class SupplyTest(unittest.TestCase):
    def test_known_split(self):
        print("supply: 2.4 mA split into 2.2 mA of arrays and 0.1 mA of references, 30 mV across the header, 1.11 V out")
        figures = measure.supply_figures(measure.read_raw(supply_raw()), 20e-9, 60e-9)
        self.assertAlmostEqual(figures["idd_ma"], 2.4, delta=0.003)
        self.assertAlmostEqual(figures["arrays_ma"], 2.2, delta=1e-6)
        self.assertAlmostEqual(figures["references_ma"], 0.1, delta=1e-6)
        self.assertAlmostEqual(figures["rest_ma"], 0.1, delta=0.003)
        self.assertAlmostEqual(figures["header_drop_mv"], 30, delta=1e-6)
        self.assertAlmostEqual(figures["bb_cm_v"], 1.11, delta=1e-6)

    def test_unequal_channels(self):
        print("supply: channels of 1.5 and 0.7 mA add up in either order")
        for arrays in ((1.5e-3, 0.7e-3), (0.7e-3, 1.5e-3)):
            figures = measure.supply_figures(measure.read_raw(supply_raw(arrays=arrays)), 20e-9, 60e-9)
            self.assertAlmostEqual(figures["arrays_ma"], 2.2, delta=1e-6)

    def test_bad_input_fails(self):
        print("supply: a missing file, a missing ammeter or a window outside the record fails")
        with self.assertRaises(measure.MeasureError):
            measure.read_raw("/nonexistent/supply.raw")
        plot = measure.read_raw(supply_raw())
        with self.assertRaises(measure.MeasureError):
            measure.supply_figures(plot, 20e-9, 80e-9)
        del plot["i(vfilt)"]
        with self.assertRaises(measure.MeasureError):
            measure.supply_figures(plot, 20e-9, 60e-9)
        plot = {name: value for name, value in measure.read_raw(supply_raw()).items() if "arrays" not in name}
        with self.assertRaises(measure.MeasureError):
            measure.supply_figures(plot, 20e-9, 60e-9)


def settle_raws(taus=(40e-9, 40e-9), finals=(0.9, 0.45), leakage=2e-9, current=2e-3, start=None, offset=0.0,
                branch_tau=20e-9, branch_final=40e-6, branch_offset=0.0):
    """Held run at the finals; power-up with rf_on at 350 ns, each output rising from zero and one branch current"""
    held_time = np.linspace(0, 100e-9, 201)
    held = {"time": held_time, "v(rf_on)": np.full_like(held_time, 1.8), "i(vfilt)": np.full_like(held_time, current)}
    time = np.linspace(0, 1.1e-6, 2201)
    rf_on = 1.8 * np.clip((time - 349.5e-9) / 1e-9, 0, 1)
    powerup = {"time": time, "v(rf_on)": rf_on, "i(vfilt)": np.where(time < 350e-9, leakage, current)}

    def rise(tau):
        return 1 - np.exp(-np.clip(time - 350e-9, 0, None) / tau) if tau else np.zeros_like(time)

    for index, (tau, final) in enumerate(zip(taus, finals)):
        held[f"v(bb{index})"] = np.full_like(held_time, final)
        powerup[f"v(bb{index})"] = (final + offset) * rise(tau)
    branch = "i(v.xdut.xi.vprobe_arrays_xf1_4)"
    held[branch] = np.full_like(held_time, branch_final)
    powerup[branch] = (branch_final + branch_offset) * rise(branch_tau)
    return write_raw(held), write_raw(powerup)


class SettleTest(unittest.TestCase):
    def figures(self, held, powerup, floor=0.1):
        return measure.settle_figures(measure.read_raw(held), measure.read_raw(powerup), 1.8, 0.01, 10e-9,
                                      (20e-9, 100e-9), (0.2e-3, 10e-3), floor)

    def test_known_settling(self):
        print("settle: tau 40 ns settles to 1 % at 40 ln 100 ns after rf_on, 2 nA of leakage reads 0.002 uA")
        figures = self.figures(*settle_raws())
        self.assertAlmostEqual(figures["settle_ns"], 40 * math.log(100), delta=1.0)
        self.assertAlmostEqual(figures["pd_ua"], 0.002, delta=1e-6)

    def test_slowest_signal_wins(self):
        print("settle: the slower of 20 and 70 ns outputs wins in either order, and a slow branch current wins over both")
        for taus in ((20e-9, 70e-9), (70e-9, 20e-9)):
            figures = self.figures(*settle_raws(taus=taus))
            self.assertAlmostEqual(figures["settle_ns"], 70 * math.log(100), delta=1.0)
        figures = self.figures(*settle_raws(taus=(20e-9, 30e-9), branch_tau=90e-9))
        self.assertAlmostEqual(figures["settle_ns"], 90 * math.log(100), delta=1.0)

    def test_floor_near_ground(self):
        print("settle: an output that settles at 20 mV is held to 1 mV, a branch current of 0.2 uA to 10 nA")
        figures = self.figures(*settle_raws(taus=(10e-9, 40e-9), finals=(0.9, 0.02)))
        self.assertAlmostEqual(figures["settle_ns"], 40 * math.log(20), delta=1.0)
        figures = self.figures(*settle_raws(taus=(10e-9, 10e-9), branch_tau=40e-9, branch_final=0.2e-6))
        self.assertAlmostEqual(figures["settle_ns"], 40 * math.log(20), delta=1.0)

    def test_dead_or_wrong_filter_reads_whole_record(self):
        print("settle: an output that never starts, or settles elsewhere, and a branch current 2 % off read 750 ns")
        for case in (settle_raws(taus=(40e-9, 0)), settle_raws(offset=0.05), settle_raws(branch_offset=0.8e-6)):
            figures = self.figures(*case)
            self.assertAlmostEqual(figures["settle_ns"], 750, delta=1.0)
        self.assertEqual(len(self.figures(*settle_raws(taus=(40e-9, 0)))["unsettled"]), 1)
        self.assertEqual(len(self.figures(*settle_raws(offset=0.05))["unsettled"]), 2)
        self.assertEqual(len(self.figures(*settle_raws(branch_offset=0.8e-6))["unsettled"]), 1)

    def test_dead_held_run_fails(self):
        print("settle: a held run that draws no current, or a record shorter than the limit, fails")
        with self.assertRaises(measure.MeasureError):
            self.figures(*settle_raws(current=1e-6))
        held, powerup = settle_raws()
        with self.assertRaises(measure.MeasureError):
            measure.settle_figures(measure.read_raw(held), measure.read_raw(powerup), 1.8, 0.01, 10e-9,
                                   (20e-9, 100e-9), (0.2e-3, 10e-3), 0.1, limit=800e-9)

    def test_bad_input_fails(self):
        print("settle: a missing or garbled record, or one without a branch current, fails")
        held, powerup = settle_raws()
        with self.assertRaises(measure.MeasureError):
            self.figures(held, "/nonexistent/powerup.raw")
        with self.assertRaises(measure.MeasureError):
            self.figures(temporary("Title: test\nNo. Variables: 2\n"), powerup)
        plot = measure.read_raw(held)
        del plot["i(v.xdut.xi.vprobe_arrays_xf1_4)"]
        with self.assertRaises(measure.MeasureError):
            measure.settle_figures(plot, measure.read_raw(powerup), 1.8, 0.01, 10e-9, (20e-9, 100e-9),
                                   (0.2e-3, 10e-3), 0.1)


class CommandTest(unittest.TestCase):
    def test_error_prints_no_figure(self):
        print("command: a measurement error exits 1 and prints no figure")
        import io
        from contextlib import redirect_stderr, redirect_stdout
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = measure.main(["supply", "/nonexistent/supply.raw", "--start", "0", "--stop", "1e-9"])
        self.assertEqual(status, 1)
        self.assertNotIn("=", out.getvalue())


if __name__ == "__main__":
    unittest.main(verbosity=1)
