#!/usr/bin/env python3
"""Least Vds - Vdsat of each device group over a transient at one corner"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

from measure import MeasureError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = {
    "bias": ["xdut.xbias"],
    "lna_core": ["xdut.xlna.xcore"],
    "mixer": ["xdut.xmixer"],
    "bbuf": ["xdut.xbbip", "xdut.xbbin", "xdut.xbbqp", "xdut.xbbqn"],
}
MOS = re.compile(r"^(X\S+)\s.*?sky130_fd_pr__([np]fet_\w+)", re.I)
PARAMETERS = ("vds", "vdsat", "id")
ON_CURRENT = 1e-6

# Tones of the transient
LO_HZ = 4492.8e6
LO_PEAK = 0.25
BLOCKER_HZ = (5192.8e6, 5792.8e6)
BLOCKER_DBM = -30
SOURCE_OHM = 100

# The LO coupling (5 kohm, 2 pF) has settled to 0.7 % by 50 ns. The slowest tone
# is the blocker's beat with the LO (700 or 1300 MHz), over which the two meet at
# every phase.
SETTLE = 50e-9
STEP_MAX = 5e-12

# Groups whose negative margin is by design, with the reason
INTENDED = {
    ("mixer", "mdiv"): "enable switch of the switch-bias divider, in triode",
}

# Least margins that the report checks
BOUNDS = {
    ("bias", "m7"): 0.15,
}


def stop_time(blocker_hz):
    """End of the transient: two periods of the blocker's beat with the LO after settling"""
    return SETTLE + 2 / abs(blocker_hz - LO_HZ)


def blocker_peak():
    """Peak EMF of each half source for the blocker's available power"""
    power = 1e-3 * 10 ** (BLOCKER_DBM / 10)
    return math.sqrt(8 * SOURCE_OHM * power) / 2


def devices(cell):
    path = os.path.join(ROOT, "build", "netlist", f"{cell}.spice")
    with open(path) as handle:
        return [(m.group(1).lower(), m.group(2).lower()) for m in map(MOS.match, handle) if m]


def group_names(instances):
    """Unit copies (m2a to m2d), p and n halves (m1p, m1n) and numbered switches
    (mip1, mip2) form one group each."""
    groups = {}
    for name in instances:
        stem = name[1:]
        unit = re.fullmatch(r"(m\d+)[a-e]", stem)
        if unit:
            stem = unit.group(1)
        elif re.fullmatch(r"\w+[pn]", stem) and {"x" + stem[:-1] + "p", "x" + stem[:-1] + "n"} <= instances:
            stem = stem[:-1]
        elif re.fullmatch(r"[a-z]{3,}\d", stem) and any(other != name and other[:-1] == name[:-1] for other in instances):
            stem = stem[:-1]
        groups[name] = stem
    return groups


def least_margins(time, rows):
    """rows: (cell, instance, vds, vdsat, id), each of the last three a value per
    time point; returns {(cell, group): (margin, instance, time)} over the points
    where the device carries current"""
    time = np.asarray(time, dtype=float)
    least = {}
    groups = {}
    for cell in {row[0] for row in rows}:
        groups[cell] = group_names({row[1] for row in rows if row[0] == cell})
    for cell, instance, vds, vdsat, current in rows:
        vds, vdsat, current = (np.asarray(value, dtype=float) for value in (vds, vdsat, current))
        if not vds.shape == vdsat.shape == current.shape == time.shape:
            raise ValueError(f"{instance} has not one value per time point")
        margin = np.where(np.abs(current) >= ON_CURRENT, np.abs(vds) - np.abs(vdsat), np.inf)
        index = int(np.argmin(margin))
        if not np.isfinite(margin[index]):
            continue
        key = (cell, groups[cell][instance])
        if key not in least or margin[index] < least[key][0]:
            least[key] = (float(margin[index]), instance, float(time[index]))
    return least


def probes():
    """(cell, path, model) of every MOSFET under the macro"""
    return [(cell, f"{path}.{instance}", model)
            for cell, paths in CELLS.items() for path in paths for instance, model in devices(cell)]


def vector(path, model, parameter):
    return f"@m.{path}.msky130_fd_pr__{model}[{parameter}]"


def check_bounds(least, bounds=BOUNDS):
    """(cell, group, margin, bound) for each bound; a group missing from the report raises ValueError"""
    results = []
    for key, bound in bounds.items():
        if key not in least:
            raise ValueError(f"no device of {key[0]} {key[1]} carries current, so its bound can't be checked")
        results.append((*key, least[key][0], bound))
    return results


def note(key, margin):
    """Word for the report beside a group's least margin"""
    if margin >= 0:
        return ""
    if key in INTENDED:
        return "intended: " + INTENDED[key]
    return "out of saturation"


