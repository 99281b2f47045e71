import math
import subprocess

import numpy as np
import pytest
from scipy import signal

from lepbridgeamp import measure, model, rawfile

STEP = 0.05
BAND = 2e-3


def single_pole(unity_hz=1e7):
    # T0 of 1e5 leaves a final error of 10 ppm, far inside the band
    return model.Loop(amplifier_dc=4e5, pole1_hz=unity_hz / 1e5, pole2_hz=math.inf)


# SETTLING WITH KNOWN ANSWERS
def test_single_pole_settles_in_tau_ln_100():
    loop = single_pole()
    tau = 1 / (2 * math.pi * 1e7)
    time = model.settling_time(loop, STEP, 1e12, 1e12, edge=0.0, stop=1e-6)
    assert time == pytest.approx(tau * math.log(100), rel=0.005)


def test_single_pole_catches_a_factor_of_two():
    fast = model.settling_time(single_pole(2e7), STEP, 1e12, 1e12, edge=0.0, stop=1e-6)
    slow = model.settling_time(single_pole(1e7), STEP, 1e12, 1e12, edge=0.0, stop=1e-6)
    assert slow / fast == pytest.approx(2.0, rel=0.01)


def slew_then_linear(step_out, slew, tau, band):
    # Slewing ends where the linear slope error/tau falls to SR, then the tail is exponential
    handover = slew * tau
    return (step_out - handover) / slew + tau * math.log(handover / band)


@pytest.mark.parametrize("slew_up, slew_down", [(1e6, 5e6), (5e6, 1e6)])
def test_slew_segment_uses_the_rate_of_its_own_direction(slew_up, slew_down):
    loop = single_pole()
    tau = 1 / (2 * math.pi * 1e7)
    time = model.settling_time(loop, STEP, slew_up, slew_down, edge=0.0, stop=2e-6)
    assert time == pytest.approx(slew_then_linear(4 * STEP, slew_up, tau, BAND), rel=0.01)


def test_two_poles_match_the_second_order_closed_form():
    loop = model.Loop(amplifier_dc=4e4, pole1_hz=300.0, pole2_hz=4e6)
    w1, w2 = 2 * math.pi * loop.pole1_hz, 2 * math.pi * loop.pole2_hz
    natural = math.sqrt(w1 * w2 * (1 + loop.dc_gain))
    damping = (w1 + w2) / (2 * natural)
    assert damping < 1
    damped = natural * math.sqrt(1 - damping ** 2)
    final = loop.amplifier_dc * STEP / (1 + loop.dc_gain)
    time = np.linspace(0, 2e-6, 200001)
    closed = final * (1 - np.exp(-damping * natural * time)
                      * (np.cos(damped * time) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * time)))
    expected = measure.settling_time(time, closed, final, BAND, 0.0)
    assert model.settling_time(loop, STEP, 1e12, 1e12, edge=0.0) == pytest.approx(expected, rel=0.005)


def test_tap_network_matches_the_transfer_function():
    loop = model.Loop(amplifier_dc=3000.0, pole1_hz=5000.0, pole2_hz=1.3e8, beta_dc=0.25,
                      tap_zero_hz=9e6, tap_pole_hz=3.4e6)
    time, out, final = model.step_response(loop, STEP, 1e12, 1e12, edge=10e-9, stop=1e-6, points=10001)
    w1, w2, wz, wp = (2 * math.pi * f for f in (5000.0, 1.3e8, 9e6, 3.4e6))
    amplifier_den = np.polymul([1 / w1, 1], [1 / w2, 1])
    numerator = np.polymul([3000.0], [1 / wp, 1])
    denominator = np.polyadd(np.polymul(amplifier_den, [1 / wp, 1]), np.polymul([3000.0], [0.25 / wz, 0.25]))
    drive = STEP * np.clip(time / 10e-9, 0, 1)
    _, expected, _ = signal.lsim((numerator, denominator), drive, time)
    assert np.max(np.abs(out - expected)) < 1e-4 * 4 * STEP
    assert final == pytest.approx(expected[-1], rel=1e-4)


