import numpy as np
import pytest

from lepbridgeamp import benchpost, chop, measure, rawfile
from lepbridgeamp.measure import MeasureError

PERIOD = 1e-6


# RAW FILES
def write_raw(path, plotname, columns, is_complex=False):
    """An ngspice ASCII raw file of one plot; the first column is the scale."""
    path.write_text(raw_text(plotname, columns, is_complex))


def write_plots(path, plots):
    """An ngspice ASCII raw file of several transient plots, one after another."""
    path.write_text("".join(raw_text("Transient Analysis", columns) for columns in plots))


def raw_text(plotname, columns, is_complex=False):
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: test", "Date: today", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")

    def text(value):
        return f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"

    for point in range(points):
        for index, name in enumerate(names):
            value = columns[name][point]
            lines.append(f"{point}\t{text(value)}" if index == 0 else f"\t{text(value)}")
    return "\n".join(lines) + "\n"


def chopped_record(offset_uv, ripple_mv, periods=12, points_per_period=400, gain=8):
    """OUT settled at REF + gain times offset_uv, with a square ripple of ripple_mv in step with PHI."""
    time = np.linspace(0, periods * PERIOD, periods * points_per_period + 1)
    phase = (time / PERIOD) % 1
    phi = np.where(phase < 0.5, 0.0, 1.8)
    ref = np.full_like(time, 0.6)
    square = np.where(phase < 0.5, 0.5, -0.5) * ripple_mv * 1e-3
    out = ref + gain * offset_uv * 1e-6 + square
    return time, phi, out, ref


def chop_columns(time, phi, out, ref):
    level = np.full_like(time, 0.7)
    swing = np.full_like(time, 2.5e-3)
    return {"time": time, "v(out)": out, "v(ref)": ref, "v(phi)": phi,
            "v(nullp)": level + swing / 2, "v(nulln)": level - swing / 2,
            "v(xnuller.int_p)": level + 0.001, "v(xnuller.int_n)": level - 0.001,
            "i(vdd)": np.full_like(time, -150e-6), "i(vsupply_nuller)": np.full_like(time, 5e-6),
            "i(vsupply_chopdrive)": np.full_like(time, 1.5e-6)}


def stepped_run(states, starts=(3e-6, 5e-6, 7e-6), settled=-20e-3, tau=4.3e-6, aux_gain=0.12, offset_uv=5.0,
                end=15.01e-6, points_per_period=400, again=()):
    """One run of bench chop: a first-order nulling loop whose state the bench sets at each start.

    PHI rises at 0.22 us and every microsecond after. From each start the state relaxes from the
    state set there towards settled with tau, and the input offset is offset_uv plus aux_gain
    times the state's distance from settled. The steps are 0.3 ns pulses, on v(step_again) for
    the starts in again, which come after the others.
    """
    grid = np.linspace(0, end, int(end / PERIOD * points_per_period) + 1)
    everything = tuple(starts) + tuple(again)
    # A point just before each start keeps the state there from the run before it
    pulses = [start + offset for start in everything for offset in (-1e-13, 0, 0.1e-9, 0.3e-9, 0.4e-9)]
    time = np.unique(np.concatenate((grid, pulses)))
    state = np.full_like(time, states[0])
    for start, preset in zip(everything, states):
        later = time >= start
        state[later] = settled + (preset - settled) * np.exp(-(time[later] - start) / tau)
    phi = np.where(((time - 0.22e-6) / PERIOD) % 1 < 0.5, 1.8, 0.0)
    phi[time < 0.22e-6] = 0.0
    ref = np.full_like(time, 0.6)
    out = ref + 8 * (offset_uv * 1e-6 + aux_gain * (state - settled))
    columns = chop_columns(time, phi, out, ref)
    columns["v(xnuller.int_p)"] = 0.8 + state / 2
    columns["v(xnuller.int_n)"] = 0.8 - state / 2

    def pulse_train(points):
        train = np.zeros_like(time)
        for start in points:
            train[(time >= start + 0.1e-9) & (time <= start + 0.3e-9)] = 1.0
        return train

    columns["v(step)"] = pulse_train(starts)
    columns["v(step_again)"] = pulse_train(again)
    return columns


def period_mean_of_relaxation(preset, settled, tau, start, length=PERIOD):
    """Exact mean of settled + (preset - settled) exp(-t / tau) over length from start."""
    return settled + (preset - settled) * tau / length * (np.exp(-start / tau) - np.exp(-(start + length) / tau))


