import math
from dataclasses import dataclass

import numpy as np

from lepbridgeamp import measure

GAIN = 8
PERIODS = 8
AUX_RATIO = 10               # NULLP moves the OTA like a tenth of its step at INP


# WINDOW
def rising_edges(time, clock, direction="rise"):
    """Times at which a clock rises, or with direction "fall" falls, through the middle of its swing."""
    clock = np.asarray(clock, dtype=float)
    low, high = float(np.min(clock)), float(np.max(clock))
    if high - low <= 0:
        raise measure.MeasureError("the clock does not toggle")
    return measure.crossings(time, clock, (low + high) / 2, direction)


def last_periods(time, clock, count=PERIODS, direction="rise"):
    """Start and stop of the last count whole clock periods in the record, between edges of a direction."""
    if count < 1:
        raise measure.MeasureError("at least one period is needed")
    edges = rising_edges(time, clock, direction)
    if len(edges) < count + 1:
        raise measure.MeasureError(f"the record holds {max(len(edges) - 1, 0)} whole periods, "
                                   f"{count} are needed")
    return edges[-count - 1], edges[-1]


# AVERAGES
def exact_mean(time, signal, start, stop):
    """Time average of a sampled signal between two instants, by the trapezoid rule.

    Every time point in the window counts, so a spike between coarse grid points is kept.
    """
    time, signal = measure._arrays(time, np.asarray(signal, dtype=float))
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"window {start:g} to {stop:g} outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                             [np.interp(stop, time, signal)]))
    return float(np.trapezoid(values, grid) / (stop - start))


def peak_to_peak(time, signal, start, stop):
    time, signal = measure._arrays(time, np.asarray(signal, dtype=float))
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"window {start:g} to {stop:g} outside the record")
    inside = (time >= start) & (time <= stop)
    values = np.concatenate((signal[inside], [np.interp(start, time, signal),
                                              np.interp(stop, time, signal)]))
    return float(np.max(values) - np.min(values))


def input_offset_uv(time, out, ref, start, stop, gain=GAIN):
    """Mean of OUT - REF over the window, referred to the input, in microvolts."""
    if gain <= 0:
        raise measure.MeasureError("the gain must be positive")
    difference = np.asarray(out, dtype=float) - np.asarray(ref, dtype=float)
    return 1e6 * exact_mean(time, difference, start, stop) / gain


def drift_uv(time, out, ref, start, stop, gain=GAIN):
    """Input offset over the second half of the window less that over the first half."""
    middle = (start + stop) / 2
    return (input_offset_uv(time, out, ref, middle, stop, gain)
            - input_offset_uv(time, out, ref, start, middle, gain))


def period_means(time, signal, edges):
    """Mean of a signal over each whole period between successive edges."""
    return [exact_mean(time, signal, begin, end) for begin, end in zip(edges[:-1], edges[1:])]


# STEADY STATE
UNSETTLED_LIMIT_UV = 1.0


def integrator_state(plot):
    """The integrator's differential state, int_p - int_n."""
    return np.asarray(plot["v(xnuller.int_p)"], dtype=float) - np.asarray(plot["v(xnuller.int_n)"], dtype=float)


@dataclass
class Shot:
    preset: float                # integrator state set at the start of the shot
    first: float                 # its mean over the first whole period
    second: float                # and over the second, which ends 1 ns short before the next step
    offset: float                # input offset over the first whole period, in volts

    @property
    def drift(self):
        return self.second - self.first


SET_TIME = 0.2e-9                # into the 0.3 ns in which the bench sets the state
SHORT_END = 1e-9                 # the run pauses this long before each step


def step_times(time, step):
    """Times at which a step pulse of the bench rises through half its height."""
    step = np.asarray(step, dtype=float)
    if float(np.max(step)) <= 0.5:
        return []
    return measure.crossings(time, step, 0.5, "rise")


def shot(plot, start, period, gain=GAIN):
    """The integrator's state over the two whole periods of a shot that starts at start."""
    time = plot["time"]
    if start + 2 * period - SHORT_END > time[-1]:
        raise measure.MeasureError(f"the record ends before the shot from {start:g} s")
    state = integrator_state(plot)
    first = exact_mean(time, state, start, start + period)
    second = exact_mean(time, state, start + period, start + 2 * period - SHORT_END)
    offset = 1e-6 * input_offset_uv(time, plot["v(out)"], plot["v(ref)"], start, start + period, gain)
    return Shot(float(np.interp(start + SET_TIME, time, state)), first, second, offset)


@dataclass
class Settling:
    decay: float                 # share of the state's distance from the steady state left after a period
    aux_gain: float              # input offset for each volt of integrator state
    tau: float                   # the nulling loop's time constant, in seconds
    record_drift: float          # integrator state over the record's last period less its first
    unsettled_uv: float          # input offset that would integrate to that drift


def settling(static, step, plot, start, period):
    """How far the record from start lies from the periodic steady state, from the two shots.

    The shots differ only in their distance from the steady state, so the ratio of their
    differences over the second and the first period is the loop's decay a period, and the ratio
    of their input offsets and states is the input offset a volt of state. A volt of input offset
    then moves the state by (1 - decay) / aux_gain a period, and the record's drift over its eight
    periods, divided by that, is the input offset left unsettled.
    """
    if step.first == static.first:
        raise measure.MeasureError("the two shots start from the same state")
    decay = (step.second - static.second) / (step.first - static.first)
    if not 0 < decay < 1:
        raise measure.MeasureError(f"the shots' distance from the steady state changes by {decay:g} "
                                   "a period, so the nulling loop is not settling")
    aux_gain = (step.offset - static.offset) / (step.first - static.first)
    if aux_gain == 0:
        raise measure.MeasureError("the integrator's state does not move the input offset")
    time = plot["time"]
    if start + PERIODS * period > time[-1] + 1e-12:
        raise measure.MeasureError(f"the record from {start:g} s holds fewer than {PERIODS} periods")
    state = integrator_state(plot)
    drift = (exact_mean(time, state, start + (PERIODS - 1) * period, start + PERIODS * period)
             - exact_mean(time, state, start, start + period))
    per_volt = (1 - decay) / abs(aux_gain) * (PERIODS - 1)
    return Settling(decay, aux_gain, -period / math.log(decay), drift, 1e6 * abs(drift) / per_volt)


# LOOP GAIN
def differential_probe(run):
    """Differential returning voltage, amplifier-side voltage and probe current of one run.

    The NULLN line's probe sources face the other way, so its current counts with a plus sign.
    """
    return (run["v(nullp)"] - run["v(nulln)"], run["v(nullp_ota)"] - run["v(nulln_ota)"],
            (run["i(vprobe_p)"] + run["i(vprobe_n)"]) / 2)


def null_loop_figures(voltage_run, current_run):
    """Phase margin, unity-gain frequency and gain at the lowest frequency of one probe pair."""
    frequency = voltage_run["frequency"]
    loop_gain = measure.tian_loop_gain(differential_probe(voltage_run), differential_probe(current_run))
    margin, unity = measure.phase_margin(frequency, loop_gain)
    return margin, unity, float(20 * np.log10(np.abs(loop_gain[0])))
