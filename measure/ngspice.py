"""ngspice output files"""

import re
from pathlib import Path

import numpy as np

from measure.errors import MeasurementError


class Plot:
    """One plot of a raw file: its name, scale and vectors by lower-case name."""

    def __init__(self, name, vectors, scale):
        self.name = name
        self.vectors = vectors
        self.scale = scale

    def __getitem__(self, name):
        key = vector_key(name)
        if key not in self.vectors:
            raise MeasurementError(f"plot '{self.name}' has no vector '{name}'")
        return self.vectors[key]

    def __contains__(self, name):
        return vector_key(name) in self.vectors

    def names(self):
        return list(self.vectors)


def vector_key(name):
    """Key a vector by its bare lower-case name, so v(xdut.ant) and xdut.ant match."""
    key = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", key)
    if match and "," not in match.group(1):
        key = match.group(1)
    return key


def read_raw(path):
    """Read every plot of an ngspice raw file, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing ngspice output {path}")
    data = path.read_bytes()
    if not data:
        raise MeasurementError(f"empty ngspice output {path}")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    return plots


def find_plot(plots, kind, index=0):
    """Return the index-th plot whose name starts with kind (case-insensitive)."""
    matches = [plot for plot in plots if plot.name.lower().startswith(kind.lower())]
    if len(matches) <= index:
        raise MeasurementError(f"no plot '{kind}' number {index + 1} among {[p.name for p in plots]}")
    return matches[index]


def _read_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise MeasurementError(f"truncated header in {path}")
    return data[position:end].decode("ascii", errors="replace").rstrip("\r"), end + 1


def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        line, position = _read_line(data, position, path)
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            if count <= 0:
                raise MeasurementError(f"no variables in {path}")
            for _ in range(count):
                line, position = _read_line(data, position, path)
                fields = line.split()
                if len(fields) < 3:
                    raise MeasurementError(f"garbled variable line '{line}' in {path}")
                names.append(fields[1])
            continue
        if key in ("binary", "values"):
            break
        if not key:
            raise MeasurementError(f"garbled header in {path}")
        header[key] = value.strip()

    try:
        points = int(header["no. points"])
        flags = header.get("flags", "real").lower()
        name = header.get("plotname", "")
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"garbled header in {path}: {error}") from error
    complex_data = "complex" in flags
    width = 2 if complex_data else 1

    if key == "binary":
        size = points * len(names) * width * 8
        if position + size > len(data):
            raise MeasurementError(f"truncated data in {path}")
        values = np.frombuffer(data, dtype="<f8", count=points * len(names) * width, offset=position)
        position += size
        values = values.reshape(points, len(names), width)
    else:
        values, position = _read_ascii_values(data, position, points, len(names), width, path)

    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"non-finite values in {path}")
    if complex_data:
        columns = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        columns = values[:, :, 0]
    vectors = {}
    for index, variable in enumerate(names):
        vectors[vector_key(variable)] = np.array(columns[:, index])
    scale = vector_key(names[0])
    return Plot(name, vectors, scale), position


def _read_ascii_values(data, position, points, count, width, path):
    # Each point is "index value" then one value a line; complex values are "re,im".
    lines = data[position:].decode("ascii", errors="replace").splitlines(keepends=True)
    values = np.empty((points, count, width))
    line_number = 0
    for point in range(points):
        for index in range(count):
            while line_number < len(lines) and not lines[line_number].strip():
                position += len(lines[line_number])
                line_number += 1
            if line_number >= len(lines):
                raise MeasurementError(f"truncated data in {path}")
            line = lines[line_number]
            position += len(line)
            line_number += 1
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise MeasurementError(f"garbled point {point} in {path}")
                fields = fields[1:]
            if len(fields) != 1:
                raise MeasurementError(f"garbled value line '{line.strip()}' in {path}")
            parts = fields[0].split(",")
            if len(parts) != width:
                raise MeasurementError(f"garbled value '{fields[0]}' in {path}")
            try:
                values[point, index, :] = [float(part) for part in parts]
            except ValueError as error:
                raise MeasurementError(f"garbled value '{fields[0]}' in {path}") from error
    return values, position
