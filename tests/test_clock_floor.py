import pathlib

import pytest

from lepbridgeamp import clock_floor

CASES = pathlib.Path(__file__).parent / "cases" / "clock_floor"


def test_shorter_deck_stops_after_the_slow_clock():
    deck = clock_floor.shorter_deck("title\n.control\ntran 2n 267.8u 0 20n\n.endc\n.end\n")
    assert "tran 2n 222.5u 0 20n" in deck
    assert "267.8u" not in deck


def test_shorter_deck_needs_one_tran_line():
    with pytest.raises(clock_floor.ClockFloorError):
        clock_floor.shorter_deck("title\n.control\nop\n.endc\n.end\n")


def test_record_of_a_sequencer_that_counts_right_and_one_that_does_not():
    figures = clock_floor.read_figures(CASES / "post.log")
    assert "The sequencer counts right at a tenth of the reltol." in clock_floor.record(1e-4, figures)
    assert "| cycles checked from EN's rise | 270 |" in clock_floor.record(1e-4, figures)
    assert "miscounts" in clock_floor.record(1e-4, dict(figures, sequence_errors=2))


def test_read_figures_fails_on_a_missing_figure(tmp_path):
    (tmp_path / "post.log").write_text("sequence_errors = 0\n")
    with pytest.raises(clock_floor.ClockFloorError, match="sequence_cycles"):
        clock_floor.read_figures(tmp_path / "post.log")
