import csv
import re
import sys
from pathlib import Path

import numpy as np

from measure import VREF_WINDOW_MV

SAMPLE_FOLDER = re.compile(r"tt_sample_(\d+)")
VREF_FIGURE = re.compile(r"^vref_mv = (\S+)\s*$", re.M)


class SpreadError(Exception):
    """The run is missing, short or unreadable, so no summary is given."""


# READING

def sample_vref(folder):
    """The settled VREF (mV) that the start-up bench printed in one sample's run folder."""
    log = folder / "post.log"
    if not log.is_file():
        raise SpreadError(f"{folder.name} has no post.log, so its simulation did not finish")
    found = VREF_FIGURE.findall(log.read_text())
    if len(found) != 1:
        raise SpreadError(f"{folder.name} printed {len(found)} VREF figures, not one")
    try:
        vref_mv = float(found[0])
    except ValueError:
        raise SpreadError(f"{folder.name} printed VREF as {found[0]!r}, which is not a number") from None
    if not np.isfinite(vref_mv):
        raise SpreadError(f"{folder.name} printed VREF as {found[0]}")
    return vref_mv


def read_samples(run, count):
    """VREF (mV) of samples 1 to count of the start-up bench at tt, in sample order."""
    benches = Path(run) / "spec" / "startup"
    if not benches.is_dir():
        raise SpreadError(f"{benches} is missing, so the spread run has not been made")
    numbers = []
    for folder in benches.iterdir():
        match = SAMPLE_FOLDER.fullmatch(folder.name)
        if match:
            numbers.append(int(match.group(1)))
    numbers.sort()
    if numbers != list(range(1, count + 1)):
        raise SpreadError(f"{benches} holds {len(numbers)} sample runs, not samples 1 to {count}")
    return np.array([sample_vref(benches / f"tt_sample_{number}") for number in numbers])


# SUMMARY

def summary(vref_mv):
    low, high = VREF_WINDOW_MV
    return {"samples": len(vref_mv), "mean_mv": np.mean(vref_mv), "sigma_mv": np.std(vref_mv, ddof=1),
            "min_mv": np.min(vref_mv), "max_mv": np.max(vref_mv),
            "outside_window": int(np.sum((vref_mv < low) | (vref_mv > high)))}


def write_csv(path, vref_mv):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["sample", "vref_mv"])
        writer.writerows((number, f"{value:.6g}") for number, value in enumerate(vref_mv, 1))


def main(argv):
    if len(argv) != 3 or not argv[2].isdigit() or int(argv[2]) < 2:
        print("usage: spread.py RUN_FOLDER SAMPLES (at least 2)", file=sys.stderr)
        return 2
    run, count = Path(argv[1]), int(argv[2])
    try:
        vref_mv = read_samples(run, count)
    except SpreadError as reason:
        print(f"spread: {reason}", file=sys.stderr)
        return 1
    figures = summary(vref_mv)
    low, high = VREF_WINDOW_MV
    print(f"samples read           {figures['samples']}")
    print(f"mean VREF              {figures['mean_mv']:.2f} mV")
    print(f"sigma                  {figures['sigma_mv']:.3f} mV")
    print(f"min, max               {figures['min_mv']:.2f}, {figures['max_mv']:.2f} mV")
    print(f"outside {low:g} to {high:g} mV  {figures['outside_window']}")
    write_csv(run / "spread.csv", vref_mv)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
