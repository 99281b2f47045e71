import pathlib
import re

import pytest

from lepbridgeamp import benchpost

DECK = pathlib.Path(__file__).resolve().parent.parent / "benches" / "top.spice"
SUFFIX = {"n": 1e-9, "u": 1e-6}


def number(text):
    return float(text[:-1]) * SUFFIX[text[-1]] if text[-1] in SUFFIX else float(text)


def source_words(name):
    """The words of one source line of the deck, with its continuation lines."""
    lines = DECK.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:1] == [name])
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    return re.sub(r"[()]", " ", text).split()


def pwl_times(name):
    """Times of a pwl source's corners, each taken as the start of its edge."""
    words = source_words(name)
    values = words[words.index("pwl") + 1:]
    return [number(time) for time in values[0::2]]


def train(name):
    """Start and end of a pulse train: delay, and delay plus its pulses times its period."""
    words = source_words(name)
    pulse = words[words.index("pulse") + 1:]
    delay, period, pulses = number(pulse[2]), number(pulse[6]), int(pulse[7])
    return delay, delay + pulses * period


def close(time, *candidates):
    return any(abs(time - candidate) < 20e-9 for candidate in candidates)


# CLOCK TRAINS
def test_clock_trains_follow_each_other():
    trains = [train(name) for name in ("vclk8a", "vclk4", "vclk10", "vclk8b")]
    for (_, end), (start, _) in zip(trains, trains[1:]):
        assert end == pytest.approx(start, abs=1e-12)


def test_settling_window_ends_where_the_clock_slows_to_4mhz():
    assert benchpost.SETTLE_WINDOW[1] == pytest.approx(train("vclk4")[0], abs=1e-12)


def test_ripple_windows_lie_in_their_clock_trains():
    for window, name in ((benchpost.CLOCK_4MHZ_WINDOW, "vclk4"), (benchpost.CLOCK_10MHZ_WINDOW, "vclk10")):
        start, end = train(name)
        assert start <= window[0] < window[1] <= end + 1e-12


def test_offset_read_ends_where_the_clock_stops():
    assert benchpost.READ_WINDOW[1] == pytest.approx(train("vclk8b")[1], abs=1e-12)


# CHOP, STEP, INPUT AND TM
def test_chop_edges_match_the_deck():
    rise, fall = pwl_times("vchop")[1], pwl_times("vchop")[3]
    assert close(benchpost.CHOP_RISE, rise)
    assert close(benchpost.CHOP_FALL, fall)


def test_step_and_input_windows_start_at_the_bridge_changes():
    bridge = pwl_times("vbridge")
    for time in (benchpost.STEP_RISE, benchpost.STEP_FALL, benchpost.LOW_INPUT_WINDOW[0],
                 benchpost.HIGH_INPUT_WINDOW[0]):
        assert close(time, *bridge)


def test_gain_changes_at_the_step_and_input_windows():
    assert close(train("vclk8b")[0], *pwl_times("vgain0"))
    assert close(benchpost.LOW_INPUT_WINDOW[0], *pwl_times("vgain1"))


def test_offset_read_starts_at_tm01():
    tm0 = pwl_times("vtm0")
    assert close(benchpost.READ_WINDOW[0], *tm0)
    assert close(benchpost.HIGH_INPUT_WINDOW[1], *tm0)


def test_release_window_lies_before_the_end_of_the_run():
    words = DECK.read_text().split("tran ", 1)[1].split()
    assert benchpost.CHOP_FALL < benchpost.RELEASE_WINDOW[0] < benchpost.RELEASE_WINDOW[1] <= number(words[1])
