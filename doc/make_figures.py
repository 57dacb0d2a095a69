#!/usr/bin/env python3
"""Generates the datasheet's PNG figures in doc/figures/ from the folders of a sign-off run."""

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}
SIZE = (4.5, 3.0)  # inches, at DPI
DPI = 100
LAYOUT_WIDTH = 800  # pixels
LYP = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "legend.frameon": False,
                     "savefig.dpi": DPI, "savefig.bbox": "tight"})


class MissingInput(Exception):
    """An input of a figure is missing or unreadable, so the figure is not drawn."""


# READING

def bench_folder(run, bench, corner, **at):
    """spec/BENCH/LABEL of one corner, where signoff may print a swept value as 1 or 1.0."""
    label = re.escape(corner) + "".join(f"_{name}_{re.escape(str(value))}(\\.0+)?" for name, value in at.items())
    parent = run / "spec" / bench
    found = [path for path in sorted(parent.glob(f"{corner}*")) if re.fullmatch(label, path.name)]
    if not found:
        wanted = "_".join([corner, *(f"{name}_{value}" for name, value in at.items())])
        raise MissingInput(f"{parent / wanted} is missing")
    if len(found) > 1:
        raise MissingInput(f"{parent} holds {', '.join(path.name for path in found)}, and one was expected")
    return found[0]


def logged_figure(folder, name):
    """A figure printed as 'name = number' by a bench, from whichever of its logs holds it."""
    for log in ("command.log", "post.log", "run.log"):
        path = folder / log
        if path.is_file():
            found = re.findall(rf"^{re.escape(name)} = (\S+)$", path.read_text(), re.MULTILINE)
            if found:
                return float(found[-1]), path
    raise MissingInput(f"no log in {folder} prints {name}")


def saved(figure, path):
    figure.savefig(path, pil_kwargs={"optimize": True})
    plt.close(figure)


# FIGURES

def vref_temperature(folders, path):
    # Both curves come from the model bench's folder, because it runs the macro at the corner's own supply,
    # where the tc bench holds every corner at 1.8 V.
    used = []
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        model_file = bench_folder(folders.model, "model", corner) / "model_vref.txt"
        data = measure.read_table(model_file)
        temperature = measure.column(data, "temperature")
        axes.plot(temperature, measure.column(data, "vref_macro") * 1e3, color=COLOURS[corner], label=corner)
        axes.plot(temperature, measure.column(data, "vref_model") * 1e3, "--", color="black", linewidth=0.8)
        used.append(model_file)
    axes.plot([], [], "--", color="black", linewidth=0.8, label="model")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.legend()
    saved(figure, path)
    return used


def psrr(folders, path):
    used = []
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        psrr_file = bench_folder(folders.run, "psrr", corner) / "psrr.txt"
        data = measure.read_table(psrr_file)
        frequency, vref = measure.column(data, "frequency").real, measure.column(data, "v(vref)")
        axes.semilogx(frequency, -20 * np.log10(np.abs(vref)), color=COLOURS[corner], label=corner)
        used.append(psrr_file)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend()
    saved(figure, path)
    return used


def startup_wakeup(folders, path):
    startup_file = bench_folder(folders.run, "startup", "tt", ramp_us=1) / "startup.txt"
    wakeup_file = bench_folder(folders.run, "wakeup", "tt") / "wakeup.txt"
    startup, wakeup = measure.read_table(startup_file), measure.read_table(wakeup_file)
    figure, (ramp_axes, release_axes) = plt.subplots(1, 2, figsize=(7.0, 3.0), sharey=True)

    # START-UP
    time, supply = measure.column(startup, "time"), measure.column(startup, "v(vsup)")
    ramp_end = time[np.nonzero(supply >= 0.999 * supply[-1])[0][0]]
    shown = time <= ramp_end + 20e-6
    ramp_axes.plot(time[shown] * 1e6, supply[shown], color="grey", label="VDD")
    ramp_axes.plot(time[shown] * 1e6, measure.column(startup, "v(vref)")[shown], color=COLOURS["tt"], label="VREF")
    ramp_axes.set_xlabel("time (us)")
    ramp_axes.set_ylabel("voltage (V)")
    ramp_axes.legend(loc="lower right")

    # WAKE-UP
    time, drive = measure.column(wakeup, "time"), measure.column(wakeup, "v(pd_drive)")
    edges = measure.crossings(time, drive, drive.max() / 2)
    if len(edges) != 2:
        raise MissingInput(f"{wakeup_file}: the PD drive crosses half-supply {len(edges)} times, not twice")
    shown = (time >= edges[0] - 10e-6) & (time <= edges[1] + 30e-6)
    release_axes.plot(time[shown] * 1e6, drive[shown], color="grey", label="PD")
    release_axes.plot(time[shown] * 1e6, measure.column(wakeup, "v(vref)")[shown], color=COLOURS["tt"], label="VREF")
    release_axes.set_xlabel("time (us)")
    release_axes.legend(loc="center right")

    saved(figure, path)
    return [startup_file, wakeup_file]


