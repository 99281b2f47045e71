import os
import pathlib
import sys

import numpy as np

from lepbridgeamp import chop, measure, rawfile


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("benchpost: SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def report(name, value):
    print(f"{name} = {value:.6g}")


# LOOP GAIN
def loop_gains(path):
    return loop_gains_of(rawfile.read(path))


def loop_gains_of(plots):
    if len(plots) % 2:
        raise rawfile.RawFileError(f"probe runs come in pairs, found {len(plots)} plots")
    results = []
    for voltage_run, current_run in zip(plots[0::2], plots[1::2]):
        frequency = voltage_run["frequency"]
        loop_gain = measure.tian_loop_gain(
            (voltage_run["v(fb)"], voltage_run["v(inn)"], voltage_run["i(vprobe)"]),
            (current_run["v(fb)"], current_run["v(inn)"], current_run["i(vprobe)"]))
        results.append((frequency, loop_gain))
    return results


LOOP_PASSES = ("_off", "_chop")   # nuller disabled, then enabled with the chopper held
LOOP_GAINS = (1, 2, 4, 8)


def loop_figures(gains):
    """Figures of the loop bench: each pass at each gain, and the worst over both passes."""
    if len(gains) != len(LOOP_PASSES) * len(LOOP_GAINS):
        raise measure.MeasureError(f"expected gains 1, 2, 4 and 8 in {len(LOOP_PASSES)} passes, "
                                   f"found {len(gains)} probe pairs")
    figures = {}
    for number, suffix in enumerate(LOOP_PASSES):
        runs = gains[number * len(LOOP_GAINS):(number + 1) * len(LOOP_GAINS)]
        margins = [measure.phase_margin(frequency, loop_gain) for frequency, loop_gain in runs]
        figures[f"pm{suffix}_deg"] = margins[0][0]
        figures[f"ugb{suffix}_mhz"] = margins[0][1] / 1e6
        figures[f"pm_g248{suffix}_deg"] = min(margin for margin, _ in margins[1:])
        for gain, (frequency, loop_gain), (margin, _) in zip(LOOP_GAINS, runs, margins):
            figures[f"pm_gain{gain}{suffix}_deg"] = margin
            figures[f"loop_gain{gain}{suffix}_db"] = measure.magnitude_db_at(frequency, loop_gain, 10.0)
    # The rows hold the worse of the two passes
    for name in ("pm_deg", "ugb_mhz", "pm_g248_deg"):
        stem, unit = name.rsplit("_", 1)
        figures[name] = min(figures[f"{stem}_off_{unit}"], figures[f"{stem}_chop_{unit}"])
    return figures


def loop():
    try:
        figures = loop_figures(loop_gains(run_folder() / "loop.raw"))
    except measure.MeasureError as error:
        raise SystemExit(f"benchpost loop: {error}")
    for name, value in figures.items():
        report(name, value)


def loop_test():
    gains = loop_gains(run_folder() / "loop_test.raw")
    if len(gains) != 1:
        raise SystemExit(f"benchpost loop_test: expected one probe pair, found {len(gains)}")
    margin, unity = measure.phase_margin(*gains[0])
    report("pm_deg", margin)
    report("ugb_mhz", unity / 1e6)


def slew_rates(time, out, rise_at, fall_at, settle=0.5e-6):
    """Rising and falling slew, both positive, of an up step at rise_at and back at fall_at.

    Each level is the mean over the settle time before the next edge or the record's end.
    """
    low = measure.mean_between(time, out, rise_at - settle, rise_at)
    high = measure.mean_between(time, out, fall_at - settle, fall_at)
    settled_low = measure.mean_between(time, out, time[-1] - settle, time[-1])
    rise = measure.slope_between_fractions(time, out, low, high, after=rise_at)
    fall = measure.slope_between_fractions(time, out, high, settled_low, after=fall_at)
    return rise, -fall


def slew():
    plot = rawfile.read_one(run_folder() / "slew.raw")
    rise, fall = slew_rates(plot["time"], plot["v(out)"], 2e-6, 5e-6)
    report("sr_rise_vus", rise / 1e6)
    report("sr_fall_vus", fall / 1e6)


# ngspice's note when no DC method converged and a transient run gave the operating point
TRANSIENT_FALLBACK = "Transient op started"


def direct_operating_point(log):
    """Fails where a run's operating point came from ngspice's transient fallback."""
    try:
        text = pathlib.Path(log).read_text(errors="replace")
    except OSError as error:
        raise measure.MeasureError(f"{log}: {error.strerror}") from None
    if TRANSIENT_FALLBACK in text:
        raise measure.MeasureError(f"{log}: the operating point came from ngspice's transient fallback")


def noise():
    direct_operating_point(run_folder() / "run.log")
    plot = rawfile.read_one(run_folder() / "noise.raw")
    density = measure.density_at(plot["frequency"], plot["inoise_spectrum"], 1e5)
    report("en_nv", density * 1e9)


# ICMR
LEVELS = (0.2, 0.45, 0.7)
TAIL_UNITS = 3               # bias units in the tail, each a copy of the monitor replica


def tail_share(level, supply, monitor, ends):
    """Tail current at each end against its value at 0.45 V, from the OTA's supply current.

    Everything else that the OTA draws from VDD is a cascoded source, so a change of its
    supply current over the input range is the tail's. The tail at 0.45 V is taken as
    TAIL_UNITS copies of the monitor current.
    """
    if monitor <= 0:
        raise measure.MeasureError("the monitor current must be positive")
    drawn = np.abs(np.asarray(supply, dtype=float))
    reference = float(np.interp(0.45, level, drawn))
    tail = TAIL_UNITS * monitor
    return [100 * (tail - (reference - float(np.interp(at, level, drawn)))) / tail for at in ends]


def icmr():
    plots = rawfile.read(run_folder() / "icmr.raw")
    if len(plots) != 2 + 2 * len(LEVELS):
        raise SystemExit(f"benchpost icmr: expected {2 + 2 * len(LEVELS)} plots, found {len(plots)}")
    sweep, probes, monitor = plots[0], plots[1:-1], plots[-1]
    level = sweep["v(v-sweep)"]
    error = sweep["v(out)"] - sweep["v(inp)"]
    center = float(np.interp(0.45, level, error))
    report("track_error_mv", 1000 * float(np.max(np.abs(error - center))))
    # ngspice names the vector by the type of its expression, a current or a plain number
    names = [name for name in ("monitor", "i(monitor)") if name in monitor]
    if len(names) != 1:
        raise SystemExit("benchpost icmr: the monitor operating point has no monitor vector")
    monitor_current = float(np.real(monitor[names[0]][0]))
    report("monitor_ua", 1e6 * monitor_current)
    shares = tail_share(level, sweep["i(supply)"], monitor_current, (LEVELS[0], LEVELS[-1]))
    report("tail_020_pct", shares[0])
    report("tail_070_pct", shares[1])
    report("tail_min_pct", min(shares))

    gains = loop_gains_of(probes)
    loop_db, unity = [], []
    for at, (frequency, loop_gain) in zip(LEVELS, gains):
        loop_db.append(measure.magnitude_db_at(frequency, loop_gain, 10.0))
        unity.append(measure.phase_margin(frequency, loop_gain)[1] / 1e6)
        report(f"loop_gain_{int(at * 100):03d}_db", loop_db[-1])
        report(f"ugb_{int(at * 100):03d}_mhz", unity[-1])
    report("loop_gain_min_db", min(loop_db))
    report("ugb_min_mhz", min(unity))


# WHOLE CIRCUIT
GAIN_WINDOWS = ((1, 28e-6, 38e-6), (2, 48e-6, 58e-6), (4, 68e-6, 78e-6), (8, 88e-6, 98e-6))
SAMPLE = 2e-6
OFFSET_READ = (120e-6, 125e-6)
MONITOR_READ = (130e-6, 134e-6)
IDDQ_READ = (150e-6, 155e-6)
WAKE_START = 155e-6
WAKE_BAND = 1e-3
UNCHOPPED_END = 185e-6
TESTER_LOAD = 1e6


def top():
    plot = rawfile.read_one(run_folder() / "top.raw")
    time = plot["time"]

    def mean(name, window):
        return measure.mean_between(time, plot[name], *window)

    errors = []
    for gain, low, high in GAIN_WINDOWS:
        states = [(mean("v(inp)", (start, start + SAMPLE)), mean("v(out)", (start, start + SAMPLE)))
                  for start in (low, high)]
        error = measure.gain_error_pct(states[0][0], states[1][0], states[0][1], states[1][1], gain)
        report(f"gain{gain}_error_pct", error)
        errors.append(error)
        if gain == 1:
            offset_gain1 = sum(out - inp for inp, out in states) / 2
    report("gain_error_pct", abs(measure.worst_by_magnitude(errors)))

    offset_read = mean("v(test)", OFFSET_READ) - mean("v(ref)", OFFSET_READ)
    report("offset_read_mv", 1000 * offset_read)
    report("offset_gain1_mv", 1000 * offset_gain1)
    report("offset_read_error_mv", 1000 * (offset_read - offset_gain1))

    monitor = mean("i(vforce)", MONITOR_READ) + mean("v(test)", MONITOR_READ) / TESTER_LOAD
    report("imon_ua", 1e6 * monitor)
    report("iddq_na", -1e9 * mean("i(vdd)", IDDQ_READ))

    out = plot["v(out)"]
    part = time <= UNCHOPPED_END
    final = measure.mean_between(time, out, UNCHOPPED_END - SAMPLE, UNCHOPPED_END)
    report("wake_us", 1e6 * measure.settling_time(time[part], out[part], final, WAKE_BAND, WAKE_START))
    report("bias_pin_max_v", float(np.max(plot["v(ibias)"])))
    chopped(plot)


# WHOLE CIRCUIT, CHOPPED
# Times of the chopped part of benches/top.spice, from its start at 177 us
CHOPPED_START = 177e-6


def later(*times):
    return tuple(CHOPPED_START + at for at in times)


CHOP_RISE, = later(12.03e-6)
OFF_WINDOW = later(10e-6, 12e-6)
SETTLE_WINDOW = (CHOP_RISE,) + later(37e-6)
CLOCK_4MHZ_WINDOW = later(39e-6, 43e-6)
CLOCK_10MHZ_WINDOW = later(43.3e-6, 45.4e-6)
STEP_RISE, STEP_FALL, STEP_END = later(46e-6, 47.4e-6, 48.8e-6)
STEP_BAND = 2e-3                  # 1% of the 200 mV step at OUT
LOW_INPUT_WINDOW = later(48.8e-6, 58.8e-6)
HIGH_INPUT_WINDOW = later(58.8e-6, 68.8e-6)
READ_WINDOW = later(68.8e-6, 82.775e-6)
CHOP_FALL, = later(82.836e-6)
RELEASE_WINDOW = later(87.8e-6, 90.7e-6)
SETTLE_BAND = 100e-6              # at the input
FINAL_PERIODS = 8
CLOCK_WINDOW = later(11e-6, 82.775e-6)
POINT_AT, = later(10.9e-6)        # the noise bench's state, CLK not yet started
POINT_NETS = {"out": "v(out)", "inn": "v(xchip.inn)", "inp_int": "v(xchip.inp_int)", "ibias": "v(ibias)",
              "vbp": "v(xchip.vbp)", "vcp": "v(xchip.vcp)", "nullp": "v(xchip.nullp)", "nulln": "v(xchip.nulln)"}


def whole_periods(time, phi, start, stop):
    """First and last rising PHI edge inside the window, and the edges between them."""
    edges = [edge for edge in chop.rising_edges(time, phi) if start <= edge <= stop]
    if len(edges) < 2:
        raise measure.MeasureError(f"no whole chopping period between {start:g} and {stop:g} s")
    return edges


def settled_value(edges, means, skip=2):
    """Value that the period means settle to, from a fit of final + A exp(-t / tau).

    The first periods after a step are left out, since the main loop is still moving. tau is
    searched on a grid and the final value and A are fitted for each. Returns the final value
    and tau.
    """
    edges = np.asarray(edges, dtype=float)
    values = np.asarray(means, dtype=float)[skip:]
    centres = ((edges[:-1] + edges[1:]) / 2)[skip:]
    if len(values) < 5:
        raise measure.MeasureError(f"{len(values)} period means are too few to fit a settling")
    elapsed = centres - centres[0]
    period = float(np.mean(np.diff(centres)))

    def fit(tau):
        basis = np.column_stack([np.ones_like(elapsed), np.exp(-elapsed / tau)])
        solution, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
        return float(np.sum((basis @ solution - values) ** 2)), float(solution[0]), float(solution[1])

    # scipy takes a third of a second to load, and only the top bench's post needs it, so it is
    # loaded here rather than in each of bench chop's 150 posts
    from scipy import optimize

    # A coarse grid, then a bounded search between the grid points beside the best
    grid = np.geomspace(period / 2, 100 * period, 400)
    index = int(np.argmin([fit(tau)[0] for tau in grid]))
    low, high = grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)]
    search = optimize.minimize_scalar(lambda log_tau: fit(np.exp(log_tau))[0],
                                      bounds=(np.log(low), np.log(high)), method="bounded",
                                      options={"xatol": 1e-6})
    tau = float(np.exp(search.x))
    _, final, amplitude = fit(tau)
    remaining = abs(amplitude) * np.exp(-elapsed[-1] / tau)
    if tau >= 99 * period and remaining > 5e-6:
        raise measure.MeasureError("the period means are not settling within the window")
    return final, tau


