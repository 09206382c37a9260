# Built files for the tests

import pytest

from bierail.tables import build as tables


def gmid_tables(root):
    """build/gmid from make tables, with a table for every device and corner."""
    folder = root / "build/gmid"
    missing = [tables.path(folder, device, corner).name for corner in tables.CORNERS for device in tables.DEVICES
               if not tables.path(folder, device, corner).is_file()]
    if missing:
        pytest.fail(f"{folder} lacks {', '.join(missing)}: run make tables", pytrace=False)
    return folder


def extracted_netlist(root, cell):
    """build/extracted/CELL.spice from make extract, no older than the layout it came from."""
    path, gds = root / f"build/extracted/{cell}.spice", root / f"build/gds/{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: run make extract, which draws the layouts and extracts them", pytrace=False)
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract", pytrace=False)
    if path.stat().st_mtime < gds.stat().st_mtime:
        pytest.fail(f"{path} is older than {gds}: run make extract", pytrace=False)
    print(f"reading {path} from make extract")
    return path
