#!/usr/bin/env python3
"""umbrx bench measurements"""

import argparse
import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


# The chain's AC-coupled bias lines settle for 60 ns before any transient is measured
SETTLE_S = 60e-9


def run_path(path):
    """A relative path names a file in the run folder of the deck."""
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def read_lines(path):
    """The run folder's path of a file and its lines"""
    path = run_path(path)
    try:
        with open(path) as handle:
            return path, handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path, text = read_lines(path)
    lines = [line.split() for line in text if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


def tone(time, value, frequency, periods):
    """Complex peak amplitude at frequency over the last given number of its periods."""
    span = periods / frequency
    stop = time[-1]
    start = stop - span
    if start < time[0] - 1e-15:
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s is shorter than {span:.3g} s")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")

    # Resample onto a uniform grid of at least 64 points per period of the tone
    count = max(int(64 * periods), int(8 * np.count_nonzero(time >= start)))
    grid = start + (np.arange(count) + 0.5) * span / count
    samples = np.interp(grid, time, value)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def check_settled(time, span, what="record"):
    """Fail when the measured window, the last span of a transient record, starts before SETTLE_S"""
    start = time[-1] - span
    if start < SETTLE_S - 1e-12:
        raise MeasureError(f"{what} is measured from {start * 1e9:.1f} ns, before the chain has settled "
                           f"at {SETTLE_S * 1e9:.0f} ns")


def chain_figures(table, f_rf, f_if, periods=2):
    time = column(table, "time")
    check_settled(time, periods / f_if, "chain record")
    port = column(table, "rf")
    rf = tone(time, port, f_rf, periods * f_rf / f_if)
    if abs(rf) == 0:
        raise MeasureError("no RF at the port")
    i_out = tone(time, column(table, "bbi"), f_if, periods)
    q_out = tone(time, column(table, "bbq"), f_if, periods)
    cg_i = 20 * math.log10(abs(i_out) / abs(rf))
    cg_q = 20 * math.log10(abs(q_out) / abs(rf))
    lead = math.degrees(np.angle(i_out / q_out))
    return {
        "cg_db": min(cg_i, cg_q),
        "cg_i_db": cg_i,
        "cg_q_db": cg_q,
        "iq_gain_err_db": abs(cg_q - cg_i),
        "iq_phase_err_deg": abs(lead - 90.0),
    }


def desense_figures(reference, blocked, f_rf, f_if, periods=2):
    """Conversion gain lost in each channel under each blocker, against the reference run, in dB

    Every run has the same source EMF, so the loss is the ratio of the baseband tones. The port
    tone of a blocked run is not used, because the blocker's image at f_rf + f_blocker is not a
    whole number of cycles of the window, so it leaks about 0.05 dB into that tone at -30 dBm.
    """
    if not blocked:
        raise MeasureError("no blocker record given")
    figures = {"cg_db": chain_figures(reference, f_rf, f_if, periods)["cg_db"]}

    def baseband(table):
        time = column(table, "time")
        check_settled(time, periods / f_if, "blocker record")
        return {channel: abs(tone(time, column(table, f"bb{channel}"), f_if, periods)) for channel in "iq"}

    clear = baseband(reference)
    losses = []
    for name, table in blocked.items():
        loaded = baseband(table)
        for channel in "iq":
            if clear[channel] == 0 or loaded[channel] == 0:
                raise MeasureError(f"no {channel} tone in the reference or under blocker {name}")
            loss = 20 * math.log10(clear[channel] / loaded[channel])
            figures[f"loss_{name}_{channel}_db"] = loss
            losses.append(loss)
    figures["desense_db"] = max(losses)
    return figures


def running_integral(time, value):
    steps = (value[1:] + value[:-1]) * np.diff(time) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def centred_mean(time, value, window, integral=False):
    """Mean over [t - window/2, t + window/2] at each sample where the window fits.

    With integral set, value already holds the running integral of the signal.
    """
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    total = value if integral else running_integral(time, value)
    centres = time[(time >= time[0] + window / 2) & (time <= time[-1] - window / 2)]
    if len(centres) == 0:
        raise MeasureError(f"record shorter than the {window:.3g} s window")
    upper = np.interp(centres + window / 2, time, total)
    lower = np.interp(centres - window / 2, time, total)
    return centres, (upper - lower) / window


