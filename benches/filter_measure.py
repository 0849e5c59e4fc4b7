#!/usr/bin/env python3
"""umbrx filter bench measurements"""

import argparse
import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


TARGET_HZ = 270e6
CODES = 32
RESET_CODE = 16

# Ratio of the -3 dB frequency to the ripple edge of the 0.1 dB fifth-order Chebyshev prototype
RIPPLE_DB = 0.1
ORDER = 5
EPSILON = math.sqrt(10 ** (RIPPLE_DB / 10) - 1)
EDGE_RATIO = math.cosh(math.acosh(math.sqrt(10 ** 0.3 - 1) / EPSILON) / ORDER)

# Filter ports in the order of its subcircuit, and the fixture's nets on them
FILTER_PORTS = ("inip", "inin", "outip", "outin", "inqp", "inqn", "outqp", "outqn",
                "fc4", "fc3", "fc2", "fc1", "fc0", "rf_on", "settle", "vdd", "vss")
FIXTURE_NETS = FILTER_PORTS[:15] + ("vdd_filt", "0")
CHANNEL_PORTS = ("inp", "inn", "outp", "outn", "fc4", "fc3", "fc2", "fc1", "fc0", "settle", "vf", "vss")
CHANNEL_OUTPUTS = ("outp", "outn")


def run_path(path):
    """A relative path names a file in the run folder."""
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def read_text(path):
    path = run_path(path)
    try:
        with open(path) as handle:
            return path, handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")


