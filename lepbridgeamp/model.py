import math
import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize

from lepbridgeamp import measure, rawfile
from lepbridgeamp.benchpost import TRANSIENT_FALLBACK, loop_gains_of, slew_rates

ROOT = pathlib.Path(__file__).resolve().parent.parent

# THE STEP
# 200 mV at OUT at gain 4: the bridge from REF to REF + 50 mV through its 500 Ohm, and back
GAIN = 4
REF = 0.6
STEP = 0.05
EDGE = 10e-9
BAND = 2e-3
RISE_AT, FALL_AT, STOP = 0.5e-6, 1.5e-6, 2.5e-6

# THE NOISE BAND
NOISE_LOW, NOISE_HIGH = 10.0, 10e3


class ModelError(ValueError):
    pass


# LOOP
@dataclass
class Loop:
    """The gain-4 loop as a two-pole OTA and the ladder tap's pole and zero.

        A(s) = A0 / ((1 + s/w1) (1 + s/w2))              OTA, OUT against INP - INN
        beta(s) = beta0 (1 + s/wz) / (1 + s/wp)         ladder tap with INN's capacitance
        T(s) = A(s) beta(s)                              loop gain
        OUT/INP = A(s) / (1 + T(s))

    The tap pole is a pole of beta and so a zero of OUT/INP: it speeds the edge and adds
    overshoot that a loop of ideal beta does not show.
    """
    amplifier_dc: float
    pole1_hz: float
    pole2_hz: float
    beta_dc: float = 1.0 / GAIN
    tap_zero_hz: float = math.inf
    tap_pole_hz: float = math.inf

    def amplifier(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.amplifier_dc / ((1 + s / (2 * np.pi * self.pole1_hz)) * (1 + s / (2 * np.pi * self.pole2_hz)))

    def beta(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.beta_dc * (1 + s / (2 * np.pi * self.tap_zero_hz)) / (1 + s / (2 * np.pi * self.tap_pole_hz))

    def loop_gain(self, frequency):
        return self.amplifier(frequency) * self.beta(frequency)

    @property
    def dc_gain(self):
        return self.amplifier_dc * self.beta_dc


def _fit(frequency, response, shape, start, low, high):
    """Least squares of log(shape / response) over the band, real and imaginary parts alike."""
    def residual(logs):
        ratio = np.log(shape(np.exp(logs), frequency) / response)
        return np.concatenate([ratio.real, ratio.imag])
    solution = optimize.least_squares(residual, np.log(start), bounds=(np.log(low), np.log(high)), max_nfev=2000)
    if not solution.success:
        raise ModelError(f"the fit did not converge: {solution.message}")
    return np.exp(solution.x)


def fit_loop(frequency, loop_gain, amplifier):
    """Loop from the Tian loop gain T and the OTA gain A of the gain-4 probe run.

    The band runs from a hundredth of the unity-gain frequency to three times it, where the
    closed-loop poles are decided. beta is T / A, so the tap's loading by INN is inside it.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    amplifier = np.asarray(amplifier, dtype=complex)
    _, unity = measure.phase_margin(frequency, loop_gain)
    band = (frequency >= unity / 100) & (frequency <= 3 * unity)
    if np.count_nonzero(band) < 8:
        raise ModelError("too few points around the unity-gain frequency")
    amplifier_dc = float(abs(amplifier[0]))
    beta = loop_gain / amplifier
    beta_dc = float(abs(beta[0]))

    def amplifier_shape(poles, f):
        return Loop(amplifier_dc, *poles).amplifier(f)

    def beta_shape(corners, f):
        return Loop(1.0, 1.0, 1.0, beta_dc, *corners).beta(f)

    # A second pole far above the band has no say in it, so it stops at a hundred times unity
    pole1, pole2 = sorted(_fit(frequency[band], amplifier[band], amplifier_shape,
                               [unity / (amplifier_dc * beta_dc), 3 * unity],
                               [unity * 1e-7, unity / 10], [unity, 100 * unity]))
    tap_zero, tap_pole = _fit(frequency[band], beta[band], beta_shape, [3 * unity, unity],
                              [unity / 100, unity / 100], [100 * unity, 100 * unity])
    return Loop(amplifier_dc, float(pole1), float(pole2), beta_dc, float(tap_zero), float(tap_pole))


# SETTLING
def input_ramp(step, edge):
    def value(t):
        if edge <= 0:
            return step if t >= 0 else 0.0
        return step * min(max(t / edge, 0.0), 1.0)
    return value


def step_response(loop, step, slew_up, slew_down, edge=EDGE, stop=2e-6, points=40001):
    """OUT after a positive input step, referred to its start, with the first pole slew-limited.

    With e = vin - fb:
        x' = clip(w1 (A0 e - x), -SR_down, +SR_up)       first pole, slewing at the tail over Cc
        y' = w2 (x - y)                                  second pole, OUT
        fb' = wp (beta0 (y + y'/wz) - fb)                tap
    Infinite w2 makes y = x, and equal tap corners make fb = beta0 y. A falling edge is the same
    step mirrored, with SR- as slew_up and SR+ as slew_down.
    """
    if slew_up <= 0 or slew_down <= 0 or step <= 0:
        raise ModelError("the step and the slew rates must be positive")
    w1 = 2 * np.pi * loop.pole1_hz
    w2 = 2 * np.pi * loop.pole2_hz
    wz = 2 * np.pi * loop.tap_zero_hz
    wp = 2 * np.pi * loop.tap_pole_hz
    vin = input_ramp(step, edge)
    flat_tap = loop.tap_zero_hz == loop.tap_pole_hz

    def derivative(t, state):
        x, y, fb = state
        feedback = loop.beta_dc * y if flat_tap else fb
        dx = min(max(w1 * (loop.amplifier_dc * (vin(t) - feedback) - x), -slew_down), slew_up)
        dy = dx if math.isinf(w2) else w2 * (x - y)
        dfb = 0.0 if flat_tap else wp * (loop.beta_dc * (y + dy / wz) - fb)
        return [dx, dy, dfb]

    rates = [w for w in (w2, wp, loop.dc_gain * w1, 1 / edge if edge > 0 else math.inf) if math.isfinite(w)]
    time = np.linspace(0.0, stop, points)
    solution = integrate.solve_ivp(derivative, (0.0, stop), [0.0, 0.0, 0.0], t_eval=time,
                                   max_step=min(stop / 1000, 0.2 / max(rates)), rtol=1e-8, atol=1e-12)
    if not solution.success:
        raise ModelError(f"the step response did not integrate: {solution.message}")
    final = loop.amplifier_dc * step / (1 + loop.dc_gain)
    return time, solution.y[1], final


def settling_time(loop, step, slew_up, slew_down, edge=EDGE, band=BAND, stop=2e-6):
    time, out, final = step_response(loop, step, slew_up, slew_down, edge, stop)
    return measure.settling_time(time, out, final, band, 0.0)


def settle_error_pct(model_times, transistor_times):
    """Worst relative error of the model's settling times, taken by magnitude over the edges."""
    if len(model_times) != len(transistor_times) or not model_times:
        raise ModelError("one model and one transistor time an edge")
    errors = []
    for model, transistor in zip(model_times, transistor_times):
        if transistor <= 0:
            raise ModelError("a transistor settling time must be positive")
        errors.append(100.0 * (model - transistor) / transistor)
    return abs(measure.worst_by_magnitude(errors))