def deck(corner, devices_found, blocker_hz):
    header = subprocess.run([os.path.join(ROOT, "benches", "header.sh"), corner], check=True,
                            capture_output=True, text=True).stdout
    lines = ["* umbrx margins", header]
    for name in ["build/netlist/bias.spice", "build/netlist/lna_core.spice", "build/netlist/mixer.spice",
                 "build/netlist/bbuf.spice", "spice/umbrx.spice", "spice/lna.spice", "benches/package.spice",
                 "benches/fixture.spice"]:
        lines.append(f".include {os.path.join(ROOT, name)}")

    # Blocker on the RF port, quadrature LO with Q leading I
    peak = blocker_peak()
    lines += ["vsupply vdd 0 {vdd}", "ven_bias en_bias_drv 0 {vdd}", "ven_rf en_rf_drv 0 {vdd}",
              f"vsrcp srcp 0 sin(0 {peak:.6g} {blocker_hz:.6g} 0 0 0)",
              f"vsrcn srcn 0 sin(0 {peak:.6g} {blocker_hz:.6g} 0 0 180)"]
    for line, phase in (("loip", 90), ("loin", 270), ("loqp", 180), ("loqn", 0)):
        lines.append(f"v{line} {line}_src 0 sin(0 {LO_PEAK} {LO_HZ:.6g} 0 0 {phase})")

    names = [vector(path, model, parameter) for _, path, model in devices_found for parameter in PARAMETERS]
    for start in range(0, len(names), 8):
        lines.append(".save " + " ".join(names[start:start + 8]))

    # Store only the window after settling
    lines += [".control", "set num_threads=1", f"tran 2p {stop_time(blocker_hz):.6g} {SETTLE:.6g} {STEP_MAX:.6g}",
              "set wr_singlescale", "set wr_vecnames", "set width=100000"]
    for start in range(0, len(names), 24):
        lines.append(f"wrdata devices{start // 24}.txt " + " ".join(names[start:start + 24]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def rows_from_tables(tables, devices_found):
    """Device rows from the wrdata tables, which must share one time axis"""
    if not tables or "time" not in tables[0]:
        raise ValueError("the device files hold no time axis")
    time = tables[0]["time"]
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    columns = {}
    for table in tables:
        if "time" not in table or table["time"].shape != time.shape or np.any(table["time"] != time):
            raise ValueError("the device files do not share one time axis")
        columns.update({name.lower(): values for name, values in table.items()})
    rows = []
    for cell, path, model in devices_found:
        values = []
        for parameter in PARAMETERS:
            name = vector(path, model, parameter).lower()
            if name not in columns:
                raise ValueError(f"no column {name}")
            values.append(columns[name])
        rows.append((cell, path.split(".")[-1], *values))
    if not rows:
        raise ValueError("no device to report")
    return time, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--blocker", type=float, default=BLOCKER_HZ[0], help="blocker frequency in Hz")
    args = parser.parse_args()
    corner, blocker_hz = args.corner, args.blocker
    stop = stop_time(blocker_hz)
    found = probes()
    files = math.ceil(len(found) * len(PARAMETERS) / 24)
    print(f"margins at {corner}: {len(found)} devices, transient to {stop * 1e9:.2f} ns")
    print(f"  LO {LO_HZ / 1e6:.1f} MHz in quadrature, {LO_PEAK * 1e3:.0f} mV peak from 50 ohm on each line")
    print(f"  blocker {blocker_hz / 1e6:.1f} MHz at {BLOCKER_DBM} dBm available from {SOURCE_OHM} ohm differential "
          f"({blocker_peak() * 1e3:.2f} mV peak on each half, opposite phase)")
    print(f"  least over {SETTLE * 1e9:.1f} to {stop * 1e9:.2f} ns, two periods of the "
          f"{abs(blocker_hz - LO_HZ) / 1e6:.0f} MHz beat, at points where the device carries "
          f"{ON_CURRENT * 1e6:.0f} uA or more")
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "margins.spice")
        with open(path, "w") as handle:
            handle.write(deck(corner, found, blocker_hz))

        # Bin multi-finger devices by their finger width, as sign-off runs do
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set ngbehavior=hsa\nset num_threads=1\n")
        print("running ngspice")
        run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
        if run.returncode != 0:
            print(run.stdout[-2000:], run.stderr[-2000:], file=sys.stderr)
            sys.exit("ngspice failed")
        try:
            tables = [read_table(os.path.join(folder, f"devices{index}.txt")) for index in range(files)]
            time, rows = rows_from_tables(tables, found)
        except (MeasureError, ValueError) as error:
            print(run.stdout[-2000:], file=sys.stderr)
            sys.exit(f"margins: {error}")

    # Check the beta multiplier left its zero state
    iref = next(row[4] for row in rows if row[0] == "bias" and row[1] == "xm1")
    print(f"  bias reference {np.mean(np.abs(iref)) * 1e6:.1f} uA, {len(time)} time points")

    least = least_margins(time, rows)
    print(f"{'cell':10s} {'group':12s} {'least Vds-Vdsat (V)':>20s}  {'device':10s} {'time (ns)':>10s}")
    for (cell, group), (margin, instance, moment) in sorted(least.items(), key=lambda item: item[1][0]):
        print(f"{cell:10s} {group:12s} {margin:20.3f}  {instance:10s} {moment * 1e9:10.3f}  "
              f"{note((cell, group), margin)}".rstrip())

    # Check the bounds, and fail when one is missed
    try:
        results = check_bounds(least)
    except ValueError as error:
        sys.exit(f"margins: {error}")
    missed = False
    for cell, group, margin, bound in results:
        verdict = "met" if margin >= bound else "missed"
        missed = missed or margin < bound
        print(f"bound: {cell} {group} least {margin:.3f} V, at least {bound:.3f} V, {verdict}")
    if missed:
        sys.exit("margins: a bound was missed")


if __name__ == "__main__":
    main()
