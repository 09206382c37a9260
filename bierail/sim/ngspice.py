# ngspice batch runs

import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import kit

RES_LIB = {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"}
DIO_LIB = {"ss": "dio_ss", "ff": "dio_ff"}

# A deck that loops over points echoes a line starting with MARKER before each point's analyses, so that a
# failure can name its point.
MARKER = "point:"

# A guard against a hung ngspice, not a limit on any run: CI itself stops after an hour, so a run that passes CI
# never comes near it. Runs are bounded by ngspice's own iteration counts.
HANG_GUARD_S = 3600

ANALYSES = ("op", "dc", "ac", "tran", "noise", "tf", "sens", "disto", "pz", "sp", "pss")
LOOPS = ("foreach", "while", "repeat", "dowhile")

# ngspice's own words for an analysis that stopped
ABORTED = re.compile(r"simulation\(s\) aborted|simulation interrupted|timestep too small|doAnalyses:|"
                     r"transient op failed|operating point could not be simulated", re.I)


class SimulationError(Exception):
    pass


def header(corner, mismatch=False):
    """Model lines for one corner of the specification."""
    res = RES_LIB[corner.res] + ("_mismatch" if mismatch else "")
    mos = f"mos_{corner.process}" + ("_mismatch" if mismatch else "")
    dio = DIO_LIB.get(corner.process, "dio_tt")
    return "\n".join([f".lib cornerMOShv.lib {mos}", f".lib cornerRES.lib {res}", f".lib cornerDIO.lib {dio}",
                      f".temp {corner.temp:g}"])


def run(deck, folder, kit_name="ihp-sg13g2", seed=1, limit_s=HANG_GUARD_S, files=None):
    """Run one deck in its own folder on one thread and return the figures it printed.

    files maps further file names in the folder to their text, for the deck to include. A run fails if ngspice
    stopped an analysis or reached an operating point only through its last resorts; see failure().
    """
    # find the kit and ngspice before the folder of an earlier run is cleared
    init = kit.spiceinit(kit_name).read_text()
    for tool in ("ngspice", "stdbuf"):
        if not shutil.which(tool):
            raise SimulationError(f"{tool} is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init + f"\nset num_threads=1\nset rndseed={seed}\n")

    # rndseed in .spiceinit leaves the mismatch draws free, so the seed goes into the deck as well
    title, _, rest = deck.partition("\n")
    text = f"{title}\n.option seed={seed}\n{rest}"
    (folder / "deck.sp").write_text(text)
    for name, body in (files or {}).items():
        (folder / name).write_text(body)

    # Line buffering on both streams into one file keeps ngspice's notes on stderr in order with the
    # deck's echoes on stdout, so that a failure can be placed at its point.
    environment = dict(os.environ, PDK=kit_name, OMP_NUM_THREADS="1")
    command = ["stdbuf", "-oL", "-eL", "ngspice", "-b", "deck.sp"]
    try:
        with open(folder / "run.out", "w") as stream:
            result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=limit_s)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{folder}: ngspice ran past {limit_s} s") from error
    log = read_log(folder)
    found = failure(log, text)
    if found:
        raise SimulationError(f"{folder}: {found}")
    if result.returncode != 0 or re.search(r"^\s*Error|error on line|could not find", log, re.M | re.I):
        raise SimulationError(f"{folder}: ngspice failed (exit {result.returncode}):\n{log[-2000:]}")
    return figures(log)


def read_log(folder):
    """The log of a run, which must be text and show that ngspice read the circuit."""
    path = Path(folder) / "run.out"
    try:
        log = path.read_text()
    except FileNotFoundError:
        raise SimulationError(f"{folder}: ngspice left no log") from None
    except UnicodeDecodeError as error:
        raise SimulationError(f"{folder}: the log is not text ({error})") from None
    if "\0" in log or not re.search(r"^Circuit: ", log, re.M):
        raise SimulationError(f"{folder}: the log shows no circuit read by ngspice:\n{log[-2000:]}")
    return log


def analysis_lines(deck):
    """The deck's analysis commands in order, and whether any of them sits in a loop."""
    lines, looped, depth, control = [], False, 0, False
    for line in deck.splitlines():
        words = line.split()
        if not words:
            continue
        word = words[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control and word in LOOPS:
            depth += 1
        elif control and word == "end":
            depth = max(depth - 1, 0)
        elif (control and word in ANALYSES) or (not control and word.lstrip(".") in ANALYSES and word[0] == "."):
            lines.append(line.strip())
            looped = looped or depth > 0
    return lines, looped


def _place(marker, count, deck):
    """The point of a failure: the last marker the deck echoed, or else the analysis that was running."""
    if marker:
        return f"point '{marker}'"
    lines, looped = analysis_lines(deck)
    if not looped and 0 < count <= len(lines):
        return f"analysis '{lines[count - 1]}'"
    if not looped and len(lines) == 1:
        return f"analysis '{lines[0]}'"
    return f"analysis {count} of the run (the deck's analyses: {'; '.join(lines) or 'none'})"


def failure(log, deck):
    """What went wrong in a run and where, or None for a clean log.

    A run fails where ngspice fell back to a transient operating point, where gmin stepping and source stepping
    both failed for one solve, and where an analysis was aborted.
    """
    marker, count, gmin_failed, found = None, 0, False, {}
    for line in log.splitlines():
        line = line.strip()
        what = None
        if line.startswith(MARKER):
            marker = line[len(MARKER):].strip()
        elif line.startswith("Doing analysis at TEMP"):
            count += 1
            gmin_failed = False
        elif re.search(r"gmin stepping failed", line, re.I):
            gmin_failed = True
        elif re.search(r"stepping completed", line, re.I):
            gmin_failed = False
        elif re.search(r"source stepping failed", line, re.I):
            what = ("stepping", "gmin and source stepping both failed") if gmin_failed else None
            gmin_failed = False
        elif "Transient op started" in line:
            what = ("fallback", "ngspice fell back to a transient operating point")
        elif ABORTED.search(line):
            what = ("aborted", f"ngspice aborted the analysis ({line})")
        if what:
            found.setdefault((marker, count), {}).setdefault(*what)
    if not found:
        return None

    # first failed point, each kind once
    (marker, count), kinds = next(iter(found.items()))
    text = f"{', then '.join(kinds.values())} at {_place(marker, count, deck)}"
    if len(found) > 1:
        text += f"; {len(found) - 1} more points or analyses failed after it"
    return text


def figures(text):
    found = {}
    for name, value in re.findall(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)(?:\s|$)", text, re.M):
        found.setdefault(name.lower(), []).append(float(value))
    return found
