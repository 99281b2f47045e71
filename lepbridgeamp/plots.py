import math
import pathlib
import re
import sys

import numpy as np

from lepbridgeamp import benchpost, chop, datasheet, measure, model, rawfile
from lepbridgeamp.benchpost import loop_gains

ROOT = pathlib.Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
SCRIPT = "lepbridgeamp/plots.py"
USAGE = "usage: python3 -m lepbridgeamp.plots RUN_FOLDER [MODEL_FOLDER]"

# FIGURES
DPI = 100
SIZE = (6.0, 3.5)
LARGEST_BYTES = 300_000

# RUN CONTENTS
PROBE_GAINS = benchpost.LOOP_GAINS  # probe pairs of loop.raw, in this order, in each pass
LOOP_SHOWN = (1, 8)
LOOP_CORNERS = ("tt", "ss_hot", "ff_hot")
NOISE_CORNERS = ("tt", "ss_hot", "ff_cold")
HISTOGRAM_CORNERS = ("tt", "ff_hot")
SETTLING_CORNERS = ("tt", "ss_hot", "ff_cold")
SAMPLES = 30
GAIN_ERROR_ROW = "gain_error_gain8"
MODEL_CORNER = "tt"
# The flat stretch before an edge over which OUT is averaged, as model.transistor_settling does
LEVEL_WINDOW = 0.2e-6
STEP_SHOWN = 600e-9

# A cells list names each cell on a comment line, marked when Magic extracted it
CELL_LINE = re.compile(r"^\* (\w+)(, extracted by Magic)?\s*$")
CELL_NAMES = {"ota": "OTA"}
ERROR_LINE = re.compile(r"^\s*error_pct\s*=(.*)$")
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")


class PlotError(ValueError):
    pass


# INPUTS
def need_folder(path, what):
    path = pathlib.Path(path)
    if not path.is_dir():
        raise PlotError(f"{what} {path} does not exist")
    return path


