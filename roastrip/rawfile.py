# ============================================================================
# rawfile.py   reader for ngspice raw files
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import numpy


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    name: str
    vectors: dict

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawFileError(f"the plot '{self.name}' has no vector {name}") from None


def read(path):
    """The plots of a raw file, in order; vector names are kept in lower case."""
    data = Path(path).read_bytes()
    plots, position = [], 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path} holds no plot")
    return plots


def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path} ends inside a header")
        line = data[position:end].decode(errors="replace")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode(errors="replace").split()
                position = end + 1
                if len(words) < 3:
                    raise RawFileError(f"{path} has a garbled variable line")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
        elif key:
            header[key] = value.strip()
    points = _count(header, "no. points", path)
    flags = header.get("flags", "real").lower()
    width = 2 if "complex" in flags else 1
    if key == "values":
        raise RawFileError(f"{path} is an ASCII raw file; write it in binary")
    size = points * len(names) * width * 8
    if position + size > len(data):
        raise RawFileError(f"{path} is cut short: {points} points of {len(names)} vectors need {size} bytes")
    block = numpy.frombuffer(data, dtype="<f8", count=points * len(names) * width, offset=position)
    block = block.reshape(points, len(names), width)
    values = block[:, :, 0] if width == 1 else block[:, :, 0] + 1j * block[:, :, 1]
    vectors = {name: values[:, index].copy() for index, name in enumerate(names)}
    return Plot(header.get("plotname", ""), vectors), position + size


def _count(header, key, path):
    text = header.get(key)
    if text is None or not re.fullmatch(r"\d+", text):
        raise RawFileError(f"{path} has no valid '{key}' line")
    return int(text)
