"""ngspice rawfile reader (binary and ASCII, real and complex, several plots a file)."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        # ngspice writes a saved device quantity as i(@m...[id]) or v(@m...[vdsat])
        key = next((form for form in (key, f"i({key})", f"v({key})") if form in self.vectors), key)
        if key not in self.vectors:
            raise RawFileError(f"plot '{self.name}' has no vector {name}; it has {', '.join(self.vectors)}")
        return self.vectors[key]

    def __contains__(self, name):
        key = name.lower()
        return any(form in self.vectors for form in (key, f"i({key})", f"v({key})"))


def read(path):
    """Every plot in the file, in the order ngspice wrote them."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such rawfile")
    data = path.read_bytes()
    if not data:
        raise RawFileError(f"{path}: empty rawfile")
    plots, offset = [], 0
    while offset < len(data):
        plot, offset = _read_plot(path, data, offset)
        plots.append(plot)
        while offset < len(data) and data[offset:offset + 1] in b"\r\n":
            offset += 1
    return plots


def read_plot(path, kind):
    """The last plot whose name starts with kind (for example 'Transient', 'AC', 'DC')."""
    found = [plot for plot in read(path) if plot.name.lower().startswith(kind.lower())]
    if not found:
        raise RawFileError(f"{path}: no {kind} plot")
    return found[-1]


def _line(path, data, offset):
    end = data.find(b"\n", offset)
    if end < 0:
        raise RawFileError(f"{path}: header cut off at byte {offset}")
    return data[offset:end].decode("ascii", errors="replace").rstrip("\r"), end + 1


def _read_plot(path, data, offset):
    header = {}
    while True:
        line, offset = _line(path, data, offset)
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            break
        if not key or not _:
            raise RawFileError(f"{path}: unreadable header line {line!r}")
        header[key] = value.strip()
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
        flags = header.get("flags", "real").lower()
        title, name = header["title"], header["plotname"]
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks or garbles {error}") from None
    if count < 1 or points < 0:
        raise RawFileError(f"{path}: {count} variables and {points} points")
    names = []
    for _ in range(count):
        line, offset = _line(path, data, offset)
        words = line.split()
        if len(words) < 3 or not words[0].isdigit():
            raise RawFileError(f"{path}: unreadable variable line {line!r}")
        names.append(words[1].lower())
    line, offset = _line(path, data, offset)
    kind = line.strip().lower().rstrip(":")
    is_complex = "complex" in flags
    if kind == "binary":
        width = 16 if is_complex else 8
        size = points * count * width
        if offset + size > len(data):
            raise RawFileError(f"{path}: binary data cut off ({len(data) - offset} of {size} bytes)")
        values = np.frombuffer(data, dtype="<f8", count=points * count * (2 if is_complex else 1), offset=offset)
        offset += size
        if is_complex:
            values = values[0::2] + 1j * values[1::2]
        table = values.reshape(points, count)
    elif kind == "values":
        table, offset = _ascii_values(path, data, offset, points, count, is_complex)
    else:
        raise RawFileError(f"{path}: expected Binary: or Values:, found {line!r}")
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: plot '{name}' holds values that are not finite")
    plot = Plot(title, name, is_complex, {key: table[:, column] for column, key in enumerate(names)})
    return plot, offset


def _ascii_values(path, data, offset, points, count, is_complex):
    table = np.zeros((points, count), dtype=complex if is_complex else float)
    words = []
    for point in range(points):
        for column in range(count):
            while not words:
                line, offset = _line(path, data, offset)
                words = line.split()
                if column == 0 and words:
                    if not words[0].isdigit() or int(words[0]) != point:
                        raise RawFileError(f"{path}: point {point} is out of order ({line!r})")
                    words = words[1:]
            try:
                if is_complex:
                    real, imaginary = words.pop(0).split(",")
                    table[point, column] = complex(float(real), float(imaginary))
                else:
                    table[point, column] = float(words.pop(0))
            except ValueError:
                raise RawFileError(f"{path}: unreadable value at point {point}") from None
    return table, offset
