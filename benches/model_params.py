#!/usr/bin/env python3
"""umbrx model parameters and model figures"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, chain_figures, column, read_figure, read_lines, read_table,  # noqa: E402
                     run_command, run_path, settle_time, tail_mean, tone)

F_LO = 4492.8e6
BOLTZMANN_T0 = 1.380649e-23 * 290
SOURCE_OHMS = 100.0

# Compression steps of the deck: end of each level and its measured span
COMPRESSION_ENDS = (40e-9, 65e-9, 90e-9, 115e-9)
COMPRESSION_IF = 50e6

# Enable step of the deck
EN_BIAS_AT = 20e-9
EN_RF_AT = 270e-9
RIPPLE_WINDOW = 4e-9


def db(ratio):
    return 20 * math.log10(ratio)


def lna_fit(table):
    """First-order section about the LO, direct + resonant / (1 + j f / pole), fitted to the complex gain

    Levy's linearisation G (1 + a j f) = b0 + b1 j f is solved by least squares,
    then split into its direct term b1 / a and its one-pole term.
    """
    offset = column(table, "frequency") - F_LO
    gain = column(table, "lna_re") + 1j * column(table, "lna_im")
    if len(offset) < 4 or np.any(np.abs(gain) == 0):
        raise MeasureError("the LNA record needs four or more points of nonzero gain")
    scaled = 1j * offset / 1e9
    matrix = np.column_stack([np.ones_like(scaled), scaled, -gain * scaled])
    b0, b1, a1 = np.linalg.lstsq(matrix, gain, rcond=None)[0]
    if abs(a1) == 0:
        raise MeasureError("the LNA fit has no pole")
    pole = 1e9 / a1
    if pole.real <= 0:
        raise MeasureError("the LNA fit gives an unstable pole")
    direct = b1 / a1
    resonant = b0 - direct
    model = direct + resonant / (1 + 1j * offset / pole)
    residual = float(np.max(np.abs(20 * np.log10(np.abs(model) / np.abs(gain)))))
    port = np.abs(column(table, "port_re") + 1j * column(table, "port_im"))
    return {"lna_direct_re": direct.real, "lna_direct_im": direct.imag,
            "lna_resonant_re": resonant.real, "lna_resonant_im": resonant.imag,
            "lna_pole_hz": pole.real, "lna_pole_imag_hz": pole.imag,
            "lna_gain_db": db(abs(direct + resonant)),
            "port_gain": float(np.interp(0.0, offset, port)), "lna_fit_residual_db": residual}


def one_pole(f_low, gain_low, f_high, gain_high):
    """Gain and pole of g / |1 + j f / pole| through two points"""
    ratio = (gain_low / gain_high) ** 2
    if ratio <= 1:
        raise MeasureError(f"baseband gain does not fall from {f_low:.3g} Hz to {f_high:.3g} Hz")
    pole2 = (f_high ** 2 - ratio * f_low ** 2) / (ratio - 1)
    if pole2 <= 0:
        raise MeasureError("baseband gain falls faster than one pole allows")
    pole = math.sqrt(pole2)
    return gain_low * math.sqrt(1 + (f_low / pole) ** 2), pole


def mixer_fit(table, if_low=50e6, if_high=250e6, span=40e-9):
    """Gains and poles of I and Q from the LNA output, and Q's phase error at the lower IF"""
    time = column(table, "time")
    gains = {}
    for frequency in (if_low, if_high):
        drive = tone(time, column(table, "lna"), F_LO + frequency, span * (F_LO + frequency))
        if abs(drive) == 0:
            raise MeasureError(f"no drive at the LNA output at {frequency:.3g} Hz IF")
        for channel in ("i", "q"):
            gains[channel, frequency] = tone(time, column(table, "bb" + channel), frequency,
                                             span * frequency) / drive
    params = {}
    for channel in ("i", "q"):
        gain, pole = one_pole(if_low, abs(gains[channel, if_low]), if_high, abs(gains[channel, if_high]))
        params[f"{channel}_gain"] = gain
        params[f"{channel}_pole_hz"] = pole

    # The model lags Q by 90 degrees plus the error, after each channel's own pole
    lead = math.degrees(np.angle(gains["i", if_low] / gains["q", if_low]))
    pole_lag = math.degrees(math.atan(if_low / params["i_pole_hz"]) - math.atan(if_low / params["q_pole_hz"]))
    params["q_phase_deg"] = lead - 90 + pole_lag
    return params


