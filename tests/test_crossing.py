# Slow-crossing bench: edge count, log check and the steering before and after the mend

import numpy as np
import pytest
import thresholds

from bierail.checks import crossing

# one crossing each way at one rate, times in us
LOG = """Circuit: * crossing
point: hysteresis curve, differential 400 mV to 1000 mV and back on either branch
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
crossing: dominant 10 mV/us, threshold 706.9 mV, from 0 s, slow 5E-07 s to 1.1E-06 s, until 1.4E-06 s
crossing: recessive 10 mV/us, threshold 640.8 mV, from 1.4E-06 s, slow 1.9E-06 s to 2.5E-06 s, until 2.8E-06 s
point: crossings, 2 mV either side of 706.9 mV and 640.8 mV at 10, 3 and 1 mV/us
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
"""
DECK = """* crossing
.control
echo "point: hysteresis curve, differential 400 mV to 1000 mV and back on either branch"
dc VSTEP 0 1135 1
echo "point: crossings"
tran 0.5n 22u 0 1n
.endc
"""


def _data(rxd_edges_us, end_us=2.8, vdd=3.3, dom_over=0.0, domb_under=0.0):
    """Samples every 1 ns with RXD starting high and toggling at each listed time."""
    time = np.arange(0, end_us * 1e-6 + 1e-12, 1e-9)
    rxd = np.full(time.shape, vdd)
    for edge in rxd_edges_us:
        rxd = np.where(time >= edge * 1e-6, vdd - rxd, rxd)
    dom = np.where(rxd < vdd / 2, vdd, 0.0)
    dom[len(dom) // 2] += dom_over
    domb = vdd - dom
    domb[len(domb) // 3] -= domb_under
    return {"time": time, "v(d)": 0.4 + time * 1e4, "v(rxd)": rxd, "v(dom)": dom, "v(domb)": domb,
            "v(vdd)": np.full(time.shape, vdd)}


def _counts(lines):
    return [int(line.split(" = ")[1]) for line in lines if line.split(" = ")[0] in crossing.FIGURES]


def _two(monkeypatch):
    monkeypatch.setattr(crossing, "CROSSINGS", 2)


# edge count
def test_one_edge_each_way(monkeypatch):
    _two(monkeypatch)
    lines = crossing.measure(LOG, _data([0.8, 2.2]))
    print("\n".join(lines))
    assert _counts(lines) == [1, 1]


@pytest.mark.parametrize("edges, counts", [([0.8, 0.81, 0.82, 2.2], [3, 1]), ([0.8, 0.81, 2.2], [2, 0]),
                                           ([0.8, 2.2, 2.21, 2.22], [1, 3])],
                         ids=["pulse_on_the_dominant_edge", "one_edge_too_many", "pulse_on_the_recessive_edge"])
def test_extra_edges_are_counted(monkeypatch, edges, counts):
    _two(monkeypatch)
    lines = crossing.measure(LOG, _data(edges))
    print("\n".join(lines))
    assert _counts(lines) == counts


def test_an_edge_before_the_slow_ramp_counts_zero(monkeypatch):
    _two(monkeypatch)
    lines = crossing.measure(LOG, _data([0.3, 2.2]))
    print("\n".join(lines))
    assert _counts(lines) == [0, 1]
    assert "before the slow ramp" in lines[0]


def test_no_edge_counts_zero(monkeypatch):
    _two(monkeypatch)
    assert _counts(crossing.measure(LOG, _data([]))) == [0, 0]


# steering excursion, the greater of the two in either order
@pytest.mark.parametrize("over, under", [(0.005, 0.008), (0.008, 0.005)])
def test_the_larger_steering_excursion(monkeypatch, over, under):
    _two(monkeypatch)
    lines = crossing.measure(LOG, _data([0.8, 2.2], dom_over=over, domb_under=under))
    excursion = float(lines[-1].split(" = ")[1])
    print(f"  DOM {over * 1e3:g} mV over VDD, DOMB {under * 1e3:g} mV under VSS: {excursion} mV")
    assert excursion == pytest.approx(8.0, abs=0.01)


# refused inputs
def test_a_count_of_crossings_other_than_six_fails():
    with pytest.raises(crossing.CrossingError, match="2 crossings, 6 expected"):
        crossing.measure(LOG, _data([0.8, 2.2]))


def test_an_unreadable_crossing_line_fails():
    with pytest.raises(crossing.CrossingError, match="unreadable crossing line"):
        crossing.crossings("crossing: dominant 10 mV/us, threshold nan mV\n")


def test_data_that_end_early_fail(monkeypatch):
    _two(monkeypatch)
    with pytest.raises(crossing.CrossingError, match="before the last crossing ends"):
        crossing.measure(LOG, _data([0.8, 2.2], end_us=2.5))


def _write(path, data):
    rows = np.column_stack([data[name] for name in crossing.COLUMNS])
    path.write_text(" ".join(crossing.COLUMNS) + "\n" + "\n".join(" ".join(f"{v:.9g}" for v in row) for row in rows))


def test_the_data_file_round_trip(tmp_path):
    _write(tmp_path / "crossing.dat", _data([0.8, 2.2]))
    found = crossing.read_data(tmp_path / "crossing.dat")
    assert len(found["time"]) == 2801


@pytest.mark.parametrize("edit, says", [
    (lambda text: "", "the header is not"),
    (lambda text: text.replace("v(domb)", "v(dom_b)", 1), "the header is not"),
    (lambda text: text.replace("\n0 ", "\nzero ", 1), "unreadable number"),
    (lambda text: text + "\n1e-9 0.4 3.3 0 3.3 3.3", "times that do not rise"),
    (lambda text: text + "\n1", "unreadable number|expected rows"),
], ids=["empty", "wrong_header", "garbled_number", "time_going_back", "short_row"])
def test_a_garbled_data_file_fails(tmp_path, edit, says):
    path = tmp_path / "crossing.dat"
    _write(path, _data([0.8, 2.2]))
    path.write_text(edit(path.read_text()))
    with pytest.raises(crossing.CrossingError, match=says):
        crossing.read_data(path)


def test_a_missing_data_file_fails(tmp_path):
    with pytest.raises(crossing.CrossingError, match="cannot read"):
        crossing.read_data(tmp_path / "crossing.dat")


# log check
def _folder(tmp_path, log, deck=DECK):
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "run.sp").write_text(deck)
    return tmp_path


def test_a_fallback_prints_every_figure_at_zero(tmp_path):
    log = LOG.replace("point: crossings", "Note: Transient op started\npoint: crossings")
    lines = crossing.check(_folder(tmp_path, log))
    print("\n".join(lines))
    assert [line for line in lines if line.split(" = ")[0] in crossing.FIGURES] == ["dom_edges = 0", "rec_edges = 0"]
    assert any("transient operating point" in line for line in lines)


def test_a_curve_without_branch_ends_prints_zero(tmp_path):
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith("crossing:"))
    lines = crossing.check(_folder(tmp_path, log))
    print("\n".join(lines))
    assert lines[-2:] == ["dom_edges = 0", "rec_edges = 0"]


