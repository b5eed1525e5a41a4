"""Common centroid of the drawn passive adder, measured on its plates."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import passive_adder  # noqa: E402

UNITS = {"X1P": 4, "X1N": 4, "UP": 2, "UN": 2, "X2P": 2, "X2N": 2}


def offsets():
    layout = db.Layout()
    layout.dbu = 0.001
    return passive_adder.centroid_offsets(passive_adder.draw(layout))


def test_each_weight_has_its_units_on_its_own_plates():
    assert {name: count for name, (x, y, count) in offsets().items()} == UNITS


@pytest.mark.parametrize("name", sorted(UNITS))
def test_each_weight_is_centred_on_the_array(name):
    x, y, count = offsets()[name]
    assert (x, y) == (0, 0)


def test_an_upper_row_in_the_same_order_is_seen(monkeypatch):
    # Without the reversal every weight keeps its x offset from the lower row, so the measure must see it.
    def same_order():
        units = []
        for position, (kind, side) in enumerate(passive_adder.ARRAY):
            for row in passive_adder.ACTIVE_ROWS:
                units.append((kind, side, position + 1, row))
        return units

    monkeypatch.setattr(passive_adder, "placements", same_order)
    found = offsets()
    assert found["UP"][0] == pytest.approx(-3.5)
    assert found["X2P"][0] == pytest.approx(3.5)
