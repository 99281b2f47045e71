import pathlib

import pytest

from lepbridgeamp import clock_floor, recorded

CASES = pathlib.Path(__file__).parent / "cases" / "clock_floor"


def test_record_of_corners_that_count_right_and_one_that_does_not():
    figures = recorded.read_figures(CASES / "post.log", clock_floor.FIGURES)
    right = {"tt": figures, "ff_hot": figures}
    assert "counts right at a tenth of the reltol at every corner" in clock_floor.record(1e-4, right)
    assert "| tt | 0 | 270 | 0.310 |" in clock_floor.record(1e-4, right)
    assert "reltol 1e-05" in clock_floor.record(1e-4, right)
    wrong = dict(right, ff_hot=dict(figures, sequence_errors=2))
    assert "miscounts at a tenth of the reltol at ff_hot." in clock_floor.record(1e-4, wrong)


def test_read_figures_fails_on_a_missing_figure(tmp_path):
    (tmp_path / "post.log").write_text("sequence_errors = 0\n")
    with pytest.raises(recorded.RecordedError, match="sequence_cycles"):
        recorded.read_figures(tmp_path / "post.log", clock_floor.FIGURES)