def settling_from_periods(edges, means, final, band, start):
    """Time from start to the end of the last chopping period whose mean lies outside the band."""
    outside = [end for end, mean in zip(edges[1:], means) if abs(mean - final) > band]
    if not outside:
        return 0.0
    if outside[-1] >= edges[-1]:
        raise measure.MeasureError("the period means have not settled by the end of the window")
    return outside[-1] - start


def cycle_reads(time, edges, phi, sample, middle):
    """PHI and SAMPLE of each cycle between successive clock edges, read just before the next edge."""
    reads = []
    for edge, following in zip(edges[:-1], edges[1:]):
        at = following - 0.1 * (following - edge)
        reads.append((bool(np.interp(at, time, phi) > middle), bool(np.interp(at, time, sample) > middle)))
    return reads


def count_errors(reads, start_count=0):
    """Cycles whose PHI or SAMPLE differ from a count that starts at start_count.

    PHI is count bit 2 and SAMPLE is high through counts 1 and 5.
    """
    errors = 0
    for number, (read_phi, read_sample) in enumerate(reads):
        count = (start_count + number) % 8
        errors += int(read_phi != (count >= 4) or read_sample != (count % 4 == 1))
    return errors


def clock_edges(time, clock):
    high = float(np.max(np.asarray(clock, dtype=float)))
    if high <= 0:
        raise measure.MeasureError("the clock never rises")
    return measure.crossings(time, clock, high / 2, "rise"), high / 2


