# Netlists from a sign-off run

import json
import re
import shutil
from pathlib import Path


class ReportError(Exception):
    pass


def pex_netlists(report_path):
    """{cell: netlist path} that the pex check of a signoff run names in its report.json."""
    path = Path(report_path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: no report; run signoff run first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{path}: unreadable report ({error})") from None
    check = report.get("checks", {}).get("pex") if isinstance(report, dict) else None
    if not isinstance(check, dict):
        raise ReportError(f"{path}: the report holds no pex check")
    if check.get("status") != "pass":
        raise ReportError(f"{path}: the pex check did not pass ({check.get('status')})")
    found = {}
    for item in check.get("items", []):
        match = re.search(r"\bin (\S+\.spice)$", str(item.get("text", "")))
        if not match:
            raise ReportError(f"{path}: pex item {item.get('name')!r} names no netlist: {item.get('text')!r}")
        found[item.get("name")] = Path(match[1])
    return found


def take(report_path, cells, out):
    """Copy each cell's extracted netlist from the signoff run into out, as CELL.spice."""
    found = pex_netlists(report_path)
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise ReportError(f"{report_path}: the pex check extracted no {', '.join(missing)}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        if not found[cell].is_file():
            raise ReportError(f"{found[cell]}: the report names it, but it is missing")
        target = out / f"{cell}.spice"
        shutil.copyfile(found[cell], target)
        written.append(target)
    return written
