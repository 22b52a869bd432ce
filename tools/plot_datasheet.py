"""The datasheet's curves, drawn from the runs that `make datasheet-runs` leaves.

Usage: python3 tools/plot_datasheet.py doc/
Reads the `signoff sim` output folders that make datasheet-runs leaves in build/datasheet/
(thd_CORNER for the four corners, ac, noise); a missing run stops it. Each title names the
netlist that the runs simulated, read from their cells files as the results table does.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUNS = Path("build/datasheet")
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot"]
SUPPLIES = {"tt": "3.3", "ss_cold": "2.7", "ff_hot": "3.6", "ss_hot": "2.7"}  # each corner's own
LEVELS = 7  # the Makefile's LEVELS


def need(path):
    if not path.exists():
        raise SystemExit(f"plot_datasheet: {path} is missing; run make datasheet-runs")
    return path


def netlist(folders):
    """What the runs simulated, from their cells files; every run must agree."""
    kinds = set()
    for folder in folders:
        text = need(folder / "cells.spice").read_text()
        kinds.add("schematic with ab_core extracted" if "extracted by Magic" in text else "schematic")
    if len(kinds) != 1:
        raise SystemExit(f"plot_datasheet: the runs simulated {sorted(kinds)}, not one netlist")
    return kinds.pop()


def thd_against_level(corner, vdd):
    """(arms, thd_db) of every thd run at a corner and supply, sorted by level, and the run folders."""
    points, folders = [], []
    for post in (RUNS / f"thd_{corner}/spec/thd").glob(f"{corner}_arms_*_vdd_{vdd}/post.log"):
        folders.append(post.parent)
        arms = float(re.search(r"_arms_([0-9.]+)_", post.parent.name).group(1))
        thd = re.search(r"^thd_db = (\S+)", post.read_text(), re.M)
        if thd is None:
            raise SystemExit(f"plot_datasheet: {post} has no thd_db")
        points.append((arms, float(thd.group(1))))
    if len(points) != LEVELS:
        raise SystemExit(f"plot_datasheet: {len(points)} thd runs at {corner} and {vdd} V, not {LEVELS}")
    return np.array(sorted(points)), folders


def plot_thd(folder):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    folders = []
    for corner in CORNERS:
        vdd = SUPPLIES[corner]
        points, runs = thd_against_level(corner, vdd)
        folders += runs
        print(f"thd {corner} {vdd} V: " + ", ".join(f"{a:g} Vrms {d:.1f} dB" for a, d in points))
        axes.semilogx(points[:, 0], points[:, 1], "o-", markersize=3, linewidth=0.9, label=f"{corner}, {vdd} V")
    axes.axhline(-60, color="black", linestyle="--", linewidth=0.8, label="-60 dB (thd_low, thd_0v5, thd_0v7)")
    axes.set_ylim(top=-40)
    axes.set_xlabel("output level (Vrms), 10 kHz, 32 ohm and 200 pF")
    axes.set_ylabel("THD (dB)")
    axes.set_title(f"THD against level ({netlist(folders)})", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "datasheet_thd.png", dpi=110)


def plot_response(folder):
    figure, (whole, band) = plt.subplots(1, 2, figsize=(7, 3.2))
    folders = [RUNS / f"ac/spec/ac/{corner}" for corner in CORNERS]
    for corner, run in zip(CORNERS, folders):
        data = np.loadtxt(need(run / "ac_response.txt"))
        frequency, gain = data[:, 0], data[:, 1]
        whole.semilogx(frequency, gain, linewidth=0.9, label=corner)
        inside = frequency <= 30e3
        band.semilogx(frequency[inside], gain[inside], linewidth=0.9, label=corner)
    whole.axvline(384e3, color="grey", linewidth=0.6)
    whole.set_ylim(-90, 5)
    whole.set_xlabel("frequency (Hz)")
    whole.set_ylabel("out - com over inp (dB)")
    whole.set_title("response, 384 kHz marked", fontsize=9)
    band.axvline(20e3, color="grey", linewidth=0.6)
    band.set_ylim(-1.0, 0.2)
    band.set_xlabel("frequency (Hz)")
    band.set_title("droop in the audio band", fontsize=9)
    for axes in (whole, band):
        axes.grid(True, which="both", linewidth=0.3)
    band.legend(fontsize=7)
    figure.suptitle(f"Frequency response ({netlist(folders)})", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "datasheet_response.png", dpi=110)


def plot_noise(folder):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    folders = [RUNS / f"noise/spec/noise/{corner}" for corner in ("tt", "ss_hot")]
    for corner, run in zip(("tt", "ss_hot"), folders):
        data = np.loadtxt(need(run / "noise_density.txt"))
        axes.loglog(data[:, 0], data[:, 1] * 1e9, linewidth=0.9, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("out - com (nV/rtHz)")
    axes.set_title(f"Output noise density from .noise ({netlist(folders)})", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "datasheet_noise.png", dpi=110)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: plot_datasheet.py FOLDER")
    folder = Path(sys.argv[1])
    plot_thd(folder)
    plot_response(folder)
    plot_noise(folder)


if __name__ == "__main__":
    main()
