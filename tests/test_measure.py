import math

import numpy as np
import pytest
from scipy.optimize import brentq

from lepbridgeamp import measure
from lepbridgeamp.measure import MeasureError


# CROSSINGS
def test_crossings_of_a_ramp_and_its_direction():
    time = np.linspace(0, 4, 401)
    wave = np.where(time < 2, time, 4 - time)
    assert measure.crossings(time, wave, 0.5, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, wave, 0.5, "fall") == pytest.approx([3.5])
    assert measure.crossings(time, wave, 0.5) == pytest.approx([0.5, 3.5])
    assert measure.first_crossing(time, wave, 0.5, after=1.0) == pytest.approx(3.5)


def test_no_crossing_is_an_error():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.first_crossing(time, time, 2.0, "rise")


# SLEW
def slewing_step(start, end, slope, edge_time=1e-6, stop=3e-6):
    time = np.linspace(0, stop, 30001)
    ramp = start + np.sign(end - start) * slope * np.clip(time - edge_time, 0, None)
    return time, np.clip(ramp, min(start, end), max(start, end))


def test_slope_of_a_rising_edge():
    time, wave = slewing_step(0.25, 0.65, 8e6)
    assert measure.slope_between_fractions(time, wave, 0.25, 0.65) == pytest.approx(8e6, rel=1e-3)


def test_slope_of_a_falling_edge_is_negative():
    time, wave = slewing_step(0.65, 0.25, 12e6)
    assert measure.slope_between_fractions(time, wave, 0.65, 0.25) == pytest.approx(-12e6, rel=1e-3)


def test_slope_ignores_the_other_edge():
    time = np.linspace(0, 4e-6, 40001)
    rise = np.clip(0.25 + 10e6 * np.clip(time - 1e-6, 0, None), 0.25, 0.65)
    wave = np.where(time < 2.5e-6, rise, np.clip(0.65 - 5e6 * (time - 2.5e-6), 0.25, 0.65))
    assert measure.slope_between_fractions(time, wave, 0.65, 0.25, after=2e-6) == pytest.approx(-5e6, rel=1e-3)
    assert measure.slope_between_fractions(time, wave, 0.25, 0.65) == pytest.approx(10e6, rel=1e-3)


def test_slope_window_sits_between_ten_and_forty_percent():
    # Slewing at 10 V/us to 30%, then a slower tail, so only a 10-40% window reads between
    time = np.linspace(0, 2e-6, 200001)
    first = 0.1 * np.clip(time, 0, None) * 1e8
    wave = np.where(first < 0.3, first, 0.3 + (first - 0.3) * 0.5)
    slope = measure.slope_between_fractions(time, np.clip(wave, 0, 1), 0.0, 1.0)
    # 0.1 to 0.3 at 10 V/us takes 20 ns, 0.3 to 0.4 at 5 V/us another 20 ns
    assert slope == pytest.approx(0.3 / 40e-9, rel=1e-3)


def test_equal_levels_are_an_error():
    time, wave = slewing_step(0.25, 0.65, 8e6)
    with pytest.raises(MeasureError):
        measure.slope_between_fractions(time, wave, 0.4, 0.4)


# SETTLING
def test_settling_of_a_first_order_step():
    tau = 100e-9
    time = np.linspace(0, 3e-6, 300001)
    wave = 1 - np.exp(-time / tau)
    assert measure.settling_time(time, wave, 1.0, 0.01, 0.0) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settling_of_a_falling_step_from_a_later_start():
    tau = 50e-9
    time = np.linspace(0, 2e-6, 200001)
    wave = np.where(time < 1e-6, 1.0, np.exp(-(time - 1e-6) / tau))
    assert measure.settling_time(time, wave, 0.0, 0.001, 1e-6) == pytest.approx(tau * math.log(1000), rel=1e-3)