def read_table(path):
    """ngspice wrdata file written with wr_singlescale and wr_vecnames"""
    path, text = read_text(path)
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path} holds no data")
    names = rows[0]
    try:
        data = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers")
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path} has rows that do not match its {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_raw(path):
    """First plot of an ngspice ascii raw file, as {name: values}"""
    path, text = read_text(path)
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
        if len(values) < points * (count + 1):
            raise ValueError
        data = np.array([float(x) for x in values[:points * (count + 1)]]).reshape(points, count + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path} is not an ascii raw file of ngspice")
    if points < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds too few points or a value that is not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


# Response and code search

def at_frequency(freq, value_db, frequency):
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(f"{frequency / 1e6:.4g} MHz is outside the sweep")
    return float(np.interp(math.log(frequency), np.log(freq), value_db))


def ripple_bandwidth(freq, transfer, reference=10e6, depth_db=3.0):
    """Ripple bandwidth from the first fall 3 dB below the gain at the reference frequency

    The -3 dB frequency divided by the prototype's ratio of it to the ripple edge
    stays well defined when the pass band is not an exact 0.1 dB equiripple.
    """
    if np.any(np.diff(freq) <= 0) or np.any(transfer <= 0):
        raise MeasureError("the sweep is not increasing in frequency or holds a zero gain")
    level = 20 * np.log10(transfer)
    floor = at_frequency(freq, level, reference) - depth_db
    after = np.nonzero((freq > reference) & (level < floor))[0]
    if len(after) == 0:
        raise MeasureError(f"the gain never falls {depth_db:g} dB below its value at {reference / 1e6:g} MHz")
    index = after[0]
    if index < 2:
        raise MeasureError("the gain falls 3 dB at the start of the sweep")

    # Fit a parabola in log frequency through the crossing and the two points before it
    span = np.log(freq[index - 2:index + 1])
    coefficients = np.polyfit(span - span[1], level[index - 2:index + 1] - floor, 2)
    roots = [root.real + span[1] for root in np.roots(coefficients) if abs(root.imag) < 1e-12]
    inside = [root for root in roots if span[1] - 1e-12 <= root <= span[2] + 1e-12]
    if inside:
        corner = math.exp(inside[0])
    else:
        fraction = (level[index - 1] - floor) / (level[index - 1] - level[index])
        corner = math.exp(span[1] + fraction * (span[2] - span[1]))
    return corner / EDGE_RATIO


def flatness(freq, level, band):
    """Spread of the level in dB over the band, its ends included"""
    inside = (freq > band[0]) & (freq < band[1])
    levels = np.concatenate(([at_frequency(freq, level, band[0])], level[inside], [at_frequency(freq, level, band[1])]))
    return float(levels.max() - levels.min())


def response_figures(table, reference=10e6, band=(1e6, 250e6), stop=700e6):
    """Shape from the switch current to the outputs, so the mixer pole is included"""
    freq = column(table, "frequency")
    output = column(table, "output")
    node1 = column(table, "node1")
    if np.any(output <= 0) or np.any(node1 <= 0):
        raise MeasureError("a response holds a zero gain")
    level = 20 * np.log10(output)
    return {
        "ripple_bw_hz": ripple_bandwidth(freq, output, reference),
        "flatness_db": flatness(freq, level, band),
        "stop_700_db": at_frequency(freq, level, reference) - at_frequency(freq, level, stop),
        "gain_db": at_frequency(freq, 20 * np.log10(output / node1), reference),
    }


def pick_code(bandwidths, target=TARGET_HZ):
    """Code whose ripple bandwidth is nearest the target, which some codes must lie on each side of"""
    if len(bandwidths) != CODES:
        raise MeasureError(f"{len(bandwidths)} codes measured, not {CODES}")
    values = np.array(bandwidths, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a code has no ripple bandwidth")
    if values.max() < target or values.min() > target:
        raise MeasureError(f"no code brackets {target / 1e6:g} MHz: the codes span "
                           f"{values.min() / 1e6:.1f} to {values.max() / 1e6:.1f} MHz")
    return int(np.argmin(np.abs(values - target)))


def cmd_search(args):
    responses = []
    for code in range(CODES):
        responses.append(response_figures(read_table(args.records.format(code=code))))
    bandwidths = [response["ripple_bw_hz"] for response in responses]
    print("ripple bandwidth of each code, MHz:")
    for code in range(0, CODES, 8):
        print("  " + "  ".join(f"{code + step:2d} {bandwidths[code + step] / 1e6:6.1f}" for step in range(8)))
    code = pick_code(bandwidths, args.target)
    chosen = responses[code]
    print(f"code {code} picked, ripple bandwidth {chosen['ripple_bw_hz'] / 1e6:.2f} MHz")
    if args.code_file:
        with open(run_path(args.code_file), "w") as handle:
            handle.write(f"* code from the search\n.param code={code}\n")
    figures = {"code": code}
    if args.report == "trim":
        figures.update({
            "ripple_bw_mhz": chosen["ripple_bw_hz"] / 1e6,
            "edge_err_pct": abs(chosen["ripple_bw_hz"] - args.target) / args.target * 100,
            "flatness_db": chosen["flatness_db"],
            "stop_700_db": chosen["stop_700_db"],
            "gain_db": chosen["gain_db"],
            "reset_bw_mhz": bandwidths[RESET_CODE] / 1e6,
            "code_margin": min(code, CODES - 1 - code),
        })
    return figures


# Two tones

def tone(time, value, frequency, start, stop):
    """Complex peak amplitude at frequency over [start, stop], which must hold whole periods"""
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"the window {start:.3g} to {stop:.3g} s is outside the record")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:.4f} periods of {frequency / 1e6:g} MHz, not a whole number")
    count = max(64 * int(round(periods)), 8 * int(np.count_nonzero((time >= start) & (time <= stop))))
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    samples = np.interp(grid, time, value)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def two_tone_figures(table, f1, f2, start, stop):
    """IIP3 at node 1 in volts peak per tone for each third-order product

    Each product is referred to node 1 by the gain at the nearer tone, which
    the flat pass band allows.
    """
    time = column(table, "time")
    node1 = column(table, "node1")
    output = column(table, "output")
    a1, a2 = (abs(tone(time, node1, f, start, stop)) for f in (f1, f2))
    o1, o2 = (abs(tone(time, output, f, start, stop)) for f in (f1, f2))
    if min(a1, a2, o1, o2) == 0:
        raise MeasureError("a tone is missing at node 1 or at the output")
    figures = {"tone_v": (a1 + a2) / 2}
    for name, frequency, gain, drive in (("low", 2 * f1 - f2, o1 / a1, a1 * a1 * a2),
                                         ("high", 2 * f2 - f1, o2 / a2, a1 * a2 * a2)):
        product = abs(tone(time, output, frequency, start, stop))
        if product == 0:
            raise MeasureError(f"no product at {frequency / 1e6:g} MHz")
        figures[f"im3_{name}_dbc"] = 20 * math.log10(product / (o1 if name == "low" else o2))
        figures[f"iip3_{name}_v"] = math.sqrt(drive * gain / product)
    return figures


