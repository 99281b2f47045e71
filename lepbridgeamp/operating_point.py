import pathlib
import re
import sys
from dataclasses import dataclass

from lepbridgeamp import model

ROOT = model.ROOT
WORK = ROOT / "build" / "operating_point"
RECORD = ROOT / "runs" / "operating-point.md"


class OperatingPointError(ValueError):
    pass


# THE CIRCUIT
# Instance names of the top cell in benches/include/top_cell.spice and of the OTA in
# spice/lepbridgeamp.spice
TOP = "xchip"
OTA = "xota"
INTERNAL_NETS = ("first", "mirror", "tail", "well", "cascode")
TOP_NETS = ("vbp", "vcp")
REF = model.REF

# Inversion from gm/ID in 1/V, saturation from the margin of |VDS| over |VDSAT| in V
WEAK_ABOVE = 20.0
STRONG_BELOW = 10.0
SATURATION_MARGIN = 0.05


@dataclass(frozen=True)
class KeyDevice:
    name: str
    role: str
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str

    @property
    def terminals(self):
        return " ".join((self.drain, self.gate, self.source, self.bulk))


KEY_DEVICES = (
    KeyDevice("M1", "pair unit on INP", "first", "INP", "tail", "well", "pfet"),
    KeyDevice("M2", "pair unit on INN", "mirror", "INN", "tail", "well", "pfet"),
    KeyDevice("M3", "mirror diode", "mirror", "mirror", "VSS", "VSS", "nfet"),
    KeyDevice("M4", "mirror output", "first", "mirror", "VSS", "VSS", "nfet"),
    KeyDevice("M5", "tail source", "tail", "VBP", "VDD", "VDD", "pfet"),
    KeyDevice("M6", "output sink", "OUT", "first", "VSS", "VSS", "nfet"),
    KeyDevice("M7", "output source", "cascode", "VBP", "VDD", "VDD", "pfet"),
    KeyDevice("M7C", "output cascode", "OUT", "VCP", "cascode", "VDD", "pfet"),
)

PARAMETERS = ("id", "gm", "vgs", "vds", "vth", "vdsat")


# THE SIGNOFF FOLDER
@dataclass
class Corner:
    name: str
    folder: pathlib.Path
    header: pathlib.Path
    cells: pathlib.Path
    temperature: float
    vdd: float


def read_folder(folder):
    folder = pathlib.Path(folder)
    header = folder / "header.spice"
    cells = folder / "cells.spice"
    if not header.is_file():
        raise OperatingPointError(f"{folder}: no header.spice; is it a run folder of the model bench?")
    if not cells.is_file():
        raise OperatingPointError(f"{folder}: no cells.spice; is it a run folder of the model bench?")
    text = header.read_text()
    lines = text.splitlines()
    first = re.fullmatch(r"\*\s*(\S+)\s*", lines[0]) if lines else None
    if first is None:
        raise OperatingPointError(f"{header}: the first line must name the corner, as in '* tt'")
    name = first.group(1)
    if name != folder.name:
        raise OperatingPointError(f"{header}: names corner {name!r} but sits in folder {folder.name!r}")
    temperature = re.search(r"^\s*\.temp\s+(\S+)", text, re.I | re.M)
    vdd = re.search(r"^\s*\.param\s+vdd\s*=\s*(\S+)", text, re.I | re.M)
    if temperature is None or vdd is None:
        raise OperatingPointError(f"{header}: needs both .temp and .param vdd")
    return Corner(name, folder.resolve(), header.resolve(), cells.resolve(),
                  float(temperature.group(1)), float(vdd.group(1)))