def settle_time(time, value, final, tolerance, window, integral=False):
    """Last time the centred mean lies outside final +- tolerance x |final|."""
    if final == 0:
        raise MeasureError("final value is zero, so a relative band has no meaning")
    centres, means = centred_mean(time, value, window, integral)
    outside = np.abs(means - final) > tolerance * abs(final)
    if outside[-1]:
        raise MeasureError(f"not within {tolerance:.0%} of {final:.4g} at the end of the record "
                           f"({means[-1]:.4g})")
    if not outside.any():
        return centres[0]
    last = np.nonzero(outside)[0][-1]
    return centres[last + 1]


def tail_mean(table, name, tail):
    time = column(table, "time")
    value = column(table, name)
    if time[-1] - time[0] < tail:
        raise MeasureError(f"record shorter than the {tail:.3g} s tail")
    centres, means = centred_mean(time, value, tail)
    return means[-1]


def read_figure(path, name):
    """Value of a 'name = number' line that a deck wrote with echo"""
    path, lines = read_lines(path)
    values = [line.split("=", 1)[1] for line in lines if line.split("=", 1)[0].strip() == name]
    if len(values) != 1:
        raise MeasureError(f"{path} holds {len(values)} lines of {name}, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasureError(f"{name} in {path} is not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{name} in {path} is not finite")
    return value


def parse_range(text):
    name, low, high = text.split(":")
    return name, float(low), float(high)


def check_range(name, value, low, high):
    if not low <= value <= high:
        raise MeasureError(f"settled {name} of {value:.4g} is outside its design range {low:.4g} to {high:.4g}")


NOISE_PARTS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb", ".rd",
               ".rg", ".rs", "_1overf", "_thermal")


def read_ascii_raw(path):
    """First plot of an ngspice ascii raw file, as {name: values}"""
    path, lines = read_lines(path)
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
        data = np.array([float(x) for x in values[:points * (count + 1)]]).reshape(points, count + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path} is not an ascii raw file of ngspice")
    return {name: data[:, index] for index, name in enumerate(names)}


def device_noise(plot):
    """(device, output noise) for each part that ngspice lists, named by its instance"""
    for name, value in plot.items():
        if not name.startswith(("onoise.", "onoise_")) or name == "onoise_spectrum" or name.endswith(NOISE_PARTS):
            continue
        device = name[len("onoise."):]
        device = device.split(".msky130_fd_pr__")[0]
        for part in (".rbody", ".rhead"):
            device = device.removesuffix(part)
        yield device, value


def noise_shares(plot):
    """Share of the output noise power from each device, at the frequency of the largest input noise"""
    total = column(plot, "onoise_spectrum")
    worst = int(np.argmax(column(plot, "inoise_spectrum")))
    shares = {}
    for device, value in device_noise(plot):
        shares[device] = shares.get(device, 0.0) + value[worst] ** 2 / total[worst] ** 2
    if abs(sum(shares.values()) - 1) > 0.05:
        raise MeasureError(f"device shares add up to {sum(shares.values()):.3f} of the output noise")
    return float(column(plot, "frequency")[worst]), shares


def cmd_noise(args):
    frequency, shares = noise_shares(read_ascii_raw(args.raw))
    print(f"noise contributions at {frequency / 1e9:.3f} GHz, share of the output noise power")
    for device, share in sorted(shares.items(), key=lambda item: -item[1])[:args.top]:
        print(f"  {device:48s} {share * 100:6.2f} %")
    return {}


def cmd_chain(args):
    table = read_table(args.data)
    figures = chain_figures(table, args.frf, args.fif)
    if args.gain_only:
        figures = {"cg_db": figures["cg_db"]}
    return figures


def cmd_desense(args):
    blocked = {}
    for text in args.blocked:
        name, _, path = text.partition(":")
        if not re.fullmatch(r"\w+", name) or not path:
            raise MeasureError(f"blocker record {text} is not NAME:PATH")
        if name in blocked:
            raise MeasureError(f"blocker {name} given twice")
        blocked[name] = read_table(path)
    return desense_figures(read_table(args.reference), blocked, args.frf, args.fif)


def cmd_startup(args):
    final_table = read_table(args.final)
    name, low, high = parse_range(args.range)
    final = tail_mean(final_table, name, args.tail)
    check_range(name, final, low, high)
    figures = {}
    for path in args.cases:
        case = os.path.splitext(os.path.basename(path))[0]
        value = tail_mean(read_table(path), name, args.tail)
        figures[f"{name}_err_{case}_pct"] = abs(value - final) / final * 100
    if not figures:
        raise MeasureError("no start-up case given")
    figures[f"{name}_err_pct"] = max(figures.values())
    return figures