def loop(folders, path):
    margins = {}
    for log in sorted((folders.run / "spec" / "loop").glob("*/post.log")):
        found = re.findall(r"^pm_deg = (\S+)$", log.read_text(), re.MULTILINE)
        if not found:
            raise MissingInput(f"{log} prints no pm_deg, so the loop did not work there")
        margins[log.parent] = float(found[-1])
    if not margins:
        raise MissingInput(f"{folders.run / 'spec' / 'loop'} holds no post.log")
    worst = min(margins, key=margins.get)

    voltage_file, current_file = worst / "loop_v.txt", worst / "loop_i.txt"
    voltage_run, current_run = measure.read_table(voltage_file), measure.read_table(current_file)
    frequency = measure.column(voltage_run, "frequency").real
    gain = measure.tian_loop_gain(*((measure.column(run, "v(load)"), measure.column(run, "i(vprobe)")) for run in (voltage_run, current_run)))
    margin, crossover = measure.phase_margin(frequency, gain)
    # The phase is taken from 0 degrees at low frequency, as measure.phase_margin takes it.
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    print(f"loop: worst {worst.name}, phase margin {margin:.1f} deg at {crossover / 1e3:.0f} kHz "
          f"(the bench printed {margins[worst]:g} deg)")

    figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, figsize=(4.5, 4.0), sharex=True)
    colour = COLOURS.get(worst.name.split("_")[0], "black")
    magnitude_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour)
    magnitude_axes.axhline(0, color="grey", linewidth=0.8)
    magnitude_axes.set_ylabel("loop gain (dB)")
    magnitude_axes.text(0.98, 0.9, worst.name.replace("_", " ", 1).replace("_", "="), transform=magnitude_axes.transAxes, ha="right")
    phase_axes.semilogx(frequency, phase, color=colour)
    phase_axes.axhline(-180, color="grey", linewidth=0.8)
    # The parasitic poles take the phase far below -360 degrees at 1 GHz, which would flatten the part that matters.
    phase_axes.set_ylim(-360, 30)
    phase_axes.set_yticks(range(-360, 1, 90))
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (magnitude_axes, phase_axes):
        axes.axvline(crossover, color="grey", linestyle=":", linewidth=0.8)
    phase_axes.annotate("", xy=(crossover, margin - 180), xytext=(crossover, -180),
                        arrowprops={"arrowstyle": "<->", "color": "black", "linewidth": 0.8})
    phase_axes.text(crossover / 1.4, margin / 2 - 180, f"PM {margin:.1f} deg\nat {crossover / 1e3:.0f} kHz", ha="right", va="center")
    saved(figure, path)
    return [worst / "post.log", voltage_file, current_file]


def spread_column(spread_file, name):
    """One figure of every sample, from the table that benches/spread.py wrote."""
    if not spread_file.is_file():
        raise MissingInput(f"{spread_file} is missing")
    with open(spread_file, newline="") as stream:
        rows = list(csv.DictReader(stream))
    try:
        values = np.array([float(row[name]) for row in rows])
    except (KeyError, TypeError, ValueError):
        raise MissingInput(f"{spread_file} has no column {name} of numbers") from None
    if len(values) < 2:
        raise MissingInput(f"{spread_file} holds {len(values)} samples")
    return values


def vref_histogram(folders, path):
    spread_file = folders.spread / "spread.csv"
    vref = spread_column(spread_file, "vref_mv")
    model_folder = bench_folder(folders.model, "model", "tt")
    mean, mean_log = logged_figure(model_folder, "vref_27c_mv")
    sigma, sigma_log = logged_figure(model_folder, "vref_sigma_mv")

    figure, axes = plt.subplots(figsize=SIZE)
    counts, edges, _ = axes.hist(vref, bins="auto", color=COLOURS["tt"], alpha=0.6,
                                 label=f"{len(vref)} samples: {vref.mean():.1f} mV, sigma {vref.std(ddof=1):.2f} mV")
    low, high = min(edges[0], mean - 4 * sigma), max(edges[-1], mean + 4 * sigma)
    vref_axis = np.linspace(low, high, 200)
    density = np.exp(-0.5 * ((vref_axis - mean) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))
    axes.plot(vref_axis, density * len(vref) * (edges[1] - edges[0]), "--", color="black",
              label=f"model: {mean:.1f} mV, sigma {sigma:.2f} mV")
    axes.set_xlabel("VREF at 27 C (mV)")
    axes.set_ylabel("samples")
    axes.legend(loc="upper left")
    axes.set_ylim(0, max(counts.max(), axes.get_ylim()[1]) * 1.25)
    saved(figure, path)
    return [spread_file, mean_log] + ([sigma_log] if sigma_log != mean_log else [])


