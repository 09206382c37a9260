# Threshold bench and ramp runs for the tests

from bierail.checks import crossing as crossing_check
from bierail.checks import threshold
from bierail.sim import ngspice

CELLS = ("canrx_divider", "canrx_bias", "canrx_input_stage", "canrx_latch", "canrx_output")


def deck(root, corner, vcm, text, latch=None, mismatch=False, params="", output=None):
    """A deck at a corner and common mode on the schematic netlists, with the latch and output from tests/cases if
    named."""
    title, _, body = text.partition("\n")
    paths = [root / "cells" / f"{cell}.spice" for cell in CELLS]
    if latch:
        paths[CELLS.index("canrx_latch")] = root / "tests/cases" / latch
    if output:
        paths[CELLS.index("canrx_output")] = root / "tests/cases" / output
    return "\n".join([title, ngspice.header(corner, mismatch), f".param vdd={corner.vdd:g} vcm={vcm:g} {params}",
                      *(f".include {path}" for path in paths), body])


def bench(root, corner, vcm, folder, latch=None, seed=None, output=None):
    """Figures and log of benches/threshold.sp; a seed draws the kit's mismatch."""
    text = (root / "benches/threshold.sp").read_text()
    print(f"benches/threshold.sp at {corner.name}, {vcm:g} V" + (f", latch {latch}" if latch else "")
          + (f", output {output}" if output else "") + (f", mismatch seed {seed}" if seed else ""))
    found = ngspice.run(deck(root, corner, vcm, text, latch, seed is not None, output=output), folder, seed=seed or 1)
    return found, (folder / "run.out").read_text()


def ramp(root, corner, vcm, dom_mv, rec_mv, folder, seed=None):
    """The differential at RXD's edges on slow ramps through the two thresholds that the bench found."""
    text = (root / "tests/cases/threshold_ramp.sp").read_text()
    print(f"ramps through {dom_mv:.2f} mV (10 mV/us) and {rec_mv:.2f} mV (2.5 mV/us) at {corner.name}, {vcm:g} V"
          + (f", mismatch seed {seed}" if seed else ""))
    params = f"dom_mv={dom_mv:.4f} rec_mv={rec_mv:.4f}"
    return ngspice.run(deck(root, corner, vcm, text, None, seed is not None, params), folder, seed=seed or 1)


def crossings(root, corner, vcm, folder, latch=None, output=None):
    """Each crossing's edges and the steering nodes' excursion from benches/crossing.sp, with the log check's
    findings."""
    text = (root / "benches/crossing.sp").read_text()
    print(f"benches/crossing.sp at {corner.name}, {vcm:g} V" + (f", latch {latch}" if latch else "")
          + (f", output {output}" if output else ""))
    ngspice.run(deck(root, corner, vcm, text, latch, output=output), folder)
    log, sent = (folder / "run.out").read_text(), (folder / "deck.sp").read_text()
    problems, _ = threshold.problems(log, sent)
    lines = crossing_check.measure(log, crossing_check.read_data(folder / crossing_check.DATA))
    print("\n".join(f"  {line}" for line in lines))
    return ngspice.figures("\n".join(lines)), problems


def single(found, name):
    """The one value that a run printed under name."""
    values = found.get(name, [])
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]
