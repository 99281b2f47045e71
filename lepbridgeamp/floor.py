import argparse
import os
import pathlib
import re
import subprocess
import sys

from lepbridgeamp import chop, rawfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "chop.spice"
FOLDER = ROOT / "build" / "floor"
RECORD = ROOT / "runs" / "chop-floor.md"
CORNERS = ("tt", "ss_hot")
RELTOL = re.compile(r"^(\.options[ \t]+reltol=)([0-9.eE+-]+)([ \t].*)?$", re.M)
FIGURE = re.compile(r"^offset_uv = (\S+)$", re.M)

# LONG RECORD
# From the static preset, as bench chop started before it shot to the steady state. The last eight
# periods begin at 38.22 us, more than six time constants of the nulling loop at every corner
# (5.8 us at ss_hot).
LONG_RECORD = """* LONG RECORD
* From the static preset, the last eight whole periods of 46 us
tran 2n 46.3u 0 20n
write chop_long.raw v(out) v(ref) v(phi) v(xnuller.int_p) v(xnuller.int_n)
"""
SHOOTING = re.compile(r"^\* SHOOTING$.*?(?=^\.endc$)", re.M | re.S)
# The long record has no steps: the step pulses and the common-mode step at 1 us are left out
STEP_SOURCE = re.compile(r"^vstep step 0 pwl\(.*?\)\n", re.M | re.S)
STEP_AGAIN_SOURCE = re.compile(r"^vstep_again step_again 0 pwl\(.*?\)\n", re.M | re.S)
PRESET_PULSE = re.compile(r"^(vpreset_on preset_on 0 dc 0 pwl\(0 1 2n 1 2\.5n 0)[^)]*\)$", re.M)

CONFIGURATION = """include = "signoff/lepbridgeamp.toml"

[[bench]]
name = "chop_floor"
deck = "build/floor/chop_floor.spice"
post = "python3 -m lepbridgeamp.benchpost chop"

[[bench]]
name = "chop_long"
deck = "build/floor/chop_long.spice"
post = "python3 -m lepbridgeamp.floor --long-post"

[[spec]]
name = "offset_chopped_floor"
figure = "chop_floor.offset_uv"
min = -100
max = 100
unit = "uV"
samples = {samples}
statistic = "3sigma"
corners = ["tt", "ss_hot"]
reason = "the numerical floor of bench chop, made by make floor and recorded in runs/"
about = "offset_chopped at a tenth of bench chop's reltol"

[[spec]]
name = "offset_chopped_long"
figure = "chop_long.offset_uv"
min = -100
max = 100
unit = "uV"
samples = {samples}
statistic = "3sigma"
corners = ["tt", "ss_hot"]
reason = "the settling of bench chop, made by make floor and recorded in runs/"
about = "offset_chopped from a record of 46 us started at the static preset"
"""


class FloorError(Exception):
    pass


# DECKS
def tighter_deck(text, factor=10):
    """A bench deck with its reltol divided by factor, and that reltol."""
    matches = RELTOL.findall(text)
    if len(matches) != 1:
        raise FloorError(f"the deck must set reltol in one .options line, found {len(matches)}")
    reltol = float(matches[0][1])
    return RELTOL.sub(lambda match: f"{match.group(1)}{reltol / factor:g}{match.group(3) or ''}", text), reltol


def long_deck(text):
    """The chop deck with its shots and record replaced by one long record from the static preset."""
    for pattern, what in ((SHOOTING, "one SHOOTING section that runs to .endc"),
                          (STEP_SOURCE, "one vstep pulse source"), (STEP_AGAIN_SOURCE, "one vstep_again pulse source"),
                          (PRESET_PULSE, "one vpreset_on source")):
        if len(pattern.findall(text)) != 1:
            raise FloorError(f"bench chop must have {what}")
    text = STEP_SOURCE.sub("vstep step 0 0\n", text)
    text = STEP_AGAIN_SOURCE.sub("vstep_again step_again 0 0\n", text)
    text = PRESET_PULSE.sub(lambda match: match.group(1) + ")", text)
    return SHOOTING.sub(lambda match: LONG_RECORD, text)


# FIGURES
def read_offset(path):
    text = pathlib.Path(path).read_text()
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise FloorError(f"{path}: expected one offset_uv line, found {len(found)}")
    return float(found[0])


def run_offsets(folder, bench, corner, samples):
    return [read_offset(folder / "spec" / bench / f"{corner}_sample_{sample}" / "post.log")
            for sample in range(1, samples + 1)]


