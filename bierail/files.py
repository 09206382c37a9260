# Atomic file writes

import os
from pathlib import Path


def partial(path):
    """A temporary name beside path, unique to this process."""
    path = Path(path)
    return path.with_name(f".{path.name}.{os.getpid()}.partial")


def write_text(path, text):
    """Write text under a temporary name beside path and rename it into place once complete."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = partial(path)
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
    return path
