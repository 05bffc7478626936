from __future__ import annotations

import os
from dataclasses import dataclass

import numpy


class RawError(Exception):
    pass


@dataclass
class Plot:
    title: str
    plotname: str
    flags: str
    names: list[str]
    data: numpy.ndarray
    path: str = ""
    index: int = 0

    def __post_init__(self) -> None:
        if self.data.ndim != 2 or self.data.shape[1] != len(self.names):
            raise RawError(
                f"{self.path}: plot {self.index}: data shape {self.data.shape} "
                f"does not match {len(self.names)} variables"
            )

    def _columns(self, name: str) -> list[int]:
        wanted = name.strip().lower()
        lowered = [known.lower() for known in self.names]
        found = [column for column, known in enumerate(lowered) if known == wanted]
        if not found and "(" not in wanted:
            voltage = f"v({wanted})"
            found = [column for column, known in enumerate(lowered) if known == voltage]
        return found

    def __getitem__(self, name: str) -> numpy.ndarray:
        found = self._columns(name)
        if not found:
            raise RawError(
                f"{self.path}: plot {self.index}: no variable {name!r}, "
                f"the plot holds {', '.join(self.names)}"
            )
        if len(found) > 1:
            # ngspice writes a vector once per mention on the write line, so
            # refuse to pick one of the copies.
            raise RawError(
                f"{self.path}: plot {self.index}: variable {name!r} appears "
                f"{len(found)} times, the plot holds {', '.join(self.names)}"
            )
        return self.data[:, found[0]]

    def __contains__(self, name: object) -> bool:
        return isinstance(name, str) and bool(self._columns(name))


_SINGLE_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points", "dimensions")
_REPEATED_KEYS = ("command", "option")
_VARIABLE_ATTRIBUTES = ("min", "max", "color", "grid", "plot", "dims")


class _Reader:
    def __init__(self, path: str, content: bytes) -> None:
        self.path = path
        self.content = content
        self.position = 0
        self.index = 0

    def fail(self, message: str) -> RawError:
        return RawError(f"{self.path}: plot {self.index}: {message}")

    def line(self) -> str:
        end = self.content.find(b"\n", self.position)
        if end < 0:
            raise self.fail("file ends inside the header, before its Binary: line")
        raw = self.content[self.position:end]
        self.position = end + 1
        try:
            text = raw.decode("ascii")
        except UnicodeDecodeError:
            raise self.fail(f"header line {raw[:60]!r} is not text") from None
        return text.removesuffix("\r")

    def count(self, header: dict[str, str], key: str) -> int:
        if key not in header:
            raise self.fail(f"header has no {key.title()}: line")
        text = header[key].strip()
        if not text.isdigit():
            raise self.fail(f"{key.title()}: {header[key]!r} is not a whole number")
        return int(text)

    def variables(self, total: int) -> tuple[list[str], str]:
        names: list[str] = []
        while True:
            text = self.line()
            if text in ("Binary:", "Values:"):
                if len(names) != total:
                    raise self.fail(
                        f"variable table has {len(names)} entries but No. Variables is {total}"
                    )
                return names, text
            if len(names) == total:
                raise self.fail(
                    f"variable table has more than the {total} entries No. Variables gives, "
                    f"next line {text!r}"
                )
            fields = text.split()
            if not text.startswith("\t") or len(fields) < 3 or fields[0] != str(len(names)):
                raise self.fail(f"malformed variable line {text!r}, expected index {len(names)}")
            for attribute in fields[3:]:
                key, equals, value = attribute.partition("=")
                if not equals or not value or key.lower() not in _VARIABLE_ATTRIBUTES:
                    raise self.fail(f"variable line {text!r} has unknown field {attribute!r}")
            names.append(fields[1])

    def plot(self) -> Plot:
        header: dict[str, str] = {}
        first = True
        while True:
            text = self.line()
            if text == "Variables:":
                break
            key, colon, value = text.partition(":")
            key = key.lower()
            if first and (key != "title" or not colon):
                raise self.fail(f"plot starts with {text[:60]!r} rather than a Title: line")
            first = False
            if not colon or (key not in _SINGLE_KEYS and key not in _REPEATED_KEYS):
                raise self.fail(f"unknown header line {text!r}")
            if key in _SINGLE_KEYS:
                if key in header:
                    raise self.fail(f"header repeats its {key.title()}: line")
                header[key] = value.strip()
        for key in ("title", "plotname", "flags"):
            if key not in header:
                raise self.fail(f"header has no {key.title()}: line")
        total = self.count(header, "no. variables")
        points = self.count(header, "no. points")
        if total < 1:
            raise self.fail("No. Variables is 0")
        names, section = self.variables(total)
        if section == "Values:":
            raise self.fail(
                "ASCII raw file (Values:), the decks must write binary raw files "
                "(leave filetype unset or set filetype=binary)"
            )

        flags = header["flags"]
        words = flags.lower().split()
        if "unpadded" in words:
            raise self.fail("unpadded raw file, the decks must not set nopadding")
        if not words or any(word not in ("real", "complex", "padded") for word in words):
            raise self.fail(f"unknown Flags: {flags!r}")
        if ("real" in words) == ("complex" in words):
            raise self.fail(f"Flags: {flags!r} must name exactly one of real and complex")
        dtype = numpy.dtype("<c16" if "complex" in words else "<f8")

        size = points * total * dtype.itemsize
        available = len(self.content) - self.position
        if available < size:
            raise self.fail(
                f"data truncated, header gives {points} points of {total} variables "
                f"({size} bytes) but {available} bytes remain"
            )
        data = numpy.frombuffer(
            self.content, dtype=dtype, count=points * total, offset=self.position
        ).reshape(points, total)
        self.position += size
        return Plot(
            title=header["title"],
            plotname=header["plotname"],
            flags=flags,
            names=names,
            data=data.astype(numpy.complex128 if "complex" in words else numpy.float64, copy=False),
            path=self.path,
            index=self.index,
        )


def read(path: str | os.PathLike[str]) -> list[Plot]:
    name = os.fspath(path)
    try:
        with open(name, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise RawError(f"{name}: plot 0: cannot read raw file ({error.strerror})") from None
    reader = _Reader(name, content)
    if not content:
        raise reader.fail("raw file is empty, it holds no plots")
    plots = []
    while reader.position < len(content):
        plots.append(reader.plot())
        reader.index += 1
    return plots
