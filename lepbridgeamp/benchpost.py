import os
import pathlib
import sys

import numpy as np

from lepbridgeamp import measure, rawfile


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


def loop():
    gains = loop_gains(run_folder() / "loop.raw")
    if len(gains) != 4:
        raise SystemExit(f"benchpost loop: expected gains 1, 2, 4 and 8, found {len(gains)} probe pairs")
    margins = [measure.phase_margin(frequency, loop_gain) for frequency, loop_gain in gains]
    report("pm_deg", margins[0][0])
    report("ugb_mhz", margins[0][1] / 1e6)
    report("pm_g248_deg", min(margin for margin, _ in margins[1:]))
    for gain, (frequency, loop_gain), (margin, unity) in zip((1, 2, 4, 8), gains, margins):
        report(f"pm_gain{gain}_deg", margin)
        report(f"loop_gain{gain}_db", measure.magnitude_db_at(frequency, loop_gain, 10.0))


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


def noise():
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
    final = measure.mean_between(time, out, time[-1] - SAMPLE, time[-1])
    report("wake_us", 1e6 * measure.settling_time(time, out, final, WAKE_BAND, WAKE_START))
    report("bias_pin_max_v", float(np.max(plot["v(ibias)"])))


COMMANDS = {"top": top, "loop": loop, "loop_test": loop_test, "slew": slew, "noise": noise, "icmr": icmr}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        raise SystemExit(f"usage: benchpost {{{'|'.join(COMMANDS)}}}")
    COMMANDS[argv[0]]()


if __name__ == "__main__":
    main()
