import csv
import math
import sys
from pathlib import Path

# Quiescent current spread of both output stages over mismatch samples, from the
# values.csv that `signoff sim ... iq --samples N --out DIR` writes under DIR/spec.
ROWS = ("iq_channel", "iq_common")
LIMITS = (150.0, 600.0)
CORNERS = ("ss_cold", "ff_hot", "ss_hot")


def spread(path, samples):
    values = {row: [] for row in ROWS}
    if not Path(path).is_file():
        raise SystemExit(f"{path}: no values; the corner's run is missing")
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] in values:
                if "sample" not in record["where"]:
                    raise SystemExit(f"{path}: a value that is not a mismatch sample: {record['where']}")
                values[record["row"]].append(float(record["value"]))
    result = {}
    for row, data in values.items():
        if len(data) != samples:
            raise SystemExit(f"{path}: {row} has {len(data)} samples, not {samples}")
        mean = sum(data) / len(data)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in data) / (len(data) - 1))
        result[row] = (mean, sigma, min(data), max(data))
    return result


def main(folder, samples):
    inside = True
    print("| corner | stage | mean uA | sigma uA | mean - 3 sigma | mean + 3 sigma | least | greatest |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        for row, (mean, sigma, least, greatest) in spread(Path(folder) / corner / "spec" / "values.csv", samples).items():
            low, high = mean - 3 * sigma, mean + 3 * sigma
            inside &= LIMITS[0] <= low and high <= LIMITS[1]
            print(f"| {corner} | {row} | {mean:.1f} | {sigma:.1f} | {low:.1f} | {high:.1f} | {least:.1f} | {greatest:.1f} |")
    print(f"iq_spread_inside = {int(inside)}")
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], int(sys.argv[2])))
