import os
import pathlib
import sys

import numpy as np

from lepbridgeamp import measure, rawfile

GAIN = 8
PERIODS = 8
AUX_RATIO = 10               # NULLP moves the OTA like a tenth of its step at INP


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("chop: SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def report(name, value):
    print(f"{name} = {value:.6g}")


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


# BENCHES
def chop():
    plot = rawfile.read_one(run_folder() / "chop.raw")
    time = plot["time"]
    start, stop = last_periods(time, plot["v(phi)"])
    out, ref = plot["v(out)"], plot["v(ref)"]
    report("offset_uv", input_offset_uv(time, out, ref, start, stop))
    report("ripple_mv", 1e3 * peak_to_peak(time, out, start, stop))
    report("drift_uv", drift_uv(time, out, ref, start, stop))

    nullp, nulln = plot["v(nullp)"], plot["v(nulln)"]
    swing = exact_mean(time, nullp - nulln, start, stop)
    report("null_swing_mv", 1e3 * swing)
    report("null_moved_uv", 1e6 * (swing - (nullp[0] - nulln[0])) / AUX_RATIO)
    integrator_p, integrator_n = plot["v(xnuller.int_p)"], plot["v(xnuller.int_n)"]
    report("integrator_level_v", exact_mean(time, (integrator_p + integrator_n) / 2, start, stop))
    report("integrator_diff_mv", 1e3 * exact_mean(time, integrator_p - integrator_n, start, stop))
    # The block sources carry the current into their block; the supply's is drawn out of it
    report("nuller_ua", 1e6 * exact_mean(time, plot["i(vsupply_nuller)"], start, stop))
    report("chopdrive_ua", 1e6 * exact_mean(time, plot["i(vsupply_chopdrive)"], start, stop))
    report("supply_ua", -1e6 * exact_mean(time, plot["i(vdd)"], start, stop))


def null_loop():
    plots = rawfile.read(run_folder() / "null_loop.raw")
    if len(plots) != 4:
        raise SystemExit(f"chop null_loop: expected two probe pairs, one a phase, found {len(plots)} plots")
    figures = [null_loop_figures(plots[0], plots[1]), null_loop_figures(plots[2], plots[3])]
    for phase, (margin, unity, gain_db) in zip((1, 2), figures):
        report(f"null_pm_phase{phase}_deg", margin)
        report(f"null_ugf_phase{phase}_khz", unity / 1e3)
        report(f"null_dc_phase{phase}_db", gain_db)
    report("null_pm_deg", min(margin for margin, _, _ in figures))
    unities = [unity / 1e3 for _, unity, _ in figures]
    report("null_ugf_khz", min(unities))
    report("null_ugf_max_khz", max(unities))
    report("null_dc_db", min(gain_db for _, _, gain_db in figures))


COMMANDS = {"chop": chop, "null_loop": null_loop}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        raise SystemExit(f"usage: chop {{{'|'.join(COMMANDS)}}}")
    COMMANDS[argv[0]]()


if __name__ == "__main__":
    main()
