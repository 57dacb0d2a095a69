import argparse
import re
import sys
from pathlib import Path

from tester.conditions import CHOICE_NAMES

# The model bench names its predictions as the trim bench names its figures.
DEFAULT_FIGURES = ("code_chosen", *CHOICE_NAMES, "tc_untrimmed_ppm", "tc_trimmed_ppm")


def sample_figures(run, bench):
    """{seed: {name: value}} from the command logs of a signoff sim run with --samples, one folder a sample."""
    found = {}
    for folder in sorted(Path(run, "spec", bench).glob("*_sample_*")):
        seed = int(folder.name.rsplit("_", 1)[1])
        log = folder / "command.log"
        if log.is_file():
            found[seed] = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", log.read_text())}
    return found


def compare(model, bench, pairs):
    """For each pair of figures, the seeds that both runs hold, the seeds where they differ, and the largest difference."""
    results = []
    for model_name, bench_name in pairs:
        seeds = sorted(seed for seed in model.keys() & bench.keys() if model_name in model[seed] and bench_name in bench[seed])
        differences = {seed: model[seed][model_name] - bench[seed][bench_name] for seed in seeds}
        results.append({"model": model_name, "bench": bench_name, "seeds": seeds,
                        "differing": [seed for seed, difference in differences.items() if difference != 0],
                        "largest": max(map(abs, differences.values()), default=float("nan"))})
    return results


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.compare",
                                     description="Set the model bench's per-sample predictions against the trim bench's samples of the same seeds.")
    parser.add_argument("model_run", help="--out folder of signoff sim ... model --samples N")
    parser.add_argument("bench_run", help="--out folder of signoff sim ... trim --samples N")
    parser.add_argument("--figure", action="append", metavar="NAME or MODEL=BENCH", help="a figure of both, or a model figure and the bench figure it predicts")
    arguments = parser.parse_args(argv[1:])
    pairs = [(figure.split("=", 1) * 2)[:2] for figure in arguments.figure or DEFAULT_FIGURES]
    model, bench = sample_figures(arguments.model_run, "model"), sample_figures(arguments.bench_run, "trim")
    if not model or not bench:
        print(f"model.compare: no samples in {arguments.model_run if not model else arguments.bench_run}", file=sys.stderr)
        return 1
    for result in compare(model, bench, pairs):
        if not result["model"].startswith("code"):
            print(f"{result['model']} against {result['bench']}: largest difference {result['largest']:.4g} over {len(result['seeds'])} seeds")
            continue
        same = len(result["seeds"]) - len(result["differing"])
        print(f"{result['model']} against {result['bench']}: equal on {same} of {len(result['seeds'])} seeds, "
              f"largest difference {result['largest']:.4g}")
        if result["differing"]:
            print("  differing seeds: " + ", ".join(map(str, result["differing"])))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