# NOISE
NOISE_FIT_HIGH = 100e3


@dataclass
class NoiseFit:
    """Input noise density S(f) = white + flicker / f^exponent, in V^2/Hz."""
    white: float
    flicker: float
    exponent: float = 1.0

    def density(self, frequency):
        return np.sqrt(self.white + self.flicker / np.asarray(frequency, dtype=float) ** self.exponent)

    def rms(self, low=NOISE_LOW, high=NOISE_HIGH):
        """Integral of S(f) from low to high, in closed form."""
        if not 0 < low < high:
            raise ModelError("the noise band needs 0 < low < high")
        if abs(self.exponent - 1.0) < 1e-9:
            flicker = self.flicker * math.log(high / low)
        else:
            power = 1.0 - self.exponent
            flicker = self.flicker * (high ** power - low ** power) / power
        return math.sqrt(self.white * (high - low) + flicker)

    @property
    def corner_hz(self):
        return (self.flicker / self.white) ** (1.0 / self.exponent)


def fit_noise(frequency, density, low=NOISE_LOW, high=NOISE_FIT_HIGH):
    """Least squares of log S(f) against log(white + flicker / f^exponent) over the band.

    The kit's flicker exponent is not one, so the exponent is fitted with the two terms.
    """
    frequency = np.asarray(np.real(frequency), dtype=float)
    power = np.asarray(np.real(density), dtype=float) ** 2
    if frequency.shape != power.shape or frequency.ndim != 1:
        raise ModelError("frequency and density must be equal one-dimensional arrays")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 6 or frequency[inside][0] > low * 1.01 or frequency[inside][-1] < high * 0.99:
        raise ModelError(f"the spectrum does not span {low:g} to {high:g} Hz")
    if np.any(power[inside] <= 0) or not np.all(np.isfinite(power[inside])):
        raise ModelError("the noise density must be positive and finite")
    f, measured = frequency[inside], power[inside]

    def residual(parameters):
        white, flicker, exponent = np.exp(parameters[0]), np.exp(parameters[1]), parameters[2]
        return np.log(white + flicker / f ** exponent) - np.log(measured)

    start = [math.log(measured[-1]), math.log(measured[0] * f[0]), 1.0]
    solution = optimize.least_squares(residual, start, bounds=([-np.inf, -np.inf, 0.3], [np.inf, np.inf, 2.0]))
    if not solution.success:
        raise ModelError(f"the noise fit did not converge: {solution.message}")
    white, flicker, exponent = math.exp(solution.x[0]), math.exp(solution.x[1]), float(solution.x[2])
    return NoiseFit(white, flicker, exponent)


