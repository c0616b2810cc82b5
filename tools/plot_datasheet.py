#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py  Datasheet curves from testbench wrdata files
# ----------------------------------------------------------------------------
"""Usage: plot_datasheet.py downhop|uphop|loop PNG RUN_FOLDER...

Each RUN_FOLDER is one run of a signoff sim (a corner and its parameters),
holding the bench's wrdata file and run.log.
"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def columns(path, count):
    # wrdata writes an x column before every vector
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise SystemExit(f"{path}: expected {2 * count} columns, found {data.shape[1]}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def logged(folder, name):
    text = (folder / "run.log").read_text()
    found = re.search(rf"^{name}\s+=\s+(\S+)", text, re.M)
    if not found:
        raise SystemExit(f"{folder}/run.log: no {name} line")
    return float(found.group(1))


def label(folder):
    # tt_cload_15p_iload_10u -> tt, cload 15p, iload 10u
    parts = folder.name.split("_")
    corner = "_".join(parts[:2]) if parts[0] in ("ss", "ff") else parts[0]
    rest = folder.name[len(corner) + 1:]
    pairs = re.findall(r"([a-z]+)_([^_]+)", rest)
    return ", ".join([corner] + [f"{key} {value}" for key, value in pairs])


def downhop(folders, axis):
    for folder in folders:
        time, (vddint, fire, trip) = columns(folder / "downhop.txt", 3)
        start = logged(folder, "t_req")
        axis.plot((time - start) * 1e9, vddint, linewidth=1.2, label=label(folder))
    axis.axhline(1.1, color="gray", linewidth=0.6)
    axis.axhspan(1.067, 1.133, color="gray", alpha=0.12)
    axis.set_xlim(-5, 60)
    axis.set_xlabel("time after the request (ns)")
    axis.set_ylabel("VDDINT (V)")


def uphop(folders, axis):
    for folder in folders:
        time, (vddint,) = columns(folder / "uphop.txt", 1)
        axis.plot(time * 1e9 - 455, vddint, linewidth=1.2, label=label(folder))
    axis.set_xlim(-20, 500)
    axis.set_xlabel("time after the up request (ns)")
    axis.set_ylabel("VDDINT (V)")


def loop(folders, axes):
    gain_axis, phase_axis = axes
    for folder in folders:
        frequency, (gain_db, phase_deg) = columns(folder / "loop.txt", 2)
        gain_axis.semilogx(frequency, gain_db, linewidth=1.2, label=label(folder))
        phase_axis.semilogx(frequency, phase_deg, linewidth=1.2)
    gain_axis.axhline(0, color="gray", linewidth=0.6)
    phase_axis.axhline(-135, color="gray", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")


def main(kind, target, folders):
    folders = [Path(folder) for folder in folders]
    if not folders:
        raise SystemExit(__doc__)
    if kind == "loop":
        figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
        loop(folders, axes)
        legend_axis = axes[0]
        all_axes = axes
    elif kind in ("downhop", "uphop"):
        figure, legend_axis = plt.subplots(figsize=(7, 3.4))
        {"downhop": downhop, "uphop": uphop}[kind](folders, legend_axis)
        all_axes = [legend_axis]
    else:
        raise SystemExit(__doc__)
    for axis in all_axes:
        axis.grid(True, alpha=0.4)
    legend_axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
