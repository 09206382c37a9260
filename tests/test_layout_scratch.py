# KLayout runs in folders of their own

import io
import os
from pathlib import Path

from bierail import layout


class _Process:
    """Stands in for KLayout: notes its temporary folder and writes the drawing."""
    def __init__(self, command, env, **options):
        self.env = env
        self.returncode = 0
        self.stdout = io.StringIO("drawn\n")
        seen.append((env["TMPDIR"], os.path.isdir(env["TMPDIR"])))
        drawn = Path(next(word.split("=", 1)[1] for word in command if word.startswith("gds=")))
        drawn.write_bytes(b"gds")

    def kill(self):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False


seen = []


def test_each_klayout_run_gets_its_own_temporary_folder(monkeypatch, tmp_path):
    print("two runs: each TMPDIR exists while KLayout runs, differs from the other's and is gone afterwards")
    monkeypatch.setattr(layout.subprocess, "Popen", _Process)
    monkeypatch.setattr(layout, "environment", lambda: dict(os.environ))
    seen.clear()
    for name in ("one", "two"):
        drawn = tmp_path / f"{name}.gds"
        layout._run(name, Path("generator.py"), tmp_path / "netlist.spice", drawn, drawn)
    (first, existed_first), (second, existed_second) = seen
    assert existed_first and existed_second and first != second
    assert not os.path.exists(first) and not os.path.exists(second)
