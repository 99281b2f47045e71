import pathlib
import shutil

import numpy as np
import pytest

from lepbridgeamp import plots
from lepbridgeamp.plots import PlotError

CASES = pathlib.Path(__file__).parent / "cases" / "plots"
EXTRACTED_CELLS = "* The cells of bench noise\n* bias\n* ota, extracted by Magic\n* ladder, extracted by Magic\n"
SCHEMATIC_CELLS = "* The cells of bench noise\n* bias\n* ota\n* ladder\n"


# RUN.LOG PARSER
def test_good_log_gives_its_error():
    assert plots.read_error_pct(CASES / "good.log") == pytest.approx(-0.413112)


@pytest.mark.parametrize("name, message", [
    ("no_error_pct.log", "0 error_pct lines"),
    ("two_error_pct.log", "2 error_pct lines"),
    ("garbled_value.log", "not a number"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(PlotError, match=message):
        plots.read_error_pct(CASES / name)


def test_missing_log_fails(tmp_path):
    with pytest.raises(PlotError, match="does not exist"):
        plots.read_error_pct(tmp_path / "run.log")


# SAMPLES
def sample_run(folder, corner, count):
    for number in range(1, count + 1):
        sample = folder / "gain8" / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        shutil.copy(CASES / "good.log", sample / "run.log")
        (sample / "cells.spice").write_text(EXTRACTED_CELLS)


def test_thirty_samples_are_read(tmp_path):
    sample_run(tmp_path, "tt", 30)
    errors, _ = plots.gain8_errors(tmp_path, "tt")
    assert errors.shape == (30,)
    assert np.all(errors == pytest.approx(-0.413112))


def test_a_corner_short_of_samples_fails(tmp_path):
    sample_run(tmp_path, "tt", 29)
    with pytest.raises(PlotError, match="29 samples, expected 30; missing 30"):
        plots.gain8_errors(tmp_path, "tt")


def test_one_bad_sample_fails_the_corner(tmp_path):
    sample_run(tmp_path, "tt", 30)
    shutil.copy(CASES / "no_error_pct.log", tmp_path / "gain8" / "tt_sample_17" / "run.log")
    with pytest.raises(PlotError, match="tt_sample_17"):
        plots.gain8_errors(tmp_path, "tt")


# RUN KIND
def test_run_kind_names_the_extracted_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED_CELLS)
    assert plots.run_kind([tmp_path]) == "extracted OTA and ladder"


def test_runs_of_different_netlists_fail(tmp_path):
    extracted, schematic = tmp_path / "extracted", tmp_path / "schematic"
    extracted.mkdir()
    schematic.mkdir()
    (extracted / "cells.spice").write_text(EXTRACTED_CELLS)
    (schematic / "cells.spice").write_text(SCHEMATIC_CELLS)
    assert plots.run_kind([schematic]) == "schematic"
    with pytest.raises(PlotError, match="mix netlists"):
        plots.run_kind([extracted, schematic])


# COMMAND
def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="run folder .* does not exist"):
        plots.main([str(tmp_path / "absent")])


def test_missing_model_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="model folder .* does not exist"):
        plots.main([str(tmp_path)])


def test_wrong_arguments_fail():
    with pytest.raises(SystemExit, match="usage"):
        plots.main([])


# DRAWING
def write_noise_raw(path, scale):
    frequency = np.logspace(1, 6, 26)
    density = scale * np.sqrt(6e-16 + 3e-11 / frequency ** 0.85)
    lines = ["Title: synthetic input noise", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", "No. Variables: 2", f"No. Points: {len(frequency)}", "Variables:",
             "\t0\tfrequency\tfrequency", "\t1\tinoise_spectrum\tvoltage", "Values:"]
    for point, (at, value) in enumerate(zip(frequency, density)):
        lines += [f"{point}\t{at:.12e}", f"\t{value:.12e}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    (path.parent / "cells.spice").write_text(EXTRACTED_CELLS)


def test_noise_plot_is_a_small_png(tmp_path):
    run, model_run = tmp_path / "spec", tmp_path / "model"
    for corner, scale in (("tt", 1.0), ("ss_hot", 1.1), ("ff_cold", 0.9)):
        write_noise_raw(run / "noise" / corner / "noise.raw", scale)
    write_noise_raw(model_run / "tt" / "model_noise.raw", 1.0)
    path = plots.plot_noise(run, model_run, tmp_path / "doc")
    assert path == tmp_path / "doc" / "plot_noise_gain8.png"
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 0 < path.stat().st_size < 300_000


def test_noise_plot_without_a_corner_fails(tmp_path):
    run, model_run = tmp_path / "spec", tmp_path / "model"
    write_noise_raw(run / "noise" / "tt" / "noise.raw", 1.0)
    write_noise_raw(model_run / "tt" / "model_noise.raw", 1.0)
    with pytest.raises(PlotError, match="ss_hot does not exist"):
        plots.plot_noise(run, model_run, tmp_path / "doc")


# CHOPPED SETTLING
def test_chop_settling_needs_every_corner_folder(tmp_path):
    (tmp_path / "top" / "tt").mkdir(parents=True)
    with pytest.raises(PlotError, match="top corner folder"):
        plots.plot_chop_settling(tmp_path, tmp_path / "doc")