# DECKS
# Each deck includes the corner header and the cells that signoff gives, then the top cell
# or the open-loop fixture, exactly as the plain benches do.
SOURCES = """vdd vdd 0 {{vdd}}
vtm1 tm1_drive 0 0
vtm0 tm0_drive 0 0
vgain1 gain1_drive 0 {gain1}
vgain0 gain0_drive 0 {gain0}
"""
GAIN_CODES = {1: ("0", "0"), 2: ("0", "{vdd}"), 4: ("{vdd}", "0"), 8: ("{vdd}", "{vdd}")}

# The model is of the amplifier with CHOP = 0: the top cell's CHOP and CLK pins low, and the
# open-loop fixture's sequencer sources low
CHOP_OFF = {True: "vchop chop_drive 0 0\nvclk clk_drive 0 0",
            False: "vphi phi_drive 0 0\nvsample sample_drive 0 0\nven en_drive 0 0"}


def deck(title, header, netlist, body, top_cell=True, gain=1):
    gain1, gain0 = GAIN_CODES[gain]
    lines = [f"lepbridgeamp model: {title}",
             f".include {header}",
             f".include {netlist}"]
    if top_cell:
        lines += [f".include {ROOT / 'spice' / 'lepbridgeamp.spice'}",
                  f".include {ROOT / 'benches' / 'include' / 'fixture.spice'}",
                  f".include {ROOT / 'benches' / 'include' / 'top_cell.spice'}"]
    else:
        lines += [f".include {ROOT / 'benches' / 'include' / 'fixture.spice'}",
                  f".include {ROOT / 'benches' / 'include' / 'open_loop.spice'}"]
    lines.append(SOURCES.format(gain1=gain1, gain0=gain0).rstrip())
    lines.append(CHOP_OFF[top_cell])
    lines += [body.strip(), ".end", ""]
    return "\n".join(lines)


