"""The datasheet's curves, drawn from the runs that `make datasheet-runs` leaves.

Usage: python3 tools/plot_datasheet.py doc/
Reads the copies of `signoff sim` run folders that make datasheet-runs leaves in
build/datasheet/ (thd_tt, thd_ss_hot, ac, noise); a missing run stops it.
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
LEVELS = 8  # the Makefile's LEVELS


def need(path):
    if not path.exists():
        raise SystemExit(f"plot_datasheet: {path} is missing; run make datasheet-runs")
    return path


def thd_against_level(corner, vdd):
    """(arms, thd_db) of every thd run at a corner and supply, sorted by level."""
    points = []
    for post in (RUNS / f"thd_{corner}/thd").glob(f"{corner}_arms_*_vdd_{vdd}/post.log"):
        arms = float(re.search(r"_arms_([0-9.]+)_", post.parent.name).group(1))
        thd = re.search(r"^thd_db = (\S+)", post.read_text(), re.M)
        if thd is None:
            raise SystemExit(f"plot_datasheet: {post} has no thd_db")
        points.append((arms, float(thd.group(1))))
    if len(points) != LEVELS:
        raise SystemExit(f"plot_datasheet: {len(points)} thd runs at {corner} and {vdd} V, not {LEVELS}")
    return np.array(sorted(points))


def plot_thd(folder):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner, vdd in (("tt", "3.3"), ("ss_hot", "3.0")):
        points = thd_against_level(corner, vdd)
        axes.semilogx(points[:, 0], points[:, 1], "o-", markersize=3, label=f"{corner}, {vdd} V")
    axes.axhline(-60, color="red", linewidth=0.8, label="limit, 0.01 to 0.7 Vrms")
    axes.set_xlabel("output level (Vrms), 10 kHz, 32 ohm and 200 pF")
    axes.set_ylabel("THD (dB)")
    axes.set_title("THD against level (schematic, ab_core extracted)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "datasheet_thd.png", dpi=110)


def plot_response(folder):
    figure, (whole, band) = plt.subplots(1, 2, figsize=(7, 3.2))
    for corner in CORNERS:
        data = np.loadtxt(need(RUNS / f"ac/ac/{corner}/ac_response.txt"))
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
    figure.suptitle("Frequency response (schematic, ab_core extracted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "datasheet_response.png", dpi=110)


def plot_noise(folder):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in ("tt", "ss_hot"):
        data = np.loadtxt(need(RUNS / f"noise/noise/{corner}/noise_density.txt"))
        axes.loglog(data[:, 0], data[:, 1] * 1e9, linewidth=0.9, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("out - com (nV/rtHz)")
    axes.set_title("Output noise density from .noise (schematic, ab_core extracted)", fontsize=9)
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
