"""Strict reader for ngspice raw files, binary and ASCII."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    path: Path
    title: str
    name: str
    complex: bool
    names: list
    types: list
    vectors: dict = field(repr=False)

    @property
    def scale(self):
        return self.vectors[self.names[0].lower()]

    def _key(self, name):
        wanted = name.strip().lower()
        if wanted in self.vectors:
            return wanted

        # ngspice may write a node as its plain name and a branch as NAME#branch
        aliases = []
        if wanted.startswith("v(") and wanted.endswith(")"):
            aliases.append(wanted[2:-1])
        if wanted.startswith("i(") and wanted.endswith(")"):
            aliases.append(wanted[2:-1] + "#branch")
        for alias in aliases:
            if alias in self.vectors:
                return alias
        return None

    def kind(self, name):
        self.vector(name)
        return self.types[[entry.lower() for entry in self.names].index(self._key(name))]

    def has(self, name):
        return self._key(name) is not None

    def vector(self, name):
        key = self._key(name)
        if key is None:
            raise RawFileError(
                f"{self.path}: plot '{self.name}' has no vector '{name}' "
                f"(it has {', '.join(self.names)})"
            )
        return self.vectors[key]

    def real(self, name):
        values = self.vector(name)
        if np.iscomplexobj(values):
            if np.any(values.imag != 0.0):
                raise RawFileError(f"{self.path}: vector '{name}' is complex")
            values = values.real
        return values


_FLAGS = {"real", "complex", "padded"}
_IGNORED_ATTRIBUTES = ("min=", "max=", "color=", "grid=", "plot=")


def read_raw(path):
    """Return every plot in an ngspice raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None

    plots = []
    position = 0
    while True:
        while position < len(data) and data[position] in b" \t\r\n":
            position += 1
        if position >= len(data):
            break
        if not data[position:position + 6].lower() == b"title:":
            if plots:
                raise RawFileError(
                    f"{path}: data of plot '{plots[-1].name}' does not end where its "
                    "point count says (no header follows it)"
                )
            raise RawFileError(f"{path}: raw file does not begin with a 'Title:' line")
        plot, position = _read_plot(path, data, position)
        plots.append(plot)

    if not plots:
        raise RawFileError(f"{path}: no plots in raw file")
    return plots


def find_plot(plots, names):
    """Return the one plot holding every named vector."""
    if isinstance(plots, (str, Path)):
        plots = read_raw(plots)
    matches = [plot for plot in plots if all(plot.has(name) for name in names)]
    if not matches:
        first = plots[0]
        absent = [name for name in names if not any(plot.has(name) for plot in plots)]
        if len(plots) == 1:
            raise RawFileError(
                f"{first.path}: missing vector(s) {', '.join(absent)} "
                f"(it has {', '.join(first.names)})"
            )
        if absent:
            raise RawFileError(f"{first.path}: no plot has vector(s) {', '.join(absent)}")
        raise RawFileError(f"{first.path}: no single plot holds all of {', '.join(names)}")
    if len(matches) > 1:
        raise RawFileError(
            f"{matches[0].path}: {len(matches)} plots hold {', '.join(names)}, "
            "so the choice is ambiguous"
        )
    return matches[0]


def _line(path, data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    try:
        text = data[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(
            f"{path}: non-text bytes where a header line was expected "
            f"(offset {position})"
        ) from None
    return text.rstrip("\r"), end + 1


def _read_plot(path, data, position):
    header = {}
    extras = ("date", "command", "option")

    # header lines
    while True:
        if position >= len(data):
            raise RawFileError(f"{path}: header ends before 'Binary:' or 'Values:'")
        text, position = _line(path, data, position)
        if not text.strip():
            continue
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: malformed header line '{text}'")
        if key == "variables":
            break
        if key in extras:
            continue
        if key == "dimensions":
            raise RawFileError(f"{path}: multi-dimensional plots are not supported")
        if key not in ("title", "plotname", "flags", "no. variables", "no. points"):
            raise RawFileError(f"{path}: unknown header line '{text}'")
        if key in header:
            raise RawFileError(f"{path}: header line '{key}' repeated")
        header[key] = value.strip()
        if key == "flags":
            for flag in header[key].lower().split():
                if flag not in _FLAGS:
                    raise RawFileError(f"{path}: unknown flag '{flag}'")

    for key in ("title", "plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: header line '{key}' missing")

    flags = header["flags"].lower().split()
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{path}: flags must hold exactly one of real and complex")
    is_complex = "complex" in flags

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: bad variable or point count") from None
    if count < 1 or points < 1:
        raise RawFileError(
            f"{path}: plot '{header['plotname']}' has {count} variables and {points} points"
        )

    # variable table
    names = []
    types = []
    for index in range(count):
        if position >= len(data):
            raise RawFileError(f"{path}: variable table truncated")
        text, position = _line(path, data, position)
        fields = text.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: bad variable line '{text}'")
        for attribute in fields[3:]:
            if not attribute.startswith(_IGNORED_ATTRIBUTES):
                raise RawFileError(f"{path}: unsupported variable attribute '{attribute}'")
        names.append(fields[1])
        types.append(fields[2].lower())
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise RawFileError(f"{path}: repeated vector name in plot '{header['plotname']}'")

    text, position = _line(path, data, position)
    marker = text.strip().lower()
    if marker == "binary:":
        table, position = _binary_values(path, data, position, count, points, is_complex)
    elif marker == "values:":
        table, position = _ascii_values(path, data, position, count, points, is_complex)
    else:
        raise RawFileError(
            f"{path}: expected 'Binary:' or 'Values:' after {count} variables, got '{text}'"
        )

    vectors = {name: np.ascontiguousarray(table[:, column]) for column, name in enumerate(lowered)}
    plot = Plot(path, header["title"], header["plotname"], is_complex, names, types, vectors)
    return plot, position


def _binary_values(path, data, position, count, points, is_complex):
    dtype = np.dtype("<c16" if is_complex else "<f8")
    size = count * points * dtype.itemsize
    if position + size > len(data):
        raise RawFileError(
            f"{path}: binary data truncated ({len(data) - position} of {size} bytes)"
        )
    table = np.frombuffer(data, dtype=dtype, count=count * points, offset=position)
    return table.reshape(points, count).copy(), position + size


def _ascii_values(path, data, position, count, points, is_complex):
    dtype = complex if is_complex else float
    table = np.empty((points, count), dtype=dtype)
    tokens = []
    point = 0
    while point < points:
        while len(tokens) < count + 1:
            if position >= len(data):
                raise RawFileError(
                    f"{path}: ASCII data truncated at point {point} of {points}"
                )
            text, position = _line(path, data, position)
            tokens.extend(text.split())
        if tokens[0] != str(point):
            raise RawFileError(
                f"{path}: expected point index {point}, got '{tokens[0]}'"
            )
        for column in range(count):
            table[point, column] = _number(path, tokens[1 + column], is_complex)
        tokens = tokens[count + 1:]
        point += 1
    if tokens:
        raise RawFileError(f"{path}: extra values after point {points - 1}: '{tokens[0]}'")
    return table, position


def _number(path, token, is_complex):
    try:
        if is_complex:
            real, comma, imaginary = token.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawFileError(f"{path}: bad numeric value '{token}'") from None
