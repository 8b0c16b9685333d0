from __future__ import annotations

import os
from dataclasses import dataclass, field

import numpy as np

__all__ = ["RawError", "Raw", "read_raw"]


class RawError(Exception):
    pass


_KNOWN_FLAGS = {"real", "complex", "padded", "unpadded"}
# Header keys that ngspice writes and that we accept (and mostly ignore).
_TEXT_KEYS = {"title", "date", "command", "plotname", "flags",
              "no. variables", "no. points", "dimensions", "option"}
_MAX_HEADER_LINES = 100_000


@dataclass(eq=False)  # data is an array: compare fields by hand
class Raw:
    title: str
    plotname: str
    flags: str
    variables: list[tuple[str, str]]
    points: int
    data: np.ndarray
    path: str = field(default="", repr=False, compare=False)

    def _index(self, name: str) -> int | None:
        key = name.lower()
        for k, (vname, _vtype) in enumerate(self.variables):
            if vname == key:
                return k
        return None

    def vector(self, name: str) -> np.ndarray:
        k = self._index(name)
        if k is None:
            have = ", ".join(v for v, _ in self.variables)
            raise RawError(
                f"{self.path or '<raw>'}: no vector {name!r} "
                f"in plot {self.plotname!r} (vectors: {have})")
        return self.data[k]

    @property
    def names(self) -> list[str]:
        return [v for v, _ in self.variables]

    @property
    def time(self) -> np.ndarray:
        k = self._index("time")
        if k is None:
            raise RawError(
                f"{self.path or '<raw>'}: plot {self.plotname!r} has no "
                f"time vector (vectors: {', '.join(self.names)})")
        return self.data[k]


def _int_field(path: str, lineno: int, key: str, value: str) -> int:
    try:
        n = int(value.strip())
    except ValueError:
        raise RawError(f"{path}: header line {lineno}: {key} is not an "
                       f"integer: {value.strip()!r}") from None
    if n < 0:
        raise RawError(f"{path}: header line {lineno}: {key} is negative: {n}")
    return n


def read_raw(path) -> Raw:
    return read_plots(path, first_only=True)[0]


# Every plot of a file, in the order ngspice appended them
def read_plots(path, first_only: bool = False) -> list[Raw]:
    spath = os.fspath(path)
    try:
        f = open(spath, "rb")
    except FileNotFoundError:
        raise RawError(f"{spath}: raw file not found") from None
    except OSError as exc:
        raise RawError(f"{spath}: cannot open raw file: {exc}") from None

    plots = []
    with f:
        while True:
            plots.append(_read_plot(f, spath, len(plots)))
            if first_only:
                break
            mark = f.tell()
            if not f.read(1):
                break
            f.seek(mark)
    return plots


