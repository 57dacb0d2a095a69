import csv
import re
import sys
from pathlib import Path

import numpy as np

from measure import VREF_WINDOW_MV

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tester.conditions import CHOICE_NAMES, NEAR_END, near_end  # noqa: E402
from tester.procedure import CODE_MAX, CODE_MIN  # noqa: E402

# A row run at a fixed supply or parameter names it in the folder, as in tt_vdd_1.8_sample_3.
SAMPLE_FOLDER = re.compile(r"tt(?:_[\w.]+?)?_sample_(\d+)")

# Log and figures of each spread: settled VREF from the start-up bench, box TC from the tc bench, and from the trim
# bench, which is a command and so prints into command.log, the codes chosen and the TC before and after trim.
SPREADS = {"startup": ("post.log", ("vref_mv",)), "tc": ("post.log", ("tc_ppm",)),
           "trim": ("command.log", ("code_chosen", "tc_untrimmed_ppm", "tc_trimmed_ppm", *CHOICE_NAMES))}


class SpreadError(Exception):
    """The run is missing, short or unreadable, so no summary is given."""


# READING

def sample_figure(folder, name="vref_mv", log_name="post.log"):
    """The figure that the bench printed under name in one sample's run folder."""
    log = folder / log_name
    if not log.is_file():
        raise SpreadError(f"{folder.name} has no {log_name}, so its simulation did not finish")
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
    """{figure: values} of the bench for samples 1 to count at tt, in sample order."""
    log_name, names = SPREADS[bench]
    benches = Path(run) / "spec" / bench
    if not benches.is_dir():
        raise SpreadError(f"{benches} is missing, so the spread run has not been made")
    folders = {}
    for folder in benches.iterdir():
        match = SAMPLE_FOLDER.fullmatch(folder.name)
        if match:
            folders.setdefault(int(match.group(1)), []).append(folder)
    numbers = sorted(folders)
    if numbers != list(range(1, count + 1)) or any(len(found) != 1 for found in folders.values()):
        found = sum(len(found) for found in folders.values())
        raise SpreadError(f"{benches} holds {found} sample runs, not samples 1 to {count}")
    return {name: np.array([sample_figure(folders[number][0], name, log_name) for number in numbers]) for name in names}


# SUMMARY

def summary(vref_mv):
    low, high = VREF_WINDOW_MV
    return {"samples": len(vref_mv), "mean_mv": np.mean(vref_mv), "sigma_mv": np.std(vref_mv, ddof=1),
            "min_mv": np.min(vref_mv), "max_mv": np.max(vref_mv),
            "outside_window": int(np.sum((vref_mv < low) | (vref_mv > high)))}


def write_csv(path, columns):
    """One row a sample, numbered from 1, with a column for each figure."""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["sample", *columns])
        writer.writerows((number, *(f"{value:.6g}" for value in row)) for number, row in enumerate(zip(*columns.values()), 1))


def print_tc(run, tc_ppm):
    print(f"samples read           {len(tc_ppm)}")
    print(f"min TC                 {np.min(tc_ppm):.2f} ppm/C")
    print(f"mean TC                {np.mean(tc_ppm):.2f} ppm/C")
    print(f"sigma                  {np.std(tc_ppm, ddof=1):.2f} ppm/C")
    print(f"max TC                 {np.max(tc_ppm):.2f} ppm/C")
    write_csv(run / "tc_spread.csv", {"tc_ppm": tc_ppm})


def print_trim(run, figures):
    """The histogram of the chosen code, the TC before and after trim, and the samples that any start or error
    pattern takes to within two steps of an end."""
    if any(np.any(figures[name] != np.round(figures[name])) for name in ("code_chosen", *CHOICE_NAMES)):
        raise SpreadError("a sample printed a code that is not a whole number")
    codes = figures["code_chosen"].astype(int)
    choices = np.array([figures[name] for name in CHOICE_NAMES])
    print(f"samples read           {len(codes)}")
    print("code  samples")
    for code, count in zip(*np.unique(codes, return_counts=True)):
        print(f"{code:4d}  {count}")
    print(f"{'':22} {'min':>7} {'mean':>7} {'sigma':>7} {'max':>7}")
    for label, name in (("untrimmed TC, ppm/C", "tc_untrimmed_ppm"), ("trimmed TC, ppm/C", "tc_trimmed_ppm")):
        values = figures[name]
        print(f"{label:22} {np.min(values):7.2f} {np.mean(values):7.2f} {np.std(values, ddof=1):7.2f} {np.max(values):7.2f}")
    near = [near_end(low, high) for low, high in zip(choices.min(axis=0), choices.max(axis=0))]
    print(f"code {CODE_MIN + NEAR_END} or below, or {CODE_MAX - NEAR_END:+d} or above  {int(np.sum(near))}")
    write_csv(run / "trim_spread.csv", figures | {"code_chosen": codes})


def main(argv):
    bench = argv[3] if len(argv) == 4 else "startup"
    if len(argv) not in (3, 4) or not argv[2].isdigit() or int(argv[2]) < 2 or bench not in SPREADS:
        print(f"usage: spread.py RUN_FOLDER SAMPLES [{'|'.join(SPREADS)}] (at least 2 samples)", file=sys.stderr)
        return 2
    run, count = Path(argv[1]), int(argv[2])
    try:
        figures = read_samples(run, count, bench)
        if bench == "trim":
            print_trim(run, figures)
            return 0
    except SpreadError as reason:
        print(f"spread: {reason}", file=sys.stderr)
        return 1
    if bench == "tc":
        print_tc(run, figures["tc_ppm"])
        return 0
    vref_mv = figures["vref_mv"]
    figures = summary(vref_mv)
    low, high = VREF_WINDOW_MV
    print(f"samples read           {figures['samples']}")
    print(f"mean VREF              {figures['mean_mv']:.2f} mV")
    print(f"sigma                  {figures['sigma_mv']:.3f} mV")
    print(f"min, max               {figures['min_mv']:.2f}, {figures['max_mv']:.2f} mV")
    print(f"outside {low:g} to {high:g} mV  {figures['outside_window']}")
    write_csv(run / "spread.csv", {"vref_mv": vref_mv})
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