def sequence_errors(time, clock, phi, sample, enable, stop=None):
    """Cycles after EN rises in which PHI or SAMPLE differ from the count of CLK edges.

    The count is 0 in the cycle in which EN rises and one more at each later rising edge.
    Each cycle is read just before the next edge. The check runs from EN's first rise to the
    last full CLK cycle with EN high, or with stop to the last full cycle before stop whatever
    EN does, so that a clear or a new entry before stop counts its cycles as wrong.
    """
    edges, middle = clock_edges(time, clock)
    enable_rise = measure.first_crossing(time, enable, middle, "rise")
    if stop is None:
        later = measure.crossings(time, enable, middle, "fall", after=enable_rise)
        enable_fall = later[0] if later else time[-1]
    else:
        enable_fall = stop
    # EN rises just after the clock edge that sets it
    before = [edge for edge in edges if edge <= enable_rise]
    if not before:
        raise measure.MeasureError("EN rises before any clock edge")
    edges = [edge for edge in edges if before[-1] <= edge <= enable_fall]
    reads = cycle_reads(time, edges, phi, sample, middle)
    if len(reads) < 16:
        raise measure.MeasureError(f"only {len(reads)} clock cycles with EN high")
    return count_errors(reads), len(reads)


def free_sequence_errors(time, clock, phi, sample, enable, after):
    """Cycles from EN's last rise, or from after, that differ from the count that fits them best.

    For a sequencer that may start from any state: the count's start is not known, so each of
    the eight is tried. EN must stay high to the end of the record.
    """
    edges, middle = clock_edges(time, clock)
    rises = measure.crossings(time, enable, middle, "rise", after=after)
    start = rises[-1] if rises else after
    if np.interp(start, time, enable) <= middle and not rises:
        raise measure.MeasureError("EN is low and does not rise")
    if measure.crossings(time, enable, middle, "fall", after=start):
        raise measure.MeasureError("EN falls after its last rise")
    before = [edge for edge in edges if edge <= start]
    edges = [edge for edge in edges if edge >= (before[-1] if before else start)]
    reads = cycle_reads(time, edges, phi, sample, middle)
    if len(reads) < 16:
        raise measure.MeasureError(f"only {len(reads)} clock cycles with EN high")
    return min(count_errors(reads, start_count) for start_count in range(8)), len(reads)


