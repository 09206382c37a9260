# Bias layout

import importlib.util
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import pytest

from bierail import config
from bierail.checks import centroids, guard_rings
from bierail.sim import ngspice, spice
from drawing import draw

CELL = "canrx_bias"
NETLIST = "cells/canrx_bias.spice"
EARLIER = b"an earlier output that a failed run must leave alone\n"
MIRRORS = (("XMB1", "XMB2"), ("XMB3", "XMB4"))
STARTUP = "XMS"
CENTROID_CASES = "tests/cases/centroid_layouts.py"
CURRENT_PCT = 3.0


class ReadbackError(Exception):
    pass


@dataclass
class Gate:
    x: float
    y: float
    nets: tuple
    ring: int


@dataclass
class Placement:
    """The drawn gates, each named after its netlist transistor or counted as a dummy, and the rings' holes."""
    devices: dict = field(default_factory=dict)
    dummies: list = field(default_factory=list)
    rings: list = field(default_factory=list)

    def gates(self):
        return [gate for gates in self.devices.values() for gate in gates] + self.dummies


def _layout(root, netlists, out):
    return draw(root, CELL, netlists, out)


def _centre(box, dbu):
    return (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu


def _names(extraction, ports, bare, metal, point):
    net = extraction.probe_net(metal, point)
    if net is None:
        return None
    found = {name for name in ports.get(net.cluster_id, ())} | {name for name, _ in bare.get(net.cluster_id, ())}
    return found.pop() if len(found) == 1 else None


def read_placement(gds, netlist, cell=CELL):
    """Every gate in gds, as GatPoly over Activ, matched to the transistor of netlist with its three nets.

    The nets are read through the drawn metal from the top cell's labels. A gate whose gate and diffusions all
    sit on one net is a dummy. A gate that cannot be read or that matches no transistor fails the read.
    """
    top = guard_rings.read(gds)
    if top is None:
        raise ReadbackError(f"cannot read {gds}")
    try:
        subckt = spice.read(netlist).get(cell)
    except spice.NetlistError as error:
        raise ReadbackError(str(error)) from None
    if subckt is None:
        raise ReadbackError(f"{netlist}: no subcircuit {cell}")
    wanted = {}
    for device in subckt.devices:
        if device.model.lower().startswith("sg13_hv_"):
            drain, gate, source, _ = device.nets
            wanted[gate, frozenset((drain, source))] = device.name

    dbu = top.layout.dbu
    extraction, ports, bare = top.nets()
    metal = top.region("Metal1")
    activ, poly, contacts = (top.region(name).merged() for name in ("Activ", "GatPoly", "Cont"))
    holes = [hole for polygon in activ.each() for hole in guard_rings.holes(polygon)]
    placement = Placement(rings=holes)

    for gate in (poly & activ).merged().each():
        box = gate.bbox()
        where = f"the gate at ({_centre(box, dbu)[0]:.2f}, {_centre(box, dbu)[1]:.2f}) um"

        # Read the gate's net from its contact off the Activ, and each diffusion's from its contacts
        own_poly = poly.interacting(kdb.Region(gate))
        gate_contacts = (contacts & own_poly) - activ
        diffusion = activ.interacting(kdb.Region(gate))
        nets = []
        for found in [list(gate_contacts.each())] + [
                [contact for contact in (contacts & diffusion).each()
                 if (contact.bbox().right <= box.left if side == 0 else contact.bbox().left >= box.right)]
                for side in (0, 1)]:
            if not found:
                raise ReadbackError(f"{where} has a terminal without a contact")
            name = _names(extraction, ports, bare, metal, found[0].bbox().center())
            if name is None:
                raise ReadbackError(f"{where} has a terminal on no labelled net")
            nets.append(name)

        # Put it in the innermost ring round it
        centre = kdb.Point(box.center().x, box.center().y)
        inside = [index for index, hole in enumerate(holes) if hole.inside(centre)]
        ring = min(inside, key=lambda index: holes[index].area()) if inside else -1
        x, y = _centre(box, dbu)
        drawn = Gate(x, y, tuple(nets), ring)
        if len(set(nets)) == 1:
            placement.dummies.append(drawn)
            continue
        name = wanted.get((nets[0], frozenset(nets[1:])))
        if name is None:
            raise ReadbackError(f"{where} has gate {nets[0]} and diffusions {nets[1]} and {nets[2]}, which no"
                                f" transistor of {netlist} has")
        placement.devices.setdefault(name, []).append(drawn)
    missing = sorted(set(wanted.values()) - set(placement.devices))
    if missing:
        raise ReadbackError(f"{', '.join(missing)} of {netlist} not found in {gds}")
    return placement


def startup_inside(placement):
    """The start-up devices whose gates lie in a ring that holds a mirror's unit."""
    rings = {gate.ring for pair in MIRRORS for name in pair for gate in placement.devices[name]}
    return sorted(name for name, gates in placement.devices.items()
                  if name.startswith(STARTUP) and any(gate.ring in rings for gate in gates))


@pytest.fixture(scope="module")
def drawn(root, tmp_path_factory):
    """The committed netlist drawn once: the GDS, what the generator printed, and the placement read back."""
    folder = tmp_path_factory.mktemp("bias_layout")
    netlists = folder / "cells"
    netlists.mkdir()
    (netlists / f"{CELL}.spice").write_text((root / NETLIST).read_text())
    result = _layout(root, netlists, folder / "gds")
    assert result.returncode == 0
    gds = folder / f"gds/{CELL}.gds"
    print(f"reading the gates of {gds} back")
    return gds, result.stdout, read_placement(gds, root / NETLIST)


# The healthy layout
def test_every_transistor_is_drawn(drawn, root):
    _, _, placement = drawn
    for device in spice.read(root / NETLIST)[CELL].devices:
        if device.model.startswith("sg13_hv_"):
            print(f"{device.name}: {len(placement.devices[device.name])} units")
            assert placement.devices[device.name]
    assert placement.dummies


def test_mirror_centroids_meet(drawn, capsys):
    gds, _, _ = drawn
    assert centroids.check(gds)
    printed = capsys.readouterr().out.splitlines()
    assert (f"{CELL}: NMOS mirror: PASS XMB1 and XMB2, 2 and 8 units, centroids +0.000 um apart in x and +0.000 um in"
            f" y, 1 row with dummies on VSS at both ends") in printed
    assert (f"{CELL}: PMOS mirror: PASS XMB3 and XMB4, 4 and 4 units, centroids +0.000 um apart in x and +0.000 um in"
            f" y, 2 rows with dummies on VDD at both ends") in printed


def test_generator_draws_the_listed_mirrors(drawn):
    _, output, _ = drawn
    drawn_pairs = set(re.findall(r"^\s+(XM\w+)/(XM\w+): \d+ \+ \d+ units", output, flags=re.M))
    listed = {tuple(half.device for half in group.halves) for group in centroids.groups()[CELL]}
    print(f"{len(drawn_pairs)} mirrors drawn on one centroid, {len(listed)} listed")
    assert drawn_pairs == listed == set(MIRRORS)


def test_mirror_ratio_is_drawn(drawn, root):
    _, _, placement = drawn
    devices = {device.name: device for device in spice.read(root / NETLIST)[CELL].devices}
    for first, second in MIRRORS:
        ratio = spice.number(devices[second].params["w"]) / spice.number(devices[first].params["w"])
        units = len(placement.devices[second]) / len(placement.devices[first])
        print(f"{first}:{second} is 1:{ratio:g} in the netlist and 1:{units:g} in drawn units")
        assert units == pytest.approx(ratio)


def test_startup_outside_mirror_rings(drawn):
    _, _, placement = drawn
    startup = [name for name in placement.devices if name.startswith(STARTUP)]
    print(f"start-up devices {', '.join(startup)}")
    assert len(startup) == 6
    assert startup_inside(placement) == []
    assert all(gate.ring >= 0 for gate in placement.gates())


def test_guard_rings_pass(drawn, capsys):
    gds, _, _ = drawn
    assert guard_rings.check(gds)
    assert "guard rings: PASS, 9 of 9 groups in canrx_bias" in capsys.readouterr().out


def test_resistor_units_are_printed(drawn, root):
    _, printed, _ = drawn
    length = next(device for device in spice.read(root / NETLIST)["canrx_bias"].devices
                  if device.name == "XRB").params["l"].rstrip("u")
    assert re.search(rf"XRB: \d+ rppd units of [\d.]+ um x 1 um, nr to VSS, {re.escape(length)} um against "
                     rf"{re.escape(length)} um", printed)
    assert re.search(r"XRS1: \d+ rhigh units", printed) and re.search(r"XRS2: \d+ rhigh units", printed)
    area = float(re.search(r"canrx_bias: [\d.]+ x [\d.]+ um = (\d+) um2", printed)[1])
    print(f"area {area:g} um2")
    assert area > 0


# The centroid check on edited layouts: XMB1 moved just inside and past the 0.1 um bound, missing, and a row-end
# dummy gone
@pytest.fixture(scope="module")
def edited_cases(root, drawn, tmp_path_factory):
    spec = importlib.util.spec_from_file_location("centroid_layouts", root / CENTROID_CASES)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert set(module.CASES[CELL]) == set(CENTROID_VERDICTS)
    return module.write(drawn[0], tmp_path_factory.mktemp("centroid_cases"))


MIRROR = f"{CELL}: NMOS mirror: "
CENTROID_VERDICTS = {
    "diode_x_within": MIRROR + "PASS XMB1 and XMB2, 2 and 8 units, centroids +0.090 um apart in x and +0.000 um in y,"
                               " 1 row with dummies on VSS at both ends",
    "diode_x_past": MIRROR + "FAIL the centroids of XMB1 and XMB2 are +0.110 um apart in x, more than 0.1 um",
    "diode_x_past_left": MIRROR + "FAIL the centroids of XMB1 and XMB2 are -0.110 um apart in x, more than 0.1 um",
    "diode_y_within": MIRROR + "PASS XMB1 and XMB2, 2 and 8 units, centroids +0.000 um apart in x and +0.090 um in y,"
                               " 1 row with dummies on VSS at both ends",
    "diode_y_past": MIRROR + "FAIL the centroids of XMB1 and XMB2 are +0.110 um apart in y, more than 0.1 um",
    "diode_half_missing": MIRROR + "FAIL no gate reaches the nets of XMB1 (VBN, VBN, VSS)",
    # the row's place follows the drawn cell, so only its words are fixed
    "diode_end_dummy_missing": re.compile(re.escape(MIRROR + "FAIL the row at y = ") + r"\d+\.\d\d" +
                                          re.escape(" um ends to the right of the group's unit at x = ") +
                                          r"\d+\.\d\d" + re.escape(" um without a dummy")),
}


@pytest.mark.parametrize("name", CENTROID_VERDICTS)
def test_edited_mirror(edited_cases, capsys, name):
    passed = centroids.check(edited_cases[name])
    printed = capsys.readouterr().out.splitlines()
    print("\n".join(printed))
    verdict = CENTROID_VERDICTS[name]
    if isinstance(verdict, re.Pattern):
        assert not passed
        assert any(verdict.fullmatch(line) for line in printed)
    else:
        assert passed == (" PASS " in verdict)
        assert verdict in printed


def test_startup_named_into_a_mirror_ring_fails(drawn, root, tmp_path):
    gds, _, _ = drawn
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(re.sub(r"^XMCP1 ", "XMS9 ", (root / NETLIST).read_text(), flags=re.M))
    inside = startup_inside(read_placement(gds, netlist))
    print(f"start-up devices in a mirror's ring: {inside}")
    assert inside == ["XMS9"]


# Inputs the read-back cannot take
def test_readback_refuses_missing_gds(root, tmp_path):
    with pytest.raises(ReadbackError, match="cannot read"):
        read_placement(tmp_path / "absent.gds", root / NETLIST)


def test_readback_refuses_garbled_gds(root, tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(ReadbackError, match="cannot read"):
        read_placement(gds, root / NETLIST)


def test_readback_refuses_a_gate_the_netlist_lacks(drawn, root, tmp_path):
    gds, _, _ = drawn
    netlist = tmp_path / "short.spice"
    netlist.write_text(re.sub(r"^XMCP1 .*\n", "", (root / NETLIST).read_text(), flags=re.M))
    with pytest.raises(ReadbackError, match="which no transistor"):
        read_placement(gds, netlist)


def test_readback_refuses_a_garbled_netlist(drawn, tmp_path):
    gds, _, _ = drawn
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt canrx_bias VDD VSS\nXMB1 VBN VBN VSS sg13_hv_nmos w=\n")
    with pytest.raises(ReadbackError):
        read_placement(gds, netlist)


# Netlists the generator refuses
REFUSED = {
    "bias_resistor_on_vdd.spice": "XRB has its body on VDD",
    "bias_unequal_fingers.spice": "XMB1 and XMB2 have fingers of different sizes",
    "bias_ideal_capacitor.spice": "C1 is none of",
    "bias_no_resistor.spice": "no XRB",
}


@pytest.mark.parametrize("case", REFUSED)
def test_refused_netlist_keeps_the_earlier_gds(root, tmp_path, case):
    netlists = tmp_path / "cells"
    netlists.mkdir()
    (netlists / f"{CELL}.spice").write_text((root / "tests/cases" / case).read_text())
    out = tmp_path / "gds"
    out.mkdir()
    (out / f"{CELL}.gds").write_bytes(EARLIER)
    result = _layout(root, netlists, out)
    assert result.returncode != 0
    assert REFUSED[case] in result.stdout + result.stderr
    assert (out / f"{CELL}.gds").read_bytes() == EARLIER
    assert sorted(path.name for path in out.iterdir()) == [f"{CELL}.gds"]


def test_guard_ring_group_without_its_cell_fails(drawn, tmp_path, capsys):
    gds, _, _ = drawn
    layout = kdb.Layout()
    layout.read(str(gds))
    layout.cell("canrx_bias_nmos_mirror").name = "renamed"
    edited = tmp_path / "renamed.gds"
    layout.write(str(edited))
    assert not guard_rings.check(edited)
    printed = capsys.readouterr().out
    assert "NMOS mirror: FAIL no cell canrx_bias_nmos_mirror to take the group from" in printed


# The beta multiplier's current after extraction
def bias_current(netlist, corner, folder, probes):
    """XMB1's current in A at the corner with VDD at 3.3 V, summed over the probed devices."""
    deck = "\n".join([f"* beta multiplier current, {Path(netlist).name}", ngspice.header(corner),
                      f".include {Path(netlist).resolve()}", "VDD VDD 0 3.3",
                      f"XB VDD 0 VBN VBP VCN VCP VSW {CELL}", ".control", "op",
                      "let ids = " + " + ".join(f"abs(@n.xb.{probe}.nsg13_hv_nmos[ids])" for probe in probes),
                      "print ids", ".endc", ".end", ""])
    found = ngspice.run(deck, folder)
    if "ids" not in found:
        raise ngspice.SimulationError(f"{folder}: no current printed")
    return found["ids"][0]


def diode_units(netlist):
    """The extracted devices of XMB1: NMOS with the gate on VBN between VBN and VSS, by their nets' base names."""
    def base(net):
        return net.split("__")[0]

    units = []
    for device in spice.read(netlist)[CELL].devices:
        if device.model == "sg13_hv_nmos":
            drain, gate, source, _ = (base(net) for net in device.nets)
            if gate == "VBN" and {drain, source} == {"VBN", "VSS"}:
                units.append(device.name.lower())
    if not units:
        raise ngspice.SimulationError(f"{netlist}: no NMOS diode between VBN and VSS")
    return units


@pytest.fixture(scope="module")
def extracted(extraction):
    return extraction(CELL)


def test_bias_current_after_extraction(root, record, extracted, tmp_path):
    corner = config.specification(root / "signoff/canrx.limits.toml").corner("tt")
    schematic = bias_current(root / NETLIST, corner, tmp_path / "schematic", ["xmb1"])
    layout = bias_current(extracted, corner, tmp_path / "extracted", diode_units(extracted))
    sized = record["input_stage"]["predictions"]["bias_unit_ua"]["tt"] * 1e-6
    print(f"XMB1 at tt, 27 C, VDD 3.3 V: extracted {layout * 1e6:.3f} uA, schematic {schematic * 1e6:.3f} uA"
          f" ({100 * (layout / schematic - 1):+.2f} %), record {sized * 1e6:.3f} uA"
          f" ({100 * (layout / sized - 1):+.2f} %)")
    assert abs(layout / schematic - 1) * 100 <= CURRENT_PCT


def test_bias_current_check_catches_a_longer_resistor(root, extracted, tmp_path):
    corner = config.specification(root / "signoff/canrx.limits.toml").corner("tt")
    text = extracted.read_text()
    longer = re.sub(r"(rppd .*?l=)([\d.]+)u", lambda match: f"{match[1]}{float(match[2]) * 1.02:.3f}u", text)
    assert longer != text
    netlist = tmp_path / "longer.spice"
    netlist.write_text(longer)
    schematic = bias_current(root / NETLIST, corner, tmp_path / "schematic", ["xmb1"])
    layout = bias_current(netlist, corner, tmp_path / "longer", diode_units(netlist))
    print(f"rppd units 2 % longer: {layout * 1e6:.3f} uA against {schematic * 1e6:.3f} uA"
          f" ({100 * (layout / schematic - 1):+.2f} %)")
    assert abs(layout / schematic - 1) * 100 > CURRENT_PCT


def test_bias_current_refuses_a_netlist_without_the_diode(root, tmp_path):
    netlist = tmp_path / "no_diode.spice"
    netlist.write_text(re.sub(r"^XMB1 .*\n", "", (root / NETLIST).read_text(), flags=re.M))
    with pytest.raises(ngspice.SimulationError, match="no NMOS diode"):
        diode_units(netlist)