def as_plot(columns):
    plot = rawfile.Plot("test", "Transient Analysis", "real", list(columns))
    plot.data = {name: np.asarray(values) for name, values in columns.items()}
    return plot


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# WINDOW
def test_last_periods_span_whole_periods_ending_at_the_last_edge():
    time, phi, _, _ = chopped_record(0, 0, periods=12)
    start, stop = chop.last_periods(time, phi, 8)
    assert stop - start == pytest.approx(8 * PERIOD, rel=1e-6)
    # The edge is a step between two samples, crossed halfway
    assert stop == pytest.approx(11.5 * PERIOD - PERIOD / 800, rel=1e-6)


def test_a_record_of_fewer_than_eight_periods_fails():
    time, phi, _, _ = chopped_record(0, 0, periods=8)
    with pytest.raises(MeasureError, match="7 whole periods"):
        chop.last_periods(time, phi, 8)


def test_a_clock_that_does_not_toggle_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError, match="toggle"):
        chop.last_periods(time, np.zeros_like(time), 8)


# AVERAGES
def test_mean_over_whole_periods_removes_a_square_ripple():
    time, phi, out, ref = chopped_record(25.0, 1.0)
    start, stop = chop.last_periods(time, phi)
    assert chop.input_offset_uv(time, out, ref, start, stop) == pytest.approx(25.0, abs=1e-6)


def test_mean_over_half_a_period_keeps_the_ripple():
    time, _, out, ref = chopped_record(0.0, 1.0)
    # The first half of a period is 0.5 mV high at OUT, 62.5 uV at the input
    assert chop.input_offset_uv(time, out, ref, 2.1e-6, 2.4e-6) == pytest.approx(62.5, rel=1e-6)
    assert chop.input_offset_uv(time, out, ref, 2.6e-6, 2.9e-6) == pytest.approx(-62.5, rel=1e-6)


def test_offset_is_referred_to_the_input_by_the_gain_of_eight():
    time, phi, out, ref = chopped_record(10.0, 0.0)
    start, stop = chop.last_periods(time, phi)
    assert chop.input_offset_uv(time, out, ref, start, stop) == pytest.approx(10.0, rel=1e-9)
    assert chop.input_offset_uv(time, out, ref, start, stop, gain=4) == pytest.approx(20.0, rel=1e-9)


def test_out_below_ref_gives_a_negative_offset():
    time, phi, out, ref = chopped_record(-40.0, 0.3)
    start, stop = chop.last_periods(time, phi)
    assert chop.input_offset_uv(time, out, ref, start, stop) == pytest.approx(-40.0, abs=1e-6)


def test_exact_mean_keeps_a_narrow_spike():
    # A 1 ns spike of 1 V on an otherwise zero record of 1 us, sampled only around the spike
    time = np.array([0, 0.5e-6, 0.5e-6 + 1e-12, 0.501e-6 - 1e-12, 0.501e-6, 1e-6])
    signal = np.array([0, 0, 1, 1, 0, 0])
    assert chop.exact_mean(time, signal, 0, 1e-6) == pytest.approx(1e-3, rel=1e-3)


def test_exact_mean_of_a_ramp_between_grid_points():
    time = np.linspace(0, 1, 11)
    assert chop.exact_mean(time, 3 * time, 0.05, 0.95) == pytest.approx(1.5, rel=1e-12)


def test_window_outside_the_record_is_an_error():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="outside"):
        chop.exact_mean(time, time, 0.5, 1.5)
    with pytest.raises(MeasureError, match="outside"):
        chop.peak_to_peak(time, time, -0.1, 0.5)


def test_peak_to_peak_of_a_triangle():
    time = np.linspace(0, 4e-6, 4001)
    triangle = 0.6 + 0.4e-3 * (2 * np.abs((time / PERIOD) % 1 - 0.5) - 0.5)
    assert chop.peak_to_peak(time, triangle, 0.0, 4e-6) == pytest.approx(0.4e-3, rel=1e-3)


def test_drift_of_a_settling_record():
    time = np.linspace(0, 8e-6, 8001)
    ref = np.full_like(time, 0.6)
    # Input offset rising linearly by 2 uV per microsecond
    out = ref + 8 * 2e-6 * time / 1e-6
    assert chop.drift_uv(time, out, ref, 0.0, 8e-6) == pytest.approx(8.0, rel=1e-6)
    assert chop.drift_uv(time, ref + 8e-5, ref, 0.0, 8e-6) == pytest.approx(0.0, abs=1e-9)