def cmd_two_tone(args):
    if len(args.records) < 2:
        raise MeasureError("two levels are needed")
    worst = math.inf
    levels = []
    for path in args.records:
        figures = two_tone_figures(read_table(path), args.f1, args.f2, args.start, args.stop)
        levels.append(figures["tone_v"])
        print(f"{os.path.basename(path)}: {figures['tone_v'] * 1e3:.1f} mV per tone at node 1, "
              f"products {figures['im3_low_dbc']:.1f} and {figures['im3_high_dbc']:.1f} dBc, "
              f"IIP3 {figures['iip3_low_v']:.3f} and {figures['iip3_high_v']:.3f} V")
        worst = min(worst, figures["iip3_low_v"], figures["iip3_high_v"])
    spread = 20 * math.log10(max(levels) / min(levels))
    if spread < args.spread:
        raise MeasureError(f"the levels lie {spread:.2f} dB apart, less than {args.spread:g} dB")
    return {"iip3_v": worst}


# Noise

NOISE_PARTS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb", ".rd",
               ".rg", ".rs", "_1overf", "_thermal")


def device_noise(plot):
    """(instance path, output noise) of each noise source that ngspice lists"""
    for name, value in plot.items():
        if not name.startswith(("onoise.", "onoise_")) or name == "onoise_spectrum" or name.endswith(NOISE_PARTS):
            continue
        device = name[len("onoise."):]
        if re.match(r"^[a-z]\.", device):
            device = device[2:]
        device = device.split(".msky130_fd_pr__")[0]
        for part in (".rbody", ".rhead"):
            device = device.removesuffix(part)
        yield device, value


def group_of(device):
    """Leaf cell instance that holds a device"""
    return device.rsplit(".", 1)[0] if "." in device else device


def noise_figures(plot, transfer, band, prefix):
    freq = column(plot, "frequency")
    total = column(plot, "onoise_spectrum")
    gain_freq = column(transfer, "frequency")
    if len(gain_freq) != len(freq) or np.any(np.abs(gain_freq / freq - 1) > 1e-6):
        raise MeasureError("the noise and transfer sweeps differ")
    gain = column(transfer, "output") / column(transfer, "node1")

    groups = {}
    for device, value in device_noise(plot):
        groups[group_of(device)] = groups.get(group_of(device), 0.0) + value ** 2
    if not groups:
        raise MeasureError("the noise plot lists no device")
    share = sum(groups.values()) / total ** 2
    if np.any(np.abs(share - 1) > 0.05):
        raise MeasureError(f"device noise adds up to {share.min():.3f} to {share.max():.3f} of the output noise")
    filter_groups = {name: power for name, power in groups.items() if name.startswith(prefix)}
    if not filter_groups:
        raise MeasureError(f"no device under {prefix} makes noise")
    filter_power = sum(filter_groups.values())

    if freq[0] > band[0] * (1 + 1e-9) or freq[-1] < band[1] * (1 - 1e-9):
        raise MeasureError("the sweep does not cover the band")
    inside = (freq > band[0]) & (freq < band[1])
    if np.count_nonzero(inside) < 10:
        raise MeasureError("the sweep holds fewer than 10 points in the band")
    density = np.sqrt(filter_power) / gain
    everything = total / gain

    def average(values):
        edges = np.interp(np.log(band), np.log(freq), values ** 2)
        f = np.concatenate(([band[0]], freq[inside], [band[1]]))
        power = np.concatenate(([edges[0]], values[inside] ** 2, [edges[1]]))
        return math.sqrt(np.trapezoid(power, f) / (band[1] - band[0]))

    worst = int(np.nonzero(inside)[0][np.argmax(density[inside])])
    shares = {name: power[worst] / filter_power[worst] for name, power in filter_groups.items()}
    return {
        "noise_nv": average(density) * 1e9,
        "noise_all_nv": average(everything) * 1e9,
        "worst_hz": float(freq[worst]),
        "worst_nv": float(density[worst]) * 1e9,
        "shares": shares,
    }


