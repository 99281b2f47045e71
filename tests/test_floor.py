import pathlib
import shutil
import subprocess

import pytest

from lepbridgeamp import floor


def test_tighter_deck_divides_reltol_by_ten():
    text = "title\n.options reltol=1e-4 vntol=1e-6 trtol=40 klu\n.end\n"
    deck, reltol = floor.tighter_deck(text)
    assert reltol == pytest.approx(1e-4)
    assert ".options reltol=1e-05 vntol=1e-6 trtol=40 klu" in deck
    assert "1e-4" not in deck


def test_tighter_deck_needs_one_reltol_line():
    with pytest.raises(floor.FloorError):
        floor.tighter_deck("title\n.options vntol=1e-6\n.end\n")
    with pytest.raises(floor.FloorError):
        floor.tighter_deck(".options reltol=1e-4\n.options reltol=1e-5\n")


def test_read_offset_takes_the_one_figure(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("ripple_mv = 0.1\noffset_uv = -12.5\ndrift_uv = 0.3\n")
    assert floor.read_offset(path) == pytest.approx(-12.5)


def test_read_offset_fails_on_a_missing_or_garbled_figure(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("ripple_mv = 0.1\n")
    with pytest.raises(floor.FloorError):
        floor.read_offset(path)
    path.write_text("offset_uv = nan uV\n")
    with pytest.raises(floor.FloorError):
        floor.read_offset(path)


def test_record_gives_the_largest_change_by_magnitude():
    text, value = floor.record(1e-4, 3, [1.0, -2.0, 5.0], [1.5, -4.0, 5.25], [0.5, -1.0, 5.0])
    assert value == pytest.approx(2.0)
    assert "| 2 | -2.000 | -4.000 | -2.000 |" in text
    assert "| 2 | -1.000 | -2.000 | -1.000 |" in text
    assert "Largest change over the last 4 us: 1.000 uV." in text


def test_short_record_takes_the_periods_before_twelve_microseconds(tmp_path):
    # PHI rises at 0.25 us and every microsecond after, and the input offset steps from 8 to 80 uV
    # at 10 us. The last 8 periods before 12 us run from 3.25 to 11.25 us, 6.75 us at 8 uV and
    # 1.25 us at 80 uV, so their mean is 19.25 uV.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(pathlib.Path(__file__).parent / "cases" / "chop" / "short_record.spice", tmp_path)
    result = subprocess.run(["ngspice", "-b", "short_record.spice"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert floor.short_record_offset(tmp_path / "chop_short.raw") == pytest.approx(19.25, abs=0.05)
