import numpy as np
import pytest

from lepbridgeamp import benchpost, measure, rawfile


def test_missing_run_folder_is_an_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        benchpost.loop()


def test_unpaired_probe_runs_are_an_error(rc_raw_files):
    plots = rawfile.read(rc_raw_files / "tran_ascii_two_plots.raw")
    with pytest.raises(rawfile.RawFileError, match="pairs"):
        benchpost.loop_gains_of(plots[:1])


def test_missing_raw_file_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(rawfile.RawFileError, match="cannot read"):
        benchpost.top()


# TAIL SHARE
def test_tail_share_reads_the_loss_of_supply_current():
    level = [0.2, 0.45, 0.7]
    # 30 uA tail at 0.45 V that loses 3 uA at 0.7 V and gains 1.5 uA at 0.2 V, over 90 uA of M7
    supply = [121.5e-6, 120e-6, 117e-6]
    shares = benchpost.tail_share(level, supply, 10e-6, (0.2, 0.7))
    assert shares == pytest.approx([105.0, 90.0])


def test_tail_share_takes_the_magnitude_of_a_negative_supply_current():
    level = [0.2, 0.45, 0.7]
    shares = benchpost.tail_share(level, [-121.5e-6, -120e-6, -117e-6], 10e-6, (0.2, 0.7))
    assert shares == pytest.approx([105.0, 90.0])


def test_tail_share_scales_with_the_monitor_current():
    level = [0.2, 0.45, 0.7]
    supply = [120e-6, 120e-6, 114e-6]
    assert benchpost.tail_share(level, supply, 10e-6, (0.7,)) == pytest.approx([80.0])
    assert benchpost.tail_share(level, supply, 20e-6, (0.7,)) == pytest.approx([90.0])


def test_tail_share_needs_a_positive_monitor_current():
    with pytest.raises(ValueError, match="positive"):
        benchpost.tail_share([0.2, 0.45, 0.7], [1e-4, 1e-4, 1e-4], -10e-6, (0.7,))


# LOOP PASSES
def two_pole_loop(second_pole_ratio, bandwidth=1e6):
    """A loop of 1e4 at DC with its product of gain and first pole at bandwidth, and its
    second pole at second_pole_ratio times that."""
    frequency = np.logspace(1, 9, 1601)
    s = 2j * np.pi * frequency
    first_pole = bandwidth / 1e4
    second_pole = second_pole_ratio * bandwidth
    return frequency, 1e4 / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def expected_margin(ratio):
    # |T| = 1 where u^4 / ratio^2 + u^2 - 1 = 0, u the crossover over the bandwidth
    u = np.sqrt((-1 + np.sqrt(1 + 4 / ratio ** 2)) / (2 / ratio ** 2))
    return 90 - np.degrees(np.arctan(u / ratio))


WIDE, NARROW = 3.0, 1.0           # about 72.4 and 51.8 degrees


def pass_of(ratios):
    return [two_pole_loop(ratio) for ratio in ratios]


def test_loop_figures_take_the_worse_pass_for_each_row():
    off = pass_of([WIDE, WIDE, WIDE, NARROW])
    chop = pass_of([NARROW, WIDE, WIDE, WIDE])
    figures = benchpost.loop_figures(off + chop)
    assert figures["pm_off_deg"] == pytest.approx(expected_margin(WIDE), abs=0.3)
    assert figures["pm_chop_deg"] == pytest.approx(expected_margin(NARROW), abs=0.3)
    assert figures["pm_deg"] == pytest.approx(expected_margin(NARROW), abs=0.3)
    assert figures["pm_gain8_off_deg"] == pytest.approx(expected_margin(NARROW), abs=0.3)
    assert figures["pm_g248_chop_deg"] == pytest.approx(expected_margin(WIDE), abs=0.3)
    assert figures["pm_g248_deg"] == pytest.approx(expected_margin(NARROW), abs=0.3)


def test_loop_figures_take_the_worse_pass_in_either_order():
    first = benchpost.loop_figures(pass_of([WIDE] * 4) + pass_of([NARROW] * 4))
    second = benchpost.loop_figures(pass_of([NARROW] * 4) + pass_of([WIDE] * 4))
    for figures in (first, second):
        assert figures["pm_deg"] == pytest.approx(expected_margin(NARROW), abs=0.3)
        assert figures["pm_g248_deg"] == pytest.approx(expected_margin(NARROW), abs=0.3)
    assert first["ugb_mhz"] == pytest.approx(second["ugb_mhz"])


def test_loop_figures_need_both_passes():
    with pytest.raises(measure.MeasureError):
        benchpost.loop_figures(pass_of([WIDE] * 4))


