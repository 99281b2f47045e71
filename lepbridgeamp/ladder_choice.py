import csv
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "ladder-choice"
RECORD = ROOT / "runs" / "ladder-choice.csv"
COPIED = ("spice", "benches", "signoff", "lepbridgeamp")

# CANDIDATES
# name, halves a unit, body w and l of a half (um), MIM side across a unit (um, 0 for none)
CANDIDATES = (
    ("10k_single", 1, 2.85, 86.5, 0.0),
    ("10k_4x_area", 1, 5.73, 173.9, 0.0),
    ("10k_4x_area_0p5pF", 1, 5.73, 173.9, 15.66),
    ("10k_4x_area_1pF", 1, 5.73, 173.9, 22.2),
    ("20k_halves_0p5pF", 2, 2.85, 86.5, 15.66),
    ("20k_halves_1pF", 2, 2.85, 86.5, 22.2),
)
RUNS = (("gain8", "ff_hot", 30), ("loop", "ff_cold", 0), ("loop", "ff_hot", 0))
FIGURES = {"gain8": ("gain_error_gain8",), "loop": ("phase_margin_gains", "phase_margin")}


def ladder_netlist(halves, width, length, cap_side):
    source = (ROOT / "spice" / "ladder.spice").read_text()
    start = source.index("* RESISTOR LADDER")
    end = source.index("* TAP GATES")
    nodes = ["REF"] + [f"tap{index}" for index in range(1, 8)] + ["OUT"]
    lines = ["* RESISTOR LADDER"]
    for unit in range(8):
        chain = [nodes[unit]] + [f"mid{unit + 1}_{half}" for half in range(1, halves)] + [nodes[unit + 1]]
        for half in range(halves):
            lines.append(f"xr{unit + 1}_{half + 1} {chain[half]} {chain[half + 1]} VSS "
                         f"sky130_fd_pr__res_high_po w={width:g} l={length:g}")
    if cap_side:
        for unit in range(8):
            lines.append(f"xc{unit + 1} {nodes[unit + 1]} {nodes[unit]} "
                         f"sky130_fd_pr__cap_mim_m3_1 w={cap_side:g} l={cap_side:g}")
    return source[:start] + "\n".join(lines) + "\n\n" + source[end:]


def row_value(output, row):
    match = re.search(rf"^row {row}, [^:]*: (-?[0-9.eE+-]+)", output, re.MULTILINE)
    if not match:
        raise SystemExit(f"ladder_choice: no figure for row {row} in:\n{output}")
    return float(match.group(1))


def run(name, halves, width, length, cap_side):
    folder = WORK / name
    if folder.exists():
        shutil.rmtree(folder)
    for part in COPIED:
        shutil.copytree(ROOT / part, folder / part)
    (folder / "spice" / "ladder.spice").write_text(ladder_netlist(halves, width, length, cap_side))
    record = {"candidate": name, "unit_kohm": 10 * halves, "body_um2": round(halves * width * length),
              "mim_um": cap_side}
    for bench, corner, samples in RUNS:
        command = ["signoff", "sim", "signoff/lepbridgeamp.toml", bench, "--corner", corner,
                   "--samples", str(samples), "--schematic", "--out", f"build/{bench}_{corner}"]
        # signoff sim exits non-zero on a missed row, which a candidate may well have, so
        # only a row with no figure stops the sweep
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=900)
        for row in FIGURES[bench]:
            record[f"{row}_{corner}"] = row_value(result.stdout, row)
    return record


def main():
    records = [run(*candidate) for candidate in CANDIDATES]
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    with open(RECORD, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(records[0]))
        writer.writeheader()
        writer.writerows(records)
    print(f"ladder_choice: wrote {RECORD}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
