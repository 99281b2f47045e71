import pytest

from lepbridgeamp import recorded


def test_a_figure_printed_twice_is_refused(tmp_path):
    (tmp_path / "post.log").write_text("offset_uv = 1.5\noffset_uv = 2.5\n")
    with pytest.raises(recorded.RecordedError, match="found 2"):
        recorded.read_figures(tmp_path / "post.log", ("offset_uv",))


def test_a_figure_that_is_not_a_number_is_refused(tmp_path):
    (tmp_path / "post.log").write_text("offset_uv = nan-ish\n")
    with pytest.raises(ValueError):
        recorded.read_figures(tmp_path / "post.log", ("offset_uv",))


def test_a_figure_that_is_not_finite_is_refused(tmp_path):
    (tmp_path / "post.log").write_text("offset_uv = nan\n")
    with pytest.raises(recorded.RecordedError, match="offset_uv is nan"):
        recorded.read_figures(tmp_path / "post.log", ("offset_uv",))


def test_read_all_takes_every_figure(tmp_path):
    (tmp_path / "post.log").write_text("offset_uv = 1.5\n\nsequence_errors = 0\n")
    assert recorded.read_all(tmp_path / "post.log") == {"offset_uv": 1.5, "sequence_errors": 0.0}


def test_read_all_refuses_an_unparsed_twice_printed_or_empty_log(tmp_path):
    for text, message in (("offset_uv = 1.5\nTraceback\n", "unparsed"), ("a_uv = 1\na_uv = 2\n", "twice"),
                          ("a_uv = inf\n", "a_uv is inf"), ("\n", "no figure")):
        (tmp_path / "post.log").write_text(text)
        with pytest.raises(recorded.RecordedError, match=message):
            recorded.read_all(tmp_path / "post.log")


def test_configuration_adds_one_bench_to_the_models_configuration():
    text = recorded.configuration("power_up", "benches/power_up.spice", "python3 -m lepbridgeamp.benchpost power_up", 600)
    assert text.startswith('include = "signoff/lepbridgeamp.toml"\n\n[[bench]]\nname = "power_up"\n')
    assert 'deck = "benches/power_up.spice"\n' in text and text.endswith("minutes = 600\n")
