"""Reader for ngspice raw files (binary and ascii)."""
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    variables: dict = field(default_factory=dict)

    def __getitem__(self, key):
        try:
            return self.variables[key.lower()]
        except KeyError:
            raise RawError(f"no vector {key!r} in plot {self.name!r}; have {sorted(self.variables)}") from None

    @property
    def complex(self):
        return "complex" in self.flags


def _header(lines_iter, path):
    info = {}
    names = []
    for line in lines_iter:
        text = line.decode("latin-1").rstrip("\r\n")
        if text.startswith("Binary:") or text.startswith("Values:"):
            return info, names, text.split(":")[0]
        if text.startswith("Variables:"):
            count = int(info.get("no. variables", "0"))
            for _ in range(count):
                fields = next(lines_iter).decode("latin-1").split()
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if ":" in text:
            key, value = text.split(":", 1)
            info[key.strip().lower()] = value.strip()
    raise RawError(f"{path}: header has no Binary: or Values: section")


def read_raw_plots(path):
    """All plots of a raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data:
        raise RawError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
        if position >= len(data):
            break
        if not data.startswith(b"Title:", position):
            raise RawError(f"{path}: expected 'Title:' at byte {position}")

        def lines():
            nonlocal position
            while True:
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: header cut off")
                line = data[position:end + 1]
                position = end + 1
                yield line

        info, names, kind = _header(lines(), path)
        try:
            count = int(info["no. variables"])
            points = int(info["no. points"])
        except (KeyError, ValueError):
            raise RawError(f"{path}: header lacks variable or point count") from None
        if count != len(names) or count == 0:
            raise RawError(f"{path}: {len(names)} variables listed, header says {count}")
        flags = info.get("flags", "real").lower()
        width = 2 if "complex" in flags else 1

        if kind == "Binary":
            size = points * count * width * 8
            block = data[position:position + size]
            if len(block) < size:
                raise RawError(f"{path}: truncated, {len(block)} of {size} data bytes")
            values = np.frombuffer(block, dtype="<f8").reshape(points, count * width)
            position += size
            if width == 2:
                values = values[:, 0::2] + 1j * values[:, 1::2]
        else:
            values = np.empty((points, count), dtype=complex if width == 2 else float)
            tokens = []
            needed = points * (count + 1)
            while len(tokens) < needed:
                end = data.find(b"\n", position)
                if end < 0:
                    end = len(data)
                line = data[position:end].decode("latin-1").strip()
                position = end + 1
                if line.startswith("Title:") or (not line and position >= len(data)):
                    raise RawError(f"{path}: truncated ascii values")
                if line:
                    tokens.extend(line.split())
            for point in range(points):
                row = tokens[point * (count + 1):(point + 1) * (count + 1)]
                if int(row[0]) != point:
                    raise RawError(f"{path}: garbled ascii values at point {point}")
                for index, token in enumerate(row[1:]):
                    if width == 2:
                        real, imag = token.split(",")
                        values[point, index] = complex(float(real), float(imag))
                    else:
                        values[point, index] = float(token)

        if not np.all(np.isfinite(values)):
            raise RawError(f"{path}: non-finite values in plot {info.get('plotname')!r}")
        plot = Plot(info.get("title", ""), info.get("plotname", ""), flags)
        for index, name in enumerate(names):
            plot.variables[name] = values[:, index].copy()
        plots.append(plot)

    if not plots:
        raise RawError(f"{path}: no plot found")
    return plots


def read_raw(path, plot=0):
    """One plot of a raw file as a Plot (index into file order)."""
    plots = read_raw_plots(path)
    try:
        return plots[plot]
    except IndexError:
        raise RawError(f"{path}: has {len(plots)} plots, asked for {plot}") from None
