import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import latchup  # noqa: E402

ACTIV, PSD, NWELL = latchup.ACTIV, latchup.PSD, latchup.NWELL


def write(tmp_path, shapes, name="cell"):
    """A one-cell layout of boxes (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def test_active_within_reach_is_clean(tmp_path):
    # a 2 x 19 um N+ bar whose far end is 19.5 um from a tie
    gds = write(tmp_path, tie(0, 0, 2, 0.5) + [(ACTIV, 0, 1, 2, 20)])
    assert latchup.check("cell", gds) == []


def test_far_part_of_one_shape_is_reported(tmp_path):
    # the same bar 30 um long: the part above 20.5 um is out of reach, though the shape's near end touches
    gds = write(tmp_path, tie(0, 0, 2, 0.5) + [(ACTIV, 0, 1, 2, 31)])
    failures = latchup.check("cell", gds)
    assert len(failures) == 1
    assert "(0.00, 20.50)-(2.00, 31.00)" in failures[0]


def test_distance_is_euclidean_to_within_the_inscribed_polygon(tmp_path):
    # a point-like N+ square 14 um right of and 14 um above a tie's corner lies 19.8 um off
    near = write(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 15, 15, 15.1, 15.1)], "near")
    far = write(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 15.2, 15.2, 15.3, 15.3)], "far")
    assert latchup.check("near", near) == []
    assert len(latchup.check("far", far)) == 1


def test_active_in_nwell_is_not_n_plus_in_the_substrate(tmp_path):
    gds = write(tmp_path, tie(0, 0, 2, 0.5) + [(ACTIV, 0, 40, 2, 45), (NWELL, -1, 39, 3, 46)])
    assert latchup.check("cell", gds) == []


def test_p_plus_active_is_no_n_plus(tmp_path):
    gds = write(tmp_path, tie(0, 0, 2, 0.5) + tie(0, 40, 2, 45))
    assert latchup.check("cell", gds) == []


def test_tie_inside_nwell_does_not_count(tmp_path):
    gds = write(tmp_path, tie(0, 0, 2, 0.5) + [(NWELL, -1, -1, 3, 1.5), (ACTIV, 0, 5, 2, 6)])
    assert len(latchup.check("cell", gds)) == 1


@pytest.mark.parametrize("name", ["missing", "other"])
def test_missing_layout_or_cell_fails(tmp_path, name):
    gds = write(tmp_path, tie(0, 0, 2, 0.5), "other")
    path = gds if name == "other" else str(tmp_path / "missing.gds")
    failures = latchup.check("cell", path)
    assert len(failures) == 1 and ("no layout" in failures[0] or "no cell" in failures[0])


def test_layout_without_active_fails(tmp_path):
    gds = write(tmp_path, [(NWELL, 0, 0, 5, 5)])
    assert latchup.check("cell", gds) == [f"{gds}: no active layer"]