# WHOLE CIRCUIT, CHOPPED
def sequencer_waves(cycles=40, period=125e-9, rise_cycle=3, shift=0, points=50):
    """CLK and the outputs of a correct sequencer whose EN rises just after edge rise_cycle.

    shift moves the count, as a sequencer that miscounts once would.
    """
    time = np.arange(cycles * points) * period / points
    clock = np.where((time % period) < period / 2, 1.8, 0.0)
    cycle = np.floor(time / period).astype(int)
    delay = 0.005 * period
    settled = np.floor((time - delay) / period).astype(int)
    count = settled - rise_cycle + shift
    enable = np.where(settled >= rise_cycle, 1.8, 0.0)
    phi = np.where((enable > 0) & (np.mod(count, 8) >= 4), 1.8, 0.0)
    sample = np.where((enable > 0) & (np.mod(count, 4) == 1), 1.8, 0.0)
    return time, clock, phi, sample, enable, cycle


def test_sequence_errors_pass_a_correct_sequencer():
    time, clock, phi, sample, enable, _ = sequencer_waves()
    errors, cycles = benchpost.sequence_errors(time, clock, phi, sample, enable)
    assert errors == 0
    assert cycles == 36


def test_sequence_errors_count_a_late_sample():
    time, clock, phi, sample, enable, _ = sequencer_waves()
    late = np.roll(sample, 50)
    errors, cycles = benchpost.sequence_errors(time, clock, phi, late, enable)
    # every SAMPLE pulse is one cycle late: two wrong cycles each, nine pulses
    assert errors == 18


def test_sequence_errors_count_a_shifted_count():
    time, clock, phi, sample, enable, _ = sequencer_waves(shift=1)
    errors, _ = benchpost.sequence_errors(time, clock, phi, sample, enable)
    # one count ahead, PHI or SAMPLE is wrong in six of every eight cycles
    assert errors == 27


def test_sequence_errors_count_a_clear_before_the_stop():
    time, clock, phi, sample, enable, _ = sequencer_waves()
    # The sequencer is cleared from cycle 20 and enters again two edges later, as a reset would do
    cleared = time >= 20 * 125e-9
    again = sequencer_waves(rise_cycle=22)
    phi, sample, enable = (np.where(cleared, late, early) for early, late in
                           ((phi, again[2]), (sample, again[3]), (enable, again[4])))
    errors, cycles = benchpost.sequence_errors(time, clock, phi, sample, enable)
    assert (errors, cycles) == (0, 17)
    errors, cycles = benchpost.sequence_errors(time, clock, phi, sample, enable, stop=time[-1])
    assert cycles == 36
    assert errors > 0


def test_sequence_errors_need_enough_cycles():
    time, clock, phi, sample, enable, _ = sequencer_waves(cycles=12)
    with pytest.raises(measure.MeasureError):
        benchpost.sequence_errors(time, clock, phi, sample, enable)


def test_count_errors_against_a_count_from_each_start():
    # PHI and SAMPLE of counts 3, 4, 5, 6 and 7
    reads = [(False, False), (True, False), (True, True), (True, False), (True, False)]
    assert benchpost.count_errors(reads, 3) == 0
    # Counts 1, 2 and 3 would have PHI low, and 1 SAMPLE high
    assert benchpost.count_errors(reads, 0) == 3


def test_free_sequence_errors_find_the_count_of_a_sequencer_that_started_anywhere():
    # EN is high from the start and the count was at 5 when the record began
    time, clock, phi, sample, enable, _ = sequencer_waves(rise_cycle=-1, shift=6)
    errors, cycles = benchpost.free_sequence_errors(time, clock, phi, sample, enable, after=0.5e-6)
    assert errors == 0
    assert cycles == 35


def test_free_sequence_errors_count_a_late_sample():
    time, clock, phi, sample, enable, _ = sequencer_waves(rise_cycle=-1, shift=6)
    late = np.roll(sample, 50)
    errors, _ = benchpost.free_sequence_errors(time, clock, phi, late, enable, after=0.5e-6)
    # A start one count away fits the late SAMPLE and leaves PHI wrong in one cycle at each of
    # its edges, nine of the 35 cycles, where the right start leaves 18
    assert errors == 9


def test_free_sequence_errors_start_at_the_last_rise_of_en():
    time, clock, phi, sample, enable, _ = sequencer_waves(rise_cycle=3)
    errors, cycles = benchpost.free_sequence_errors(time, clock, phi, sample, enable, after=0.0)
    assert errors == 0
    assert cycles == 36


def test_free_sequence_errors_need_en_high():
    time, clock, phi, sample, enable, _ = sequencer_waves()
    with pytest.raises(measure.MeasureError, match="EN is low"):
        benchpost.free_sequence_errors(time, clock, phi, sample, np.zeros_like(enable), after=0.0)


