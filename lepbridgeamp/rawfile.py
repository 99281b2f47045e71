import pathlib
from dataclasses import dataclass, field

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    variables: list
    data: dict = field(default_factory=dict)

    @property
    def complex(self):
        return "complex" in self.flags

    def __getitem__(self, name):
        try:
            return self.data[name.lower()]
        except KeyError:
            raise KeyError(f"no vector {name!r} in plot {self.name!r}; "
                           f"it has {', '.join(self.variables)}") from None

    def __contains__(self, name):
        return name.lower() in self.data


# HEADER
def _read_header(blob, position, path):
    fields = {}
    variables = []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data section")
        line = blob[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        key, separator, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            return fields, variables, key, position
        if key == "variables":
            count = _count(fields, "no. variables", path)
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                parts = blob[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(parts) < 2:
                    raise RawFileError(f"{path}: unreadable variable line {parts!r}")
                variables.append(parts[1].lower())
            continue
        if not line.strip():
            continue
        if not separator:
            raise RawFileError(f"{path}: unreadable header line {line!r}")
        fields[key] = value.strip()


def _count(fields, key, path):
    try:
        count = int(fields[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header has no valid {key!r}") from None
    if count < 0:
        raise RawFileError(f"{path}: negative {key!r}")
    return count


# DATA
def _read_binary(blob, position, variables, points, is_complex, path):
    width = 2 if is_complex else 1
    size = 8 * width * len(variables) * points
    if position + size > len(blob):
        raise RawFileError(f"{path}: binary data is truncated "
                           f"({len(blob) - position} of {size} bytes)")
    values = np.frombuffer(blob, dtype="<f8", count=width * len(variables) * points,
                           offset=position)
    values = values.reshape(points, len(variables), width)
    if is_complex:
        table = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        table = values[:, :, 0]
    return table, position + size


def _parse_number(text, is_complex, path):
    try:
        if is_complex:
            real, _, imaginary = text.partition(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{path}: unreadable value {text!r}") from None


def _next_line(blob, position):
    while position < len(blob):
        end = blob.find(b"\n", position)
        if end < 0:
            end = len(blob)
        line = blob[position:end].decode("ascii", errors="replace").strip()
        position = end + 1
        if line:
            return line, position
    return None, position


def _read_ascii(blob, position, variables, points, is_complex, path):
    dtype = complex if is_complex else float
    table = np.zeros((points, len(variables)), dtype=dtype)
    for point in range(points):
        for index in range(len(variables)):
            line, position = _next_line(blob, position)
            if line is None:
                raise RawFileError(f"{path}: ASCII data is truncated at point {point}")
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{path}: expected point {point}, read {line!r}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawFileError(f"{path}: unreadable value line {line!r}")
                text = fields[0]
            table[point, index] = _parse_number(text, is_complex, path)
    while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    return table, position


# FILE
def read(path):
    path = pathlib.Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not blob.startswith(b"Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file (no Title line)")

    plots = []
    position = 0
    while position < len(blob):
        fields, variables, section, position = _read_header(blob, position, path)
        if "plotname" not in fields or "flags" not in fields:
            raise RawFileError(f"{path}: header lacks Plotname or Flags")
        count = _count(fields, "no. variables", path)
        points = _count(fields, "no. points", path)
        if len(variables) != count or count == 0:
            raise RawFileError(f"{path}: {len(variables)} variables listed, {count} declared")
        is_complex = "complex" in fields["flags"].lower()
        reader = _read_binary if section == "binary" else _read_ascii
        table, position = reader(blob, position, variables, points, is_complex, path)
        if not np.all(np.isfinite(table)):
            raise RawFileError(f"{path}: data holds NaN or infinite values")
        plot = Plot(fields.get("title", ""), fields["plotname"], fields["flags"], variables)
        for index, name in enumerate(variables):
            column = table[:, index]
            if is_complex and index == 0 and not np.any(column.imag):
                column = column.real
            plot.data[name] = column
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: holds no plot")
    return plots


def read_one(path):
    plots = read(path)
    if len(plots) != 1:
        raise RawFileError(f"{path}: holds {len(plots)} plots, expected one")
    return plots[0]
