"""The output stage's transconductance against its output current, from the gm_sweep runs.

Usage: python3 tools/plot_gm.py RUNS PICTURE
RUNS holds the --out folders that `make gm` leaves; every run folder of the gm_sweep
bench under them is read. Prints drv and dIout/ddrv at each listed output current for
every run, and the least dIout/ddrv within 2 mA of quiescence, and draws Iout against drv and dIout/ddrv against Iout. A run without its
sweep file, or one that does not reach +/-40 mA, stops it. Iout is the current that the
stage delivers into out.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

REACH = 40e-3
CURRENTS_MA = [-40, -20, -10, -5, -2, -1, 0, 1, 2, 5, 10, 20, 40]


def netlist(run):
    """What the run simulated, read from its cells file as the results table does."""
    cells = run / "cells.spice"
    if not cells.exists():
        raise SystemExit(f"plot_gm: {cells} is missing")
    return "schematic with ab_core extracted" if "extracted by Magic" in cells.read_text() else "schematic"


def supply(run):
    match = re.search(r"^\.param vdd=(\S+)", (run / "run.sp").read_text(), re.M)
    if match is None:
        raise SystemExit(f"plot_gm: {run}/run.sp sets no vdd")
    return float(match.group(1))


def curve(run):
    """drv, Iout and dIout/ddrv over the stretch where |Iout| <= 40 mA, with a point past each end."""
    path = run / "gm_sweep.txt"
    if not path.exists():
        raise SystemExit(f"plot_gm: {path} is missing")
    data = np.loadtxt(path)
    drv, iout = data[:, 0], data[:, 1]
    if not (iout.min() < -REACH and iout.max() > REACH):
        raise SystemExit(f"plot_gm: {path} spans {iout.min() * 1e3:.1f} to {iout.max() * 1e3:.1f} mA, "
                         f"not +/-{REACH * 1e3:.0f} mA")
    if np.any(np.diff(iout) <= 0):
        raise SystemExit(f"plot_gm: {path}: Iout does not rise with drv everywhere")
    gm = np.gradient(iout, drv)
    first = max(np.argmax(iout >= -REACH) - 1, 0)
    last = min(np.argmax(iout > REACH), len(iout) - 1)
    return drv[first:last + 1], iout[first:last + 1], gm[first:last + 1]


def runs(folder):
    found = sorted(p.parent for p in Path(folder).glob("**/gm_sweep/*/run.sp"))
    if not found:
        raise SystemExit(f"plot_gm: no gm_sweep run under {folder}")
    return found


def main(folder, picture):
    figure, (transfer, slope) = plt.subplots(1, 2, figsize=(7, 3.3))
    columns, table, lowest = [], [], []
    at = np.array(CURRENTS_MA) * 1e-3
    for run in runs(folder):
        drv, iout, gm = curve(run)
        vdd, kind = supply(run), netlist(run)
        corner = run.name.split("_vdd")[0]
        label = f"{corner}, {vdd:g} V, {kind}"
        columns.append(label)
        table.append((np.interp(at, iout, drv), np.interp(at, iout, gm)))
        inside = np.abs(iout) <= 2e-3
        least = np.argmin(np.where(inside, gm, np.inf))
        lowest.append((gm[least], iout[least]))
        style = "-" if kind == "schematic" else "--"
        transfer.plot(drv, iout * 1e3, style, linewidth=0.9, label=label)
        slope.semilogy(iout * 1e3, gm * 1e3, style, linewidth=0.9, label=label)
    print("Iout (mA) | " + " | ".join(columns))
    for k, current in enumerate(CURRENTS_MA):
        cells = " | ".join(f"drv {d[k]:.4f} V, {g[k] * 1e3:.1f} mS" for d, g in table)
        print(f"{current} | {cells}")
    print("least within 2 mA | " + " | ".join(f"{g * 1e3:.1f} mS at {i * 1e3:.2f} mA" for g, i in lowest))
    transfer.set_xlabel("drv (V)")
    transfer.set_ylabel("Iout (mA), out at vdd/2")
    slope.set_xscale("symlog", linthresh=1)
    slope.set_xlabel("Iout (mA), linear within 1 mA")
    slope.set_ylabel("dIout/ddrv (mS)")
    slope.set_xlim(-REACH * 1e3, REACH * 1e3)
    transfer.set_ylim(-REACH * 1e3, REACH * 1e3)
    for axes in (transfer, slope):
        axes.grid(True, which="both", linewidth=0.3)
    transfer.legend(fontsize=6, loc="upper left")
    figure.suptitle("ab_core output current against drv (gm_sweep bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=90, bbox_inches="tight")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_gm.py RUNS PICTURE")
    main(sys.argv[1], sys.argv[2])