def trim_histogram(folders, path):
    spread_file = folders.trim_spread / "trim_spread.csv"
    untrimmed, trimmed = (spread_column(spread_file, name) for name in ("tc_untrimmed_ppm", "tc_trimmed_ppm"))
    codes = spread_column(spread_file, "code_chosen")
    model_file = folders.model_trim / "trim_samples.txt"
    model = measure.read_table(model_file)
    model_codes, model_trimmed = measure.column(model, "code"), measure.column(model, "tc_trimmed_ppm")

    figure, (code_axes, tc_axes) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    bins = np.arange(-32.5, 32.5)
    code_axes.hist(codes, bins=bins, density=True, color=COLOURS["tt"], alpha=0.6, label=f"transistors, {len(codes)} samples")
    code_axes.hist(model_codes, bins=bins, density=True, histtype="step", color="black", label=f"model, {len(model_codes)} samples")
    code_axes.set_xlabel("code chosen (start 0, pattern a)")
    code_axes.set_ylabel("fraction of samples")
    code_axes.set_xlim(-32.5, 31.5)
    code_axes.legend(loc="upper left")

    tc_bins = np.arange(0, max(40, untrimmed.max() + 1), 1.0)
    tc_axes.hist(untrimmed, bins=tc_bins, density=True, color="grey", alpha=0.5, label="transistors, untrimmed")
    tc_axes.hist(trimmed, bins=tc_bins, density=True, color=COLOURS["tt"], alpha=0.6, label="transistors, trimmed")
    tc_axes.hist(model_trimmed, bins=tc_bins, density=True, histtype="step", color="black", label="model, trimmed")
    tc_axes.axvline(20, linestyle="--", color="black", label="tc_trimmed limit, 20 ppm/C")
    tc_axes.set_xlabel("box TC, -20 to 100 C, 1.8 V (ppm/C)")
    tc_axes.set_ylabel("fraction of samples")
    tc_axes.legend(loc="upper right")
    saved(figure, path)
    return [spread_file, model_file]