def test_a_gain_of_zero_is_an_error():
    time, phi, out, ref = chopped_record(1.0, 0.0)
    with pytest.raises(MeasureError, match="positive"):
        chop.input_offset_uv(time, out, ref, 0, 1e-6, gain=0)


# STEADY STATE
SHOTS = (-20.1e-3, -19.6e-3, -20e-3)     # the first shot, the second 0.5 mV higher, the record at the steady state


def test_shot_takes_two_periods_from_its_start():
    plot = as_plot(stepped_run(SHOTS))
    shot = chop.shot(plot, 5e-6, PERIOD)
    assert shot.preset == pytest.approx(-19.6e-3, rel=1e-6)
    assert shot.first == pytest.approx(period_mean_of_relaxation(-19.6e-3, -20e-3, 4.3e-6, 0), abs=1e-9)
    assert shot.second == pytest.approx(period_mean_of_relaxation(-19.6e-3, -20e-3, 4.3e-6, PERIOD, PERIOD - 1e-9),
                                        abs=2e-8)
    # The input offset is 5 uV plus 0.12 of the state's distance from its steady state
    distance = period_mean_of_relaxation(-19.6e-3, -20e-3, 4.3e-6, 0) + 20e-3
    assert shot.offset == pytest.approx(5e-6 + 0.12 * distance, rel=1e-6)


def test_a_shot_beyond_the_record_fails():
    with pytest.raises(MeasureError, match="ends before the shot"):
        chop.shot(as_plot(stepped_run(SHOTS, starts=(3e-6, 5e-6, 5.5e-6), end=6e-6)), 5e-6, PERIOD)


def test_settling_gives_the_decay_and_time_constant_of_a_first_order_loop():
    plot = as_plot(stepped_run(SHOTS))
    settling = chop.settling(chop.shot(plot, 3e-6, PERIOD), chop.shot(plot, 5e-6, PERIOD), plot, 7e-6, PERIOD)
    # The second period ends 1 ns short in both shots, which moves the decay by under 1e-3
    assert settling.decay == pytest.approx(np.exp(-1 / 4.3), rel=1e-3)
    assert settling.tau == pytest.approx(4.3e-6, rel=5e-3)
    assert settling.aux_gain == pytest.approx(0.12, rel=1e-6)
    assert settling.record_drift == pytest.approx(0.0, abs=1e-15)
    assert settling.unsettled_uv == pytest.approx(0.0, abs=1e-9)


def test_unsettled_offset_of_a_record_that_starts_away_from_the_steady_state():
    # The record starts 20 uV of state away, 2.4 uV at the input. Its drift from the first to the
    # eighth period, divided by 7 (1 - decay) / aux_gain, is the unsettled input offset.
    plot = as_plot(stepped_run((-20.1e-3, -19.6e-3, -20e-3 + 20e-6)))
    settling = chop.settling(chop.shot(plot, 3e-6, PERIOD), chop.shot(plot, 5e-6, PERIOD), plot, 7e-6, PERIOD)
    drift = (period_mean_of_relaxation(20e-6, 0, 4.3e-6, 7 * PERIOD)
             - period_mean_of_relaxation(20e-6, 0, 4.3e-6, 0))
    assert settling.record_drift == pytest.approx(drift, rel=1e-4)
    assert drift < 0
    assert settling.unsettled_uv == pytest.approx(1e6 * abs(drift) * 0.12 / (7 * (1 - settling.decay)), rel=1e-6)
    assert 1.0 < settling.unsettled_uv < 2.4


def test_unsettled_offset_is_a_magnitude_for_either_sign_of_gain_and_drift():
    results = []
    for aux_gain, start in ((0.12, 20e-6), (-0.12, 20e-6), (0.12, -20e-6)):
        plot = as_plot(stepped_run((-20.1e-3, -19.6e-3, -20e-3 + start), aux_gain=aux_gain))
        results.append(chop.settling(chop.shot(plot, 3e-6, PERIOD), chop.shot(plot, 5e-6, PERIOD), plot,
                                     7e-6, PERIOD))
    assert results[1].aux_gain == pytest.approx(-0.12, rel=1e-6)
    assert results[2].record_drift == pytest.approx(-results[0].record_drift, rel=1e-9)
    for settling in results[1:]:
        assert settling.unsettled_uv == pytest.approx(results[0].unsettled_uv, rel=1e-9)


