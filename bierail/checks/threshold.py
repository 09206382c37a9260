# Threshold bench log check

import os
import re
import sys
from pathlib import Path

from ..sim import ngspice

CURVE = "hysteresis curve"
FIGURES = ("vth_dom_mv", "vth_rec_mv", "hyst_mv")

# A solve from zero opens with the first stepping method that ngspice tries; a method that fails hands the same
# solve on to the next one.
OPENS = re.compile(r"^Note: Starting (?:dynamic gmin|true gmin|spice3 gmin|source) stepping")
HANDS_ON = re.compile(r"^Warning: .*stepping failed")

# The curve's first point is solved from zero. Each point has one solution, so a restart lands where continuation
# would have, and one restart is accepted where the curve turns off each branch.
CURVE_SOLVES = 3


class ThresholdError(Exception):
    pass


def sections(log):
    """(point, lines) for each point that the deck echoed, in the order of the log."""
    found = []
    for line in log.splitlines():
        line = line.strip()
        if line.startswith(ngspice.MARKER):
            found.append((line[len(ngspice.MARKER):].strip(), []))
        elif found:
            found[-1][1].append(line)
    return found


def solves(lines):
    """How many times ngspice solved from zero in these lines."""
    count, handed = 0, False
    for line in lines:
        if OPENS.match(line):
            count += 0 if handed else 1
            handed = False
        elif HANDS_ON.match(line):
            handed = True
    return count


def problems(log, deck):
    """What keeps the run's figures from standing, or an empty list, and the curve's count of solves from zero."""
    found = []
    failure = ngspice.failure(log, deck)
    if failure:
        found.append(failure)
    curves = [lines for point, lines in sections(log) if point.startswith(CURVE)]
    if len(curves) != 1:
        found.append(f"the log holds {len(curves)} hysteresis curves, one expected")
        return found, None
    count = solves(curves[0])
    if count > CURVE_SOLVES:
        found.append(f"ngspice solved the hysteresis curve from zero {count} times, at most {CURVE_SOLVES} accepted")
    return found, count


def read_run(folder, error=ThresholdError):
    """The log and deck of the signoff run in folder, each raising error where it cannot be read."""
    folder = Path(folder)
    texts = []
    for name in ("run.log", "run.sp"):
        try:
            texts.append((folder / name).read_text())
        except (FileNotFoundError, UnicodeDecodeError) as cause:
            raise error(f"{folder / name}: cannot read ({cause})") from None
    log, deck = texts
    if not re.search(r"^Circuit: ", log, re.M):
        raise error(f"{folder / 'run.log'}: the log shows no circuit read by ngspice")
    return log, deck


def check(folder):
    """Lines to print for the run in folder: the count of solves, and where the run fails, why and 0 for each
    figure of the deck."""
    log, deck = read_run(folder)
    found, count = problems(log, deck)
    lines = [] if count is None else [f"curve_solves = {count}"]
    if not found:
        return lines + ["threshold: the log shows no fallback and no restart past those accepted"]
    return lines + [f"threshold: failed, {reason}" for reason in found] + [f"{name} = 0" for name in FIGURES]


def post(check, error, bench):
    """A post script's exit status: the check's lines for the run in $SIGNOFF_DIR on stdout, or its error on
    stderr and 1."""
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise error("SIGNOFF_DIR is not set, so there is no run to read")
        lines = check(folder)
    except error as cause:
        print(f"{bench}: {cause}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main():
    return post(check, ThresholdError, "threshold")


if __name__ == "__main__":
    sys.exit(main())