def test_settling_from_periods_reads_the_last_period_outside_the_band():
    edges = [float(edge) for edge in np.arange(11) * 1e-6]
    means = [4e-3, 2e-3, 1e-3, 5e-4, 2e-4, 1.5e-4, 5e-5, 2e-5, 0.0, 0.0]
    # the sixth period (5 to 6 us) is the last one beyond 100 uV
    assert benchpost.settling_from_periods(edges, means, 0.0, 1e-4, 0.0) == pytest.approx(6e-6)
    assert benchpost.settling_from_periods(edges, [-mean for mean in means], 0.0, 1e-4, 0.0) == pytest.approx(6e-6)
    assert benchpost.settling_from_periods(edges, means, 0.0, 1e-4, 1e-6) == pytest.approx(5e-6)


def test_settling_from_periods_fails_when_the_last_period_is_outside():
    edges = [float(edge) for edge in np.arange(4) * 1e-6]
    with pytest.raises(measure.MeasureError):
        benchpost.settling_from_periods(edges, [1e-3, 5e-4, 2e-4], 0.0, 1e-4, 0.0)


def test_whole_periods_needs_two_edges_in_the_window():
    time = np.linspace(0, 3e-6, 3001)
    phi = np.where((time % 1e-6) < 0.5e-6, 0.0, 1.8)
    edges = benchpost.whole_periods(time, phi, 0.2e-6, 2.9e-6)
    assert edges == pytest.approx([0.5e-6, 1.5e-6, 2.5e-6], abs=2e-9)
    with pytest.raises(measure.MeasureError):
        benchpost.whole_periods(time, phi, 0.6e-6, 1.4e-6)


def geometric_periods(final, amplitude, tau, count=14, period=1e-6):
    edges = np.arange(count + 1) * period
    centres = (edges[:-1] + edges[1:]) / 2
    return list(edges), list(final + amplitude * np.exp(-centres / tau))


def test_settled_value_finds_the_final_value_of_an_exponential():
    for amplitude in (-600e-6, 600e-6):
        edges, means = geometric_periods(-20e-6, amplitude, 4e-6)
        final, tau = benchpost.settled_value(edges, means)
        assert final == pytest.approx(-20e-6, abs=0.2e-6)
        assert tau == pytest.approx(4e-6, rel=0.03)


def test_settled_value_of_settled_means_is_their_level():
    edges, means = geometric_periods(35e-6, 0.0, 4e-6)
    final, _ = benchpost.settled_value(edges, means)
    assert final == pytest.approx(35e-6, abs=1e-9)


def test_settled_value_fails_on_a_ramp():
    edges = list(np.arange(15) * 1e-6)
    means = list(np.linspace(0, 400e-6, 14))
    with pytest.raises(measure.MeasureError):
        benchpost.settled_value(edges, means)


def test_settled_value_needs_enough_periods():
    edges, means = geometric_periods(0.0, 1e-3, 4e-6, count=6)
    with pytest.raises(measure.MeasureError):
        benchpost.settled_value(edges, means)


def clock_and_receiver(high):
    time = np.linspace(0, 4e-6, 40001)
    clock = np.where((time % 1e-6) < 0.5e-6, 0.0, 1.8)
    ramp = np.clip((time % 1e-6 - 0.5e-6) / 1e-9, 0, 1) - np.clip((time % 1e-6 - 0.999e-6) / 1e-9, 0, 1)
    return time, clock, high * ramp


def test_receiver_edges_are_timed_between_the_output_extremes(capsys):
    time, clock, receiver = clock_and_receiver(1.8)
    benchpost.receiver_edges(time, receiver, clock, 0.2e-6, 3.8e-6)
    rise = float(capsys.readouterr().out.split("clk_seq_rise_ns = ")[1].split()[0])
    assert rise == pytest.approx(0.8, abs=0.05)


def test_a_receiver_that_stops_short_of_the_rail_fails():
    time, clock, receiver = clock_and_receiver(1.5)
    with pytest.raises(measure.MeasureError, match="short of the CLK pin"):
        benchpost.receiver_edges(time, receiver, clock, 0.2e-6, 3.8e-6)


def test_an_operating_point_from_the_transient_fallback_fails(tmp_path):
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(measure.MeasureError, match="transient fallback"):
        benchpost.direct_operating_point(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("Note: True gmin stepping completed\n")
    benchpost.direct_operating_point(tmp_path / "run.log")
    with pytest.raises(measure.MeasureError):
        benchpost.direct_operating_point(tmp_path / "absent.log")
