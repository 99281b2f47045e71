import numpy as np

from lepbridgeamp import measure

GAIN = 8
PERIODS = 8
AUX_RATIO = 10               # NULLP moves the OTA like a tenth of its step at INP


# WINDOW
def rising_edges(time, clock):
    """Times at which a clock rises through the middle of its swing."""
    clock = np.asarray(clock, dtype=float)
    low, high = float(np.min(clock)), float(np.max(clock))
    if high - low <= 0:
        raise measure.MeasureError("the clock does not toggle")
    return measure.crossings(time, clock, (low + high) / 2, "rise")


def last_periods(time, clock, count=PERIODS):
    """Start and stop of the last count whole clock periods in the record."""
    if count < 1:
        raise measure.MeasureError("at least one period is needed")
    edges = rising_edges(time, clock)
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
