# Slow-crossing edge count

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import threshold

CROSSINGS = 6
DATA = "crossing.dat"
COLUMNS = ("time", "v(d)", "v(rxd)", "v(dom)", "v(domb)", "v(vdd)")
FIGURES = ("dom_edges", "rec_edges")
LINE = re.compile(r"^crossing: (dominant|recessive) (\S+) mV/us, threshold (\S+) mV, from (\S+) s, slow (\S+) s "
                  r"to (\S+) s, until (\S+) s$")


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Crossing:
    sense: str        # dominant or recessive
    rate: float       # mV/us
    threshold: float  # mV, the DC branch end
    begin: float      # s, start of the approach
    slow: float       # s, start of the slow ramp
    slow_end: float
    end: float        # s, start of the next approach


def crossings(log):
    """The crossings that the deck echoed, in order."""
    found = []
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith("crossing:"):
            continue
        match = LINE.match(line)
        if not match:
            raise CrossingError(f"unreadable crossing line: {line!r}")
        try:
            numbers = [float(value) for value in match.groups()[1:]]
        except ValueError:
            raise CrossingError(f"unreadable crossing line: {line!r}") from None
        found.append(Crossing(match.group(1), *numbers))
    return found


def read_data(path):
    """Columns of the deck's wrdata file by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except (FileNotFoundError, UnicodeDecodeError) as error:
        raise CrossingError(f"{path}: cannot read ({error})") from None
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise CrossingError(f"{path}: the header is not {' '.join(COLUMNS)}")
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise CrossingError(f"{path}: unreadable number ({error})") from None
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] != len(COLUMNS):
        raise CrossingError(f"{path}: expected rows of {len(COLUMNS)} numbers")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values[:, 0]) <= 0):
        raise CrossingError(f"{path}: times that do not rise, or a value that is not finite")
    return dict(zip(COLUMNS, values.T))


def edges(time, rxd, half):
    """Times of RXD's crossings of half the supply, each at the first sample past it."""
    high = rxd >= half
    changed = np.nonzero(high[1:] != high[:-1])[0] + 1
    return time[changed]


def count(crossing, edge_times, data, half):
    """RXD's edges from the crossing's approach to the next one, and the differential in mV at the first. A
    crossing counts 0 where RXD starts it in the wrong state (low before the dominant one, high before the
    recessive one) or first switches before the slow ramp, because it was then not a slow crossing from its
    state."""
    start = float(np.interp(crossing.begin, data["time"], data["v(rxd)"]))
    if (start >= half) != (crossing.sense == "dominant"):
        return 0, None, "RXD starts in the wrong state"
    inside = edge_times[(edge_times >= crossing.begin) & (edge_times < crossing.end)]
    if len(inside) == 0:
        return 0, None, "no edge"
    at = 1000 * float(np.interp(inside[0], data["time"], data["v(d)"]))
    if inside[0] < crossing.slow:
        return 0, at, f"first edge at {at:.3f} mV, before the slow ramp"
    return len(inside), at, f"first edge at {at:.3f} mV"


def steering_excursion(data):
    """Largest excursion in mV of DOM or DOMB past either rail."""
    supply = data["v(vdd)"]
    past = [data[name] - supply for name in ("v(dom)", "v(domb)")] + [-data[name] for name in ("v(dom)", "v(domb)")]
    return 1000 * max(0.0, float(np.max(past)))


def measure(log, data):
    """Lines with each crossing's edges, in the deck's order, and the steering nodes' excursion."""
    found = crossings(log)
    if len(found) != CROSSINGS:
        raise CrossingError(f"the log holds {len(found)} crossings, {CROSSINGS} expected")
    if data["time"][-1] < found[-1].end * (1 - 1e-6):
        raise CrossingError(f"the data end at {data['time'][-1]:.4g} s, before the last crossing ends at "
                            f"{found[-1].end:.4g} s")
    half = data["v(vdd)"][0] / 2
    edge_times = edges(data["time"], data["v(rxd)"], half)
    lines = []
    for crossing in found:
        number, _, words = count(crossing, edge_times, data, half)
        name = "dom_edges" if crossing.sense == "dominant" else "rec_edges"
        lines.append(f"crossing: {crossing.sense} at {crossing.rate:g} mV/us through {crossing.threshold:.1f} mV, "
                     f"{words}")
        lines.append(f"{name} = {number}")
    lines.append(f"steer_over_mv = {steering_excursion(data):.2f}")
    return lines


def check(folder):
    """Lines to print for the run in folder; where ngspice fell back or the curve restarted past what is
    accepted, the reason and every figure at 0."""
    log, deck = threshold.read_run(folder, CrossingError)
    found, count_ = threshold.problems(log, deck)
    lines = [] if count_ is None else [f"curve_solves = {count_}"]
    if found:
        return lines + [f"crossing: failed, {reason}" for reason in found] + [f"{name} = 0" for name in FIGURES]
    if not crossings(log):
        return lines + ["crossing: failed, the curve has no branch ends, so no crossing ran"] + \
            [f"{name} = 0" for name in FIGURES]
    return lines + measure(log, read_data(Path(folder) / DATA))


def main():
    return threshold.post(check, CrossingError, "crossing")


if __name__ == "__main__":
    sys.exit(main())
