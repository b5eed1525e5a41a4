"""Common centroid and ports of the drawn OTA1, measured on its gates and plates."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import devices  # noqa: E402
import ota  # noqa: E402

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells/ota.spice"

GROUPS = ["pair", "output sources", "output cascodes", "folding cascodes", "folding sinks", "cmfb sinks",
          "sense caps", "refresh caps"]


def schematic_fingers():
    """Each transistor of the schematic as (model, gate, strip nets) with its nf fingers of w/nf by l."""
    found = {}
    for line in SCHEMATIC.read_text().splitlines():
        if not line.lower().startswith("x") or "fet" not in line:
            continue
        fields = line.split("$")[0].split()
        drain, gate, source, model = fields[1], fields[2], fields[3], fields[5]
        sizes = dict(field.split("=") for field in fields[6:])
        fingers = int(sizes.get("nf", 1))
        width = round(float(sizes["w"]) / fingers, 3)
        found[(model.removeprefix("sky130_fd_pr__"), gate, frozenset({drain, source}))] = [(width, float(sizes["l"]))] * fingers
    return found


def build():
    """The layout (kept, since the cell dies with it), the cell and its offsets."""
    layout = db.Layout()
    layout.dbu = 0.001
    return (layout, *ota.build(layout))


@pytest.fixture(scope="module")
def drawn():
    return build()


def test_every_matched_group_is_measured(drawn):
    layout, cell, offsets = drawn
    assert sorted(offsets) == sorted(GROUPS)


@pytest.mark.parametrize("name", GROUPS)
def test_each_group_shares_its_centroid(drawn, name):
    x, y = drawn[2][name]
    assert abs(x) <= devices.GRID / 2 and abs(y) <= devices.GRID / 2


def test_every_port_is_labelled_on_metal(drawn):
    layout, cell, offsets = drawn
    found = set()
    for metal in devices.METALS:
        for shape in cell.shapes(devices.layer(layout, metal, devices.LABEL_PURPOSE)).each():
            if shape.is_text():
                found.add(shape.text_string)
    assert found >= set(ota.PORTS)


def test_a_reversed_sink_line_is_seen(monkeypatch):
    # With its strips reversed, the first sink line holds both of xsfp's fingers outside xsfn's, so the measure must see it.
    lines = ota.lines

    def reversed_line():
        found = lines()
        region, left, centre = found[2]
        (dummy, x_dummy), (sinks, x_sinks) = left
        found[2] = (region, [(dummy, x_dummy), (dict(sinks, strips=sinks["strips"][::-1]), x_sinks)], centre)
        return found

    monkeypatch.setattr(ota, "lines", reversed_line)
    x, y = build()[2]["folding sinks"]
    assert abs(x) > 1.0 and y == 0


def test_fingers_match_the_schematic():
    # The kit's models are binned by finger width, and LVS compares only each device's total.
    drawn = {key: sorted(sizes) for key, sizes in ota.finger_sizes().items()}
    assert drawn == schematic_fingers()
