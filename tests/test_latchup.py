"""Latch-up spacing of N+Activ in PWell from substrate ties, on small layouts with known answers"""

import math

import klayout.db as db
import pytest

from kenthal import latchup
from kenthal.measure import MeasurementError


def write(path, boxes):
    """A one-cell GDS of (layer, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    for pair, left, bottom, right, top_edge in boxes:
        index = layout.layer(*pair)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def tie(left, bottom, right, top):
    return [(latchup.ACTIV, left, bottom, right, top), (latchup.PSD, left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)]


def nmos(left, bottom, right, top):
    return [(latchup.ACTIV, left, bottom, right, top)]


def test_farthest_part_along_a_line(tmp_path):
    # the active's far edge is 17 um from the tie's right edge
    name, distance, where = latchup.farthest(write(tmp_path / "a.gds", tie(0, 0, 1, 1) + nmos(16, 0, 18, 1)))
    assert name == "cell"
    assert distance == pytest.approx(17, abs=0.03)
    assert where is None


def test_long_shape_with_one_near_end_fails(tmp_path):
    # the shape touches the 20 um zone at one end and reaches 39 um at the other
    _, distance, where = latchup.farthest(write(tmp_path / "a.gds", tie(0, 0, 1, 1) + nmos(5, 0, 40, 1)))
    assert distance == pytest.approx(39, abs=0.06)
    assert where.left == pytest.approx(21, abs=0.03) and where.right == pytest.approx(40)


def test_distance_is_euclidean(tmp_path):
    # 15 um apart in x and in y: 21.2 um, beyond the limit, though no axis is
    _, distance, where = latchup.farthest(write(tmp_path / "a.gds", tie(0, 0, 1, 1) + nmos(15, 15, 16, 16)))
    assert distance == pytest.approx(15 * math.sqrt(2), abs=0.05)
    assert where is not None


def test_worst_part_in_either_order(tmp_path):
    near, far = nmos(-13, 0, -12, 1), nmos(17, 0, 18, 1)  # 12 um and 17 um from the tie
    for order in (near + far, far + near):
        _, distance, _ = latchup.farthest(write(tmp_path / "a.gds", tie(0, 0, 1, 1) + order))
        assert distance == pytest.approx(17, abs=0.03)


def test_wells_and_implants_are_told_apart(tmp_path):
    well = [(latchup.NWELL, -2, -2, 3, 3)]
    # a p+ active inside NWell is no substrate tie
    _, distance, where = latchup.farthest(write(tmp_path / "a.gds", well + tie(0, 0, 1, 1) + nmos(10, 0, 11, 1)))
    assert distance == math.inf and where is not None
    # an n+ active inside NWell is not under the rule
    _, distance, _ = latchup.farthest(write(tmp_path / "b.gds", tie(20, 0, 21, 1) + [(latchup.NWELL, -2, -2, 3, 3)] + nmos(0, 0, 1, 1)))
    assert distance is None
    # a tie's own active is not N+Activ
    _, distance, _ = latchup.farthest(write(tmp_path / "c.gds", tie(0, 0, 1, 1)))
    assert distance is None


def test_main_exit_status(tmp_path, capsys):
    good = write(tmp_path / "good.gds", tie(0, 0, 1, 1) + nmos(16, 0, 18, 1))
    bad = write(tmp_path / "bad.gds", tie(0, 0, 1, 1) + nmos(16, 0, 22, 1))
    with pytest.raises(SystemExit) as stop:
        latchup.main([str(good)])
    assert stop.value.code == 0
    for paths in ([good, bad], [bad, good]):
        with pytest.raises(SystemExit) as stop:
            latchup.main([str(path) for path in paths])
        assert stop.value.code == 1
    assert "FAIL" in capsys.readouterr().out


def test_missing_garbled_and_unmodelled_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        latchup.farthest(tmp_path / "none.gds")
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    with pytest.raises(MeasurementError):
        latchup.farthest(tmp_path / "garbled.gds")
    db.Layout().write(str(tmp_path / "empty.gds"))
    with pytest.raises(MeasurementError, match="top cells"):
        latchup.farthest(tmp_path / "empty.gds")
    with pytest.raises(MeasurementError, match="DigiSub"):
        latchup.farthest(write(tmp_path / "d.gds", tie(0, 0, 1, 1) + nmos(5, 0, 6, 1) + [(latchup.DIGISUB, -1, -1, 7, 2)]))
    with pytest.raises(SystemExit) as stop:
        latchup.main([str(tmp_path / "none.gds")])
    assert stop.value.code == 1