LOOP = """vbridge bridge 0 0.6
.control
set num_threads=1
save v(fb) v(inn) i(vprobe) v(out)
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 1g
write model_loop.raw v(fb) v(inn) i(vprobe) v(out)
set appendwrite
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
write model_loop.raw v(fb) v(inn) i(vprobe) v(out)
.endc
"""

SLEW = """vbridge bridge 0 pwl(0 0.25 0.5u 0.25 0.51u 0.65 1.5u 0.65 1.51u 0.25 2.5u 0.25)
.control
set num_threads=1
save v(out)
tran 1n 2.5u
write model_slew.raw v(out)
.endc
"""

# The configuration sets KLU for every run, and ngspice has no .noise with KLU. A gmin ten times
# the default lets gmin stepping converge at ss_hot, as in the noise bench, where the transient
# fallback would leave a floating switch node away from its DC value.
NOISE = """vbridge bridge 0 dc 0.6 ac 1
.options sparse gmin=1e-11
.control
set num_threads=1
noise v(out) vbridge dec 20 10 1meg
setplot noise1
write model_noise.raw inoise_spectrum
.endc
"""

OFFSET = """vbridge bridge 0 0.6
.control
set num_threads=1
op
write model_offset.raw v(out) v(inp)
.endc
"""


def step_source():
    points = [(0, REF), (RISE_AT, REF), (RISE_AT + EDGE, REF + STEP),
              (FALL_AT, REF + STEP), (FALL_AT + EDGE, REF), (STOP, REF)]
    return "vbridge bridge 0 pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


STEP_RUN = """{source}
.control
set num_threads=1
save v(out)
tran 0.2n {stop:.9g} 0 0.5n
write model_step.raw v(out)
.endc
"""


def run_ngspice(folder, name, text):
    """Run one deck in batch mode in its folder and return its log."""
    path = folder / f"{name}.spice"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    # Listing lines carry model cards and are not messages
    failed = [line for line in output.splitlines()
              if ("error" in line.lower() or "simulation(s) aborted" in line.lower())
              and not re.match(r"\s*\d+\s*:", line)]
    if result.returncode != 0 or failed:
        raise ModelError(f"ngspice failed on {path} (exit {result.returncode}): " + "; ".join(failed[:3]))
    if TRANSIENT_FALLBACK in output:
        raise ModelError(f"{path}: the operating point came from ngspice's transient fallback")
    return output


def run_deck(folder, name, text):
    run_ngspice(folder, name, text)
    raw = folder / f"{name}.raw"
    if not raw.exists():
        raise ModelError(f"{name}.spice wrote no {raw.name}")
    return raw


# FIGURES FROM THE RUNS
def loop_from_run(path):
    plots = rawfile.read(path)
    gains = loop_gains_of(plots)
    if len(gains) != 1:
        raise ModelError(f"{path}: expected one probe pair, found {len(gains)}")
    frequency, loop_gain = gains[0]
    # With INP at AC ground, the voltage run drives INN alone
    amplifier = -plots[0]["v(out)"] / plots[0]["v(inn)"]
    return fit_loop(frequency, loop_gain, amplifier), (frequency, loop_gain)


def slew_from_run(path):
    plot = rawfile.read_one(path)
    return slew_rates(plot["time"], plot["v(out)"], 0.5e-6, 1.5e-6, settle=0.2e-6)


def offset_from_run(path):
    plot = rawfile.read_one(path)
    return float(np.real(plot["v(out)"][0] - plot["v(inp)"][0]))


def noise_from_run(path):
    plot = rawfile.read_one(path)
    return plot["frequency"], plot["inoise_spectrum"]


