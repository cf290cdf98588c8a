"""Error amplifier layout tests"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
pytest.importorskip("klayout.db", reason="the layout scripts need the klayout module of requirements.txt")
import erramp  # noqa: E402

SIZES = ROOT / "cells" / "blh.sizes.json"


def sizes_text(sizes):
    """A sizes file with the generated line first, as Kaolin writes it."""
    rest = {key: value for key, value in sizes.items() if key != "generated"}
    return '{"generated": ' + json.dumps(sizes["generated"]) + ",\n" + json.dumps(rest)[1:]


def centres(rows, label):
    """The mean column and row of one device's fingers."""
    places = [(column, row) for row, labels in enumerate(rows) for column, name in enumerate(labels) if name == label]
    return sum(column for column, _ in places) / len(places), sum(row for _, row in places) / len(places)


@pytest.mark.parametrize("fingers, rows", [(2, 1), (4, 1), (4, 2), (6, 2), (10, 1), (28, 4), (28, 7), (28, 2)])
def test_both_devices_share_one_centroid(fingers, rows):
    order = erramp.centroid(fingers, rows)
    print(f"{fingers} fingers in {rows} rows: {[''.join(labels) for labels in order]}")
    assert len(order) == rows
    assert sum(labels.count("A") for labels in order) == fingers
    assert sum(labels.count("B") for labels in order) == fingers
    assert centres(order, "A") == pytest.approx(centres(order, "B"))


def test_odd_finger_count_has_no_row_count():
    with pytest.raises(ValueError, match="no row with one centroid"):
        erramp.row_count(3, 2.0, 100.0)


def test_odd_row_of_six_alone_is_off_centre():
    # A row of ABBAAB is why an odd count of rows needs rows whose length is a multiple of four
    order = erramp.centroid(3, 1)
    assert centres(order, "A") != pytest.approx(centres(order, "B"))


@pytest.mark.parametrize("widest, rows", [(2 * 30 - 0.8, 1), (2 * 30 - 0.81, 2), (2 * 16 - 0.8, 2), (2 * 16 - 0.81, 7)])
def test_row_count_is_the_fewest_that_fit(widest, rows):
    # Fourteen fingers each, a unit pitch of 2 um, and a dummy at each end of every row. Four rows
    # of seven would be off centre, so the next count after two is seven rows of four.
    chosen = erramp.row_count(14, 2.0, widest)
    print(f"widest {widest:.2f} um: {chosen} rows")
    assert chosen == rows


def test_row_count_never_gives_an_off_centre_row():
    for fingers in range(2, 41, 2):
        rows = erramp.row_count(fingers, 2.0, 10.0)
        length = 2 * fingers // rows
        assert (2 * fingers) % rows == 0 and length % 2 == 0
        assert rows % 2 == 0 or length % 4 == 0, f"{fingers} fingers in {rows} rows"


@pytest.mark.parametrize("role, change, words", [
    ("input_pair", {"ng": 3}, "even finger count"),
    ("mirror_load", {"ng": 5}, "even finger count"),
    ("tail", {"ng": 2}, "tail as one finger"),
    ("input_pair", {"stack": 2}, "as one device"),
    ("load_diode", {"copies": 2}, "as one device"),
])
def test_sizes_that_the_layout_cannot_draw_are_refused(tmp_path, role, change, words):
    sizes = json.loads(SIZES.read_text())
    sizes["devices"][role].update(change)
    path = tmp_path / "blh.sizes.json"
    path.write_text(sizes_text(sizes))
    with pytest.raises(ValueError, match=words):
        erramp.load(str(path))


def test_garbled_sizes_file_is_refused(tmp_path):
    path = tmp_path / "blh.sizes.json"
    path.write_text('{"devices": {"input_pair": ')
    with pytest.raises(ValueError):
        erramp.load(str(path))


def test_present_sizes_are_drawable(tmp_path):
    # The refusals above come from the one change, not from the rewritten file
    path = tmp_path / "blh.sizes.json"
    path.write_text(sizes_text(json.loads(SIZES.read_text())))
    assert erramp.load(str(path))["devices"]["input_pair"]["ng"] % 2 == 0
