# ---------------------------------------------------------------------------
# rawfile.py
# Reader for ngspice raw files
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    plotname: str
    flags: list[str]
    names: list[str]
    types: list[str]
    data: dict[str, np.ndarray] = field(repr=False)

    @property
    def complex(self) -> bool:
        return "complex" in self.flags

    @property
    def points(self) -> int:
        return len(self.data[self.names[0]])

    def __contains__(self, name: str) -> bool:
        return name.lower() in self.data

    def __getitem__(self, name: str) -> np.ndarray:
        try:
            return self.data[name.lower()]
        except KeyError:
            raise KeyError(f"plot '{self.plotname}' has no vector '{name}' "
                           f"(it holds {', '.join(self.names)})") from None


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------

KNOWN_KEYS = {"title", "date", "plotname", "flags", "no. variables",
              "no. points", "dimensions", "command", "option", "offset",
              "variables", "binary", "values"}
KNOWN_FLAGS = {"real", "complex", "padded", "unpadded"}


class _Cursor:
    def __init__(self, path: Path, content: bytes):
        self.path = path
        self.content = content
        self.offset = 0
        self.line_number = 0

    def at_end(self) -> bool:
        return self.offset >= len(self.content)

    def line(self) -> str:
        end = self.content.find(b"\n", self.offset)
        if end < 0:
            end = len(self.content)
        text = self.content[self.offset:end].decode("latin-1").rstrip("\r")
        self.offset = end + 1
        self.line_number += 1
        return text

    def fail(self, reason: str) -> RawFileError:
        return RawFileError(f"{self.path}: line {self.line_number}: {reason}")


def _count(cursor: _Cursor, key: str, text: str) -> int:
    try:
        return int(text.strip())
    except ValueError:
        raise cursor.fail(f"'{key}' is not a whole number: '{text.strip()}'") from None


def _read_header(cursor: _Cursor) -> dict:
    header = {"title": "", "plotname": "", "command": [], "option": []}
    while True:
        if cursor.at_end():
            raise cursor.fail("file ends inside a plot header "
                              "(no 'Binary:' or 'Values:' line)")
        line = cursor.line()
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in KNOWN_KEYS:
            raise cursor.fail(f"header line not understood: '{line[:80]}'")

        if key in ("title", "plotname", "date", "dimensions", "offset"):
            header[key] = value.strip()
        elif key in ("command", "option"):
            header[key].append(value.strip())
        elif key == "flags":
            flags = value.lower().split()
            unknown = [flag for flag in flags if flag not in KNOWN_FLAGS]
            kinds = [flag for flag in flags if flag in ("real", "complex")]
            if unknown or len(kinds) != 1:
                raise cursor.fail(f"flags not understood: '{value.strip()}'")
            header["flags"] = flags
        elif key == "no. variables":
            header["variables_count"] = _count(cursor, "No. Variables", value)
        elif key == "no. points":
            header["points"] = _count(cursor, "No. Points", value)
        elif key == "variables":
            header["variables"] = _read_variables(cursor, header, value)
        else:
            header["format"] = key
            return header


def _read_variables(cursor: _Cursor, header: dict, rest: str) -> list[tuple[str, str]]:
    if "variables_count" not in header:
        raise cursor.fail("'Variables:' comes before 'No. Variables:'")
    count = header["variables_count"]
    if count < 1:
        raise cursor.fail(f"plot declares {count} variables")
    variables = []
    pending = [rest] if rest.strip() else []
    while len(variables) < count:
        if pending:
            line = pending.pop()
        elif cursor.at_end():
            raise cursor.fail(f"file ends after {len(variables)} of {count} variables")
        else:
            line = cursor.line()
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(variables)):
            raise cursor.fail(f"variable {len(variables)} not understood: '{line.strip()}'")
        variables.append((fields[1].lower(), fields[2].lower()))
    names = [name for name, _ in variables]
    if len(set(names)) != len(names):
        raise cursor.fail(f"duplicate vector names in {names}")
    return variables