@pytest.mark.parametrize("missing", ["run.log", "run.sp"])
def test_a_missing_run_file_fails(tmp_path, missing):
    _folder(tmp_path, LOG)
    (tmp_path / missing).unlink()
    with pytest.raises(crossing.CrossingError, match=f"{missing}: cannot read"):
        crossing.check(tmp_path)


def test_the_command_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert crossing.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# the bench on the schematics
def test_the_cells_before_the_mend_switch_more_than_once(root, spec, tmp_path):
    found, problems = thresholds.crossings(root, spec.corner("tt"), 7, tmp_path, latch="latch_without_dummies.spice",
                                           output="output_long_drivers.spice")
    assert problems == []
    assert max(found["dom_edges"] + found["rec_edges"]) > 1
    assert found["steer_over_mv"][0] > 300


@pytest.mark.parametrize("corner, vcm", [("tt", 7), ("ss_hot", -2)], ids=["tt_7V", "ss_hot_-2V"])
def test_the_mended_cells_switch_once(root, spec, tmp_path, corner, vcm):
    found, problems = thresholds.crossings(root, spec.corner(corner), vcm, tmp_path)
    assert problems == []
    assert found["dom_edges"] == [1, 1, 1]
    assert found["rec_edges"] == [1, 1, 1]
    assert found["steer_over_mv"][0] < 20
