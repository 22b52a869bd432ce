import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def netlist(wave):
    """What the run simulated, from the cells file beside its waveform, as the results table reads it."""
    cells = Path(wave).parent / "cells.spice"
    if not cells.exists():
        raise SystemExit(f"plot_top: {cells} is missing")
    return "schematic with ab_core extracted" if "extracted by Magic" in cells.read_text() else "schematic"


def main(wave, picture):
    kind = netlist(wave)
    data = np.loadtxt(wave)
    time = data[:, 0] * 1e3
    difference = data[:, 1]
    strobe = data[:, 3]
    done = data[:, 5]

    figure, (calibration, tone) = plt.subplots(2, 1, figsize=(7, 5))
    calibration.plot(time, difference * 1e3, linewidth=0.8)
    for edge in time[1:][(strobe[1:] > 0.5 * strobe.max()) & (strobe[:-1] <= 0.5 * strobe.max())]:
        calibration.axvline(edge, color="grey", linewidth=0.4)
    finished = time[np.argmax(done > 0.5 * done.max())] if np.any(done > 0.5 * done.max()) else None
    if finished is not None:
        calibration.axvline(finished, color="red", linewidth=0.8)
    calibration.set_xlim(0.2, 2.3)
    calibration.set_ylim(-40, 40)
    calibration.set_ylabel("OUT - COM (mV)")
    calibration.set_title(f"Calibration at tt (grey: strobes, red: done), {kind}")

    window = time >= 2.25
    tone.plot(time[window], difference[window], linewidth=0.8)
    tone.set_xlabel("time (ms)")
    tone.set_ylabel("OUT - COM (V)")
    tone.set_title("0.5 Vrms, 10 kHz into 32 ohm and 200 pF")

    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