def noise(folders, path):
    noise_file = bench_folder(folders.noise, "noise", "tt") / "noise.txt"
    model_file = bench_folder(folders.model, "model", "tt") / "model_noise.txt"
    data, model = measure.read_table(noise_file), measure.read_table(model_file)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(measure.column(data, "frequency").real, np.abs(measure.column(data, "onoise_spectrum")) * 1e9, color=COLOURS["tt"], label="noise bench")
    frequency = measure.column(model, "frequency")
    axes.loglog(frequency, measure.column(model, "total") * 1e9, "--", color="black", label="model")
    for group, style in (("pnp", ":"), ("opamp", "-.")):
        axes.loglog(frequency, measure.column(model, group) * 1e9, style, color="grey", linewidth=0.8, label=f"model, {group}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VREF noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.2)
    axes.legend()
    saved(figure, path)
    return [noise_file, model_file]


def layout(gds_file, path, cell, made_by, width=LAYOUT_WIDTH):
    # Imported here, so that the plots can be made where the klayout module is not installed.
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        raise MissingInput("the klayout module is not installed (python3 -m pip install klayout)") from None
    from PIL import Image

    if not gds_file.is_file():
        raise MissingInput(f"{gds_file} is missing ({made_by} makes it)")
    lyp_file = Path(os.environ.get("PDK_ROOT", "")) / LYP
    if not lyp_file.is_file():
        raise MissingInput(f"{lyp_file} is missing (is PDK_ROOT set?)")

    drawn = db.Layout()
    drawn.read(str(gds_file))
    top = drawn.cell(cell) or drawn.top_cell()
    box = top.dbbox()
    print(f"{cell}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds_file), True)
    view.load_layer_props(str(lyp_file))
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    height = round(width * box.height() / box.width())
    view.save_image(str(path), width, height)

    # The view draws under twenty colours, so a palette image is less than half of KLayout's true-colour PNG.
    with Image.open(path) as image:
        reduced = image.convert("RGB").quantize(colors=256)
    reduced.save(path, optimize=True)
    return [gds_file]


def layout_core(folders, path):
    return layout(folders.gds / "bandgap_core.gds", path, "bandgap_core", "make layout")


def layout_pair(folders, path):
    return layout(folders.gds / "bandgap_pair.gds", path, "bandgap_pair", "make layout")


BLOCKS = ("bandgap_opamp", "bandgap_bias", "bandgap_curvature", "bandgap_filter", "bandgap_pd_driver")
BLOCK_GAP_UM = 10.0


def layout_blocks(folders, path):
    """The five blocks drawn in version 1.3, step 1, side by side in one picture, bottoms aligned."""
    import klayout.db as db

    files = [folders.gds / f"{cell}.gds" for cell in BLOCKS]
    missing = [file for file in files if not file.is_file()]
    if missing:
        raise MissingInput(f"{missing[0]} is missing (make layout makes it)")
    together = db.Layout()
    for file in files:
        together.read(str(file))
    row = together.create_cell("blocks")
    x = 0.0
    for cell in BLOCKS:
        box = together.cell(cell).dbbox()
        row.insert(db.DCellInstArray(together.cell(cell).cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        x += box.width() + BLOCK_GAP_UM
    joined = ROOT / "build/figures/layout_blocks.gds"
    joined.parent.mkdir(parents=True, exist_ok=True)
    together.write(str(joined))
    layout(joined, path, "blocks", "make_figures.py from make layout", width=900)
    return files


def layout_trim_reg(folders, path):
    gds_file = folders.flow / "results/sky130hd/bandgap_trim_reg/base/6_final.gds"
    return layout(gds_file, path, "bandgap_trim_reg", "make flow", width=500)


FIGURES = {"vref_temperature": vref_temperature, "psrr": psrr, "startup_wakeup": startup_wakeup, "loop": loop,
           "vref_histogram": vref_histogram, "trim_histogram": trim_histogram, "noise": noise, "layout_core": layout_core, "layout_pair": layout_pair,
           "layout_blocks": layout_blocks, "layout_trim_reg": layout_trim_reg}


# SOURCES

def sources(used, folders):
    """One line naming each folder the figure read and the files it read there."""
    roots = {}
    for file in used:
        for root in (folders.run, folders.model, folders.noise, folders.spread, folders.trim_spread,
                     folders.model_trim, folders.gds, folders.flow):
            if file.is_relative_to(root):
                roots.setdefault(root, []).append(str(file.relative_to(root)))
                break
        else:
            roots.setdefault(file.parent, []).append(file.name)
    return "; ".join(f"{shown(root)}: {', '.join(dict.fromkeys(files))}" for root, files in roots.items())


def shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", nargs="*", metavar="FIGURE", help=f"figures to make, all by default: {', '.join(FIGURES)}")
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/bandgap", help="folder of a signoff run of signoff/bandgap.toml")
    parser.add_argument("--model", type=Path, help="run folder that holds spec/model/CORNER, the --run folder by default")
    parser.add_argument("--noise", type=Path, default=ROOT / "build/noise", help="folder of the noise bench's run (make noise)")
    parser.add_argument("--spread", type=Path, default=ROOT / "build/spread", help="folder that holds spread.csv")
    parser.add_argument("--trim-spread", type=Path, default=ROOT / "build/trim_spread", help="folder that holds trim_spread.csv")
    parser.add_argument("--model-trim", type=Path, default=ROOT / "build/model/trim", help="folder that holds the model's trim_samples.txt")
    parser.add_argument("--gds", type=Path, default=ROOT / "build/gds", help="folder that holds the drawn cells' GDS")
    parser.add_argument("--flow", type=Path, default=ROOT / "build/flow", help="work folder of make flow")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/figures", help="folder the PNGs are written to")
    folders = parser.parse_args(argv[1:])
    unknown = [name for name in folders.figures if name not in FIGURES]
    if unknown:
        parser.error(f"no figure {', '.join(unknown)} (there are {', '.join(FIGURES)})")
    for name in ("run", "model", "noise", "spread", "trim_spread", "model_trim", "gds", "flow", "out"):
        if getattr(folders, name) is not None:
            setattr(folders, name, getattr(folders, name).resolve())
    folders.model = folders.model or folders.run
    if not (folders.run / "spec").is_dir():
        print(f"make_figures: {folders.run} holds no spec folder, so it is not a signoff run", file=sys.stderr)
        return 1

    folders.out.mkdir(parents=True, exist_ok=True)
    for name in folders.figures or FIGURES:
        path = folders.out / f"{name}.png"
        try:
            used = FIGURES[name](folders, path)
        except (MissingInput, measure.BenchError, measure.NotWorking) as reason:
            # An older PNG is removed too, so that no figure of another run is left standing.
            plt.close("all")
            path.unlink(missing_ok=True)
            print(f"make_figures: {name}.png not made: {reason}", file=sys.stderr)
            return 1
        print(f"{shown(path)} ({path.stat().st_size / 1e3:.0f} kB) from {sources(used, folders)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
