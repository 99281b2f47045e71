import pathlib

import pytest

from lepbridgeamp import recorded, top_floor

CASES = pathlib.Path(__file__).parent / "cases" / "top_floor"


def test_units_come_from_the_figure_names():
    assert top_floor.unit("offset_chop_uv") == "uV"
    assert top_floor.unit("gain8_error_pct") == "%"
    assert top_floor.unit("sequence_errors") == ""


def test_record_gives_each_change_and_the_largest_by_unit():
    own, tight = (recorded.read_all(CASES / name) for name in ("own.log", "tight.log"))
    text, change = top_floor.record(1e-4, own, tight)
    assert change["offset_020_uv"] == pytest.approx(-0.5)
    assert "| offset_chop_uv | -0.61963 | -0.41963 | +0.2 |" in text
    assert "- uV: -0.5 at offset_020_uv" in text
    assert "- counts: +0 at sequence_errors" in text
    assert "reltol 1e-05" in text


def test_runs_that_print_different_figures_are_refused():
    with pytest.raises(recorded.RecordedError, match="different figures"):
        top_floor.changes({"a_uv": 1.0}, {"a_uv": 1.0, "b_uv": 2.0})
