import math

import numpy as np
import pytest

from lepbridgeamp import rawfile
from lepbridgeamp.rawfile import RawFileError

CORNER = 1 / (2 * math.pi * 1e3 * 1e-9)


# AC
@pytest.mark.parametrize("name", ["ac_binary.raw", "ac_ascii.raw"])
def test_ac_corner_of_low_pass(rc_raw_files, name):
    plot = rawfile.read_one(rc_raw_files / name)
    assert plot.complex
    frequency = plot["frequency"]
    response = plot["v(out)"]
    assert not np.iscomplexobj(frequency)
    magnitude = np.interp(math.log10(CORNER), np.log10(frequency), np.abs(response))
    phase = np.interp(math.log10(CORNER), np.log10(frequency), np.degrees(np.angle(response)))
    assert magnitude == pytest.approx(1 / math.sqrt(2), rel=2e-3)
    assert phase == pytest.approx(-45, abs=0.3)


def test_binary_and_ascii_agree(rc_raw_files):
    binary = rawfile.read_one(rc_raw_files / "ac_binary.raw")
    text = rawfile.read_one(rc_raw_files / "ac_ascii.raw")
    assert np.allclose(binary["v(out)"], text["v(out)"], rtol=1e-9)


# TRANSIENT
@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
def test_step_reaches_63_percent_after_one_time_constant(rc_raw_files, name):
    plot = rawfile.read_one(rc_raw_files / name)
    time = plot["time"]
    value = np.interp(1e-6 + 1e-6, time, plot["v(out)"])
    assert value == pytest.approx(1 - math.exp(-1), abs=5e-3)
    assert plot["V(IN)"][-1] == pytest.approx(1.0)


def test_two_plots_in_one_file(rc_raw_files):
    plots = rawfile.read(rc_raw_files / "tran_ascii_two_plots.raw")
    assert [plot.name.split()[0] for plot in plots] == ["Transient", "AC"]
    with pytest.raises(RawFileError, match="2 plots"):
        rawfile.read_one(rc_raw_files / "tran_ascii_two_plots.raw")


def test_unknown_vector_names_the_ones_present(rc_raw_files):
    plot = rawfile.read_one(rc_raw_files / "tran_binary.raw")
    with pytest.raises(KeyError, match="v\\(out\\)"):
        plot["v(nowhere)"]


# BROKEN FILES
def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")


def test_truncated_binary(rc_raw_files, tmp_path):
    blob = (rc_raw_files / "ac_binary.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:-100])
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(cut)


def test_truncated_ascii(rc_raw_files, tmp_path):
    text = (rc_raw_files / "tran_ascii.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(RawFileError):
        rawfile.read(cut)


def test_garbled_value(rc_raw_files, tmp_path):
    text = (rc_raw_files / "tran_ascii.raw").read_text()
    head, values = text.split("Values:\n", 1)
    lines = values.splitlines()
    lines[1] = "\tnot-a-number"
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(head + "Values:\n" + "\n".join(lines) + "\n")
    with pytest.raises(RawFileError, match="unreadable"):
        rawfile.read(garbled)


def test_garbled_header(rc_raw_files, tmp_path):
    blob = (rc_raw_files / "ac_binary.raw").read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(blob.replace(b"No. Points:", b"No. Pints:", 1))
    with pytest.raises(RawFileError, match="no. points"):
        rawfile.read(garbled)


def test_not_a_raw_file(tmp_path):
    other = tmp_path / "other.raw"
    other.write_text("* a netlist, not a raw file\n")
    with pytest.raises(RawFileError, match="Title"):
        rawfile.read(other)


def test_empty_file(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError):
        rawfile.read(empty)
