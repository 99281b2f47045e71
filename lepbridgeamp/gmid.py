import argparse
import concurrent.futures
import functools
import os
import pathlib
import subprocess
import sys
import tomllib

import numpy as np

from lepbridgeamp import rawfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lepbridgeamp.limits.toml"
TABLES = ROOT / "build" / "gmid"

DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.25, 0.3, 0.35, 0.5, 1.0, 2.0, 4.0)
WIDTH = 10.0
STEP = 0.005
# Forward body bias of the pfet n-well, as proposed for the input pair
BODY_BIASES = {"nfet_01v8": (0.0,), "pfet_01v8": (0.0, 0.1, 0.2, 0.3)}


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def model_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("gmid: PDK_ROOT is not set")
    library = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SystemExit(f"gmid: model library {library} not found")
    return library


def instance_name(length, body_bias):
    return f"xd_{int(round(length * 1000))}_{int(round(body_bias * 1000))}"


def inner_name(device, length, body_bias):
    return f"@m.{instance_name(length, body_bias)}.msky130_fd_pr__{device}"


# SWEEP DECK
def deck(device, corner, library):
    vdd = corner["vdd"]
    lines = [f"gm/ID sweep of {device} at {corner['name']}",
             f".lib {library} {corner['process']}",
             f".temp {corner['temp']}",
             ".option num_threads=1",
             f"vdd vdd 0 {vdd}",
             "vg g 0 0",
             f"vd d 0 {vdd / 2}"]
    diffusion = f"ad={0.29 * WIDTH:g} as={0.29 * WIDTH:g} pd={2 * WIDTH + 0.58:g} ps={2 * WIDTH + 0.58:g}"
    saves = []
    for body_bias in BODY_BIASES[device]:
        if device == "pfet_01v8":
            source, body = "vdd", "vdd" if body_bias == 0 else f"nw{int(body_bias * 1000)}"
            if body_bias:
                lines.append(f"v{body} {body} 0 {vdd - body_bias}")
        else:
            source, body = "0", "0"
        for length in LENGTHS:
            name = instance_name(length, body_bias)
            lines.append(f"{name} d g {source} {body} sky130_fd_pr__{device} "
                         f"w={WIDTH:g} l={length:g} {diffusion}")
            inner = inner_name(device, length, body_bias)
            saves += [f"{inner}[{quantity}]" for quantity in ("id", "gm", "gds", "cgg")]
    lines += [".control",
              "save " + " ".join(saves),
              f"dc vg 0 {vdd} {STEP}",
              "write sweep.raw",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run(device, corner, library):
    folder = TABLES / "run" / f"{device}_{corner['name']}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.spice").write_text(deck(device, corner, library))
    # No time-out: a sweep is a fixed count of points, and a wall-clock limit failed on a loaded machine
    result = subprocess.run(["ngspice", "-b", "sweep.spice"], cwd=folder, capture_output=True, text=True)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise RuntimeError(f"ngspice failed for {device} at {corner['name']}; see {folder / 'sweep.log'}")
    return tabulate(device, corner, rawfile.read_one(folder / "sweep.raw"))


# TABLES
def tabulate(device, corner, plot):
    gate = plot["v(v-sweep)"]
    vdd = corner["vdd"]
    rows = []
    for body_bias in BODY_BIASES[device]:
        for length in LENGTHS:
            inner = inner_name(device, length, body_bias)
            current = np.abs(plot[f"i({inner}[id])"])
            gm = np.abs(plot[f"{inner}[gm]"])
            gds = np.abs(plot[f"{inner}[gds]"])
            cgg = np.abs(plot[f"{inner}[cgg]"])
            vgs = gate if device == "nfet_01v8" else vdd - gate
            for index in range(len(gate)):
                rows.append((length, body_bias, vgs[index], current[index], gm[index],
                             gds[index], cgg[index]))
    table = np.array(rows, dtype=[("l", "f8"), ("vbs_forward", "f8"), ("vgs", "f8"), ("id", "f8"),
                                  ("gm", "f8"), ("gds", "f8"), ("cgg", "f8")])
    order = np.lexsort((table["vgs"], table["l"], table["vbs_forward"]))
    table = table[order]
    path = TABLES / f"{device}_{corner['name']}.npz"
    np.savez(path, table=table, width=WIDTH, vds=vdd / 2, vdd=vdd, temp=corner["temp"],
             process=corner["process"])
    return path


@functools.lru_cache(maxsize=None)
def load(path):
    with np.load(path) as data:
        return data["table"], float(data["width"])


class Table:
    """gm/ID view of one device at one corner, for one length and body bias."""

    def __init__(self, device, corner, length, body_bias=0.0, folder=TABLES):
        path = pathlib.Path(folder) / f"{device}_{corner}.npz"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run 'make gmid'")
        table, width = load(path)
        pick = (np.isclose(table["l"], length)) & (np.isclose(table["vbs_forward"], body_bias))
        if not pick.any():
            raise KeyError(f"{device} at {corner} has no L = {length} with body bias {body_bias}")
        rows = table[pick]
        rows = rows[rows["id"] > 1e-13]
        self.device, self.corner, self.length = device, corner, length
        self.width = width
        self.vgs = rows["vgs"]
        self.id = rows["id"]
        self.gm = rows["gm"]
        self.gds = rows["gds"]
        self.cgg = rows["cgg"]
        self.gm_id = self.gm / self.id
        self.id_w = self.id / (self.width / length)
        self.ft = self.gm / (2 * np.pi * self.cgg)
        self.gm_gds = self.gm / self.gds

    def _strong_side(self):
        # gm/ID falls monotonically above its weak-inversion plateau
        start = int(np.argmax(self.gm_id))
        return slice(start, None)

    def at_gm_id(self, gm_id, quantity):
        part = self._strong_side()
        x = self.gm_id[part][::-1]
        if not x[0] <= gm_id <= x[-1]:
            raise ValueError(f"gm/ID = {gm_id} outside {x[0]:.2f} to {x[-1]:.2f} "
                             f"for {self.device} L = {self.length} at {self.corner}")
        return float(np.interp(gm_id, x, getattr(self, quantity)[part][::-1]))

    def at_density(self, id_w, quantity):
        x = self.id_w
        if not x[0] <= id_w <= x[-1]:
            raise ValueError(f"ID/(W/L) = {id_w:.3g} outside the sweep of {self.device} "
                             f"L = {self.length} at {self.corner}")
        return float(np.interp(np.log(id_w), np.log(x), getattr(self, quantity)))


# ENTRY
def main(argv=None):
    parser = argparse.ArgumentParser(prog="gmid")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)
    library = model_library()
    TABLES.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for device in DEVICES for corner in corners().values()]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(arguments.jobs, len(jobs)))) as pool:
        futures = {pool.submit(run, device, corner, library): (device, corner["name"])
                   for device, corner in jobs}
        failed = False
        for future in concurrent.futures.as_completed(futures):
            device, name = futures[future]
            try:
                print(f"gmid: {future.result().relative_to(ROOT)}")
            except Exception as error:
                print(f"gmid: {device} {name}: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