def transistor_settling(path):
    """1% settling of each edge, from the input edge until OUT last enters the band."""
    plot = rawfile.read_one(path)
    time, out = plot["time"], plot["v(out)"]
    high = measure.mean_between(time, out, FALL_AT - 0.2e-6, FALL_AT)
    low = measure.mean_between(time, out, STOP - 0.3e-6, STOP - 0.1e-6)
    before_fall = time < FALL_AT
    rise = measure.settling_time(time[before_fall], out[before_fall], high, BAND, RISE_AT)
    fall = measure.settling_time(time, out, low, BAND, FALL_AT)
    return rise, fall, high - low


# THE BENCH
def report(name, value):
    print(f"{name} = {value:.6g}")


def bench():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not folder.is_dir():
        raise ModelError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    loop_raw = run_deck(folder, "model_loop", deck("gain-4 loop gain", header, netlist, LOOP, False, 4))
    slew_raw = run_deck(folder, "model_slew", deck("slew at gain 1", header, netlist, SLEW, True, 1))
    noise_raw = run_deck(folder, "model_noise", deck("input noise at gain 8", header, netlist, NOISE, True, 8))
    offset_raw = run_deck(folder, "model_offset", deck("offset at gain 1", header, netlist, OFFSET, True, 1))
    step_raw = run_deck(folder, "model_step", deck(
        "200 mV step at gain 4", header, netlist, STEP_RUN.format(source=step_source(), stop=STOP), True, 4))

    # Parameters
    loop, (frequency, loop_gain) = loop_from_run(loop_raw)
    margin, unity = measure.phase_margin(frequency, loop_gain)
    slew_rise, slew_fall = slew_from_run(slew_raw)
    offset = offset_from_run(offset_raw)
    noise = fit_noise(*noise_from_run(noise_raw))

    # Model against transistors
    model_rise = settling_time(loop, STEP, slew_rise, slew_fall)
    model_fall = settling_time(loop, STEP, slew_fall, slew_rise)
    transistor_rise, transistor_fall, swing = transistor_settling(step_raw)
    model_path = folder / "model_step.csv"
    time, out, _ = step_response(loop, STEP, slew_rise, slew_fall)
    np.savetxt(model_path, np.column_stack([time, out]), delimiter=",", header="time_s,out_step_v",
               comments="")

    fitted_margin, fitted_unity = measure.phase_margin(frequency, loop.loop_gain(frequency))
    report("loop_dc_db", 20 * math.log10(loop.dc_gain))
    report("pole1_hz", loop.pole1_hz)
    report("pole2_mhz", loop.pole2_hz / 1e6)
    report("tap_zero_mhz", loop.tap_zero_hz / 1e6)
    report("tap_pole_mhz", loop.tap_pole_hz / 1e6)
    report("unity_mhz", unity / 1e6)
    report("pm_deg", margin)
    report("fit_unity_mhz", fitted_unity / 1e6)
    report("fit_pm_deg", fitted_margin)
    report("sr_rise_vus", slew_rise / 1e6)
    report("sr_fall_vus", slew_fall / 1e6)
    report("offset_mv", 1e3 * offset)
    report("step_mv", 1e3 * swing)
    report("model_rise_ns", 1e9 * model_rise)
    report("model_fall_ns", 1e9 * model_fall)
    report("transistor_rise_ns", 1e9 * transistor_rise)
    report("transistor_fall_ns", 1e9 * transistor_fall)
    report("settle_error_pct", settle_error_pct([model_rise, model_fall], [transistor_rise, transistor_fall]))
    report("white_nv", 1e9 * math.sqrt(noise.white))
    report("flicker_corner_khz", noise.corner_hz / 1e3)
    report("flicker_exponent", noise.exponent)
    report("noise_uvrms", 1e6 * noise.rms())
    report("noise_direct_uvrms", 1e6 * measure.integrated_noise(*noise_from_run(noise_raw), NOISE_LOW, NOISE_HIGH))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["bench"]:
        print("usage: python3 -m lepbridgeamp.model bench", file=sys.stderr)
        return 2
    try:
        bench()
    except (ModelError, measure.MeasureError, rawfile.RawFileError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
