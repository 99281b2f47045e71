import pathlib

import pytest

from lepbridgeamp import power_up, recorded

CASES = pathlib.Path(__file__).parent / "cases" / "power_up"


def test_read_figures_takes_each_figure_once():
    figures = recorded.read_figures(CASES / "post.log", power_up.FIGURES)
    assert figures["settle_us"] == pytest.approx(21.25)
    assert figures["offset_uv"] == pytest.approx(-3.5)


def test_read_figures_fails_on_a_missing_figure():
    with pytest.raises(recorded.RecordedError, match="settle_us"):
        recorded.read_figures(CASES / "missing.log", power_up.FIGURES)


def test_a_corner_holds_only_with_a_right_count_a_small_offset_and_a_settled_fit():
    figures = recorded.read_figures(CASES / "post.log", power_up.FIGURES)
    assert power_up.holds(figures)
    assert not power_up.holds(dict(figures, sequence_errors=1))
    assert not power_up.holds(dict(figures, offset_uv=-100.5))
    assert not power_up.holds(dict(figures, offset_uv=100.5))
    assert not power_up.holds(dict(figures, settle_us=33.5))
    assert not power_up.holds(dict(figures, enable_us=10.3))


def test_record_says_whether_every_corner_holds():
    figures = recorded.read_figures(CASES / "post.log", power_up.FIGURES)
    text, verdict = power_up.record({"tt": figures, "ss_hot": figures})
    assert verdict
    assert "| ss_hot | 0 | 380 | 1.50 | 21.2 | -3.50 | 5.10 | yes |" in text
    text, verdict = power_up.record({"tt": figures, "ss_hot": dict(figures, sequence_errors=3)})
    assert not verdict
    assert "does not hold at every corner" in text


def test_again_records_from_the_last_run_without_simulating(tmp_path, monkeypatch):
    monkeypatch.setattr(power_up, "FOLDER", tmp_path / "power_up")
    monkeypatch.setattr(power_up, "RECORD", tmp_path / "power-up.md")
    monkeypatch.setattr(power_up, "ROOT", tmp_path)
    monkeypatch.setattr(power_up.recorded, "simulate", lambda *arguments: pytest.fail("simulated"))
    for corner in power_up.CORNERS:
        folder = tmp_path / "power_up" / "run" / "spec" / "power_up" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text((CASES / "post.log").read_text())
    assert power_up.main(["--again"]) == 0
    assert "holds at every corner" in (tmp_path / "power-up.md").read_text()


def test_again_fails_without_a_corner_of_the_last_run(tmp_path, monkeypatch):
    monkeypatch.setattr(power_up, "FOLDER", tmp_path / "power_up")
    monkeypatch.setattr(power_up, "RECORD", tmp_path / "power-up.md")
    assert power_up.main(["--again"]) == 1
    assert not (tmp_path / "power-up.md").exists()
