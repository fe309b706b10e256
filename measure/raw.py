import os

import numpy as np

from . import MeasureError

REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")
KNOWN_FLAGS = {"real", "complex", "padded"}


class Plot:
    """One plot of an ngspice raw file, with case-insensitive lookup of its vectors."""

    def __init__(self, header, variables, data):
        self.header = header
        self.title = header.get("title", "")
        self.date = header.get("date", "")
        self.plotname = header["plotname"]
        self.flags = header["flags"]
        self.variables = variables  # list of (name, type)
        self.is_complex = "complex" in self.flags.lower().split()
        self.points = len(data[0]) if data else 0
        self._data = {}
        for (name, kind), values in zip(variables, data):
            key = name.lower()
            if key in self._data:
                raise MeasureError(f"plot '{self.plotname}': variable '{name}' appears twice")
            self._data[key] = values

    @property
    def names(self):
        return [name for name, _ in self.variables]

    def _key(self, name):
        key = name.strip().lower()
        if key in self._data:
            return key

        # ngspice spells a branch current both as i(v1) and as v1#branch
        if key.startswith("i(") and key.endswith(")"):
            alias = key[2:-1] + "#branch"
        elif key.endswith("#branch"):
            alias = "i(" + key[:-len("#branch")] + ")"
        elif key.startswith("v(") and key.endswith(")"):
            alias = key[2:-1]
        else:
            alias = "v(" + key + ")"
        if alias in self._data:
            return alias
        raise MeasureError(
            f"plot '{self.plotname}' has no variable '{name}' (it has {', '.join(self.names)})")

    def __getitem__(self, name):
        return self._data[self._key(name)]

    def __contains__(self, name):
        try:
            self._key(name)
        except MeasureError:
            return False
        return True

    def __repr__(self):
        return f"Plot({self.plotname!r}, {self.points} points, {self.names})"


