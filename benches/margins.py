#!/usr/bin/env python3
"""Least Vds - Vdsat of each device group at one corner"""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = {
    "bias": ["xdut.xbias"],
    "lna_core": ["xdut.xlna.xcore"],
    "mixer": ["xdut.xmixer"],
    "bbuf": ["xdut.xbbip", "xdut.xbbin", "xdut.xbbqp", "xdut.xbbqn"],
}
MOS = re.compile(r"^(X\S+)\s.*?sky130_fd_pr__([np]fet_\w+)", re.I)
ON_CURRENT = 1e-6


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


def least_margins(rows):
    """rows: (cell, instance, vds, vdsat, id); returns {(cell, group): (margin, instance)}"""
    least = {}
    groups = {}
    for cell in {row[0] for row in rows}:
        groups[cell] = group_names({row[1] for row in rows if row[0] == cell})
    for cell, instance, vds, vdsat, current in rows:
        if abs(current) < ON_CURRENT:
            continue
        margin = abs(vds) - abs(vdsat)
        key = (cell, groups[cell][instance])
        if key not in least or margin < least[key][0]:
            least[key] = (margin, instance)
    return least


def deck(corner):
    header = subprocess.run([os.path.join(ROOT, "benches", "header.sh"), corner], check=True,
                            capture_output=True, text=True).stdout
    lines = ["* umbrx margins", header]
    for name in ["build/netlist/bias.spice", "build/netlist/lna_core.spice", "build/netlist/mixer.spice",
                 "build/netlist/bbuf.spice", "spice/umbrx.spice", "spice/lna.spice", "benches/package.spice",
                 "benches/fixture.spice"]:
        lines.append(f".include {os.path.join(ROOT, name)}")
    lines += ["vsupply vdd 0 {vdd}", "ven_bias en_bias_drv 0 {vdd}", "ven_rf en_rf_drv 0 {vdd}",
              "vsrcp srcp 0 0", "vsrcn srcn 0 0"]
    lines += [f"v{line} {line}_src 0 0" for line in ("loip", "loin", "loqp", "loqn")]
    lines += [".control", "set num_threads=1", "op"]
    for cell, paths in CELLS.items():
        for path in paths:
            for instance, model in devices(cell):
                probe = f"@m.{path}.{instance}.msky130_fd_pr__{model}"
                lines.append(f"echo \"device {cell} {path}.{instance} $&{probe}[vds] $&{probe}[vdsat] "
                             f"$&{probe}[id]\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output):
    rows = []
    for line in output.splitlines():
        if not line.startswith("device "):
            continue
        fields = line.split()
        if len(fields) != 6:
            raise ValueError(f"unparsed line: {line}")
        cell, path = fields[1], fields[2]
        rows.append((cell, path.split(".")[-1], float(fields[3]), float(fields[4]), float(fields[5])))
    if not rows:
        raise ValueError("ngspice printed no device")
    return rows


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    print(f"margins at {corner}")
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "margins.spice")
        with open(path, "w") as handle:
            handle.write(deck(corner))
        # Bin multi-finger devices by their finger width, as sign-off runs do
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set ngbehavior=hsa\nset num_threads=1\n")
        run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    if run.returncode != 0:
        print(run.stdout[-2000:], run.stderr[-2000:], file=sys.stderr)
        sys.exit("ngspice failed")
    least = least_margins(parse(run.stdout))
    print(f"{'cell':10s} {'group':12s} {'least Vds-Vdsat (V)':>20s}  device")
    for (cell, group), (margin, instance) in sorted(least.items(), key=lambda item: item[1][0]):
        print(f"{cell:10s} {group:12s} {margin:20.3f}  {instance}")


if __name__ == "__main__":
    main()
