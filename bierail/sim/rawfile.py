# ngspice rawfile reader

import re
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def _name(word):
    """Lower-case name, with ngspice's i() or v() taken off a device quantity such as @n.x1.n1[ids]."""
    word = word.lower()
    match = re.fullmatch(r"[iv]\((@.*)\)", word)
    return match.group(1) if match else word


def read(path):
    """Every plot of a binary rawfile of real data, as a list of {lower-case name: array}."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: ngspice wrote no rawfile")
    data = path.read_bytes()
    plots, position = [], 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            break
        lines = data[position:marker].decode(errors="replace").splitlines()
        try:
            if any(line.startswith("Flags:") and "complex" in line for line in lines):
                raise RawError(f"{path}: complex data is not read here")
            count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
            points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
            start = lines.index("Variables:") + 1
            names = [_name(lines[start + i].split()[1]) for i in range(count)]
        except (StopIteration, ValueError, IndexError) as error:
            raise RawError(f"{path}: unreadable rawfile header ({error!r})") from error
        begin = marker + len(b"Binary:\n")
        end = begin + 8 * count * points
        if end > len(data):
            raise RawError(f"{path}: rawfile cut short")
        values = np.frombuffer(data[begin:end], dtype="<f8").reshape(points, count)
        plots.append({name: values[:, i] for i, name in enumerate(names)})
        position = end
    if not plots:
        raise RawError(f"{path}: not a binary rawfile")
    return plots
