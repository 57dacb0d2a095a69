import csv
import re
import sys
from pathlib import Path

import numpy as np

from measure import VREF_WINDOW_MV

SAMPLE_FOLDER = re.compile(r"tt_sample_(\d+)")

# Bench, figure and unit of each spread: settled VREF from the start-up bench, box TC from the tc bench.
SPREADS = {"startup": ("vref_mv", "mV"), "tc": ("tc_ppm", "ppm/C")}


class SpreadError(Exception):
    """The run is missing, short or unreadable, so no summary is given."""


# READING

def sample_figure(folder, name="vref_mv"):
    """The figure that the bench printed under name in one sample's run folder."""
    log = folder / "post.log"
    if not log.is_file():
        raise SpreadError(f"{folder.name} has no post.log, so its simulation did not finish")
    found = re.findall(rf"^{name} = (\S+)\s*$", log.read_text(), re.M)
    if len(found) != 1:
        raise SpreadError(f"{folder.name} printed {len(found)} {name} figures, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise SpreadError(f"{folder.name} printed {name} as {found[0]!r}, which is not a number") from None
    if not np.isfinite(value):
        raise SpreadError(f"{folder.name} printed {name} as {found[0]}")
    return value


def read_samples(run, count, bench="startup"):
    """The bench's figure for samples 1 to count at tt, in sample order."""
    name = SPREADS[bench][0]
    benches = Path(run) / "spec" / bench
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
    return np.array([sample_figure(benches / f"tt_sample_{number}", name) for number in numbers])


# SUMMARY

def summary(vref_mv):
    low, high = VREF_WINDOW_MV
    return {"samples": len(vref_mv), "mean_mv": np.mean(vref_mv), "sigma_mv": np.std(vref_mv, ddof=1),
            "min_mv": np.min(vref_mv), "max_mv": np.max(vref_mv),
            "outside_window": int(np.sum((vref_mv < low) | (vref_mv > high)))}


def write_csv(path, values, name="vref_mv"):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["sample", name])
        writer.writerows((number, f"{value:.6g}") for number, value in enumerate(values, 1))


def print_tc(run, tc_ppm):
    print(f"samples read           {len(tc_ppm)}")
    print(f"min TC                 {np.min(tc_ppm):.2f} ppm/C")
    print(f"mean TC                {np.mean(tc_ppm):.2f} ppm/C")
    print(f"sigma                  {np.std(tc_ppm, ddof=1):.2f} ppm/C")
    print(f"max TC                 {np.max(tc_ppm):.2f} ppm/C")
    write_csv(run / "tc_spread.csv", tc_ppm, "tc_ppm")


def main(argv):
    bench = argv[3] if len(argv) == 4 else "startup"
    if len(argv) not in (3, 4) or not argv[2].isdigit() or int(argv[2]) < 2 or bench not in SPREADS:
        print("usage: spread.py RUN_FOLDER SAMPLES [startup|tc] (at least 2 samples)", file=sys.stderr)
        return 2
    run, count = Path(argv[1]), int(argv[2])
    try:
        values = read_samples(run, count, bench)
    except SpreadError as reason:
        print(f"spread: {reason}", file=sys.stderr)
        return 1
    if bench == "tc":
        print_tc(run, values)
        return 0
    vref_mv = values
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