def test_unsettled_record_is_an_error():
    time = np.linspace(0, 1e-6, 1001)
    wave = 1 - np.exp(-time / 1e-6)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settling_time(time, wave, 1.0, 1e-3, 0.0)


def test_mean_window_outside_the_record_is_an_error():
    time = np.linspace(0, 1, 11)
    assert measure.mean_between(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        measure.mean_between(time, time, 0.5, 1.5)


# LOOP GAIN
def probe_runs(y11, y12, y21, y22):
    """Node voltages and probe current of both Tian injections into a two-port."""
    # Unknowns are V(x), V(y) and the probe current from x to y
    matrix = np.array([[y12, y11, -1], [y22, y21, 1], [1, -1, 0]], dtype=complex)
    x_voltage, y_voltage, current = np.linalg.solve(matrix, np.array([0, 0, 1], dtype=complex))
    voltage_run = (x_voltage, y_voltage, current)
    x_voltage, y_voltage, current = np.linalg.solve(matrix, np.array([1, 0, 0], dtype=complex))
    current_run = (x_voltage, y_voltage, current)
    return voltage_run, current_run


def test_tian_unilateral_loop_gain():
    # Amplifier input draws nothing; the return side is gm = 1 mS into 10 kOhm
    voltage_run, current_run = probe_runs(0, 0, 1e-3, 1e-4)
    assert measure.tian_loop_gain(voltage_run, current_run) == pytest.approx(10.0)


def test_tian_bilateral_loop_gain():
    y11, y12, y21, y22 = 2e-5, -1e-6, 3e-3, 1e-4
    voltage_run, current_run = probe_runs(y11, y12, y21, y22)
    expected = (y21 - y12) / (y11 + 2 * y12 + y22)
    assert measure.tian_loop_gain(voltage_run, current_run) == pytest.approx(expected, rel=1e-9)


def two_pole_loop(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 9, 1801)
    loop = two_pole_loop(frequency, 1e4, 1e3, 10e6)
    unity = brentq(lambda f: abs(two_pole_loop(f, 1e4, 1e3, 10e6)) - 1, 1e5, 1e8)
    expected = 180 + math.degrees(np.angle(two_pole_loop(unity, 1e4, 1e3, 10e6)))
    margin, found = measure.phase_margin(frequency, loop)
    assert found == pytest.approx(unity, rel=1e-3)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 45 < margin < 60


def test_phase_lead_at_crossover_gives_a_negative_margin():
    # A right-half-plane pole turns the phase up, as a Miller capacitor on the wrong node does
    frequency = np.logspace(0, 9, 1801)
    s = 1j * frequency
    loop = 1e3 / ((1 - s / 1e4) * (1 + s / 1e7))
    margin, _ = measure.phase_margin(frequency, loop)
    assert margin < 0


def test_loop_gain_that_never_reaches_unity_is_an_error():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(frequency, two_pole_loop(frequency, 1e6, 1e3, 1e9) * 1e6)
    with pytest.raises(MeasureError, match="below unity"):
        measure.phase_margin(frequency, two_pole_loop(frequency, 0.5, 1e3, 1e6))


def test_magnitude_at_a_frequency():
    frequency = np.logspace(0, 6, 61)
    loop = two_pole_loop(frequency, 1000, 1e3, 1e6)
    assert measure.magnitude_db_at(frequency, loop, 10) == pytest.approx(60, abs=0.01)


# NOISE
def test_white_noise_integrates_with_the_root_of_the_bandwidth():
    frequency = np.logspace(0, 6, 121)
    density = np.full_like(frequency, 10e-9)
    assert measure.integrated_noise(frequency, density, 10, 10e3) == pytest.approx(
        10e-9 * math.sqrt(10e3 - 10), rel=1e-4)


def test_flicker_noise_integrates_with_the_log_of_the_band():
    frequency = np.logspace(0, 6, 121)
    density = np.sqrt(1e-14 / frequency)
    assert measure.integrated_noise(frequency, density, 10, 10e3) == pytest.approx(
        math.sqrt(1e-14 * math.log(1000)), rel=1e-3)


def test_noise_density_at_a_frequency_and_band_checks():
    frequency = np.logspace(1, 6, 51)
    density = 1e-6 / np.sqrt(frequency)
    assert measure.density_at(frequency, density, 1e5) == pytest.approx(1e-6 / math.sqrt(1e5), rel=1e-6)
    with pytest.raises(MeasureError):
        measure.integrated_noise(frequency, density, 1, 1e3)


# GAIN
def test_gain_error_sign_and_size():
    assert measure.gain_error_pct(0.55, 0.65, 0.2, 1.0, 8) == pytest.approx(0.0, abs=1e-9)
    low = measure.gain_error_pct(0.55, 0.65, 0.2 + 0.012, 1.0 - 0.012, 8)
    assert low == pytest.approx(-3.0, rel=1e-9)
    assert measure.gain_error_pct(0.65, 0.55, 1.0 - 0.012, 0.2 + 0.012, 8) == pytest.approx(low)
    assert measure.gain_error_pct(0.55, 0.65, 0.19, 1.01, 8) == pytest.approx(2.5, rel=1e-9)


def test_worst_is_chosen_by_magnitude_in_either_order():
    assert measure.worst_by_magnitude([-3.0, 0.5]) == -3.0
    assert measure.worst_by_magnitude([0.5, -3.0]) == -3.0
    assert measure.worst_by_magnitude([0.4, -0.2]) == 0.4
    assert measure.worst_by_magnitude([-0.2, 0.4]) == 0.4
    with pytest.raises(MeasureError):
        measure.worst_by_magnitude([])


# INPUTS
def test_unequal_arrays_are_an_error():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 2], 0.5)


