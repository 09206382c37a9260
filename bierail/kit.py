# Process kit access

import os
import re
from dataclasses import dataclass
from pathlib import Path

KITS = ("ihp-sg13g2",)


class KitError(Exception):
    pass


def root(kit):
    if kit not in KITS:
        raise KitError(f"kit {kit!r} is not supported (bierail knows {', '.join(KITS)})")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    path = Path(pdk_root) / kit
    if not path.is_dir():
        raise KitError(f"kit {kit!r} is not installed under {pdk_root}")
    return path


def models(kit):
    path = root(kit) / "libs.tech" / "ngspice" / "models"
    if not path.is_dir():
        raise KitError(f"{path}: no ngspice models")
    return path


def spiceinit(kit):
    path = root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"{path}: missing")
    return path


def mos_corners(kit):
    """The process corners of the 3.3 V devices: each .LIB mos_NAME section of the kit's cornerMOShv.lib."""
    path = models(kit) / "cornerMOShv.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: unreadable ({error.strerror})") from None
    found = re.findall(r"^\s*\.lib\s+mos_(\w+)\s*$", text, re.M | re.I)
    if not found:
        raise KitError(f"{path}: no .LIB mos_ sections")
    return found


@dataclass(frozen=True)
class Resistor:
    """rppd as the kit's r3_cmc model describes it, lengths in um."""
    rsh: dict              # ohm per square by corner (typ, bcs, wcs)
    width_offset_um: float  # weff - w, added once more by the model's xw
    rz_ohm_um: float        # head resistance times width
    lhead_um: float
    ca_f_per_um2: float
    cp_f_per_um: float
    tc1: float
    tc2: float
    tc1_head: float
    smm_rsh_pct: float      # percent times um
    smm_w_um: float
    smm_l_um: float
    tnom: float = 27.0

    def body_ohm(self, w_um, l_um, corner="typ", temp=27.0):
        weff = w_um + 2 * self.width_offset_um
        dt = temp - self.tnom
        return self.rsh[corner] * l_um / weff * (1 + self.tc1 * dt + self.tc2 * dt * dt)

    def head_ohm(self, w_um, temp=27.0):
        return 2 * self.rz_ohm_um / w_um * (1 + self.tc1_head * (temp - self.tnom))

    def ohm(self, w_um, l_um, corner="typ", temp=27.0):
        return self.body_ohm(w_um, l_um, corner, temp) + self.head_ohm(w_um, temp)

    def end_farad(self, w_um, l_um):
        """Capacitance the model puts at each terminal, to the substrate."""
        area = 0.5 * (l_um + self.lhead_um) * w_um
        perimeter = l_um + self.lhead_um + w_um
        return self.ca_f_per_um2 * area + self.cp_f_per_um * perimeter

    def sigma_rel(self, w_um, l_um):
        """Relative standard deviation of one unit's resistance."""
        body = (self.smm_rsh_pct / 100) ** 2 / (w_um * l_um)
        width = (self.smm_w_um / w_um) ** 2 / l_um
        length = (self.smm_l_um / l_um) ** 2 / w_um
        share = self.body_ohm(w_um, l_um) / self.ohm(w_um, l_um)
        return share * (body + width + length) ** 0.5


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _block(text, start, end, what):
    match = re.search(start + r"(.*?)" + end, text, re.S | re.I)
    if not match:
        raise KitError(f"{what} not found in the kit's models")
    return match.group(1)


def _values(block):
    values = {}
    for key, value in re.findall(r"(\w+)\s*=\s*(" + _NUMBER + r")(?=[\s;]|$)", block):
        values.setdefault(key.lower(), float(value))
    return values


def rppd(kit):
    return resistor(kit, "rppd")


def resistor(kit, name):
    """A poly resistor's model, read from the kit: rppd or rhigh."""
    folder = models(kit)
    try:
        corners = (folder / "cornerRES.lib").read_text()
        body = (folder / "resistors_mod.lib").read_text()
    except OSError as error:
        raise KitError(f"resistor models unreadable: {error}") from error

    # sheet resistance by corner
    rsh = {}
    for corner in ("typ", "bcs", "wcs"):
        section = _block(corners, rf"\.LIB\s+res_{corner}\s*\n", rf"\.ENDL\s+res_{corner}\b",
                         f"res_{corner}")
        values = _values(section)
        if f"rsh_{name}" not in values:
            raise KitError(f"res_{corner}: no rsh_{name}")
        rsh[corner] = values[f"rsh_{name}"]

    # model and instance parameters
    cell = _block(body, rf"\.subckt\s+{name}\s", rf"\.ends\s+{name}", f"subckt {name}")
    model = _block(body, rf"\.model\s+\w*{name}\w*\s+r3_cmc", r"(?:\n\s*\n|\.ends|\.model)", f"model of {name}")
    values = {**_values(model), **_values(cell)}
    offset = re.search(r"weff\s*=\s*w\s*([-+])\s*(" + _NUMBER + ")", cell)
    if not offset:
        raise KitError(f"{name}: no weff expression")
    needed = ("lhead", "rzspec", "cax", "cpx", "tc1", "tc2", "tc1rc", "smm_rsh", "smm_w", "smm_l")
    missing = [key for key in needed if key not in values]
    if missing:
        raise KitError(f"{name}: parameters missing: {', '.join(missing)}")
    sign = -1.0 if offset.group(1) == "-" else 1.0
    return Resistor(
        rsh=rsh,
        width_offset_um=sign * float(offset.group(2)) * 1e6,
        rz_ohm_um=values["rzspec"] * 1e6,
        lhead_um=values["lhead"] * 1e6,
        ca_f_per_um2=values["cax"],
        cp_f_per_um=values["cpx"],
        tc1=values["tc1"], tc2=values["tc2"], tc1_head=values["tc1rc"],
        smm_rsh_pct=values["smm_rsh"], smm_w_um=values["smm_w"], smm_l_um=values["smm_l"])