def long_offset(raw):
    """Offset over the last eight whole periods of a long record."""
    plot = rawfile.read_one(raw)
    time = plot["time"]
    start, stop = chop.last_periods(time, plot["v(phi)"])
    return chop.input_offset_uv(time, plot["v(out)"], plot["v(ref)"], start, stop)


def long_post():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("floor: SIGNOFF_DIR is not set")
    print(f"offset_uv = {long_offset(pathlib.Path(folder) / 'chop_long.raw'):.6g}")


# RECORD
def corner_table(corner, reltol, shot, tight, long):
    changes = [b - a for a, b in zip(shot, tight)]
    moves = [c - a for a, c in zip(shot, long)]
    floor = max(abs(change) for change in changes)
    largest = max(abs(move) for move in moves)
    lines = [f"## {corner}", "",
             f"| sample | shot, reltol {reltol:g} | shot, reltol {reltol / 10:g} | change | long record | "
             "long less shot |",
             "|---|---|---|---|---|---|"]
    for number, (a, b, change, c, move) in enumerate(zip(shot, tight, changes, long, moves), start=1):
        lines.append(f"| {number} | {a:.3f} | {b:.3f} | {change:+.3f} | {c:.3f} | {move:+.3f} |")
    verdict = "within" if largest <= floor else "outside"
    lines += ["", f"Numerical floor at {corner}: {floor:.3f} uV. The long record differs from the shot "
              f"figure by at most {largest:.3f} uV, {verdict} the floor.", ""]
    return lines, floor, largest


def record(reltol, samples, results):
    """results maps each corner to its shot, tight and long offsets."""
    lines = ["# Numerical floor and settling of bench chop", "",
             f"Generated by `make floor` (lepbridgeamp/floor.py): bench chop at {' and '.join(results)}, "
             f"{samples} fixed-seed mismatch samples, OTA and ladder extracted, the other blocks from "
             "their schematics. Each offset_uv is in uV at the input.", "",
             f"- shot: bench chop as signed off, at its reltol of {reltol:g}, eight periods from the preset "
             "that its two shots give.",
             f"- shot at reltol {reltol / 10:g}: the same deck at a tenth of its reltol. The numerical floor "
             "is the largest change between the two.",
             "- long record: the same operating points, then one record of 46 us from the static preset, "
             "averaged over its last eight periods, which start more than six time constants of the "
             "nulling loop after the preset.", ""]
    summary = {}
    for corner, (shot, tight, long) in results.items():
        table, floor, largest = corner_table(corner, reltol, shot, tight, long)
        lines += table
        summary[corner] = (floor, largest)
    return "\n".join(lines), summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lepbridgeamp.floor")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice runs at once, one thread each")
    parser.add_argument("--long-post", action="store_true", help="post script of the long record")
    arguments = parser.parse_args(argv)
    if arguments.long_post:
        long_post()
        return 0
    if arguments.samples < 1:
        raise SystemExit("floor: at least one sample")
    try:
        text = DECK.read_text()
        tight, reltol = tighter_deck(text)
        FOLDER.mkdir(parents=True, exist_ok=True)
        (FOLDER / "chop_floor.spice").write_text(tight)
        (FOLDER / "chop_long.spice").write_text(long_deck(text))
        (FOLDER / "floor.toml").write_text(CONFIGURATION.format(samples=arguments.samples))
        out = FOLDER / "run"
        command = ["signoff", "sim", str(FOLDER / "floor.toml"), "chop", "chop_floor", "chop_long",
                   "--corner", ",".join(CORNERS), "--samples", str(arguments.samples),
                   "-j", str(arguments.jobs), "--out", str(out)]
        if subprocess.run(command, cwd=ROOT).returncode != 0:
            raise FloorError("signoff sim failed")
        results = {corner: tuple(run_offsets(out, bench, corner, arguments.samples)
                                 for bench in ("chop", "chop_floor", "chop_long"))
                   for corner in CORNERS}
        text, summary = record(reltol, arguments.samples, results)
    except (FloorError, OSError, ValueError) as error:
        print(f"floor: {error}", file=sys.stderr)
        return 1
    RECORD.write_text(text)
    for corner, (floor, largest) in summary.items():
        print(f"floor: {corner}, floor {floor:.3f} uV, long record within {largest:.3f} uV")
    print(f"floor: recorded in {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
