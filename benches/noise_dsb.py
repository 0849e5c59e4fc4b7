#!/usr/bin/env python3
"""umbrx chain noise figure, DSB estimate"""

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, column, device_noise, read_ascii_raw, read_table, tone

BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 100.0

# Mixer devices ahead of the switching quads
MIXER_RF_SIDE = {"xmgp", "xmgn", "xrgp", "xrgn", "xrsp", "xrsn", "xmtp", "xmtn", "xrdeg", "xmfp", "xmfn", "rlf",
                 "xmrg", "xmrt", "xmrs2", "xrlift", "xmrf", "xmrs", "xmclt", "xmclf"}


def source_noise():
    """EMF noise of the 100 ohm source at 290 K, in V^2/Hz"""
    return 4 * BOLTZMANN * 290 * SOURCE_OHMS


def rf_side(device):
    """The package, the LNA and the mixer ahead of its switches"""
    path = device.split(".")
    if path[0] == "xpkg" or path[:2] == ["xdut", "xlna"]:
        return True
    return path[:2] == ["xdut", "xmixer"] and len(path) > 2 and path[2] in MIXER_RF_SIDE


def device_powers(plot, path):
    """Output noise power of each device, summed over its parts, at each frequency"""
    powers = {}
    for device, value in device_noise(plot):
        # Drop the element letter of a device inside a subcircuit (m.xdut...)
        if device[1:2] == ".":
            device = device[2:]
        powers[device] = powers.get(device, 0.0) + value ** 2
    if not powers:
        raise MeasureError(f"{path} holds no device noise")
    total = column(plot, "onoise_spectrum") ** 2
    if np.any(np.abs(sum(powers.values()) / total - 1) > 0.05):
        raise MeasureError(f"device noise in {path} does not add up to its output noise")
    return powers


def split_sides(plot, path):
    """Output noise power of the RF side and of the baseband side"""
    rf = 0.0
    baseband = 0.0
    for device, power in device_powers(plot, path).items():
        if rf_side(device):
            rf = rf + power
        else:
            baseband = baseband + power
    return rf, baseband


def read_noise(path, frequencies):
    plot = read_ascii_raw(path)
    for name, value in plot.items():
        if not np.all(np.isfinite(value)):
            raise MeasureError(f"{name} in {path} is not finite")
    found = column(plot, "frequency")
    if len(found) != len(frequencies) or np.any(np.abs(found / np.array(frequencies) - 1) > 1e-6):
        raise MeasureError(f"{path} is at {found} Hz, not {frequencies} Hz")
    return plot


def conversion_gain(path, f_lo, f_if, periods=2):
    """Gain from the source EMF at LO + IF to the I output at IF, over the last two IF periods"""
    table = read_table(path)
    time = column(table, "time")
    f_rf = f_lo + f_if
    emf = tone(time, column(table, "emf"), f_rf, periods * f_rf / f_if)
    if abs(emf) == 0:
        raise MeasureError(f"no RF at the source in {path}")
    output = tone(time, column(table, "bbi"), f_if, periods)
    if abs(output) == 0:
        raise MeasureError(f"no IF on the I output in {path}")
    return abs(output) / abs(emf)


def estimate(gain_path, phases, f_lo, f_if):
    """DSB noise factor from the RF side, the baseband side and the conversion gain.

    The RF side's noise and the signal reach the output through the same
    switching gain, so their ratio at the F nodes is kept. That gain is the
    measured conversion gain over the F-node gain at LO + IF.
    """
    sidebands = [f_lo - f_if, f_lo + f_if]
    rf_power = []
    f_node_gain = []
    baseband_power = []
    for phase in phases:
        path = f"rf_{phase}.raw"
        plot = read_noise(path, sidebands)
        rf_power.append(split_sides(plot, path)[0])
        f_node_gain.append(column(plot, "onoise_spectrum") ** 2 / column(plot, "inoise_spectrum") ** 2)

        path = f"bb_{phase}.raw"
        baseband_power.append(split_sides(read_noise(path, [f_if]), path)[1][0])

    # Weight both sidebands, since each carries signal and noise
    rf_power = np.mean(rf_power, axis=0)
    f_node_gain = np.mean(f_node_gain, axis=0)
    source = source_noise()
    f_rf = 1 + rf_power.sum() / (source * f_node_gain.sum())

    gain = conversion_gain(gain_path, f_lo, f_if)
    switching = gain ** 2 / f_node_gain[1]
    f_baseband = np.mean(baseband_power) / (switching * source * f_node_gain.sum())
    if not (math.isfinite(f_rf) and math.isfinite(f_baseband) and f_rf >= 1 and f_baseband >= 0):
        raise MeasureError(f"noise factors {f_rf:.4g} and {f_baseband:.4g} are out of range")
    return {
        "f_rf": f_rf,
        "nf_rf_db": 10 * math.log10(f_rf),
        "f_baseband": f_baseband,
        "cg_emf_db": 20 * math.log10(gain),
        "nf_dsb_est_db": 10 * math.log10(f_rf + f_baseband),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gain", help="transient record of the source EMF and the I output")
    parser.add_argument("--flo", type=float, required=True)
    parser.add_argument("--fif", type=float, required=True)
    parser.add_argument("--step", type=int, required=True, help="degrees between frozen LO phases")
    args = parser.parse_args(argv)
    if args.step <= 0 or 360 % args.step:
        parser.error("--step must divide 360 degrees")
    phases = list(range(0, 360, args.step))

    try:
        figures = estimate(args.gain, phases, args.flo, args.fif)
    except MeasureError as error:
        print(f"noise_dsb: {error}", file=sys.stderr)
        return 1
    print(f"Estimate from .noise at {len(phases)} frozen LO phases: ngspice has no periodic noise analysis "
          "and its devices are silent in transient.")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
