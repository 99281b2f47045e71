import pathlib

import pytest

from lepbridgeamp import clock_floor

CASES = pathlib.Path(__file__).parent / "cases" / "clock_floor"


def test_record_of_a_sequencer_that_counts_right_and_one_that_does_not():
    figures = clock_floor.read_figures(CASES / "post.log")
    assert "The sequencer counts right at a tenth of the reltol." in clock_floor.record(1e-4, figures)
    assert "| cycles checked from EN's rise | 270 |" in clock_floor.record(1e-4, figures)
    assert "miscounts" in clock_floor.record(1e-4, dict(figures, sequence_errors=2))


def test_read_figures_fails_on_a_missing_figure(tmp_path):
    (tmp_path / "post.log").write_text("sequence_errors = 0\n")
    with pytest.raises(clock_floor.ClockFloorError, match="sequence_cycles"):
        clock_floor.read_figures(tmp_path / "post.log")