def compression_fit(table):
    """Third-order amplitude from the gain at each level: G = G0 (1 - A^2 / A_iip3^2)"""
    time = column(table, "time")
    levels, gains = [], []
    for end in COMPRESSION_ENDS:
        inside = time <= end + 1e-15
        if time[-1] < end - 1e-12:
            raise MeasureError(f"compression record ends at {time[-1]:.3g} s, before {end:.3g} s")
        span = 1 / COMPRESSION_IF
        port = abs(tone(time[inside], column(table, "rf")[inside], F_LO + COMPRESSION_IF,
                        span * (F_LO + COMPRESSION_IF)))
        if port == 0:
            raise MeasureError("no RF at the port")
        out = [abs(tone(time[inside], column(table, name)[inside], COMPRESSION_IF, 1)) for name in ("bbi", "bbq")]
        levels.append(port)
        gains.append(np.mean(out) / port)
    slope, small = np.polyfit(np.square(levels), gains, 1)
    if slope >= 0:
        raise MeasureError("the chain does not compress, so a compressive third-order term does not fit")
    iip3 = math.sqrt(-small / slope)
    fitted = small * (1 - np.square(levels) / iip3 ** 2)
    residual = float(np.max(np.abs(20 * np.log10(fitted / np.array(gains)))))
    return {"iip3_port_v": iip3, "compression_top_db": db(gains[-1] / small),
            "compression_fit_residual_db": residual}


def enable_fit(table):
    """State currents and settling times after each enable, LO static"""
    time = column(table, "time")
    idd = column(table, "idd")

    def mean(start, stop):
        inside = (time >= start) & (time <= stop)
        if not inside.any():
            raise MeasureError(f"enable record holds nothing from {start:.3g} s to {stop:.3g} s")
        return float(np.mean(idd[inside]))

    params = {"idd_off_a": mean(5e-9, EN_BIAS_AT - 2e-9),
              "idd_bias_a": mean(EN_RF_AT - 20e-9, EN_RF_AT - 2e-9),
              "idd_active_a": tail_mean(table, "idd", 50e-9)}

    # The bias block settles during the bias wait, the rest after en_rf
    before = time <= EN_RF_AT
    bias = column(table, "bias")
    bias_final = np.mean(bias[(time >= EN_RF_AT - 20e-9) & before])
    settled = settle_time(time[before], bias[before], bias_final, 0.01, RIPPLE_WINDOW)
    params["t_bias_s"] = settled - EN_BIAS_AT

    after = time >= EN_RF_AT - RIPPLE_WINDOW
    latest = EN_RF_AT
    for name in ("lna", "mix", "bb", "bb_cm"):
        final = tail_mean(table, name, 50e-9)
        latest = max(latest, settle_time(time[after], column(table, name)[after], final, 0.01, RIPPLE_WINDOW))
    params["t_rf_s"] = latest - EN_RF_AT
    if params["t_rf_s"] <= 0 or params["t_bias_s"] <= 0:
        raise MeasureError("an enable step settled before it was applied")
    return params


def noise_density(nf_db, port_gain):
    """Added noise at the port, one-sided, from the chain's double-sideband noise figure

    The source's own noise at the port is 4 k T0 Rs |port / EMF|^2 in each sideband.
    """
    return math.sqrt((10 ** (nf_db / 10) - 1) * 4 * BOLTZMANN_T0 * SOURCE_OHMS) * port_gain


MODEL_KEYS = ("lna_direct_re", "lna_direct_im", "lna_resonant_re", "lna_resonant_im", "lna_pole_hz",
              "lna_pole_imag_hz", "iip3_port_v", "noise_port_v_rthz",
              "i_gain", "i_pole_hz", "q_gain", "q_pole_hz", "q_phase_deg",
              "idd_off_a", "idd_bias_a", "idd_active_a", "t_bias_s", "t_rf_s")


def cmd_params(args):
    params = {}
    params.update(lna_fit(read_table(args.lna)))
    params.update(mixer_fit(read_table(args.mixer)))
    params.update(compression_fit(read_table(args.compression)))
    params.update(enable_fit(read_table(args.enable)))
    nf_db = read_figure(args.noise, "nf_dsb_est_db")
    params["noise_port_v_rthz"] = noise_density(nf_db, params["port_gain"])

    path = run_path(args.out)
    with open(path, "w") as handle:
        handle.write(f"# umbrx_fe parameters at {args.corner}, written by benches/model_params.py from the\n")
        handle.write("# block runs of the model bench (LNA, mixer with buffers, compression, enable step)\n")
        handle.write(f"# noise from a double-sideband noise figure estimate of {nf_db:.2f} dB (.noise at frozen LO)\n")
        for key in MODEL_KEYS:
            handle.write(f"{key} {params[key]:.6e}\n")
    print(f"wrote {path}")
    for key in ("lna_gain_db", "port_gain", "lna_fit_residual_db", "compression_top_db",
                "compression_fit_residual_db"):
        print(f"  {key:30s} {params[key]:.4g}")
    return {}


def read_params(path):
    path, lines = read_lines(path)
    params = {}
    try:
        for line in lines:
            if line.strip() and not line.startswith("#"):
                name, value = line.split()
                params[name] = float(value)
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not a name and a number")
    missing = [key for key in MODEL_KEYS if key not in params]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return params


def model_gain(table, frequency, periods=2):
    """I and Q conversion gains of a model run, in dB, against the port envelope"""
    time = column(table, "time")
    port = abs(tone(time, column(table, "rf_i") + 1j * column(table, "rf_q"), frequency, periods)) / 2
    if port == 0:
        raise MeasureError("no tone at the model's input")
    return {channel: db(abs(tone(time, column(table, "bb_" + channel), frequency, periods)) / port)
            for channel in ("i", "q")}