def receiver_edges(time, receiver, clock, start, stop):
    """Slowest 10 to 90% edges of the CLK receiver's output between start and stop.

    The edges are timed between the output's own extremes, which overshoot the rails a little, and
    an output that stops short of the CLK pin's 10 and 90% levels fails.
    """
    running = (time >= start) & (time <= stop)
    low, high = float(np.min(receiver[running])), float(np.max(receiver[running]))
    pin_low, pin_high = float(np.min(clock[running])), float(np.max(clock[running]))
    swing = pin_high - pin_low
    if low > pin_low + 0.1 * swing or high < pin_low + 0.9 * swing:
        raise measure.MeasureError(f"the CLK receiver's output spans {low:.3f} to {high:.3f} V, "
                                   f"short of the CLK pin's {pin_low:.3f} to {pin_high:.3f} V")
    rises, falls = measure.transition_times(time, receiver, low, high, start, stop)
    report("clk_seq_rise_ns", 1e9 * max(rises))
    report("clk_seq_fall_ns", 1e9 * max(falls))
    report("clk_seq_transition_ns", 1e9 * max(rises + falls))


def chopped(plot):
    time, out, ref, inp = plot["time"], plot["v(out)"], plot["v(ref)"], plot["v(inp)"]
    phi = plot["v(xchip.phi)"]
    offset = (out - ref) / 8

    def mean(signal, window):
        return chop.exact_mean(time, signal, *window)

    errors, cycles = sequence_errors(time, plot["v(clk)"], phi, plot["v(xchip.sample_seq)"],
                                     plot["v(xchip.en_seq)"], stop=CHOP_FALL)
    report("sequence_errors", errors)
    report("sequence_cycles", cycles)

    # The CLK receiver's output edges into the sequencer's clock pins
    receiver_edges(time, plot["v(xchip.clk_seq)"], plot["v(clk)"], *CLOCK_WINDOW)

    # Nets at the noise bench's state
    for net, vector in POINT_NETS.items():
        report(f"point_{net}_v", float(np.interp(POINT_AT, time, plot[vector])))

    off = mean(offset, OFF_WINDOW)
    report("offset_off_uv", 1e6 * off)

    # Settling, from the mean of each chopping period
    edges = whole_periods(time, phi, *SETTLE_WINDOW)
    means = chop.period_means(time, offset, edges)
    # The first periods carry the release of the preset, so the fit takes the last sixteen
    final, tau = settled_value(edges, means, skip=len(means) - 2 * FINAL_PERIODS)
    report("offset_chop_uv", 1e6 * final)
    report("null_tau_us", 1e6 * tau)
    report("settle_us", 1e6 * settling_from_periods(edges, means, final, SETTLE_BAND, CHOP_RISE))
    start_error = means[0] - final
    report("settle_start_mv", 1e3 * start_error)
    beyond = [-(mean - final) * np.sign(start_error) for mean in means]
    report("settle_overshoot_pct", 100 * max(0.0, max(beyond)) / abs(start_error))
    final_window = (edges[-FINAL_PERIODS - 1], edges[-1])
    report("idd_chop_ua", -1e6 * mean(plot["i(vdd)"], final_window))

    # Ripple at each clock frequency, the largest peak to peak of one chopping period
    ripples = {}
    for name, window in (("ripple_8mhz_mv", final_window), ("ripple_4mhz_mv", CLOCK_4MHZ_WINDOW),
                         ("ripple_10mhz_mv", CLOCK_10MHZ_WINDOW)):
        edges = whole_periods(time, phi, *window)
        ripples[name] = 1e3 * max(chop.peak_to_peak(time, out, begin, end)
                                  for begin, end in zip(edges[:-1], edges[1:]))
        report(name, ripples[name])
    report("ripple_clock_mv", max(ripples["ripple_4mhz_mv"], ripples["ripple_10mhz_mv"]))

    # Gain-4 step, 1% settling of each edge against OUT's mean over the 0.8 us before the next
    high = mean(out, (STEP_FALL - 0.8e-6, STEP_FALL))
    low = mean(out, (STEP_END - 0.8e-6, STEP_END))
    before_fall = time < STEP_FALL
    rise = measure.settling_time(time[before_fall], out[before_fall], high, STEP_BAND, STEP_RISE)
    fall = measure.settling_time(time[time < STEP_END], out[time < STEP_END], low, STEP_BAND, STEP_FALL)
    report("step_mv", 1e3 * (high - low))
    report("step_rise_ns", 1e9 * rise)
    report("step_fall_ns", 1e9 * fall)
    report("step_settle_ns", 1e9 * max(rise, fall))

    # Input range at gain 1, settled values from each segment
    offsets = []
    for name, window in (("offset_020_uv", LOW_INPUT_WINDOW), ("offset_070_uv", HIGH_INPUT_WINDOW)):
        edges = whole_periods(time, phi, *window)
        value, _ = settled_value(edges, chop.period_means(time, out - inp, edges))
        offsets.append(1e6 * value)
        report(name, offsets[-1])
    report("offset_range_uv", measure.worst_by_magnitude(offsets))

    # Offset read in TM 01
    edges = whole_periods(time, phi, *READ_WINDOW)
    read = chop.period_means(time, plot["v(test)"] - ref, edges)
    report("offset_read_chop_uv", 1e6 * settled_value(edges, read)[0])
    report("offset_read_chop_last_uv", 1e6 * read[-1])
    enable = plot["v(xchip.en_seq)"]
    cleared = measure.first_crossing(time, enable, float(np.max(enable)) / 2, "fall", after=CHOP_FALL - 5e-9)
    report("clear_ns", 1e9 * (cleared - CHOP_FALL))
    report("release_error_uv", 1e6 * (mean(offset, RELEASE_WINDOW) - off))


