import numpy as np


class MeasureError(ValueError):
    pass


def _arrays(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise MeasureError("need two equal one-dimensional arrays of at least two points")
    if np.any(np.diff(x) < 0):
        raise MeasureError("the abscissa must not decrease")
    return x, y


# CROSSINGS
def crossings(t, y, level, direction="either", after=None):
    t, y = _arrays(t, y)
    y = np.asarray(y, dtype=float)
    above = y >= level
    times = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = bool(above[index + 1])
        if direction == "rise" and not rising or direction == "fall" and rising:
            continue
        y0, y1 = y[index], y[index + 1]
        time = t[index] + (level - y0) * (t[index + 1] - t[index]) / (y1 - y0)
        if after is None or time >= after:
            times.append(float(time))
    return times


def first_crossing(t, y, level, direction="either", after=None):
    times = crossings(t, y, level, direction, after)
    if not times:
        raise MeasureError(f"no {direction} crossing of {level:g}")
    return times[0]


# EDGES
def transition_times(t, y, low, high, start=None, stop=None):
    """10 to 90% rise times and 90 to 10% fall times of a logic signal between low and high.

    Only edges that start and end between start and stop count.
    """
    if high <= low:
        raise MeasureError("the high level must lie above the low level")
    t, y = _arrays(t, y)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    bottom, top = low + 0.1 * (high - low), low + 0.9 * (high - low)
    times = {}
    for direction, first, last in (("rise", bottom, top), ("fall", top, bottom)):
        ends = crossings(t, y, last, direction, after=start)
        found = []
        for begin in crossings(t, y, first, direction, after=start):
            end = next((at for at in ends if at >= begin), None)
            if end is None or end > stop:
                break
            found.append(end - begin)
        times[direction] = found
    if not times["rise"] or not times["fall"]:
        raise MeasureError("no whole rising and falling edge in the window")
    return times["rise"], times["fall"]


def slope_between_fractions(t, y, start, end, after=None, low=0.1, high=0.4):
    """Mean slope of the edge from start to end between two fractions of the step."""
    if start == end:
        raise MeasureError("a step needs two different levels")
    direction = "rise" if end > start else "fall"
    level_low = start + low * (end - start)
    level_high = start + high * (end - start)
    time_low = first_crossing(t, y, level_low, direction, after)
    time_high = first_crossing(t, y, level_high, direction, time_low)
    if time_high <= time_low:
        raise MeasureError("edge too fast for the time step")
    return (level_high - level_low) / (time_high - time_low)


def settling_time(t, y, final, band, start):
    """Time from start after which y stays within final plus or minus band."""
    t, y = _arrays(t, y)
    y = np.asarray(y, dtype=float)
    if band <= 0:
        raise MeasureError("the band must be positive")
    window = t >= start
    if not np.any(window):
        raise MeasureError("no samples after the start")
    outside = np.nonzero(window & (np.abs(y - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("the signal has not settled by the end of the record")
    y0, y1 = y[last], y[last + 1]
    edge = final + band if y0 > final else final - band
    time = t[last] + (edge - y0) * (t[last + 1] - t[last]) / (y1 - y0)
    return float(time - start)


def mean_between(t, y, start, stop):
    t, y = _arrays(t, y)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the record")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, t, np.asarray(y, dtype=float))))


# LOOP GAIN
def tian_loop_gain(voltage_run, current_run):
    """Loop gain from the two injections of a Tian probe.

    Each run gives (v_x, v_y, i_probe): the voltages either side of the probe
    source (x on the returning side, y on the amplifier input) and the current
    through it from x to y. The first run injects voltage, the second current
    into y.
    """
    vx1, vy1, _ = (np.asarray(v, dtype=complex) for v in voltage_run)
    _, _, i2 = (np.asarray(v, dtype=complex) for v in current_run)
    if np.any(vy1 == 0):
        raise MeasureError("the voltage injection leaves the amplifier input at zero")
    # (Tv Ti - 1) / (Tv + Ti + 2) with Ti = -i2 / (i2 + 1), cleared of that fraction so an
    # ideal amplifier input (i2 = -1) gives Tv
    voltage_ratio = -vx1 / vy1
    numerator = -(i2 * (voltage_ratio + 1) + 1)
    denominator = i2 * (voltage_ratio + 1) + voltage_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("probe runs give a singular loop gain")
    return numerator / denominator


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain that is positive at DC.

    The first crossing of unity magnitude is taken.
    """
    frequency, loop_gain = _arrays(frequency, np.asarray(loop_gain, dtype=complex))
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the first frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to unity")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    f0, f1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    m0, m1 = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    fraction = m0 / (m0 - m1)
    unity = 10 ** (f0 + fraction * (f1 - f0))
    phase_at_unity = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    # Phase is read as a lag in (-360, 0]: a lead at crossover comes from a right-half-plane
    # pole, and is then a negative margin
    lag = phase_at_unity - 360 * np.ceil(phase_at_unity / 360)
    return float(180 + lag), float(unity)


def magnitude_db_at(frequency, response, at):
    frequency, response = _arrays(frequency, np.asarray(response, dtype=complex))
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz outside the sweep")
    level = np.interp(np.log10(at), np.log10(frequency), 20 * np.log10(np.abs(response)))
    return float(level)


# NOISE
def integrated_noise(frequency, density, low, high):
    """RMS value of a noise density (per root hertz) between two frequencies."""
    frequency, density = _arrays(frequency, density)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"band {low:g} to {high:g} Hz outside the sweep")
    grid = np.logspace(np.log10(low), np.log10(high), 2001)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return float(np.sqrt(np.trapezoid(power, grid)))


def density_at(frequency, density, at):
    frequency, density = _arrays(frequency, density)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz outside the sweep")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


# GAIN
def gain_error_pct(input_low, input_high, output_low, output_high, gain):
    """Signed error of the slope between two input states against the nominal gain."""
    if input_high == input_low:
        raise MeasureError("two different input states are needed")
    slope = (output_high - output_low) / (input_high - input_low)
    return 100.0 * (slope / gain - 1.0)


def worst_by_magnitude(values):
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=abs)
