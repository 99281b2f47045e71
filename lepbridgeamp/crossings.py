import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "crossings"
RECORD = ROOT / "runs" / "crossings.md"
CONFIG = ROOT / "signoff" / "lepbridgeamp.toml"

# CROSSINGS
# Cases that the specification's ranges allow beyond the five corners: name, process, supply,
# temperature, passives (None keeps the kit's nominal resistors and capacitors)
CROSSINGS = (
    ("ss_cold_nominal_rc", "ss", 1.62, -40, None),
    ("ff_hot_low_supply", "ff", 1.62, 125, "low"),
    ("ss_cold_low_rc", "ss", 1.62, -40, "low"),
    ("ss_hot_low_rc", "ss", 1.62, 125, "low"),
    ("ff_cold_high_rc", "ff", 1.98, -40, "high"),
    ("ff_hot_high_rc", "ff", 1.98, 125, "high"),
)

# The shortest bench of each block: the OTA, ladder and decoder in loop, slew and gain8, the
# test multiplexer in testbuf and offset, the bias in top, the pair's range in icmr
BENCHES = ("loop", "loop_test", "slew", "gain8", "offset", "testbuf", "icmr", "well_pnp", "top")


def configuration():
    lines = [CONFIG.read_text(), "", "# CROSSINGS"]
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        lines.append("")
    return "\n".join(lines)


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    config = WORK / "crossings.toml"
    config.write_text(configuration())
    sections = []
    for name, process, vdd, temp, passives in CROSSINGS:
        command = ["signoff", "sim", str(config.relative_to(ROOT)), *BENCHES, "--corner", name,
                   "-j", "4", "--out", f"build/crossings/{name}"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
        table = WORK / name / "spec" / "table.md"
        if not table.is_file():
            raise SystemExit(f"crossings: {' '.join(command)} left no table:\n{result.stdout}{result.stderr}")
        rows = table.read_text().splitlines()
        sections += [f"## {name}", "",
                     f"Process {process}, {vdd} V, {temp} C, "
                     f"{'nominal' if passives is None else passives} resistors and capacitors.", ""]
        sections += rows + [""]
    text = ["Written by lepbridgeamp/crossings.py (`make crossings`), which runs `signoff sim` on each "
            "bench below at each crossing, with the 30 mismatch samples of the rows that have them. The netlists are those that "
            "signoff/lepbridgeamp.toml names at the time of the run (the table's status says schematic "
            "or extracted).", "",
            "Benches: " + ", ".join(BENCHES) + ".", ""] + sections
    RECORD.write_text("\n".join(text))
    print(f"crossings: wrote {RECORD}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