# CLOCK AT ITS LIMITS
# Times of benches/clock.spice
CLOCK_START = 0.2e-6
CLOCK_END = 9.1e-6


def clock():
    plot = rawfile.read_one(run_folder() / "clock.raw")
    time = plot["time"]
    errors, cycles = sequence_errors(time, plot["v(clk)"], plot["v(xchip.phi)"], plot["v(xchip.sample_seq)"],
                                     plot["v(xchip.en_seq)"], stop=CLOCK_END)
    report("sequence_errors", errors)
    report("sequence_cycles", cycles)
    # The CLK receiver's output edges into the sequencer's clock pins
    receiver_edges(time, plot["v(xchip.clk_seq)"], plot["v(clk)"], CLOCK_START, CLOCK_END)


# POWER-UP WITH CHOP HIGH
POWER_READY = 10e-6               # VDD at its level


def power_up():
    plot = rawfile.read_one(run_folder() / "power_up.raw")
    time, out, ref = plot["time"], plot["v(out)"], plot["v(ref)"]
    phi, enable = plot["v(xchip.phi)"], plot["v(xchip.en_seq)"]
    errors, cycles = free_sequence_errors(time, plot["v(clk)"], phi, plot["v(xchip.sample_seq)"], enable,
                                          POWER_READY)
    report("sequence_errors", errors)
    report("sequence_cycles", cycles)
    middle = float(np.max(enable)) / 2
    rises = measure.crossings(time, enable, middle, "rise")
    report("enable_us", 1e6 * (rises[-1] if rises else 0.0))

    # The chopped offset, from the mean of each chopping period after the supply is up
    edges = whole_periods(time, phi, POWER_READY, time[-1])
    means = chop.period_means(time, (out - ref) / 8, edges)
    final, tau = settled_value(edges, means, skip=len(means) - 2 * FINAL_PERIODS)
    report("offset_uv", 1e6 * final)
    report("null_tau_us", 1e6 * tau)
    report("settle_us", 1e6 * settling_from_periods(edges, means, final, SETTLE_BAND, POWER_READY))


