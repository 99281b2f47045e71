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


def simulate(folder, bench, configuration, corners, jobs):
    """One signoff sim of a bench at the corners, from a configuration written into folder.

    Returns the bench's spec folder, which holds one folder a corner.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / f"{bench}.toml"
    config.write_text(configuration)
    out = folder / "run"
    command = ["signoff", "sim", str(config), bench, "--corner", ",".join(corners), "-j", str(jobs),
               "--out", str(out)]
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise RecordedError(f"signoff sim of bench {bench} failed")
    return out / "spec" / bench
