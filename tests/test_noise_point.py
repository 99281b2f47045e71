import pathlib

import pytest

from lepbridgeamp import noise_point

CASES = pathlib.Path(__file__).parent / "cases" / "noise_point"


def test_read_points_takes_each_net():
    assert noise_point.read_points(CASES / "noise.log") == {"out": pytest.approx(0.6012), "vbp": pytest.approx(1.1)}


def test_differences_are_noise_bench_less_top_bench_in_either_sign():
    change = noise_point.differences(noise_point.read_points(CASES / "noise.log"),
                                     noise_point.read_points(CASES / "top.log"))
    assert change["out"] == pytest.approx(1.2e-3)
    assert change["vbp"] == pytest.approx(-0.3e-3)


def test_record_gives_the_largest_difference_by_magnitude():
    points = (noise_point.read_points(CASES / "noise.log"), noise_point.read_points(CASES / "top.log"))
    text, largest = noise_point.record("a run", {"tt": points})
    assert largest == pytest.approx(1.2e-3)
    assert "| out | 0.60120 | 0.60000 | +1.200 |" in text
    assert "Largest difference at tt: +1.200 mV at out." in text


def test_read_points_fails_on_a_twice_printed_garbled_or_missing_net(tmp_path):
    for name in ("twice.log", "garbled.log"):
        with pytest.raises(noise_point.PointError):
            noise_point.read_points(CASES / name)
    (tmp_path / "empty.log").write_text("nothing here\n")
    with pytest.raises(noise_point.PointError, match="no point"):
        noise_point.read_points(tmp_path / "empty.log")
    with pytest.raises(noise_point.PointError):
        noise_point.read_points(tmp_path / "absent.log")


def test_differences_need_the_same_nets():
    with pytest.raises(noise_point.PointError, match="different nets"):
        noise_point.differences({"out": 0.6}, {"out": 0.6, "vbp": 1.1})


def test_read_points_fails_on_a_net_that_is_not_finite(tmp_path):
    (tmp_path / "nan.log").write_text("point_out_v = nan\n")
    with pytest.raises(noise_point.PointError, match="point_out_v is nan"):
        noise_point.read_points(tmp_path / "nan.log")