# THE EXTRACTED NETLIST
@dataclass(frozen=True)
class Finger:
    name: str
    nets: tuple
    model: str
    parameters: tuple


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise OperatingPointError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuit(text, name="ota"):
    """Ports, transistor fingers and every net of one .subckt."""
    inside = False
    ports, fingers, nets = None, [], set()
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            ports = words[2:]
            nets.update(ports)
            continue
        if not inside:
            continue
        if keyword == ".ends":
            return ports, fingers, nets
        if keyword.startswith("."):
            raise OperatingPointError(f"unexpected {words[0]} inside .subckt {name}")
        positional = [word for word in words[1:] if "=" not in word]
        parameters = tuple(word for word in words[1:] if "=" in word)
        if keyword[0] in "xm" and len(positional) == 5 and kind_of(positional[4]):
            fingers.append(Finger(words[0], tuple(positional[:4]), positional[4], parameters))
            nets.update(positional[:4])
        elif keyword[0] in "crx":
            nets.update(positional[:-1] if keyword[0] == "x" else positional[:2])
        else:
            raise OperatingPointError(f"unparsed line inside .subckt {name}: {line!r}")
    if ports is None:
        raise OperatingPointError(f"no .subckt {name}")
    raise OperatingPointError(f".subckt {name} has no .ends")


def kind_of(model_name):
    lowered = model_name.lower()
    for kind in ("pfet", "nfet"):
        if kind in lowered:
            return kind
    return None


def normal(net):
    """Net name as matched: case, a hierarchy prefix and a global mark do not count."""
    return net.lower().rstrip("!#").rsplit("/", 1)[-1]


def orientation(device, finger):
    """+1 for a finger written drain first, -1 for one written source first, 0 for another device."""
    drain, gate, source, bulk = (normal(net) for net in finger.nets)
    wanted = [normal(net) for net in (device.drain, device.gate, device.source, device.bulk)]
    if kind_of(finger.model) != device.kind or [gate, bulk] != wanted[1::2]:
        return 0
    if [drain, source] == wanted[0::2]:
        return 1
    if [source, drain] == wanted[0::2]:
        return -1
    return 0


def match(fingers, devices=KEY_DEVICES):
    """Fingers of each key device with their orientation, in netlist order."""
    found = {device.name: [] for device in devices}
    for finger in fingers:
        owners = [(device, orientation(device, finger)) for device in devices]
        owners = [(device, sense) for device, sense in owners if sense]
        if len(owners) > 1:
            raise OperatingPointError(f"finger {finger.name} matches "
                                      + " and ".join(device.name for device, _ in owners))
        for device, sense in owners:
            found[device.name].append((finger, sense))
    missing = [device for device in devices if not found[device.name]]
    if missing:
        raise OperatingPointError("no finger of " + ", ".join(
            f"{device.name} ({device.terminals}, {device.kind})" for device in missing))
    return found


def net_names(nets, wanted):
    """The extracted spelling of each wanted net."""
    names = {}
    for net in wanted:
        spellings = sorted(name for name in nets if normal(name) == net)
        if len(spellings) != 1:
            raise OperatingPointError(f"net {net!r} is {'missing' if not spellings else 'ambiguous'} "
                                      f"in the extracted OTA" + (f": {spellings}" if spellings else ""))
        names[net] = spellings[0]
    return names


# NGSPICE
def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    # The kit's models need ngspice's HSPICE compatibility, which signoff's runs set the same way
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    try:
        return model.run_ngspice(folder, name, text)
    except model.ModelError as error:
        raise OperatingPointError(str(error)) from None


def printed_values(output):
    values = {}
    for line in output.splitlines():
        found = re.fullmatch(r"\s*(\S+)\s+=\s+(\S+)\s*", line)
        if found:
            try:
                values[found.group(1).lower()] = float(found.group(2))
            except ValueError:
                continue
    return values


def value_of(values, expression, deck):
    try:
        return values[expression.lower()]
    except KeyError:
        raise OperatingPointError(f"{deck}: ngspice printed no value for {expression}") from None


LISTING = """{sources}
.control
set num_threads=1
op
listing e
.endc
.end
"""