# TRANSITIONS
def trapezoid_clock(rise, fall, periods=3, period=100e-9, high=1.8):
    """A clock with linear edges: rise and fall are 0 to 100% times."""
    points = [(0.0, 0.0)]
    for number in range(periods):
        begin = number * period + 10e-9
        points += [(begin, 0.0), (begin + rise, high), (begin + 50e-9, high), (begin + 50e-9 + fall, 0.0)]
    points.append((periods * period, 0.0))
    time, value = zip(*points)
    fine = np.linspace(0, periods * period, 30001)
    return fine, np.interp(fine, time, value)


def test_transition_times_of_linear_edges():
    time, clock = trapezoid_clock(rise=1e-9, fall=2.5e-9)
    rises, falls = measure.transition_times(time, clock, 0.0, 1.8)
    assert len(rises) == 3 and len(falls) == 3
    # 10 to 90% of a linear edge is 0.8 of its whole time
    assert max(rises) == pytest.approx(0.8e-9, rel=1e-3)
    assert max(falls) == pytest.approx(2.0e-9, rel=1e-3)


def test_transition_times_keep_rise_and_fall_apart_in_either_order():
    time, clock = trapezoid_clock(rise=3e-9, fall=0.5e-9)
    rises, falls = measure.transition_times(time, clock, 0.0, 1.8)
    assert max(rises) == pytest.approx(2.4e-9, rel=1e-3)
    assert max(falls) == pytest.approx(0.4e-9, rel=1e-3)


def test_transition_times_count_only_edges_inside_the_window():
    time, clock = trapezoid_clock(rise=1e-9, fall=1e-9)
    rises, falls = measure.transition_times(time, clock, 0.0, 1.8, start=100e-9, stop=200e-9)
    assert len(rises) == 1 and len(falls) == 1


def test_transition_times_need_edges_and_levels():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="no whole"):
        measure.transition_times(time, np.zeros_like(time), 0.0, 1.8)
    with pytest.raises(MeasureError, match="above"):
        measure.transition_times(time, np.zeros_like(time), 1.8, 0.0)