def test_settling_needs_two_different_shots():
    plot = as_plot(stepped_run(SHOTS))
    shot = chop.shot(plot, 3e-6, PERIOD)
    with pytest.raises(MeasureError, match="same state"):
        chop.settling(shot, shot, plot, 7e-6, PERIOD)


def test_settling_fails_on_a_loop_that_does_not_settle():
    # A negative time constant: the state runs away from the steady state
    plot = as_plot(stepped_run(SHOTS, tau=-4.3e-6))
    with pytest.raises(MeasureError, match="not settling"):
        chop.settling(chop.shot(plot, 3e-6, PERIOD), chop.shot(plot, 5e-6, PERIOD), plot, 7e-6, PERIOD)


def test_settling_needs_eight_periods_of_record():
    plot = as_plot(stepped_run(SHOTS, end=14.5e-6))
    with pytest.raises(MeasureError, match="fewer than 8 periods"):
        chop.settling(chop.shot(plot, 3e-6, PERIOD), chop.shot(plot, 5e-6, PERIOD), plot, 7e-6, PERIOD)


def test_step_times_find_each_pulse():
    columns = stepped_run(SHOTS)
    times = chop.step_times(columns["time"], columns["v(step)"])
    assert times == pytest.approx([3.0001e-6, 5.0001e-6, 7.0001e-6], abs=0.1e-9)
    assert chop.step_times(columns["time"], np.zeros_like(columns["time"])) == []