def inner_names(corner, folder, fingers):
    """Name of the BSIM4 instance inside each kit subcircuit, from ngspice's expanded listing."""
    models = {}
    for finger in fingers:
        models.setdefault(finger.model.lower(), finger)
    lines = [f"lepbridgeamp operating point: instance names at {corner.name}", f".include {corner.header}"]
    probes = {}
    for index, (model_name, finger) in enumerate(sorted(models.items())):
        probe = f"xprobe{index}"
        probes[probe] = model_name
        lines.append(f"{probe} d g s b {finger.model} " + " ".join(finger.parameters))
    sources = "\n".join(lines + ["vd d 0 0", "vg g 0 0", "vs s 0 0", "vb b 0 0"])
    output = run(folder, "instance_names", LISTING.format(sources=sources))
    names = {}
    for line in output.splitlines():
        found = re.match(r"\s*\d+\s*:\s*m\.(xprobe\d+)\.(m\S*)\s", line, re.I)
        if found and found.group(1).lower() in probes:
            names[probes[found.group(1).lower()]] = found.group(2).lower()
    missing = sorted(set(probes.values()) - set(names))
    if missing:
        raise OperatingPointError(f"{folder / 'instance_names.log'}: no BSIM4 instance inside "
                                  + ", ".join(missing))
    return names


def device_path(finger, inner):
    return f"@m.{TOP}.{OTA}.{finger.name.lower()}.{inner[finger.model.lower()]}"


# ONE CORNER
@dataclass
class DevicePoint:
    device: KeyDevice
    fingers: int
    current: float
    gm_id: float
    vgs: float
    vds: float
    vth: float
    vdsat: float

    @property
    def margin(self):
        return abs(self.vds) - abs(self.vdsat)

    @property
    def region(self):
        return f"{inversion(self.gm_id)}, {saturation(self.vds, self.vdsat)}"


def inversion(gm_id):
    if gm_id > WEAK_ABOVE:
        return "weak"
    if gm_id >= STRONG_BELOW:
        return "moderate"
    return "strong"


def saturation(vds, vdsat):
    # Rounded to the nanovolt so that a margin of exactly 50 mV counts as saturation
    margin = round(abs(vds) - abs(vdsat), 9)
    if margin >= SATURATION_MARGIN:
        return "saturation"
    if margin >= 0:
        return "edge"
    return "triode"


def finger_point(device, sense, parameters):
    """One finger's figures with the device's own drain and source.

    ngspice gives vgs and vds against the terminal written as source, so a finger written
    source first has the true VGS at vgs - vds and the true VDS at -vds. The kit's pfet values
    come as magnitudes (VSG, VSD).
    """
    gm, current = parameters["gm"], parameters["id"]
    if current == 0 or gm <= 0:
        raise OperatingPointError(f"{device.name}: gm {gm:g} and ID {current:g} give no gm/ID")
    vgs, vds = parameters["vgs"], parameters["vds"]
    if sense < 0:
        vgs, vds = vgs - vds, -vds
    return gm / abs(current), vgs, vds, parameters["vth"], parameters["vdsat"]


BODY = """vbridge bridge 0 {ref}
.control
set num_threads=1
op
{prints}
.endc
"""