def cmd_settle(args):
    """Columns hold running integrals, so means over any window come from differences."""
    table = read_table(args.data)
    time = column(table, "time")
    if time[-1] <= args.release or args.final_at > args.release:
        raise MeasureError("the settled phase must end before the release, and the record after it")
    integrals = {name: value for name, value in table.items() if name != "time"}
    finals = {}
    for name, total in integrals.items():
        upper, lower = np.interp([args.final_at, args.final_at - args.window], time, total)
        finals[name] = (upper - lower) / args.window
    for text in args.check:
        name, low, high = parse_range(text)
        if name not in finals:
            raise MeasureError(f"no column {name}")
        check_range(name, finals[name], low, high)

    after = time >= args.release - args.window
    figures = {}
    worst = -math.inf
    for name, final in finals.items():
        settled = settle_time(time[after], integrals[name][after], final, args.tolerance, args.window,
                              integral=True)
        # A line that power-down leaves unchanged counts as settled at the release
        delay = max(0.0, settled - args.release)
        figures[f"t_{name}_ns"] = delay * 1e9
        worst = max(worst, delay)
    figures["t_settle_ns"] = worst * 1e9
    if args.ready:
        figures["ready_margin_ns"] = read_figure(args.ready, "t_ready_ns") - figures["t_settle_ns"]
    return figures


def cmd_ratio(args):
    """Mean magnitude ratio over the records, so frozen LO phases can be averaged"""
    periods = math.floor(args.span * args.freq)
    ratios = []
    for path in args.data:
        table = read_table(path)
        time = column(table, "time")
        numerator = tone(time, column(table, args.num), args.freq, periods)
        denominator = tone(time, column(table, args.den), args.freq, periods)
        if abs(denominator) == 0:
            raise MeasureError(f"no tone in {args.den} of {path}")
        ratios.append(abs(numerator) / abs(denominator))
    return {args.name: 20 * math.log10(np.mean(ratios))}


def run_command(parser, argv, label):
    """Run the chosen command and print its figures; a measurement error exits 1 with no figure"""
    args = parser.parse_args(argv)
    try:
        figures = args.run(args)
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    chain = commands.add_parser("chain", help="conversion gain and I/Q errors")
    chain.add_argument("data")
    chain.add_argument("--frf", type=float, required=True)
    chain.add_argument("--fif", type=float, required=True)
    chain.add_argument("--gain-only", action="store_true")
    chain.set_defaults(run=cmd_chain)

    desense = commands.add_parser("desense", help="conversion gain lost under blockers")
    desense.add_argument("reference", help="record of the run without a blocker")
    desense.add_argument("--blocked", action="append", default=[], metavar="NAME:PATH",
                         help="record of a run with a blocker")
    desense.add_argument("--frf", type=float, required=True)
    desense.add_argument("--fif", type=float, required=True)
    desense.set_defaults(run=cmd_desense)

    settle = commands.add_parser("settle", help="settling times against a settled phase before power-down")
    settle.add_argument("data")
    settle.add_argument("--final-at", type=float, required=True, help="end of the settled phase")
    settle.add_argument("--release", type=float, required=True, help="power-down release")
    settle.add_argument("--window", type=float, required=True)
    settle.add_argument("--tolerance", type=float, default=0.01)
    settle.add_argument("--check", action="append", default=[], metavar="NAME:LOW:HIGH",
                        help="design range of a settled value")
    settle.add_argument("--ready", help="file holding t_ready_ns, for the margin of ready over settling")
    settle.set_defaults(run=cmd_settle)

    startup = commands.add_parser("startup", help="start-up cases against a separate settled run")
    startup.add_argument("final")
    startup.add_argument("cases", nargs="*")
    startup.add_argument("--range", required=True, metavar="NAME:LOW:HIGH")
    startup.add_argument("--tail", type=float, default=20e-9)
    startup.set_defaults(run=cmd_startup)

    ratio = commands.add_parser("ratio", help="ratio of two columns at one frequency, in dB")
    ratio.add_argument("data", nargs="+")
    ratio.add_argument("--num", required=True)
    ratio.add_argument("--den", required=True)
    ratio.add_argument("--freq", type=float, required=True)
    ratio.add_argument("--span", type=float, required=True, help="length of the record's end to use")
    ratio.add_argument("--name", default="ratio_db")
    ratio.set_defaults(run=cmd_ratio)

    noise = commands.add_parser("noise", help="noise contributions of each device")
    noise.add_argument("raw")
    noise.add_argument("--top", type=int, default=12)
    noise.set_defaults(run=cmd_noise)

    return run_command(parser, argv, "measure")


if __name__ == "__main__":
    sys.exit(main())