def need_file(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    return path


def read_error_pct(path):
    """The gain-8 error of one mismatch sample, from the one error_pct line of its run.log."""
    path = need_file(path)
    values = [match.group(1).strip() for match in map(ERROR_LINE.match, path.read_text(errors="replace").splitlines())
              if match]
    if len(values) != 1:
        raise PlotError(f"{path}: {len(values)} error_pct lines, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise PlotError(f"{path}: error_pct value {values[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: error_pct value {values[0]!r} is not finite")
    return value


def sample_folders(run_folder, corner, samples=SAMPLES):
    """The folders of samples 1 to samples of one corner, all of them and no others."""
    folder = need_folder(pathlib.Path(run_folder) / "gain8", "gain-8 folder")
    numbers = set()
    for entry in folder.iterdir():
        match = SAMPLE_FOLDER.match(entry.name)
        if match and match.group(1) == corner and entry.is_dir():
            numbers.add(int(match.group(2)))
    expected = set(range(1, samples + 1))
    if numbers != expected:
        missing = sorted(expected - numbers)
        extra = sorted(numbers - expected)
        raise PlotError(f"{folder}: corner {corner} has {len(numbers)} samples, expected {samples}"
                        + (f"; missing {', '.join(map(str, missing))}" if missing else "")
                        + (f"; unexpected {', '.join(map(str, extra))}" if extra else ""))
    return [folder / f"{corner}_sample_{number}" for number in sorted(numbers)]


def gain8_errors(run_folder, corner, samples=SAMPLES):
    folders = sample_folders(run_folder, corner, samples)
    return np.array([read_error_pct(folder / "run.log") for folder in folders]), folders


def extracted_cells(folder):
    """The cells that a run took from their drawings, read from the cells list it simulated."""
    path = need_file(pathlib.Path(folder) / "cells.spice")
    cells, extracted = [], []
    for line in path.read_text(errors="replace").splitlines():
        match = CELL_LINE.match(line)
        if match:
            cells.append(match.group(1))
            if match.group(2):
                extracted.append(match.group(1))
    if not cells:
        raise PlotError(f"{path}: names no cell, so the run kind is unknown")
    return tuple(extracted)


def run_kind(folders):
    """Run kind for a title, such as "extracted OTA and ladder"; every folder must agree."""
    kinds = {extracted_cells(folder) for folder in folders}
    if len(kinds) != 1:
        raise PlotError(f"the runs drawn on one figure mix netlists: {sorted(kinds)}")
    extracted = kinds.pop()
    if not extracted:
        return "schematic"
    return "extracted " + " and ".join(CELL_NAMES.get(name, name) for name in extracted)


def read_model_step(path):
    """The model's rising step from model_step.csv: time from the input edge and OUT from its start."""
    path = need_file(path)
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].strip() != "time_s,out_step_v":
        raise PlotError(f"{path}: header is not time_s,out_step_v")
    try:
        table = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: unreadable row ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: expected two finite columns and at least two rows")
    return table[:, 0], table[:, 1]


def gain_error_limits():
    rows = [row for row in datasheet.read_limits() if row["name"] == GAIN_ERROR_ROW]
    if len(rows) != 1 or rows[0]["min"] is None or rows[0]["max"] is None:
        raise PlotError(f"the limits hold no two-sided row {GAIN_ERROR_ROW}")
    return rows[0]["min"], rows[0]["max"]


# DRAWING
def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    matplotlib.pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7,
                                       "axes.grid": True, "grid.alpha": 0.4, "grid.linewidth": 0.5})
    return matplotlib.pyplot


def finish(plt, figure, path, sources):
    """Caption the figure with the script and runs that made it, save it and check its size."""
    caption = f"Drawn by {SCRIPT} from " + "\nand ".join(sources)
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.4", ha="left", va="bottom")
    # Room at the foot for the caption, about 10 points a line
    figure.tight_layout(rect=(0, (10 * len(sources) + 4) / (72 * figure.get_figheight()), 1, 1))
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": SCRIPT, "Source": caption.replace("\n", " ")})
    plt.close(figure)
    size = path.stat().st_size
    if size >= LARGEST_BYTES:
        raise PlotError(f"{path} is {size} bytes, at or above {LARGEST_BYTES}")
    return path


# LOOP GAIN
def plot_loop_gain(run_folder, doc_folder=DOC):
    plt = pyplot()
    run_folder = need_folder(run_folder, "run folder")
    folders = [need_folder(run_folder / "loop" / corner, "loop corner folder") for corner in LOOP_CORNERS]
    kind = run_kind(folders)
    figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], 4.5))
    colors = {1: "tab:blue", 8: "tab:red"}
    styles = {"tt": ("-", 1.6), "ss_hot": ("--", 0.9), "ff_hot": (":", 0.9)}
    for corner, folder in zip(LOOP_CORNERS, folders):
        path = need_file(folder / "loop.raw")
        gains = loop_gains(path)
        if len(gains) != len(benchpost.LOOP_PASSES) * len(PROBE_GAINS):
            raise PlotError(f"{path}: {len(gains)} probe pairs, expected gains 1, 2, 4 and 8 in "
                            f"{len(benchpost.LOOP_PASSES)} passes")
        # The first pass has the nuller off, as with CHOP = 0
        for gain, (frequency, loop_gain) in zip(PROBE_GAINS, gains[:len(PROBE_GAINS)]):
            if gain not in LOOP_SHOWN:
                continue
            phase = np.degrees(np.unwrap(np.angle(loop_gain)))
            phase -= 360 * np.round(phase[0] / 360)
            style, width = styles[corner]
            label = f"gain {gain}, {corner}"
            magnitude_axes.semilogx(frequency, 20 * np.log10(np.abs(loop_gain)), style, color=colors[gain],
                                    linewidth=width, label=label)
            phase_axes.semilogx(frequency, phase, style, color=colors[gain], linewidth=width, label=label)
    magnitude_axes.axhline(0.0, color="black", linewidth=0.8)
    phase_axes.axhline(-180.0, color="black", linewidth=0.8)
    magnitude_axes.set_ylabel("magnitude (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_xlim(10, 1e9)
    phase_axes.set_ylim(-360, 20)
    phase_axes.set_yticks(range(-360, 1, 90))
    magnitude_axes.legend(ncol=2, loc="lower left")
    magnitude_axes.set_title(f"Loop gain at gains 1 and 8, CHOP = 0, {kind}")
    return finish(plt, figure, pathlib.Path(doc_folder) / "plot_loop_gain.png", [f"the signoff run {run_folder}"])


# STEP
def plot_step(model_folder, doc_folder=DOC):
    plt = pyplot()
    model_folder = need_folder(model_folder, "model folder")
    folder = need_folder(model_folder / MODEL_CORNER, "model corner folder")
    kind = run_kind([folder])
    step_path = need_file(folder / "model_step.raw")
    plot = rawfile.read_one(step_path)
    time, out = plot["time"], np.real(plot["v(out)"])
    before = measure.mean_between(time, out, model.RISE_AT - LEVEL_WINDOW, model.RISE_AT)
    final = measure.mean_between(time, out, model.FALL_AT - LEVEL_WINDOW, model.FALL_AT) - before
    transistor_rise, _, _ = model.transistor_settling(step_path)
    shown = (time >= model.RISE_AT) & (time <= model.RISE_AT + STEP_SHOWN)
    model_time, model_out = read_model_step(folder / "model_step.csv")
    # The model's record ends 2 us after the edge, settled far inside the band
    model_rise = measure.settling_time(model_time, model_out, model_out[-1], model.BAND, 0.0)
    model_shown = model_time <= STEP_SHOWN

    figure, axes = plt.subplots(figsize=SIZE)
    band = 1e3 * model.BAND
    axes.axhspan(1e3 * final - band, 1e3 * final + band, color="tab:green", alpha=0.2,
                 label=f"final value ± {band:g} mV")
    axes.plot(1e9 * (time[shown] - model.RISE_AT), 1e3 * (out[shown] - before), color="tab:blue", linewidth=1.4,
              label=f"transistors, settled at {1e9 * transistor_rise:.0f} ns")
    axes.plot(1e9 * model_time[model_shown], 1e3 * model_out[model_shown], "--", color="tab:orange",
              linewidth=1.2, label=f"model, settled at {1e9 * model_rise:.0f} ns")
    axes.set_xlim(0, 1e9 * STEP_SHOWN)
    axes.set_xlabel("time from the input edge (ns)")
    axes.set_ylabel("OUT step (mV)")
    axes.legend(loc="lower right")
    axes.set_title(f"Gain-4 rising step at {MODEL_CORNER}, transistors ({kind}) against the model")
    return finish(plt, figure, pathlib.Path(doc_folder) / "plot_step_gain4.png",
                  [f"the model run {model_folder}"])


# NOISE
def plot_noise(run_folder, model_folder, doc_folder=DOC):
    plt = pyplot()
    run_folder = need_folder(run_folder, "run folder")
    model_folder = need_folder(model_folder, "model folder")
    folders = [need_folder(run_folder / "noise" / corner, "noise corner folder") for corner in NOISE_CORNERS]
    model_corner = need_folder(model_folder / MODEL_CORNER, "model corner folder")
    kind = run_kind(folders)
    model_kind = run_kind([model_corner])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.axvspan(model.NOISE_LOW, model.NOISE_HIGH, color="0.85",
                 label=f"{model.NOISE_LOW:g} Hz to {model.NOISE_HIGH / 1e3:g} kHz, integration band")
    for corner, folder, width in zip(NOISE_CORNERS, folders, (1.6, 0.9, 0.9)):
        frequency, density = model.noise_from_run(need_file(folder / "noise.raw"))
        axes.loglog(np.real(frequency), 1e9 * np.real(density), linewidth=width, label=corner)
    model_frequency, model_density = model.noise_from_run(need_file(model_corner / "model_noise.raw"))
    fit = model.fit_noise(model_frequency, model_density)
    model_frequency = np.real(model_frequency)
    axes.loglog(model_frequency, 1e9 * fit.density(model_frequency), "--", color="black", linewidth=1.0,
                label=f"model fit at {MODEL_CORNER}: {1e9 * math.sqrt(fit.white):.1f} nV/rtHz white, "
                      f"1/f^{fit.exponent:.2f}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise density (nV/rtHz)")
    axes.legend(loc="upper right")
    title = f"Input noise density at gain 8, {kind}"
    if model_kind != kind:
        title += f" (model from {model_kind})"
    axes.set_title(title)
    return finish(plt, figure, pathlib.Path(doc_folder) / "plot_noise_gain8.png",
                  [f"the signoff run {run_folder}", f"the model run {model_folder}"])


# GAIN-8 ERROR
def plot_gain8_histogram(run_folder, doc_folder=DOC):
    plt = pyplot()
    run_folder = need_folder(run_folder, "run folder")
    low, high = gain_error_limits()
    errors, folders = {}, []
    for corner in HISTOGRAM_CORNERS:
        errors[corner], corner_folders = gain8_errors(run_folder, corner)
        folders += corner_folders
    kind = run_kind(folders)
    every = np.concatenate(list(errors.values()))
    bins = np.linspace(every.min(), every.max(), 13)
    if bins[0] == bins[-1]:
        bins = np.linspace(bins[0] - 0.01, bins[0] + 0.01, 3)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, color in zip(HISTOGRAM_CORNERS, ("tab:blue", "tab:red")):
        values = errors[corner]
        axes.hist(values, bins=bins, histtype="step", linewidth=1.5, color=color,
                  label=f"{corner}: mean {values.mean():.3f} %, sigma {values.std(ddof=1):.3f} %")
    for limit in (low, high):
        axes.axvline(limit, color="black", linestyle="--", linewidth=1.0)
    axes.text(low, 1.0, f" limit {low:g} %", transform=axes.get_xaxis_transform(), ha="left", va="top", fontsize=7)
    axes.text(high, 1.0, f"limit {high:g} % ", transform=axes.get_xaxis_transform(), ha="right", va="top",
              fontsize=7)
    span = high - low
    axes.set_xlim(min(low, every.min()) - 0.1 * span, max(high, every.max()) + 0.1 * span)
    axes.set_xlabel("gain-8 error (%)")
    axes.set_ylabel(f"samples of {SAMPLES}")
    axes.legend(loc="upper right", bbox_to_anchor=(1.0, 0.9))
    axes.set_title(f"Gain-8 error of {SAMPLES} mismatch samples, {kind}")
    return finish(plt, figure, pathlib.Path(doc_folder) / "plot_gain8_histogram.png",
                  [f"the signoff run {run_folder}"])


# CHOPPED SETTLING
def settling_error(path):
    """Time from CHOP rising and each chopping period's input offset less the settled one, in uV."""
    plot = rawfile.read_one(need_file(path))
    time, phi = plot["time"], plot["v(xchip.phi)"]
    offset = (plot["v(out)"] - plot["v(ref)"]) / 8
    edges = benchpost.whole_periods(time, phi, *benchpost.SETTLE_WINDOW)
    means = chop.period_means(time, offset, edges)
    final, _ = benchpost.settled_value(edges, means, skip=len(means) - 2 * benchpost.FINAL_PERIODS)
    ends = np.array(edges[1:]) - benchpost.CHOP_RISE
    return ends, 1e6 * (np.array(means) - final)


def plot_chop_settling(run_folder, doc_folder=DOC):
    plt = pyplot()
    run_folder = need_folder(run_folder, "run folder")
    folders = [need_folder(run_folder / "top" / corner, "top corner folder")
               for corner in SETTLING_CORNERS]
    kind = run_kind(folders)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, folder, width in zip(SETTLING_CORNERS, folders, (1.6, 0.9, 0.9)):
        ends, error = settling_error(folder / "top.raw")
        axes.semilogy(1e6 * ends, np.maximum(np.abs(error), 0.1), marker=".", linewidth=width, label=corner)
    axes.axhline(1e6 * benchpost.SETTLE_BAND, color="black", linestyle="--", linewidth=1.0)
    axes.text(0.99, 1e6 * benchpost.SETTLE_BAND, "100 uV band ", transform=axes.get_yaxis_transform(),
              ha="right", va="bottom", fontsize=7)
    axes.set_xlabel("time from CHOP rising (us)")
    axes.set_ylabel("offset less its settled value (uV)")
    axes.legend(loc="upper right")
    axes.set_title(f"Chopped offset settling at gain 8 from 4 mV, {kind}")
    return finish(plt, figure, pathlib.Path(doc_folder) / "plot_chop_settling.png",
                  [f"the signoff run {run_folder}"])


# COMMAND
def draw(run_folder, model_folder, doc_folder=DOC):
    run_folder = need_folder(run_folder, "run folder")
    model_folder = need_folder(model_folder, "model folder")
    return [plot_loop_gain(run_folder, doc_folder),
            plot_step(model_folder, doc_folder),
            plot_noise(run_folder, model_folder, doc_folder),
            plot_gain8_histogram(run_folder, doc_folder),
            plot_chop_settling(run_folder, doc_folder)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) not in (1, 2):
        raise SystemExit(USAGE)
    run_folder = pathlib.Path(argv[0])
    model_folder = pathlib.Path(argv[1]) if len(argv) == 2 else run_folder / "model"
    try:
        written = draw(run_folder, model_folder)
    except (PlotError, model.ModelError, measure.MeasureError, rawfile.RawFileError, KeyError) as error:
        raise SystemExit(f"plots: {error}") from None
    for path in written:
        print(f"{path}: {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