def operating_point(corner):
    _, fingers, nets = subcircuit(corner.cells.read_text())
    found = match(fingers)
    internal = net_names(nets, INTERNAL_NETS)
    folder = WORK / corner.name
    inner = inner_names(corner, folder, [finger for pairs in found.values() for finger, _ in pairs])

    nodes = {net: f"v({TOP}.{OTA}.{internal[net].lower()})" for net in INTERNAL_NETS}
    nodes.update({net.upper(): f"v({TOP}.{net})" for net in TOP_NETS})
    nodes["OUT"] = "v(out)"
    expressions = list(nodes.values())
    chosen = {}
    for device in KEY_DEVICES:
        pairs = found[device.name]
        # The first finger written drain first, else the first one
        chosen[device.name] = next((pair for pair in pairs if pair[1] > 0), pairs[0])
        expressions += [f"{device_path(finger, inner)}[id]" for finger, _ in pairs]
        finger = chosen[device.name][0]
        expressions += [f"{device_path(finger, inner)}[{name}]" for name in PARAMETERS if name != "id"]

    prints = "\n".join(f"print {expression}" for expression in dict.fromkeys(expressions))
    body = BODY.format(ref=REF, prints=prints)
    text = model.deck(f"operating point at {corner.name}", corner.header, corner.cells, body, True, 1)
    output = run(folder, "operating_point", text)
    values = printed_values(output)
    deck = folder / "operating_point.spice"

    voltages = {label: value_of(values, expression, deck) for label, expression in nodes.items()}
    points = []
    for device in KEY_DEVICES:
        pairs = found[device.name]
        currents = [value_of(values, f"{device_path(finger, inner)}[id]", deck) for finger, _ in pairs]
        finger, sense = chosen[device.name]
        parameters = {name: value_of(values, f"{device_path(finger, inner)}[{name}]", deck)
                      for name in PARAMETERS}
        gm_id, vgs, vds, vth, vdsat = finger_point(device, sense, parameters)
        points.append(DevicePoint(device, len(pairs), abs(sum(currents)), gm_id, vgs, vds, vth, vdsat))
    return voltages, points


# THE RECORD
def shown(path):
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def edges(corners, results):
    cases = [(corner.name, point) for corner, (_, points) in zip(corners, results) for point in points]
    sentences = []

    # Saturation
    for corner, point in cases:
        state = saturation(point.vds, point.vdsat)
        if state == "triode":
            sentences.append(f"{point.device.name} ({point.device.role}) at {corner} is in triode, "
                             f"with |VDS| {1e3 * -point.margin:.0f} mV below VDSAT.")
        elif state == "edge":
            sentences.append(f"{point.device.name} ({point.device.role}) at {corner} is at the edge of "
                             f"saturation, with |VDS| only {1e3 * point.margin:.0f} mV above VDSAT.")
    if not sentences:
        sentences.append(f"No key device comes within {1e3 * SATURATION_MARGIN:.0f} mV of VDSAT in any corner.")
    close = sorted(((corner, point) for corner, point in cases
                    if saturation(point.vds, point.vdsat) == "saturation"
                    and point.margin < 3 * SATURATION_MARGIN), key=lambda case: case[1].margin)
    if close:
        named, items = set(), []
        for corner, point in close:
            role = "" if point.device.name in named else f" ({point.device.role})"
            named.add(point.device.name)
            items.append(f"{1e3 * point.margin:.0f} mV for {point.device.name}{role} at {corner}")
        sentences.append(f"The margins under {3e3 * SATURATION_MARGIN:.0f} mV are {listed(items)}.")
    else:
        corner, point = min(cases, key=lambda case: case[1].margin)
        sentences.append(f"The least margin is {1e3 * point.margin:.0f} mV, for {point.device.name} "
                         f"({point.device.role}) at {corner}.")

    # Inversion
    patterns = {}
    for index, device in enumerate(KEY_DEVICES):
        levels = tuple(inversion(points[index].gm_id) for _, points in results)
        if len(set(levels)) > 1:
            patterns.setdefault(levels, []).append(device.name)
    for levels, names in patterns.items():
        spans = {}
        for level, corner in zip(levels, corners):
            spans.setdefault(level, []).append(corner.name)
        sentences.append(f"{listed(names)} {'is' if len(names) == 1 else 'are'} in "
                         + " and in ".join(f"{level} inversion at {listed(where)}" for level, where in spans.items())
                         + ".")
    near = [(corner, point) for corner, point in cases
            if min(abs(point.gm_id - STRONG_BELOW), abs(point.gm_id - WEAK_ABOVE)) < 1.0]
    if near:
        sentences.append("The gm/ID lies within 1 /V of a boundary between inversion levels for " + listed(
            f"{point.device.name} at {corner} ({point.gm_id:.1f} /V)" for corner, point in near) + ".")
    return sentences