def _read_plot(f, spath: str, number: int) -> Raw:
    if number:
        spath = f"{spath} plot {number + 1}"
    hdr: dict[str, str] = {}
    variables: list[tuple[str, str]] = []
    nvars = npoints = None
    in_vars = False
    lineno = 0
    while True:
        raw_line = f.readline()
        lineno += 1
        if not raw_line:
            raise RawError(f"{spath}: header ends before the Binary: "
                           f"line (empty or truncated file)")
        if lineno > _MAX_HEADER_LINES:
            raise RawError(f"{spath}: no Binary: line in the first "
                           f"{_MAX_HEADER_LINES} lines")
        if not raw_line.endswith(b"\n"):
            raise RawError(f"{spath}: header line {lineno} is cut off "
                           f"(truncated file)")
        line = raw_line.decode("latin-1").rstrip("\r\n")

        if in_vars and line[:1] in ("\t", " "):
            parts = line.split()
            if len(parts) < 3:
                raise RawError(f"{spath}: header line {lineno}: bad "
                               f"variable line {line!r}")
            try:
                idx = int(parts[0])
            except ValueError:
                raise RawError(f"{spath}: header line {lineno}: bad "
                               f"variable index in {line!r}") from None
            if idx != len(variables):
                raise RawError(f"{spath}: header line {lineno}: variable "
                               f"index {idx}, expected {len(variables)}")
            for extra in parts[3:]:
                if "=" not in extra:
                    raise RawError(f"{spath}: header line {lineno}: bad "
                                   f"variable attribute {extra!r}")
            variables.append((parts[1].lower(), parts[2].lower()))
            continue

        key, sep, value = line.partition(":")
        k = key.strip().lower()
        if not sep:
            raise RawError(f"{spath}: header line {lineno} cannot be "
                           f"parsed: {line!r}")
        if k == "values":
            raise RawError(f"{spath}: ASCII raw file (Values:) is not "
                           f"supported; write it with set filetype=binary")
        if k == "binary":
            if value.strip():
                raise RawError(f"{spath}: header line {lineno} cannot be "
                               f"parsed: {line!r}")
            break
        if k == "variables":
            if in_vars or value.strip():
                raise RawError(f"{spath}: header line {lineno} cannot be "
                               f"parsed: {line!r}")
            in_vars = True
            continue
        if in_vars or k not in _TEXT_KEYS:
            raise RawError(f"{spath}: header line {lineno} cannot be "
                           f"parsed: {line!r}")
        if k == "no. variables":
            nvars = _int_field(spath, lineno, "No. Variables", value)
        elif k == "no. points":
            npoints = _int_field(spath, lineno, "No. Points", value)
        elif k not in ("command", "option"):
            if k in hdr:
                raise RawError(f"{spath}: header line {lineno}: "
                               f"{key.strip()} given twice")
            hdr[k] = value.strip()

    missing = [name for name, ok in (
        ("Plotname", "plotname" in hdr), ("Flags", "flags" in hdr),
        ("No. Variables", nvars is not None),
        ("No. Points", npoints is not None),
        ("Variables", in_vars)) if not ok]
    if missing:
        raise RawError(f"{spath}: header has no {', '.join(missing)} "
                       f"line(s)")
    if nvars == 0:
        raise RawError(f"{spath}: No. Variables is 0")
    if len(variables) != nvars:
        raise RawError(f"{spath}: header lists {len(variables)} "
                       f"variables but No. Variables is {nvars}")

    flags = hdr["flags"]
    words = flags.lower().split()
    unknown = [w for w in words if w not in _KNOWN_FLAGS]
    kinds = [w for w in words if w in ("real", "complex")]
    both_pads = "padded" in words and "unpadded" in words
    if unknown or len(kinds) != 1 or both_pads:
        raise RawError(f"{spath}: unknown or inconsistent Flags: "
                       f"{flags!r} "
                       f"(known: real or complex, optionally padded or "
                       f"unpadded)")
    is_complex = kinds[0] == "complex"
    width = 16 if is_complex else 8
    nbytes = npoints * nvars * width

    buf = f.read(nbytes)
    if len(buf) < nbytes:
        raise RawError(f"{spath}: truncated raw file: plot "
                       f"{hdr['plotname']!r} needs {nbytes} data bytes "
                       f"({npoints} points x {nvars} vectors x {width}) "
                       f"but only {len(buf)} follow the header")
    # Anything after a plot must be the start of another plot. A plot that
    # is short of bytes but followed by another plot would otherwise be read
    # with part of the next header as data.
    mark = f.tell()
    tail = f.read(6)
    f.seek(mark)
    if tail and not b"Title:".startswith(tail):
        raise RawError(f"{spath}: plot {hdr['plotname']!r} is incomplete "
                       f"or its header is wrong: the bytes after its "
                       f"{nbytes} data bytes do not start a new plot")

    dtype = np.dtype("<c16") if is_complex else np.dtype("<f8")
    data = np.frombuffer(buf, dtype=dtype).reshape(npoints, nvars).T
    data = np.ascontiguousarray(data, dtype=np.complex128 if is_complex
                                else np.float64)
    return Raw(title=hdr.get("title", ""), plotname=hdr["plotname"],
               flags=flags, variables=variables, points=npoints, data=data,
               path=spath)
