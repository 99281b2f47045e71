import pytest

from lepbridgeamp import benchpost, rawfile


def test_missing_run_folder_is_an_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        benchpost.loop()


def test_unpaired_probe_runs_are_an_error(rc_raw_files):
    plots = rawfile.read(rc_raw_files / "tran_ascii_two_plots.raw")
    with pytest.raises(rawfile.RawFileError, match="pairs"):
        benchpost.loop_gains_of(plots[:1])


def test_missing_raw_file_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(rawfile.RawFileError, match="cannot read"):
        benchpost.top()