def cmd_noise(args):
    figures = noise_figures(read_raw(args.raw), read_table(args.transfer), (args.low, args.high), args.prefix)
    print(f"filter noise at node 1 with the source and buffers, average {figures['noise_all_nv']:.2f} nV/rtHz")
    print(f"worst filter noise {figures['worst_nv']:.2f} nV/rtHz at {figures['worst_hz'] / 1e6:.1f} MHz, "
          "share of the filter's output noise power:")
    for name, share in sorted(figures["shares"].items(), key=lambda item: -item[1])[:args.top]:
        print(f"  {name:40s} {share * 100:6.2f} %")
    return {"noise_nv": figures["noise_nv"]}


# Netlist probes

def spice_lines(text):
    """Logical lines with continuations joined and comments dropped"""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist"""
    found = {}
    current = None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise MeasureError(f"subcircuit {current[0]} has no .ends")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if not current:
                raise MeasureError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
    if current:
        raise MeasureError(f"subcircuit {current[0]} has no .ends")
    return found


NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4, "q": 3, "e": 4, "g": 4, "b": 2}


def instance(line):
    """(name, nodes, model) of an element line"""
    words = [word for word in re.split(r"\s+", line) if word]
    name = words[0].lower()
    if name[0] == "x":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        if len(plain) < 3:
            raise MeasureError(f"instance {name} has no nodes")
        last = plain[-1]
        return name, [word.lower() for word in words[1:last]], words[last].lower()
    count = NODE_COUNTS.get(name[0])
    if count is None or len(words) < count + 1:
        raise MeasureError(f"element {name} is not understood")
    return name, [word.lower() for word in words[1:count + 1]], None


def filter_structure(text):
    cells = subcircuits(text)
    for name, ports in (("filter", FILTER_PORTS), ("filter_channel", CHANNEL_PORTS)):
        if name not in cells:
            raise MeasureError(f"the netlist has no subcircuit {name}")
        if len(cells[name][0]) != len(ports):
            raise MeasureError(f"{name} has {len(cells[name][0])} ports, not {len(ports)}")
    return cells


KINDS = {"filter_bias": "references", "filter_header": "header"}


def add_ammeters(body, supplies, default, skip=()):
    """Body lines with an ammeter between each supply net and every instance pin on it"""
    lines, probes = [], []
    for line in body:
        name, nodes, model = instance(line)
        words = line.split()
        if model not in skip:
            kind = KINDS.get(model, default)
            for index, node in enumerate(nodes):
                if node in supplies:
                    probe = f"vprobe_{kind}_{name}_{index}"
                    words[index + 1] = f"{node}_{probe}"
                    lines.append(f"{probe} {node} {node}_{probe} 0")
                    probes.append(probe)
        lines.append(" ".join(words))
    return lines, probes


def probe_netlist(text):
    """Netlist with ammeters on the supply pins of the filter's and the channels' instances

    Returns the netlist, the ammeters' current vectors and the rail's voltage vector.
    """
    cells = filter_structure(text)
    ports, body = cells["filter"]
    channel_ports, channel_body = cells["filter_channel"]
    vdd = ports[FILTER_PORTS.index("vdd")]
    channels = [(name, nodes) for name, nodes, model in map(instance, body) if model == "filter_channel"]
    rails = {nodes[CHANNEL_PORTS.index("vf")] for _, nodes in channels}
    if len(rails) != 1:
        raise MeasureError(f"the channels sit on {len(rails)} rails, not one")
    rail = rails.pop()

    filter_lines, filter_probes = add_ammeters(body, {vdd, rail}, "rest", skip=("filter_channel",))
    channel_lines, channel_probes = add_ammeters(channel_body, {channel_ports[CHANNEL_PORTS.index("vf")]}, "arrays")
    if not channel_probes:
        raise MeasureError("no instance of the channel sits on its rail")
    replaced = {"filter": filter_lines, "filter_channel": channel_lines}

    lines = []
    inside = None
    for line in spice_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() in replaced:
            inside = words[1].lower()
            lines.append(line)
            lines.extend(replaced[inside])
            continue
        if inside and words[0].lower() == ".ends":
            inside = None
        if not inside:
            lines.append(line)
    currents = [f"i(v.xdut.{probe})" for probe in filter_probes]
    currents += [f"i(v.xdut.{name}.{probe})" for name, _ in channels for probe in channel_probes]
    return "\n".join(lines) + "\n", currents, f"v(xdut.{rail})"


def settle_nets(text):
    """Fixture names of the filter's own nets: every net of each channel and of the filter that is not a port"""
    cells = filter_structure(text)
    ports, body = cells["filter"]
    channel_ports = cells["filter_channel"][0]
    outside = dict(zip(ports, FIXTURE_NETS))
    outputs = [channel_ports[CHANNEL_PORTS.index(port)] for port in CHANNEL_OUTPUTS]

    channel_nets = []
    for line in cells["filter_channel"][1]:
        for node in instance(line)[1]:
            if node not in channel_ports and node != "0" and node not in channel_nets:
                channel_nets.append(node)
    nets = []
    filter_nets = []
    for line in body:
        name, nodes, model = instance(line)
        for node in nodes:
            if node not in ports and node != "0" and node not in filter_nets:
                filter_nets.append(node)
        if model == "filter_channel":
            mapping = dict(zip(channel_ports, nodes))
            nets += [f"xdut.{name}.{node}" for node in channel_nets]
            nets += [outside.get(mapping[port], f"xdut.{mapping[port]}") for port in outputs]
    if not any(net.count(".") == 2 for net in nets):
        raise MeasureError("the filter holds no channel with nets of its own")
    nets += [f"xdut.{node}" for node in filter_nets]
    return list(dict.fromkeys(nets))


