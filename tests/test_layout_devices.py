"""Known answers for the device generators of the drawn cells."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import devices as dev  # noqa: E402


@pytest.fixture
def cell():
    """An empty cell; the fixture holds its layout, since a cell lives only as long as its layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    yield layout.create_cell("t")


def _boxes(cell, name):
    index = dev.layer(cell.layout(), name)
    return [shape.dbox for shape in cell.shapes(index).each()]


@pytest.mark.parametrize("w", [0.42, 1.0, 1.2, 2.0, 3.0, 5.0])
def test_strip_contacts_are_one_column_inside_the_diffusion(cell, w):
    row = dev.finger_row(cell, "pfet_01v8", 0, 0, w, 0.15, ["S", "D"], ["G"], {"S": "bottom", "D": "top", "G": "top"})
    strips = [b for b in _boxes(cell, "licon") if b.bottom < w and b.top > 0]
    count = int((w - 2 * dev.DIFF_ENCLOSES_LICON + dev.LICON_SPACE + 1e-9) // (dev.LICON + dev.LICON_SPACE))
    assert len(strips) == 2 * count
    for box in strips:
        assert box.bottom >= row.diffusion.bottom + dev.DIFF_ENCLOSES_LICON - 1e-6
        assert box.top <= row.diffusion.top - dev.DIFF_ENCLOSES_LICON + 1e-6
    for i, a in enumerate(strips):
        for b in strips[i + 1:]:
            assert not a.overlaps(b), (a, b)


@pytest.mark.parametrize("model,least", [("pfet_01v8", 0.235), ("nfet_01v8", 0.19)])
def test_gate_contact_alone_on_a_side_keeps_clear_of_the_diffusion(cell, model, least):
    w = 1.0
    row = dev.finger_row(cell, model, 0, 0, w, 0.15, ["S", "D"], ["G"], {"S": "bottom", "D": "bottom", "G": "top"})
    gate_contacts = [b for b in _boxes(cell, "licon") if b.bottom > w]
    assert gate_contacts
    gap = min(b.bottom for b in gate_contacts) - row.diffusion.top
    assert gap >= least - 1e-6


def test_diode_is_marked_and_contacted_up_to_met1(cell):
    pad = dev.diode(cell, 0, 0, 0.6, 0.6)
    body = db.DBox(0, 0, 0.6, 0.6)
    assert _boxes(cell, "diode") == [body]
    assert _boxes(cell, "diff") == [body]
    assert any(box.enlarged(-0.125, -0.125) == body for box in _boxes(cell, "nsdm"))
    assert not _boxes(cell, "lvtn")
    contacts = [box for box in _boxes(cell, "licon") if box.inside(body)]
    assert contacts
    assert pad in _boxes(cell, "met1")


def test_diode_too_small_for_a_contact_is_refused(cell):
    with pytest.raises(ValueError):
        dev.diode(cell, 0, 0, 0.25, 0.25)