# CHOP BENCH
def test_chop_reads_offset_ripple_settling_and_the_nuller(tmp_path, monkeypatch, capsys):
    columns = stepped_run(SHOTS, offset_uv=-12.0)
    write_raw(tmp_path / "chop.raw", "Transient Analysis", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    benchpost.chop_bench()
    values = figures(capsys.readouterr().out)
    assert values["offset_uv"] == pytest.approx(-12.0, abs=1e-4)
    assert values["ripple_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["drift_uv"] == pytest.approx(0.0, abs=1e-4)
    assert values["shot_decay"] == pytest.approx(np.exp(-1 / 4.3), rel=1e-3)
    assert values["shot_tau_us"] == pytest.approx(4.3, rel=5e-3)
    assert values["aux_gain"] == pytest.approx(0.12, rel=1e-5)
    assert values["record_drift_uv"] == pytest.approx(0.0, abs=1e-9)
    assert values["unsettled_uv"] == pytest.approx(0.0, abs=1e-9)
    assert values["null_swing_mv"] == pytest.approx(2.5, rel=1e-6)
    assert values["integrator_diff_mv"] == pytest.approx(-20.0, rel=1e-6)
    assert values["integrator_level_v"] == pytest.approx(0.8, rel=1e-9)
    assert values["nuller_ua"] == pytest.approx(5.0, rel=1e-9)
    assert values["chopdrive_ua"] == pytest.approx(1.5, rel=1e-9)
    assert values["supply_ua"] == pytest.approx(150.0, rel=1e-9)


def test_chop_fails_on_a_record_that_is_not_settled(tmp_path, monkeypatch):
    # 100 uV of state from the steady state, 12 uV at the input, drifts as about 6 uV would
    write_raw(tmp_path / "chop.raw", "Transient Analysis", stepped_run((-20.1e-3, -19.6e-3, -20e-3 + 100e-6)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="not settled"):
        benchpost.chop_bench()


def test_chop_reads_the_record_after_a_second_line_step(tmp_path, monkeypatch, capsys):
    # The first record starts 100 uV of state away and drifts, the second starts settled
    columns = stepped_run(SHOTS[:2] + (-20e-3 + 100e-6, -20e-3), end=23.01e-6, again=(15e-6,), offset_uv=-3.0)
    write_raw(tmp_path / "chop.raw", "Transient Analysis", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    benchpost.chop_bench()
    values = figures(capsys.readouterr().out)
    assert values["line_steps"] == 2
    assert values["offset_uv"] == pytest.approx(-3.0, abs=1e-4)
    assert values["unsettled_uv"] == pytest.approx(0.0, abs=1e-9)


def test_chop_needs_three_steps(tmp_path, monkeypatch):
    columns = stepped_run(SHOTS, starts=(3e-6, 5e-6))
    write_raw(tmp_path / "chop.raw", "Transient Analysis", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="three steps of the state"):
        benchpost.chop_bench()


def test_chop_fails_without_the_phase_clock(tmp_path, monkeypatch):
    columns = stepped_run(SHOTS)
    del columns["v(phi)"]
    write_raw(tmp_path / "chop.raw", "Transient Analysis", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(KeyError, match="v\\(phi\\)"):
        benchpost.chop_bench()


def test_chop_fails_on_a_garbled_raw_file(tmp_path, monkeypatch):

    # An ASCII raw file whose second time point carries an x in its value
    (tmp_path / "chop.raw").write_text(
        "Title: chop\nDate: today\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
        "No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nValues:\n"
        "0\t0.0\n\t0.6\n1\t1e-07\n\t6.00000x0e-01\n2\t2e-07\n\t0.6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(rawfile.RawFileError, match="unreadable value"):
        benchpost.chop_bench()


def test_chop_fails_without_a_raw_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(rawfile.RawFileError, match="cannot read"):
        benchpost.chop_bench()


def test_chop_needs_its_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        benchpost.chop_bench()


# NULLING LOOP
def probe_runs(y11, y12, y21, y22):
    """Node voltages and probe current of both Tian injections into a two-port."""
    # Unknowns are V(x), V(y) and the probe current from x to y
    matrix = np.array([[y12, y11, -1], [y22, y21, 1], [1, -1, 0]], dtype=complex)
    voltage_run = np.linalg.solve(matrix, np.array([0, 0, 1], dtype=complex))
    current_run = np.linalg.solve(matrix, np.array([1, 0, 0], dtype=complex))
    return voltage_run, current_run


def single_pole_runs(dc_gain, pole, frequency, current_sign=1):
    """Differential probe runs of a unilateral loop dc_gain / (1 + j f / pole).

    The amplifier side draws nothing and the return side is a transconductance into 10 kOhm.
    Each line carries half the differential voltage; the NULLN line's sources face the other way.
    """
    load = 1e-4
    runs = [np.empty((3, len(frequency)), dtype=complex) for _ in range(2)]
    for index, at in enumerate(frequency):
        loop = dc_gain / (1 + 1j * at / pole)
        for run, values in zip(runs, probe_runs(0, 0, loop * load, load)):
            run[:, index] = values
    columns = []
    for x, y, probe in runs:
        columns.append({"frequency": frequency.astype(complex), "v(nullp)": x / 2, "v(nulln)": -x / 2,
                        "v(nullp_ota)": y / 2, "v(nulln_ota)": -y / 2,
                        "i(vprobe_p)": probe, "i(vprobe_n)": current_sign * probe})
    return columns


def test_null_loop_figures_of_a_single_pole_loop(tmp_path):
    frequency = np.logspace(-1, 8, 361)
    voltage_run, current_run = single_pole_runs(3000.0, 6.0, frequency)
    for name, columns in (("v.raw", voltage_run), ("i.raw", current_run)):
        write_raw(tmp_path / name, "AC Analysis", columns, is_complex=True)
    margin, unity, gain_db = chop.null_loop_figures(rawfile.read_one(tmp_path / "v.raw"),
                                                    rawfile.read_one(tmp_path / "i.raw"))
    assert unity == pytest.approx(6.0 * np.sqrt(3000.0 ** 2 - 1), rel=2e-3)
    assert margin == pytest.approx(90.0, abs=0.2)
    assert gain_db == pytest.approx(20 * np.log10(3000.0 / np.sqrt(1 + (0.1 / 6) ** 2)), abs=0.01)


def test_null_loop_current_of_the_nulln_line_counts_with_its_sign(tmp_path):
    frequency = np.logspace(-1, 8, 361)
    voltage_run, current_run = single_pole_runs(3000.0, 6.0, frequency, current_sign=-1)
    for name, columns in (("v.raw", voltage_run), ("i.raw", current_run)):
        write_raw(tmp_path / name, "AC Analysis", columns, is_complex=True)
    # The NULLN line's current cancels the NULLP line's, which reads as an amplifier input that
    # takes the whole injection: no loop gain, so no crossover
    with pytest.raises(MeasureError):
        chop.null_loop_figures(rawfile.read_one(tmp_path / "v.raw"), rawfile.read_one(tmp_path / "i.raw"))


def test_null_loop_needs_two_probe_pairs(tmp_path, monkeypatch):
    frequency = np.logspace(-1, 8, 91)
    voltage_run, _ = single_pole_runs(3000.0, 6.0, frequency)
    write_raw(tmp_path / "null_loop.raw", "AC Analysis", voltage_run, is_complex=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="two probe pairs"):
        benchpost.null_loop()
