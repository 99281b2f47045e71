import math
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


class RecordedError(Exception):
    pass


def read_figures(path, names):
    """Each named figure of a post log, printed once as NAME = VALUE."""
    text = pathlib.Path(path).read_text()
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise RecordedError(f"{path}: expected one {name} line, found {len(found)}")
        figures[name] = float(found[0])
        if not math.isfinite(figures[name]):
            raise RecordedError(f"{path}: {name} is {found[0]}")
    return figures


def read_all(path):
    """Every figure of a post log, each line NAME = VALUE."""
    figures = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"(\w+) = (\S+)", line)
        if not found:
            raise RecordedError(f"{path}: unparsed line {line!r}")
        name, value = found.groups()
        if name in figures:
            raise RecordedError(f"{path}: {name} is printed twice")
        figures[name] = float(value)
        if not math.isfinite(figures[name]):
            raise RecordedError(f"{path}: {name} is {value}")
    if not figures:
        raise RecordedError(f"{path}: no figure")
    return figures


def configuration(bench, deck, post, minutes):
    """The models configuration with one more bench, for a recorded run."""
    return (f'include = "signoff/lepbridgeamp.toml"\n\n[[bench]]\nname = "{bench}"\ndeck = "{deck}"\n'
            f'post = "{post}"\nminutes = {minutes}\n')


def simulate(folder, name, configuration, benches, corners, jobs):
    """One signoff sim of the benches at the corners, from a configuration written into folder.

    Returns the run's spec folder, which holds one folder a bench and in it one a corner.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / f"{name}.toml"
    config.write_text(configuration)
    out = folder / "run"
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners), "-j", str(jobs),
               "--out", str(out)]
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise RecordedError(f"signoff sim of {' and '.join(benches)} failed")
    return out / "spec"