def _line(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise MeasureError(f"{path}: header ends without a newline at byte {position}")
    return blob[position:end].decode("latin-1").rstrip("\r"), end + 1


def _header(blob, position, path):
    header = {}
    line, position = _line(blob, position, path)
    if not line.startswith("Title:"):
        raise MeasureError(f"{path}: expected 'Title:' at byte {position - len(line) - 1}, "
                           f"found {line[:40]!r}")

    # KEY: VALUE LINES
    while True:
        key, colon, value = line.partition(":")
        if not colon or not key.strip():
            raise MeasureError(f"{path}: garbled header line {line[:60]!r}")
        key = key.strip().lower()
        if key == "variables":
            break
        header[key] = value.strip()
        line, position = _line(blob, position, path)

    for key in REQUIRED_KEYS:
        if key not in header:
            raise MeasureError(f"{path}: plot header has no '{key}' line")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise MeasureError(f"{path}: plot '{header['plotname']}' has a non-integer "
                           "variable or point count") from None
    if count < 1 or points < 0:
        raise MeasureError(f"{path}: plot '{header['plotname']}' declares "
                           f"{count} variables and {points} points")
    flags = header["flags"].lower().split()
    if sum(flag in ("real", "complex") for flag in flags) != 1 or set(flags) - KNOWN_FLAGS:
        raise MeasureError(f"{path}: unsupported flags {header['flags']!r}")

    # VARIABLE LIST
    variables = []
    for index in range(count):
        line, position = _line(blob, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise MeasureError(f"{path}: garbled variable line {line[:60]!r} "
                               f"(expected index {index})")
        variables.append((fields[1], fields[2]))

    line, position = _line(blob, position, path)
    mode = line.strip().lower()
    if mode not in ("binary:", "values:"):
        raise MeasureError(f"{path}: expected 'Binary:' or 'Values:' after "
                           f"{count} variables, found {line[:40]!r}")
    return header, variables, points, mode == "binary:", position


def _binary(blob, position, header, count, points, is_complex, path):
    width = 2 if is_complex else 1
    point_bytes = 8 * count * width
    end = position + point_bytes * points
    if end > len(blob):
        available = len(blob) - position
        whole, partial = divmod(available, point_bytes)
        detail = f" and a short last point of {partial} bytes" if partial else ""
        raise MeasureError(f"{path}: truncated, plot '{header['plotname']}' has "
                           f"{whole} of {points} points{detail}")
    values = np.frombuffer(blob, dtype="<f8", count=count * width * points, offset=position)
    values = values.reshape(points, count, width)
    if is_complex:
        table = values[..., 0] + 1j * values[..., 1]
    else:
        table = values[..., 0].copy()
    return table, end


def _ascii_value(token, is_complex, path):
    try:
        if is_complex:
            real, comma, imaginary = token.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise MeasureError(f"{path}: garbled value {token[:40]!r}") from None


def _ascii(blob, position, header, count, points, is_complex, path):
    # The values run to the next plot's title line or to the end of the file.
    end = len(blob)
    search = position
    while True:
        found = blob.find(b"Title:", search)
        if found < 0:
            break
        if found == 0 or blob[found - 1:found] == b"\n":
            end = found
            break
        search = found + 1
    text = blob[position:end].decode("latin-1")
    if end == len(blob) and text and not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated, plot '{header['plotname']}' ends inside a line")

    tokens = text.split()
    stride = count + 1
    whole, partial = divmod(len(tokens), stride)
    if whole < points or (whole == points and partial):
        detail = f" and a short last point of {partial} values" if partial else ""
        raise MeasureError(f"{path}: truncated, plot '{header['plotname']}' has "
                           f"{whole} of {points} points{detail}")
    if whole > points or partial:
        raise MeasureError(f"{path}: plot '{header['plotname']}' holds more values "
                           f"than its {points} points")

    table = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        row = tokens[point * stride:(point + 1) * stride]
        if row[0] != str(point):
            raise MeasureError(f"{path}: garbled point index {row[0][:20]!r}, expected {point}")
        table[point] = [_ascii_value(token, is_complex, path) for token in row[1:]]
    return table, end


def _number_repeats(variables):
    """Give a name that a plot already holds a suffix _2 (again for a third), as read() may ask."""
    seen, named = set(), []
    for name, kind in variables:
        while name.lower() in seen:
            name += "_2"
        seen.add(name.lower())
        named.append((name, kind))
    return named


def read(path, number_repeats=False):
    """Read every plot of an ngspice raw file (binary or ascii) and return them as a list.

    A name that appears twice in a plot fails, unless number_repeats is set: the kit's PSP model
    writes two noise generators named 'flicker' into a .noise plot.
    """
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read raw file ({error.strerror})") from error
    if not blob.strip():
        raise MeasureError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(blob):
        header, variables, points, binary, position = _header(blob, position, path)
        count = len(variables)
        is_complex = "complex" in header["flags"].lower().split()
        parse = _binary if binary else _ascii
        table, position = parse(blob, position, header, count, points, is_complex, path)

        # ngspice writes the sweep of an ac plot as complex with a zero or junk imaginary part
        data = []
        for column, (_, kind) in enumerate(variables):
            values = table[:, column]
            if is_complex and kind.lower() == "frequency":
                values = values.real.copy()
            data.append(values)
        plots.append(Plot(header, _number_repeats(variables) if number_repeats else variables, data))

        if binary and blob[position:].strip() and not blob.startswith(b"Title:", position):
            raise MeasureError(f"{path}: {len(blob) - position} bytes after plot "
                               f"'{header['plotname']}' are not a plot")
        if not blob[position:].strip():
            break
    return plots


def select(plots, plotname):
    """Return the one plot whose name starts with plotname (case-insensitive)."""
    wanted = plotname.strip().lower()
    found = [plot for plot in plots if plot.plotname.lower().startswith(wanted)]
    if len(found) != 1:
        names = ", ".join(plot.plotname for plot in plots) or "none"
        raise MeasureError(f"{len(found)} plots named '{plotname}' (plots: {names})")
    return found[0]