# ---------------------------------------------------------------------------
# Data
# ---------------------------------------------------------------------------

def _read_binary(cursor: _Cursor, points: int, count: int, is_complex: bool) -> np.ndarray:
    width = 2 if is_complex else 1
    size = points * count * width * 8
    available = len(cursor.content) - cursor.offset
    if available < size:
        raise RawFileError(f"{cursor.path}: truncated data, header promises "
                           f"{points} points ({size} bytes) but {available} bytes remain")
    values = np.frombuffer(cursor.content, dtype="<f8", count=points * count * width,
                           offset=cursor.offset)
    cursor.offset += size
    if is_complex:
        pairs = values.reshape(points, count, 2)
        return pairs[:, :, 0] + 1j * pairs[:, :, 1]
    return values.reshape(points, count)


def _parse_value(cursor: _Cursor, text: str, is_complex: bool):
    try:
        if is_complex:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise cursor.fail(f"value not understood: '{text}'") from None


def _read_ascii(cursor: _Cursor, points: int, count: int, is_complex: bool) -> np.ndarray:
    values = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            line = ""
            while not line.strip():
                if cursor.at_end():
                    raise RawFileError(f"{cursor.path}: truncated data, file ends at "
                                       f"point {point} of {points}")
                line = cursor.line()
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise cursor.fail(f"expected point {point}, found '{line.strip()}'")
                fields = fields[1:]
            elif len(fields) != 1:
                raise cursor.fail(f"expected one value, found '{line.strip()}'")
            values[point, index] = _parse_value(cursor, fields[0], is_complex)
    return values


def _read_plot(cursor: _Cursor) -> Plot:
    start = cursor.line_number + 1
    header = _read_header(cursor)
    for key, label in (("flags", "Flags"), ("variables_count", "No. Variables"),
                       ("points", "No. Points"), ("variables", "Variables")):
        if key not in header:
            raise RawFileError(f"{cursor.path}: plot at line {start} has no '{label}' section")
    points = header["points"]
    if points < 1:
        raise RawFileError(f"{cursor.path}: plot '{header['plotname']}' has {points} points")

    count = header["variables_count"]
    is_complex = "complex" in header["flags"]
    if header["format"] == "binary":
        table = _read_binary(cursor, points, count, is_complex)
    else:
        table = _read_ascii(cursor, points, count, is_complex)
    if not np.all(np.isfinite(table)):
        bad = sorted({header["variables"][index][0]
                      for index in np.nonzero(~np.isfinite(table))[1]})
        raise RawFileError(f"{cursor.path}: plot '{header['plotname']}' holds NaN or "
                           f"infinite values in {', '.join(bad)}")

    names = [name for name, _ in header["variables"]]
    return Plot(title=header["title"], plotname=header["plotname"],
                flags=header["flags"], names=names,
                types=[kind for _, kind in header["variables"]],
                data={name: table[:, index].copy() for index, name in enumerate(names)})


# ---------------------------------------------------------------------------
# Entry points
# ---------------------------------------------------------------------------

def read_raw(path) -> list[Plot]:
    """Read every plot of an ngspice raw file, binary or ascii."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None
    cursor = _Cursor(path, content)
    plots = []
    while content[cursor.offset:].strip():
        plots.append(_read_plot(cursor))
    if not plots:
        raise RawFileError(f"{path}: raw file holds no plot")
    return plots


def read_plot(path, plotname_prefix: str | None = None) -> Plot:
    """Return the last plot whose plotname starts with the prefix, or the only plot."""
    plots = read_raw(path)
    if plotname_prefix is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: holds {len(plots)} plots "
                               f"({', '.join(plot.plotname for plot in plots)}); name one")
        return plots[0]
    prefix = plotname_prefix.lower()
    matches = [plot for plot in plots if plot.plotname.lower().startswith(prefix)]
    if not matches:
        raise RawFileError(f"{path}: no plot named '{plotname_prefix}...' "
                           f"(found {', '.join(plot.plotname for plot in plots)})")
    return matches[-1]
