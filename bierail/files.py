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


class OutputError(Exception):
    pass


def check_folder(folder):
    """Refuse an output folder that cannot be written, before any work goes into it. A folder not made yet is
    judged by the nearest one above it that exists, which is left as it is."""
    existing = Path(folder).absolute()
    while not existing.exists() and existing != existing.parent:
        existing = existing.parent
    if not existing.is_dir():
        raise OutputError(f"{folder}: cannot make the output folder, {existing} is not a folder")

    # Probe with a real file, because root passes an access() check on a read-only folder.
    probe = partial(existing / "write-probe")
    try:
        probe.write_text("")
    except OSError as error:
        if existing != Path(folder).absolute():
            raise OutputError(f"{folder}: the output folder cannot be made in {existing} ({error.strerror})") from None
        raise OutputError(f"{folder}: the output folder is not writable ({error.strerror})") from None
    probe.unlink()
    return folder
