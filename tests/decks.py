# Case decks for the tests

import re
from pathlib import Path

from bierail.sim import ngspice

CASES = Path(__file__).resolve().parent / "cases"


def deck(case, corner, mismatch=False, **values):
    """tests/cases/CASE with the corner's model lines after its title line and each {KEY} filled in from values.

    A value may be a list of lines. A key the deck lacks, or a {KEY} left unfilled, fails the test. With corner
    None the deck keeps its own model lines.
    """
    text = (CASES / case).read_text()
    for key, value in values.items():
        token = "{" + key.upper() + "}"
        assert token in text, f"{case}: no {token} to fill"
        text = text.replace(token, "\n".join(value) if isinstance(value, list) else str(value))
    left = sorted(set(re.findall(r"\{[A-Z_0-9]+\}", text)))
    assert not left, f"{case}: {', '.join(left)} not filled"
    if corner is None:
        return text
    title, _, body = text.partition("\n")
    return "\n".join([title, ngspice.header(corner, mismatch), body])
