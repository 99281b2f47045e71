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


# TAIL SHARE
def test_tail_share_reads_the_loss_of_supply_current():
    level = [0.2, 0.45, 0.7]
    # 30 uA tail at 0.45 V that loses 3 uA at 0.7 V and gains 1.5 uA at 0.2 V, over 90 uA of M7
    supply = [121.5e-6, 120e-6, 117e-6]
    shares = benchpost.tail_share(level, supply, 10e-6, (0.2, 0.7))
    assert shares == pytest.approx([105.0, 90.0])


def test_tail_share_takes_the_magnitude_of_a_negative_supply_current():
    level = [0.2, 0.45, 0.7]
    shares = benchpost.tail_share(level, [-121.5e-6, -120e-6, -117e-6], 10e-6, (0.2, 0.7))
    assert shares == pytest.approx([105.0, 90.0])


def test_tail_share_scales_with_the_monitor_current():
    level = [0.2, 0.45, 0.7]
    supply = [120e-6, 120e-6, 114e-6]
    assert benchpost.tail_share(level, supply, 10e-6, (0.7,)) == pytest.approx([80.0])
    assert benchpost.tail_share(level, supply, 20e-6, (0.7,)) == pytest.approx([90.0])


def test_tail_share_needs_a_positive_monitor_current():
    with pytest.raises(ValueError, match="positive"):
        benchpost.tail_share([0.2, 0.45, 0.7], [1e-4, 1e-4, 1e-4], -10e-6, (0.7,))