def cmd_probe(args):
    path, text = read_text(args.netlist)
    if args.out:
        probed, currents, rail = probe_netlist(text)
        with open(run_path(args.out), "w") as handle:
            handle.write(probed)
        saves = currents + ["v(vdd_filt)", rail, "i(vfilt)"]
        print(f"{len(currents)} ammeters on the filter's supply pins")
    else:
        nets = settle_nets(text)
        saves = ["v(rf_on)", "i(vfilt)"] + [f"v({net})" for net in nets]
        print(f"{len(nets)} nets of the filter saved")
    with open(run_path(args.saves), "w") as handle:
        for start in range(0, len(saves), 8):
            handle.write(".save " + " ".join(saves[start:start + 8]) + "\n")
    return {}


# Supply

def window_mean(time, value, start, stop):
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start:.3g} to {stop:.3g} s is outside the record")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def supply_figures(plot, start, stop):
    time = column(plot, "time")
    total = window_mean(time, column(plot, "i(vfilt)"), start, stop)
    sums = {"arrays": 0.0, "references": 0.0}
    counts = {"arrays": 0, "references": 0}
    rail = None
    for name, value in plot.items():
        match = re.fullmatch(r"i\(v\.xdut\.(?:\w+\.)?vprobe_(arrays|references|header|rest)_.*\)", name)
        if match and match.group(1) in sums:
            sums[match.group(1)] += window_mean(time, value, start, stop)
            counts[match.group(1)] += 1
        elif name.startswith("v(xdut."):
            rail = name
    if counts["arrays"] == 0:
        raise MeasureError("no ammeter on the channels")
    if rail is None:
        raise MeasureError("no rail voltage in the record")
    drop = window_mean(time, column(plot, "v(vdd_filt)") - column(plot, rail), start, stop)
    common = window_mean(time, (column(plot, "v(bbip)") + column(plot, "v(bbin)")) / 2, start, stop)
    return {
        "idd_ma": total * 1e3,
        "arrays_ma": sums["arrays"] * 1e3,
        "references_ma": sums["references"] * 1e3,
        "rest_ma": (total - sums["arrays"] - sums["references"]) * 1e3,
        "header_drop_mv": drop * 1e3,
        "bb_cm_v": common,
    }


