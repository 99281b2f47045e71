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


DECK = ("title\nvpreset_on preset_on 0 dc 0 pwl(0 1 2n 1 2.5n 0 1u 0 1.0001u 1 1.0003u 1 1.0004u 0)\n"
        "vstep step 0 pwl(0 0 3u 0 3.0001u 1\n+ 7u 0 7.0001u 1 7.0003u 1 7.0004u 0)\n"
        "vstep_again step_again 0 pwl(0 0 17u 0 17.0001u 1 17.0003u 1 17.0004u 0)\n"
        ".control\nop\n* SHOOTING\ntran 2n 17.1u\n* CHOPPED RECORD\nresume\n.endc\n.end\n")


def test_long_deck_replaces_the_shots_and_record_and_drops_the_steps():
    deck = floor.long_deck(DECK)
    assert "17.1u" not in deck and "resume" not in deck
    assert "tran 2n 46.3u 0 20n" in deck
    assert "vstep step 0 0\nvstep_again step_again 0 0\n.control" in deck
    assert "vpreset_on preset_on 0 dc 0 pwl(0 1 2n 1 2.5n 0)\n" in deck
    assert "op\n* LONG RECORD\n" in deck
    assert deck.endswith(".endc\n.end\n")


def test_long_deck_needs_the_shooting_section_and_the_step_sources():
    with pytest.raises(floor.FloorError, match="SHOOTING"):
        floor.long_deck(DECK.replace("* SHOOTING", "* SHOTS"))
    with pytest.raises(floor.FloorError, match="vstep"):
        floor.long_deck(DECK.replace("vstep step 0 pwl", "vstep step 0 dc 0 pwl"))
    with pytest.raises(floor.FloorError, match="vstep_again"):
        floor.long_deck(DECK.replace("vstep_again step_again 0 pwl", "vstep_again step_again 0 dc 0 pwl"))


def test_record_gives_the_largest_changes_by_magnitude():
    results = {"tt": ([1.0, -2.0, 5.0], [1.5, -4.0, 5.25], [0.5, -1.0, 5.0]),
               "ss_hot": ([3.0, 4.0], [3.1, 3.7], [3.0, 4.5])}
    text, summary = floor.record(1e-4, 3, results)
    assert summary["tt"] == (pytest.approx(2.0), pytest.approx(1.0))
    assert summary["ss_hot"] == (pytest.approx(0.3), pytest.approx(0.5))
    assert "| 2 | -2.000 | -4.000 | -2.000 | -1.000 | +1.000 |" in text
    assert "Numerical floor at tt: 2.000 uV. The long record differs from the shot figure by at most " \
           "1.000 uV, within the floor." in text
    assert "at most 0.500 uV, outside the floor." in text


def test_long_offset_takes_the_last_eight_periods(tmp_path):
    # PHI rises at 0.25 us and every microsecond after, and the input offset steps from 8 to 80 uV
    # at 10 us. The last 8 periods run from 7.25 to 15.25 us, 2.75 us at 8 uV and 5.25 us at
    # 80 uV, so their mean is 55.25 uV.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(pathlib.Path(__file__).parent / "cases" / "chop" / "offset_step.spice", tmp_path)
    result = subprocess.run(["ngspice", "-b", "offset_step.spice"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert floor.long_offset(tmp_path / "offset_step.raw") == pytest.approx(55.25, abs=0.05)


def test_long_post_needs_its_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        floor.long_post()
