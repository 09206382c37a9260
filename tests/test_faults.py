# Planted fault patches

import subprocess
import tomllib

import pytest


def _faults(root):
    return [fault for fault in tomllib.loads((root / "signoff/canrx.toml").read_text()).get("fault", [])
            if "patch" in fault]


def test_every_patch_is_listed(root):
    listed = {fault["patch"] for fault in _faults(root)}
    assert listed == {f"tests/faults/{path.name}" for path in (root / "tests/faults").glob("*.patch")}


@pytest.mark.parametrize("name", ["open_divider_resistor", "missing_guard_ring", "tables_without_temperature",
                                  "halved_nmos_pair", "missing_nmos_pair_ring", "reversed_latch_feedback"])
def test_patch_applies_to_the_tree(root, name):
    # a patch that no longer applies fails signoff's faults check for the wrong reason
    path = root / f"tests/faults/{name}.patch"
    assert "deliberate test bug" in path.read_text().splitlines()[0].lower()
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