def cmd_supply(args):
    return supply_figures(read_raw(args.raw), args.start, args.stop)


# Settling

def rising_edge(time, value, level):
    above = np.nonzero(value >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise MeasureError(f"the record never rises through {level:.3g} V")
    index = above[0]
    return float(np.interp(level, [value[index - 1], value[index]], [time[index - 1], time[index]]))


def settle_delay(time, value, final, start, tolerance, floor):
    """Time after start at which value last leaves final +- tolerance x max(|final|, floor)

    A net still outside the band at the end of the record gets the record's
    length after start, which is a lower bound of its settling time.
    """
    band = tolerance * max(abs(final), floor)
    after = time >= start
    outside = np.abs(value[after] - final) > band
    times = time[after]
    if outside[-1]:
        return float(times[-1]) - start, False
    if not outside.any():
        return 0.0, True
    return max(0.0, float(times[np.nonzero(outside)[0][-1] + 1]) - start), True


def settle_figures(held, powerup, vdd, tolerance, tail, pd_window, current_range, floor, current_floor=1e-6,
                   limit=400e-9):
    """Latest time after rf_on at which a branch current or an output leaves its band around the held run

    Every ammeter on a supply pin of the filter's cells (i(v.xdut...vprobe_...)) is
    a branch current and is held to tolerance x max(|final|, current_floor); every
    other saved voltage but rf_on is held to tolerance x max(|final|, floor).
    """
    held_time = column(held, "time")
    time = column(powerup, "time")
    currents = [name for name in held if re.fullmatch(r"i\(v\.xdut\.(?:\w+\.)?vprobe_\w+\)", name)]
    voltages = [name for name in held if name.startswith("v(") and name not in ("v(rf_on)", "v(vdd_filt)")]
    if not currents:
        raise MeasureError("the held run saved no branch current of the filter")
    current = window_mean(held_time, column(held, "i(vfilt)"), held_time[-1] - tail, held_time[-1])
    if not current_range[0] <= current <= current_range[1]:
        raise MeasureError(f"the held run draws {current * 1e3:.4g} mA, outside the "
                           f"{current_range[0] * 1e3:g} to {current_range[1] * 1e3:g} mA of a working filter")
    leakage = window_mean(time, column(powerup, "i(vfilt)"), *pd_window)
    rf_on = rising_edge(time, column(powerup, "v(rf_on)"), vdd / 2)
    if rf_on < pd_window[1]:
        raise MeasureError("rf_on rises inside the power-down window")
    if time[-1] - rf_on < limit:
        raise MeasureError(f"the record ends {(time[-1] - rf_on) * 1e9:.0f} ns after rf_on, before the {limit * 1e9:g} ns limit")
    delays, unsettled = {}, []
    for name in currents + voltages:
        final = window_mean(held_time, held[name], held_time[-1] - tail, held_time[-1])
        least = current_floor if name in currents else floor
        delays[name], settled = settle_delay(time, column(powerup, name), final, rf_on, tolerance, least)
        if not settled:
            unsettled.append(f"{name} ends at {column(powerup, name)[-1]:.4g} against {final:.4g}")
    return {"settle_ns": max(delays.values()) * 1e9, "pd_ua": leakage * 1e6, "rf_on_ns": rf_on * 1e9,
            "delays": delays, "unsettled": unsettled}


def cmd_settle(args):
    figures = settle_figures(read_raw(args.held), read_raw(args.powerup), args.vdd, args.tolerance, args.tail,
                             (args.pd_start, args.pd_stop), (args.current_min, args.current_max), args.floor,
                             args.current_floor, args.limit)
    delays = figures.pop("delays")
    print(f"rf_on rises at {figures.pop('rf_on_ns'):.1f} ns; {len(delays)} branch currents and outputs judged, the slowest:")
    for net, delay in sorted(delays.items(), key=lambda item: -item[1])[:args.top]:
        print(f"  {net:40s} {delay * 1e9:7.1f} ns")
    unsettled = figures.pop("unsettled")
    if unsettled:
        print(f"{len(unsettled)} signals are outside their band at the end of the record, so the settling time "
              "is the record's length after rf_on, a lower bound:")
        for text in unsettled:
            print(f"  {text}")
    return figures


def run_command(parser, argv):
    args = parser.parse_args(argv)
    try:
        figures = args.run(args)
    except MeasureError as error:
        print(f"filter_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    search = commands.add_parser("search", help="pick the code nearest the target ripple bandwidth")
    search.add_argument("--records", default="search_{code}.txt", help="record of each code, with {code}")
    search.add_argument("--target", type=float, default=TARGET_HZ)
    search.add_argument("--code-file", help="deck fragment to write the code into")
    search.add_argument("--report", choices=("code", "trim"), default="code")
    search.set_defaults(run=cmd_search)

    two_tone = commands.add_parser("two-tone", help="IIP3 at node 1, lower of every level and product")
    two_tone.add_argument("records", nargs="+")
    two_tone.add_argument("--f1", type=float, default=50e6)
    two_tone.add_argument("--f2", type=float, default=60e6)
    two_tone.add_argument("--start", type=float, required=True)
    two_tone.add_argument("--stop", type=float, required=True)
    two_tone.add_argument("--spread", type=float, default=10.0, help="least spread of the levels, dB")
    two_tone.set_defaults(run=cmd_two_tone)

    noise = commands.add_parser("noise", help="filter noise referred to node 1")
    noise.add_argument("raw")
    noise.add_argument("transfer")
    noise.add_argument("--low", type=float, default=1e6)
    noise.add_argument("--high", type=float, default=250e6)
    noise.add_argument("--prefix", default="xdut.")
    noise.add_argument("--top", type=int, default=12)
    noise.set_defaults(run=cmd_noise)

    probe = commands.add_parser("probe", help="save lines, and ammeters on the filter's supply pins")
    probe.add_argument("netlist")
    probe.add_argument("--saves", required=True)
    probe.add_argument("--out", help="probed copy of the netlist")
    probe.set_defaults(run=cmd_probe)

    supply = commands.add_parser("supply", help="filter supply current and its parts")
    supply.add_argument("raw")
    supply.add_argument("--start", type=float, required=True)
    supply.add_argument("--stop", type=float, required=True)
    supply.set_defaults(run=cmd_supply)

    settle = commands.add_parser("settle", help="settling from rf_on against a held run, and power-down leakage")
    settle.add_argument("held")
    settle.add_argument("powerup")
    settle.add_argument("--vdd", type=float, required=True)
    settle.add_argument("--tolerance", type=float, default=0.01)
    settle.add_argument("--floor", type=float, default=0.1, help="least level a voltage's band is taken from, V")
    settle.add_argument("--current-floor", type=float, default=1e-6, help="least level a current's band is taken from, A")
    settle.add_argument("--tail", type=float, default=10e-9, help="end of the held run averaged for finals")
    settle.add_argument("--pd-start", type=float, required=True)
    settle.add_argument("--pd-stop", type=float, required=True)
    settle.add_argument("--current-min", type=float, default=0.2e-3)
    settle.add_argument("--current-max", type=float, default=10e-3)
    settle.add_argument("--limit", type=float, default=400e-9, help="least record after rf_on")
    settle.add_argument("--top", type=int, default=8)
    settle.set_defaults(run=cmd_settle)

    return run_command(parser, argv)


if __name__ == "__main__":
    sys.exit(main())