def render(corners, results):
    folders = ", ".join(shown(corner.folder) for corner in corners)
    names = [corner.name for corner in corners]
    lines = [
        "Generated by `make operating-point`, which runs `python3 -m lepbridgeamp.operating_point` on the "
        f"extracted netlists of the model-bench folders {folders} that `signoff sim` left, at gain 1 in "
        f"normal mode with INP at REF ({REF:g} V).",
        "",
        "# Operating point of the OTA",
        "",
        "The OTA and the ladder are extracted from layout by Magic (capacitance only), and the other "
        "blocks are schematic. The corners are "
        + ", ".join(f"{corner.name} ({corner.vdd:g} V, {corner.temperature:g} C)" for corner in corners)
        + ". Internal nets are those of the OTA instance xchip.xota.",
        "",
        "| node | " + " | ".join(f"{name} (V)" for name in names) + " |",
        "|---|" + "---|" * len(names),
    ]
    for label in results[0][0]:
        lines.append(f"| {label} | " + " | ".join(f"{voltages[label]:.3f}" for voltages, _ in results) + " |")
    lines += [
        "",
        "ID is the sum over the fingers that the extraction gives each device. gm/ID and the region "
        f"come from one finger. The inversion level is weak above {WEAK_ABOVE:g} /V of gm/ID, moderate "
        f"from {STRONG_BELOW:g} to {WEAK_ABOVE:g} and strong below. A device is in saturation when |VDS| "
        f"exceeds VDSAT by {1e3 * SATURATION_MARGIN:.0f} mV or more, at the edge below that and in "
        "triode below VDSAT.",
        "",
        "| device | D G S B | fingers | " + " | ".join(
            f"{name} ID (uA) | {name} gm/ID (1/V) | {name} region" for name in names) + " |",
        "|---|---|---|" + "---|---|---|" * len(names),
    ]
    for index, device in enumerate(KEY_DEVICES):
        counts = sorted({points[index].fingers for _, points in results})
        cells = []
        for _, points in results:
            point = points[index]
            cells += [f"{1e6 * point.current:.1f}", f"{point.gm_id:.1f}", point.region]
        lines.append(f"| {device.name} | {device.terminals} | {'/'.join(str(count) for count in counts)} | "
                     + " | ".join(cells) + " |")
    lines += [
        "",
        "One finger of each device in detail. The values are magnitudes, so for the pfets VGS and VDS "
        "read as VSG and VSD.",
        "",
        "| device | corner | VGS (V) | VDS (V) | VTH (V) | VDSAT (V) | VDS - VDSAT (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for index, device in enumerate(KEY_DEVICES):
        for corner, (_, points) in zip(corners, results):
            point = points[index]
            lines.append(f"| {device.name} | {corner.name} | {abs(point.vgs):.3f} | {abs(point.vds):.3f} | "
                         f"{abs(point.vth):.3f} | {abs(point.vdsat):.3f} | {1e3 * point.margin:.0f} |")
    lines += ["", " ".join(edges(corners, results)), ""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or any(argument.startswith("-") for argument in argv):
        print("usage: python3 -m lepbridgeamp.operating_point FOLDER...", file=sys.stderr)
        return 2
    try:
        corners = [read_folder(argument) for argument in argv]
        names = [corner.name for corner in corners]
        if len(set(names)) != len(names):
            raise OperatingPointError(f"a corner is given twice: {', '.join(names)}")
        results = []
        for corner in corners:
            results.append(operating_point(corner))
            print(f"operating_point: {corner.name} done")
        RECORD.parent.mkdir(parents=True, exist_ok=True)
        RECORD.write_text(render(corners, results))
    except (OperatingPointError, OSError) as error:
        print(f"operating_point: {error}", file=sys.stderr)
        return 1
    print(f"operating_point: wrote {RECORD}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
