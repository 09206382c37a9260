# Table writer that stalls

import sys
import time
from pathlib import Path

import numpy as np

from bierail.tables import build as tables


class Stalled:
    """An array that marks the file argv[2] when the writer asks for it, and then never comes."""

    def __array__(self, dtype=None, copy=None):
        Path(sys.argv[2]).write_text("writing")
        time.sleep(600)


tables.write(sys.argv[1], "sg13_hv_nmos", "tt", "ihp-sg13g2", {"vgs": np.zeros(1000), "vth": Stalled()})