def gain_error(model, chain):
    """Larger of the absolute I and Q differences, in dB"""
    return max(abs(model["i"] - chain["i"]), abs(model["q"] - chain["q"]))


def cmd_compare(args):
    figures = {}
    for name, model_path, chain_path, f_if in (("if50", args.model_if50, args.chain_if50, 50e6),
                                               ("if250", args.model_if250, args.chain_if250, 250e6)):
        chain = chain_figures(read_table(chain_path), F_LO + f_if, f_if)
        chain = {"i": chain["cg_i_db"], "q": chain["cg_q_db"]}
        model = model_gain(read_table(model_path), f_if)
        for channel in ("i", "q"):
            figures[f"model_cg_{channel}_{name}_db"] = model[channel]
            figures[f"chain_cg_{channel}_{name}_db"] = chain[channel]
        figures[f"cg_err_{name}_db"] = gain_error(model, chain)
    return figures


def two_tone(time, output, low, high):
    """Amplitudes of the lower tone and of the lower third-order product, over whole periods of the spacing"""
    spacing = high - low
    periods = math.floor((time[-1] - time[0]) * spacing + 1e-6)
    if periods < 1:
        raise MeasureError("two-tone record is shorter than one period of the tone spacing")
    span = periods / spacing
    fundamental = abs(tone(time, output, low, span * low))
    product = abs(tone(time, output, 2 * low - high, span * (2 * low - high)))
    if fundamental == 0 or product == 0:
        raise MeasureError("two-tone record lacks a tone or its third-order product")
    return fundamental, product, span


def available_dbm(emf):
    """Available power of a 100 ohm source of emf volts peak"""
    return 10 * math.log10(emf ** 2 / (8 * SOURCE_OHMS) * 1e3)


def cmd_iip3(args):
    """Model record: input-referred from the port envelope and the port's share of the EMF"""
    table = read_table(args.data)
    time = column(table, "time")
    fundamental, product, span = two_tone(time, column(table, "bb_i"), args.low, args.high)
    envelope = column(table, "rf_i") + 1j * column(table, "rf_q")
    port = abs(tone(time, envelope, args.low, span * args.low)) / 2
    if port == 0:
        raise MeasureError("no tone at the model's input")
    port_gain = lna_fit(read_table(args.lna))["port_gain"]
    iip3 = port * math.sqrt(fundamental / product)
    return {"iip3_port_v": iip3, "iip3_dbm": available_dbm(iip3 / port_gain)}


def cmd_chain_iip3(args):
    """Transistor records, one for each level: input-referred from the source EMF of each tone"""
    if len(args.data) != len(args.emf):
        raise MeasureError(f"{len(args.data)} records for {len(args.emf)} levels")
    figures = {}
    for level, (path, emf) in enumerate(zip(args.data, args.emf), start=1):
        table = read_table(path)
        time = column(table, "time")
        figures[f"tone_dbm_{level}"] = available_dbm(emf)
        for channel in ("i", "q"):
            fundamental, product, _ = two_tone(time, column(table, "bb" + channel), args.low, args.high)
            figures[f"im3_{channel}_dbc_{level}"] = db(product / fundamental)
            figures[f"iip3_{channel}_dbm_{level}"] = available_dbm(emf * math.sqrt(fundamental / product))
    figures["iip3_dbm"] = min(value for name, value in figures.items() if name.startswith("iip3_"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    params = commands.add_parser("params", help="model parameters from the block runs")
    params.add_argument("--lna", required=True)
    params.add_argument("--mixer", required=True)
    params.add_argument("--compression", required=True)
    params.add_argument("--enable", required=True)
    params.add_argument("--noise", required=True, help="file holding nf_dsb_est_db")
    params.add_argument("--corner", required=True)
    params.add_argument("--out", required=True)
    params.set_defaults(run=cmd_params)

    compare = commands.add_parser("compare", help="model against transistor conversion gain")
    compare.add_argument("--model-if50", required=True)
    compare.add_argument("--model-if250", required=True)
    compare.add_argument("--chain-if50", required=True)
    compare.add_argument("--chain-if250", required=True)
    compare.set_defaults(run=cmd_compare)

    iip3 = commands.add_parser("iip3", help="IIP3 of a model two-tone record")
    iip3.add_argument("data")
    iip3.add_argument("--lna", required=True, help="LNA record, for the port's share of the source EMF")
    iip3.add_argument("--low", type=float, default=50e6)
    iip3.add_argument("--high", type=float, default=60e6)
    iip3.set_defaults(run=cmd_iip3)

    chain_iip3 = commands.add_parser("chain-iip3", help="IIP3 of a transistor two-tone record")
    chain_iip3.add_argument("data", nargs="+")
    chain_iip3.add_argument("--emf", type=float, nargs="+", required=True,
                            help="source EMF of each tone in each record, volts peak")
    chain_iip3.add_argument("--low", type=float, default=50e6)
    chain_iip3.add_argument("--high", type=float, default=60e6)
    chain_iip3.set_defaults(run=cmd_chain_iip3)

    return run_command(parser, argv, "model_params")


if __name__ == "__main__":
    sys.exit(main())
