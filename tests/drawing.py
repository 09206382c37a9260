# Layout runs for the tests

import os
import subprocess
import sys


def draw(root, cell, netlists, out):
    """bierail layout of one cell from a folder of netlists, its output echoed for the test log."""
    env = dict(os.environ, PYTHONPATH=str(root))
    result = subprocess.run([sys.executable, "-m", "bierail.cli", "layout", cell, "--netlists", str(netlists),
                             "--out", str(out)], cwd=root, env=env, capture_output=True, text=True)
    print(result.stdout[-3000:], result.stderr[-3000:])
    return result