def test_tap_pole_adds_overshoot():
    flat = model.Loop(amplifier_dc=3000.0, pole1_hz=5000.0, pole2_hz=1.3e8)
    tapped = model.Loop(amplifier_dc=3000.0, pole1_hz=5000.0, pole2_hz=1.3e8, tap_zero_hz=9e6, tap_pole_hz=3.4e6)
    peaks = [np.max(model.step_response(loop, STEP, 1e12, 1e12, stop=1e-6)[1]) for loop in (flat, tapped)]
    assert peaks[1] > peaks[0] * 1.05


# WORST EDGE
@pytest.mark.parametrize("model_times, transistor_times, expected", [
    ([110.0, 100.0], [100.0, 100.0], 10.0),
    ([100.0, 110.0], [100.0, 100.0], 10.0),
    ([85.0, 105.0], [100.0, 100.0], 15.0),
    ([105.0, 85.0], [100.0, 100.0], 15.0),
])
def test_settle_error_is_the_worst_magnitude(model_times, transistor_times, expected):
    assert model.settle_error_pct(model_times, transistor_times) == pytest.approx(expected)


def test_settle_error_needs_matching_edges():
    with pytest.raises(model.ModelError):
        model.settle_error_pct([100.0], [100.0, 90.0])


# FITS
def test_loop_fit_recovers_its_parameters():
    truth = model.Loop(amplifier_dc=3100.0, pole1_hz=5500.0, pole2_hz=8e7, beta_dc=0.25,
                       tap_zero_hz=9.3e6, tap_pole_hz=3.4e6)
    frequency = np.logspace(1, 9, 321)
    fitted = model.fit_loop(frequency, truth.loop_gain(frequency), truth.amplifier(frequency))
    for name in ("amplifier_dc", "pole1_hz", "pole2_hz", "beta_dc", "tap_zero_hz", "tap_pole_hz"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=0.01), name


def test_noise_fit_recovers_its_terms_and_integral():
    truth = model.NoiseFit(white=(30e-9) ** 2, flicker=3e-11, exponent=0.85)
    frequency = np.logspace(1, 6, 101)
    fitted = model.fit_noise(frequency, truth.density(frequency))
    assert fitted.white == pytest.approx(truth.white, rel=0.01)
    assert fitted.exponent == pytest.approx(truth.exponent, rel=0.01)
    direct = measure.integrated_noise(frequency, truth.density(frequency), 10, 1e4)
    assert fitted.rms() == pytest.approx(direct, rel=0.005)


def test_noise_integral_catches_a_factor_of_two():
    flicker_only = model.NoiseFit(white=0.0, flicker=1e-12)
    four_times = model.NoiseFit(white=0.0, flicker=4e-12)
    assert four_times.rms() == pytest.approx(2 * flicker_only.rms())
    assert flicker_only.rms() == pytest.approx(math.sqrt(1e-12 * math.log(1000)))


def test_noise_fit_needs_the_whole_band():
    frequency = np.logspace(2, 6, 81)
    with pytest.raises(model.ModelError):
        model.fit_noise(frequency, np.full_like(frequency, 50e-9))


# BROKEN INPUTS
def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        model.loop_from_run(tmp_path / "absent.raw")


def test_garbled_raw_file_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: garbled\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
                       "No. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\n"
                       "Values:\n0\t0\n\t0.6\n1\tnot-a-number\n")
    with pytest.raises(rawfile.RawFileError):
        model.transistor_settling(garbled)


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["bench"]) == 1
    assert "must be set" in capsys.readouterr().err


def test_unknown_arguments_are_refused():
    assert model.main(["settle"]) == 2


def test_deck_starts_with_its_title_and_includes_the_cells(tmp_path):
    text = model.deck("gain-4 loop gain", tmp_path / "header.spice", tmp_path / "cells.spice", model.LOOP, False, 4)
    lines = text.splitlines()
    assert lines[0].startswith("lepbridgeamp model:")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert "vgain1 gain1_drive 0 {vdd}" in text and "vgain0 gain0_drive 0 0" in text


def test_a_deck_whose_operating_point_came_from_the_transient_fallback_fails(tmp_path, monkeypatch):
    def fake_ngspice(command, cwd, stdout, stderr):
        stdout.write("Warning: source stepping failed\nNote: Transient op started\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(model.subprocess, "run", fake_ngspice)
    with pytest.raises(model.ModelError, match="transient fallback"):
        model.run_ngspice(tmp_path, "fallback", "* a deck\n.end\n")
