#!/usr/bin/env python3
"""umbrx model parameters and model figures"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, chain_figures, check_settled, column, read_figure, read_lines,  # noqa: E402
                     read_table, run_command, run_path, running_integral, settle_time, tail_mean, tone)

F_LO = 4492.8e6
BOLTZMANN_T0 = 1.380649e-23 * 290
SOURCE_OHMS = 100.0

# Compression steps of the deck: end of each level, measured over the IF period before it
COMPRESSION_ENDS = (80e-9, 105e-9, 130e-9, 155e-9)
COMPRESSION_IF = 50e6
ON_CURRENT = 1e-6

# I/Q balance runs: the IF and the periods measured
IQ_IF = 50e6
IQ_SAMPLE_PERIODS = 1
IQ_CHAIN_PERIODS = 2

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
    """Gains and poles of I and Q from the LNA output"""
    time = column(table, "time")
    check_settled(time, span, "mixer record")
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
    return params


def drift_free_tone(time, value, frequency, periods):
    """Complex peak amplitude at frequency over the last periods, fitted together with a slow drift

    The drift is an offset, a slope and a curvature, so that an output offset that is still
    settling does not leak into the tone.
    """
    span = periods / frequency
    stop = time[-1]
    if stop - span < time[0] - 1e-15:
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s is shorter than {span:.3g} s")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    count = max(int(64 * periods), int(8 * np.count_nonzero(time >= stop - span)))
    grid = stop - span + (np.arange(count) + 0.5) * span / count
    phase = 2 * math.pi * frequency * grid
    offset = (grid - (stop - span / 2)) / span
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(grid), offset, offset ** 2])
    cos_part, sin_part = np.linalg.lstsq(basis, np.interp(grid, time, value), rcond=None)[0][:2]
    return cos_part - 1j * sin_part


def iq_balance(table, i_name, q_name, periods, measure=tone, transient=False):
    """Q's gain over I's in dB, and I's lead over Q less 90 degrees, at the IF, both signed

    A transient record of the transistors must be measured after the chain has settled.
    """
    time = column(table, "time")
    if transient:
        check_settled(time, periods / IQ_IF, "I/Q record")
    i_out = measure(time, column(table, i_name), IQ_IF, periods)
    q_out = measure(time, column(table, q_name), IQ_IF, periods)
    if abs(i_out) == 0 or abs(q_out) == 0:
        raise MeasureError(f"no I or Q tone at {IQ_IF:.3g} Hz")
    return db(abs(q_out) / abs(i_out)), math.degrees(np.angle(i_out / q_out)) - 90


def iq_fit(params, gain_db, phase_deg):
    """Q's gain and phase error that give an I/Q balance at the IF, after each channel's pole

    The model lags Q by 90 degrees plus the error, then applies each channel's own pole.
    """
    i_pole, q_pole = params["i_pole_hz"], params["q_pole_hz"]
    pole_ratio = math.hypot(1, IQ_IF / q_pole) / math.hypot(1, IQ_IF / i_pole)
    pole_lag = math.degrees(math.atan(IQ_IF / i_pole) - math.atan(IQ_IF / q_pole))
    return {"q_gain": params["i_gain"] * 10 ** (gain_db / 20) * pole_ratio, "q_phase_deg": phase_deg + pole_lag}


def iq_spread(nominal, samples):
    """RMS of the samples' I/Q gain and phase errors about the nominal part's, as (dB, deg)

    The spread is taken about the nominal part, not the samples' mean, because the model draws
    its parts about the nominal balance.
    """
    if len(samples) < 2:
        raise MeasureError(f"{len(samples)} mismatch samples, the spread needs two or more")
    if len(set(samples)) < len(samples) or nominal in samples:
        raise MeasureError("two mismatch samples, or a sample and the nominal part, are identical")
    gains = np.array([sample[0] for sample in samples]) - nominal[0]
    phases = np.array([sample[1] for sample in samples]) - nominal[1]
    return float(np.sqrt(np.mean(gains ** 2))), float(np.sqrt(np.mean(phases ** 2)))


def least_headroom(table, start, stop):
    """Least Vds - Vdsat from start to stop over the devices of a record, where each carries 1 uA or more

    Returns the margin in volts and the device's instance path.
    """
    time = column(table, "time")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"headroom record holds nothing from {start:.3g} s to {stop:.3g} s")
    devices = sorted(name[:-len("[vds]")] for name in table if name.endswith("[vds]"))
    if not devices:
        raise MeasureError("headroom record holds no device")
    least, where = math.inf, ""
    for device in devices:
        vds = np.abs(column(table, device + "[vds]")[inside])
        vdsat = np.abs(column(table, device + "[vdsat]")[inside])
        current = np.abs(column(table, device + "[id]")[inside])
        margin = np.where(current >= ON_CURRENT, vds - vdsat, np.inf)
        if margin.min() < least:
            least, where = float(margin.min()), device.split(".msky130")[0].removeprefix("@m.")
    if not math.isfinite(least):
        raise MeasureError("no device of the headroom record carries current")
    return least, where


def compression_fit(table, headroom):
    """Third-order amplitude from the complex gain at each level: G = G0 (1 + s A^2), A_iip3^2 = |G0 / s|

    The gain turns in phase as well as falling in size, by up to 1.4 degrees at the top level at
    the slow corners, and the product of a two-tone test holds both parts. A fit to the size alone
    read the IIP3 up to 1.5 dB above the chain's two-tone figure. The model's own term is
    compressive, so it matches the size of the chain's product whatever the term's angle. The fit
    holds only while the mixer output stays inside its headroom, so a device of the headroom record
    that leaves saturation at the top level fails it.
    """
    time = column(table, "time")
    levels, gains = [], []
    for end in COMPRESSION_ENDS:
        inside = time <= end + 1e-15
        if time[-1] < end - 1e-12:
            raise MeasureError(f"compression record ends at {time[-1]:.3g} s, before {end:.3g} s")
        span = 1 / COMPRESSION_IF
        port = tone(time[inside], column(table, "rf")[inside], F_LO + COMPRESSION_IF, span * (F_LO + COMPRESSION_IF))
        if abs(port) == 0:
            raise MeasureError("no RF at the port")

        # Turn Q, which lags I by 90 degrees, onto I, and take the mean of the two channels
        i_out, q_out = (tone(time[inside], column(table, name)[inside], COMPRESSION_IF, 1) for name in ("bbi", "bbq"))
        levels.append(abs(port))
        gains.append((i_out + 1j * q_out) / 2 / port)
    gains = np.array(gains)
    squares = np.square(levels)
    small, slope = np.linalg.lstsq(np.column_stack([np.ones_like(squares), squares]), gains, rcond=None)[0]
    if not np.isfinite(slope) or abs(slope) * max(squares) < 5e-3 * abs(small):
        raise MeasureError("the gain moves by less than 0.5 % over the levels, so no third-order term fits")
    iip3 = math.sqrt(abs(small / slope))
    fitted = small + slope * squares
    residual = float(np.max(np.abs(20 * np.log10(np.abs(fitted / gains)))))

    # Check the top level's headroom
    margin, device = least_headroom(headroom, COMPRESSION_ENDS[-1] - 1 / COMPRESSION_IF, COMPRESSION_ENDS[-1])
    if margin < 0:
        raise MeasureError(f"{device} leaves saturation at the top compression level, Vds - Vdsat {margin:.3f} V")
    return {"iip3_port_v": iip3, "compression_top_db": db(abs(gains[-1] / small)),
            "compression_top_deg": math.degrees(np.angle(gains[-1] / small)),
            "compression_fit_residual_db": residual, "compression_headroom_v": margin,
            "compression_headroom_device": device}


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
              "iq_gain_sigma_db", "iq_phase_sigma_deg",
              "idd_off_a", "idd_bias_a", "idd_active_a", "t_bias_s", "t_rf_s")


def cmd_params(args):
    params = {}
    params.update(lna_fit(read_table(args.lna)))
    params.update(mixer_fit(read_table(args.mixer)))
    params.update(compression_fit(read_table(args.compression), read_table(args.headroom)))
    params.update(enable_fit(read_table(args.enable)))
    nf_db = read_figure(args.noise, "nf_dsb_est_db")
    params["noise_port_v_rthz"] = noise_density(nf_db, params["port_gain"])

    # Nominal I/Q balance as the transistor chain shows it at 50 MHz IF
    chain = iq_balance(read_table(args.chain_if50), "bbi", "bbq", IQ_CHAIN_PERIODS, transient=True)
    params.update(iq_fit(params, *chain))

    # Spread of the mismatch samples about the nominal mixer run
    nominal = iq_balance(read_table(args.iq), "bbi", "bbq", IQ_SAMPLE_PERIODS, drift_free_tone, transient=True)
    samples = [iq_balance(read_table(path), "bbi", "bbq", IQ_SAMPLE_PERIODS, drift_free_tone, transient=True)
               for path in args.iq_samples]
    params["iq_gain_sigma_db"], params["iq_phase_sigma_deg"] = iq_spread(nominal, samples)

    path = run_path(args.out)
    with open(path, "w") as handle:
        handle.write(f"# umbrx_fe parameters at {args.corner}, written by benches/model_params.py from the\n")
        handle.write("# block runs of the model bench (LNA, mixer with buffers, compression, enable step)\n")
        handle.write(f"# noise from a double-sideband noise figure estimate of {nf_db:.2f} dB (.noise at frozen LO)\n")
        handle.write("# nominal I/Q balance fitted to the transistor chain at 50 MHz IF, sigmas from\n")
        handle.write(f"# {len(samples)} fixed-seed mismatch samples of the mixer with its buffers\n")
        for key in MODEL_KEYS:
            handle.write(f"{key} {params[key]:.6e}\n")
    print(f"wrote {path}")
    for key in ("lna_gain_db", "port_gain", "lna_fit_residual_db", "compression_fit_residual_db"):
        print(f"  {key:30s} {params[key]:.4g}")
    print(f"  {'compression_headroom_device':30s} {params['compression_headroom_device']}")
    return {"compression_top_db": params["compression_top_db"], "compression_top_deg": params["compression_top_deg"],
            "compression_headroom_v": params["compression_headroom_v"],
            "iq_gain_sigma_db": params["iq_gain_sigma_db"], "iq_phase_sigma_deg": params["iq_phase_sigma_deg"],
            "iq_samples": len(samples)}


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


def cmd_iq(args):
    """Model against transistor I/Q balance at 50 MHz IF, each run nominal"""
    model = iq_balance(read_table(args.model), "bb_i", "bb_q", IQ_CHAIN_PERIODS)
    chain = iq_balance(read_table(args.chain), "bbi", "bbq", IQ_CHAIN_PERIODS, transient=True)
    return {"iq_gain_model_db": model[0], "iq_gain_chain_db": chain[0],
            "iq_gain_fit_err_db": abs(model[0] - chain[0]),
            "iq_phase_model_deg": model[1], "iq_phase_chain_deg": chain[1],
            "iq_phase_fit_err_deg": abs(model[1] - chain[1])}


def two_tone(time, output, low, high, average=0.0):
    """Amplitudes of the lower tone and of the lower third-order product, over whole periods of the spacing

    Both tones and both third-order products are fitted together with an offset, a slope and a
    curvature, because the outputs still drift by a fraction of a millivolt after settling, and a
    plain transform leaks that drift into a product some 75 dB below the tones. With average set,
    the record is first averaged over that span, one LO period, so that the LO at the outputs,
    whose 4.5 GHz is no whole number of cycles of the window, does not leak into the product.
    """
    spacing = high - low
    periods = math.floor((time[-1] - time[0] - average) * spacing + 1e-6)
    if periods < 1:
        raise MeasureError("two-tone record is shorter than one period of the tone spacing")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    span = periods / spacing
    stop = time[-1]
    count = max(int(64 * span * (2 * high - low)), int(8 * np.count_nonzero(time >= stop - span)))
    grid = stop - span + (np.arange(count) + 0.5) * span / count
    if average > 0:
        integral = running_integral(time, output)
        samples = (np.interp(grid, time, integral) - np.interp(grid - average, time, integral)) / average
    else:
        samples = np.interp(grid, time, output)
    offset = (grid - (stop - span / 2)) / span
    columns = [np.ones_like(grid), offset, offset ** 2]
    for frequency in (low, 2 * low - high, high, 2 * high - low):
        columns += [np.cos(2 * math.pi * frequency * grid), np.sin(2 * math.pi * frequency * grid)]
    fit = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]
    fundamental = math.hypot(fit[3], fit[4])
    product = math.hypot(fit[5], fit[6])
    if fundamental == 0 or product == 0:
        raise MeasureError("two-tone record lacks a tone or its third-order product")
    return fundamental, product, span


def available_dbm(emf):
    """Available power of a 100 ohm source of emf volts peak"""
    return 10 * math.log10(emf ** 2 / (8 * SOURCE_OHMS) * 1e3)


def chain_iip3(paths, emfs, low, high):
    """Transistor records, one for each level: input-referred from the source EMF of each tone"""
    if len(paths) != len(emfs):
        raise MeasureError(f"{len(paths)} records for {len(emfs)} levels")
    figures = {}
    for level, (path, emf) in enumerate(zip(paths, emfs), start=1):
        table = read_table(path)
        time = column(table, "time")
        figures[f"tone_dbm_{level}"] = available_dbm(emf)
        for channel in ("i", "q"):
            fundamental, product, span = two_tone(time, column(table, "bb" + channel), low, high, 1 / F_LO)
            check_settled(time, span, "two-tone record")
            figures[f"im3_{channel}_dbc_{level}"] = db(product / fundamental)
            figures[f"iip3_{channel}_dbm_{level}"] = available_dbm(emf * math.sqrt(fundamental / product))
    figures["iip3_dbm"] = min(value for name, value in figures.items() if name.startswith("iip3_"))
    return figures


def cmd_iip3(args):
    """Model record: input-referred from the port envelope and the port's share of the EMF

    The transistor chain's two-tone records are measured as by chain-iip3, and the model is
    judged against the lowest of their figures.
    """
    table = read_table(args.data)
    time = column(table, "time")
    fundamental, product, span = two_tone(time, column(table, "bb_i"), args.low, args.high)
    envelope = column(table, "rf_i") + 1j * column(table, "rf_q")
    port = abs(tone(time, envelope, args.low, span * args.low)) / 2
    if port == 0:
        raise MeasureError("no tone at the model's input")
    port_gain = lna_fit(read_table(args.lna))["port_gain"]
    iip3 = port * math.sqrt(fundamental / product)
    figures = {"iip3_port_v": iip3, "iip3_dbm": available_dbm(iip3 / port_gain)}

    chain = chain_iip3(args.chain, args.emf, args.low, args.high)
    figures.update({"chain_" + name: value for name, value in chain.items() if name != "iip3_dbm"})
    figures["iip3_chain_dbm"] = chain["iip3_dbm"]
    figures["iip3_err_db"] = abs(figures["iip3_dbm"] - chain["iip3_dbm"])
    return figures


def cmd_chain_iip3(args):
    return chain_iip3(args.data, args.emf, args.low, args.high)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    params = commands.add_parser("params", help="model parameters from the block runs")
    params.add_argument("--lna", required=True)
    params.add_argument("--mixer", required=True)
    params.add_argument("--compression", required=True)
    params.add_argument("--headroom", required=True, help="device record of the compression run")
    params.add_argument("--chain-if50", required=True, help="transistor chain record at 50 MHz IF")
    params.add_argument("--iq", required=True, help="single-tone mixer record of the nominal part")
    params.add_argument("--iq-samples", nargs="+", required=True, help="the same record of each mismatch sample")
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

    balance = commands.add_parser("iq", help="model against transistor I/Q balance")
    balance.add_argument("--model", required=True, help="model record at 50 MHz IF, nominal part, no noise")
    balance.add_argument("--chain", required=True, help="transistor chain record at 50 MHz IF")
    balance.set_defaults(run=cmd_iq)

    iip3 = commands.add_parser("iip3", help="IIP3 of a model two-tone record against the transistor chain")
    iip3.add_argument("data")
    iip3.add_argument("--lna", required=True, help="LNA record, for the port's share of the source EMF")
    iip3.add_argument("--chain", nargs="+", required=True, help="transistor two-tone records, one for each level")
    iip3.add_argument("--emf", type=float, nargs="+", required=True,
                      help="source EMF of each tone in each transistor record, volts peak")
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
