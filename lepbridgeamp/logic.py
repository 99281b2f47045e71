import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
BENCH_FOLDER = ROOT / "benches" / "logic"

# Each bench and the figure it reports, besides its count of checks
BENCHES = {"sequencer_bench": "failures", "sequencer_reset": "unknown_outputs"}
FIGURE_LINE = re.compile(r"(\w+) = (\d+)")


class LogicError(Exception):
    pass


def read_figures(text, names):
    """Each named figure exactly once, as a whole number, from a run's output."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in names:
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if match is None:
            raise LogicError(f"garbled figure line: {line!r}")
        name, value = match.groups()
        if name in found:
            raise LogicError(f"figure {name} printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"figure missing: {', '.join(missing)}")
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def run_bench(bench, rtl, folder):
    """Compiles and runs one bench with Icarus; returns its figure and number of checks."""
    program = pathlib.Path(folder) / f"{bench}.vvp"

    # The bench goes first so that the RTL takes its timescale
    compile_run = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(program),
         str(BENCH_FOLDER / f"{bench}.sv"), str(rtl)],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise LogicError(f"iverilog failed on {bench}:\n{compile_run.stdout}{compile_run.stderr}")
    if compile_run.stderr:
        print(compile_run.stderr, end="", file=sys.stderr)

    simulation = subprocess.run([tool("vvp"), "-n", str(program)], cwd=folder,
                                capture_output=True, text=True)
    (pathlib.Path(folder) / f"{bench}.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise LogicError(f"vvp failed on {bench} with status {simulation.returncode}:\n"
                         f"{simulation.stdout}{simulation.stderr}")
    for line in simulation.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(f"{bench}: {line}", file=sys.stderr)
    return bench_result(bench, simulation.stdout)


def bench_result(bench, text):
    """The bench's figure and its number of checks, of which there must be some."""
    figure = BENCHES[bench]
    figures = read_figures(text, (figure, "checks"))
    if figures["checks"] == 0:
        raise LogicError(f"{bench} made no checks")
    return figures[figure], figures["checks"]


def run_all(rtl, folder):
    return {bench: run_bench(bench, rtl, folder) for bench in BENCHES}


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            results = run_all(RTL, os.environ["SIGNOFF_DIR"])
        else:
            with tempfile.TemporaryDirectory() as folder:
                results = run_all(RTL, folder)
    except LogicError as error:
        raise SystemExit(f"logic: {error}")

    # Counts go to stderr, so that stdout holds the judged figures alone
    for bench, (value, checks) in results.items():
        print(f"{bench}: {checks} checks", file=sys.stderr)
    for bench, (value, checks) in results.items():
        print(f"{BENCHES[bench]} = {value}")


if __name__ == "__main__":
    main()