# CHOPPED BENCHES
def chop_bench():
    plot = rawfile.read_one(run_folder() / "chop.raw")
    time = plot["time"]
    # The bench sets the state at the start of each shot and of the record, and again where the
    # first record still drifted
    starts = [round(at, 9) for at in chop.step_times(time, plot["v(step)"])]
    if len(starts) != 3:
        raise measure.MeasureError(f"expected three steps of the state, found {len(starts)}")
    # A run without the second step stops as its pulse may begin, so only a pulse that a record
    # follows counts
    starts += [round(at, 9) for at in chop.step_times(time, plot["v(step_again)"]) if at < time[-1] - 1e-6]
    if len(starts) > 4:
        raise measure.MeasureError(f"expected at most one second line step, found {len(starts) - 3}")
    report("line_steps", len(starts) - 2)
    period = float(np.mean(np.diff(chop.rising_edges(time, plot["v(phi)"]))))
    start, stop = starts[-1], starts[-1] + chop.PERIODS * period
    out, ref = plot["v(out)"], plot["v(ref)"]
    report("offset_uv", chop.input_offset_uv(time, out, ref, start, stop))
    report("ripple_mv", 1e3 * chop.peak_to_peak(time, out, start, stop))
    report("drift_uv", chop.drift_uv(time, out, ref, start, stop))

    # Steady state, from the two shots
    settling = chop.settling(chop.shot(plot, starts[0], period), chop.shot(plot, starts[1], period),
                             plot, start, period)
    report("shot_decay", settling.decay)
    report("aux_gain", settling.aux_gain)
    report("shot_tau_us", 1e6 * settling.tau)
    report("record_drift_uv", 1e6 * settling.record_drift)
    report("unsettled_uv", settling.unsettled_uv)
    if settling.unsettled_uv > chop.UNSETTLED_LIMIT_UV:
        raise measure.MeasureError(f"the record is not settled: its integrator drifts as "
                                   f"{settling.unsettled_uv:.3g} uV of input offset would make it, "
                                   f"against {chop.UNSETTLED_LIMIT_UV:g} uV")

    nullp, nulln = plot["v(nullp)"], plot["v(nulln)"]
    swing = chop.exact_mean(time, nullp - nulln, start, stop)
    report("null_swing_mv", 1e3 * swing)
    report("null_moved_uv", 1e6 * (swing - (nullp[0] - nulln[0])) / chop.AUX_RATIO)
    integrator_p, integrator_n = plot["v(xnuller.int_p)"], plot["v(xnuller.int_n)"]
    report("integrator_level_v", chop.exact_mean(time, (integrator_p + integrator_n) / 2, start, stop))
    report("integrator_diff_mv", 1e3 * chop.exact_mean(time, integrator_p - integrator_n, start, stop))
    # The block sources carry the current into their block; the supply's is drawn out of it
    report("nuller_ua", 1e6 * chop.exact_mean(time, plot["i(vsupply_nuller)"], start, stop))
    report("chopdrive_ua", 1e6 * chop.exact_mean(time, plot["i(vsupply_chopdrive)"], start, stop))
    report("supply_ua", -1e6 * chop.exact_mean(time, plot["i(vdd)"], start, stop))


