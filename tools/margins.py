import argparse
import math
import sys

import numpy as np


class LoopError(ValueError):
    pass


def read_loops(path, names):
    """{name: (frequency, gain in dB, continuous phase in deg)} from ngspice's wrdata of
    loop_db and loop_deg for each named loop, in that order."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}") from None
    columns = 4 * len(names)
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise LoopError(f"{path}:{number}: {len(fields)} columns, {columns} expected for {len(names)} loops")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(map(math.isfinite, values)):
            raise LoopError(f"{path}:{number}: not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 8:
        raise LoopError(f"{path}: only {len(rows)} frequencies")
    table = np.array(rows)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError(f"{path}: frequency does not rise from above zero")
    if not all(np.array_equal(table[:, 2 * k], frequency) for k in range(2 * len(names))):
        raise LoopError(f"{path}: the loops were not swept at the same frequencies")
    return {name: (frequency, table[:, 4 * k + 1], table[:, 4 * k + 3]) for k, name in enumerate(names)}


def _crossings(frequency, value, level):
    """Fractional indices where value passes level, interpolated in log frequency."""
    found = []
    for i in range(len(value) - 1):
        low, high = value[i] - level, value[i + 1] - level
        if low == 0 or low * high < 0:
            found.append(i + low / (low - high))
    return found


def _at(series, index):
    i = min(int(index), len(series) - 2)
    return series[i] + (index - i) * (series[i + 1] - series[i])


def phase_margins(frequency, gain_db, phase_deg):
    """[(frequency, margin)] at every 0 dB crossing. The margin is 180 deg plus the loop's
    continuous phase there, so a phase past -180 gives a negative margin; a phase above 0
    counts its distance to -180 the other way round."""
    margins = []
    for index in _crossings(frequency, gain_db, 0.0):
        margin = 180.0 + _at(phase_deg, index)
        margins.append((10 ** _at(np.log10(frequency), index), 360.0 - margin if margin > 180.0 else margin))
    if not margins:
        raise LoopError("the loop gain never crosses 0 dB in the swept band")
    return margins


def gain_margins(frequency, gain_db, phase_deg):
    """[(frequency, margin)] at every crossing of -180 deg (and of -180 plus whole turns)."""
    margins = []
    turns = range(int(math.floor((phase_deg.min() + 180) / 360)), int(math.ceil((phase_deg.max() + 180) / 360)) + 1)
    for turn in turns:
        for index in _crossings(frequency, phase_deg, -180.0 + 360.0 * turn):
            margins.append((10 ** _at(np.log10(frequency), index), -_at(gain_db, index)))
    if not margins:
        raise LoopError("the loop's phase never reaches -180 deg in the swept band")
    return sorted(margins)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin at every 0 dB crossing and gain margin at every -180 deg crossing")
    parser.add_argument("path")
    parser.add_argument("names", nargs="+", help="one name a loop, in the file's order")
    arguments = parser.parse_args(argv)
    try:
        loops = read_loops(arguments.path, arguments.names)
        report = []
        for name, (frequency, gain_db, phase_deg) in loops.items():
            phases = phase_margins(frequency, gain_db, phase_deg)
            gains = gain_margins(frequency, gain_db, phase_deg)
            report.append(f"pm_min_{name}_deg = {min(m for _, m in phases):.4g}")
            report.append(f"gm_{name}_db = {min(m for _, m in gains):.4g}")
            report.append(f"crossings_{name} = {len(phases)}")
    except LoopError as error:
        print(f"error: margins: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