def null_loop():
    plots = rawfile.read(run_folder() / "null_loop.raw")
    if len(plots) != 4:
        raise SystemExit(f"benchpost null_loop: expected two probe pairs, one a phase, found {len(plots)} plots")
    figures = [chop.null_loop_figures(plots[0], plots[1]), chop.null_loop_figures(plots[2], plots[3])]
    for phase, (margin, unity, gain_db) in zip((1, 2), figures):
        report(f"null_pm_phase{phase}_deg", margin)
        report(f"null_ugf_phase{phase}_khz", unity / 1e3)
        report(f"null_dc_phase{phase}_db", gain_db)
    report("null_pm_deg", min(margin for margin, _, _ in figures))
    unities = [unity / 1e3 for _, unity, _ in figures]
    report("null_ugf_khz", min(unities))
    report("null_ugf_max_khz", max(unities))
    report("null_dc_db", min(gain_db for _, _, gain_db in figures))


COMMANDS = {"top": top, "loop": loop, "loop_test": loop_test, "slew": slew, "noise": noise, "icmr": icmr,
            "chop": chop_bench, "null_loop": null_loop, "power_up": power_up, "clock": clock}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        raise SystemExit(f"usage: benchpost {{{'|'.join(COMMANDS)}}}")
    COMMANDS[argv[0]]()


if __name__ == "__main__":
    main()
