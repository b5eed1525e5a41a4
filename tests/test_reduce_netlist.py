import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from reduce_netlist import NetlistError, reduce_netlist  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "reduce_netlist"


def _devices(text):
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] == "X" and "fet" in line:
            devices[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return devices


def test_parallel_fingers_become_one_device_with_their_total_area():
    text, counts = reduce_netlist((CASES / "fingers.spice").read_text())
    assert counts == [("mirror", 6, 3)]
    devices = _devices(text)
    assert sorted(devices) == ["X0", "X3", "X5"]

    # X1 is X0 flipped, so its drain area counts on the source side
    nodes, parameters = devices["X0"]
    assert nodes == ["OUT", "IN", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert parameters["m"] == parameters["mult"] == "3"
    assert float(parameters["ad"]) * 3 == pytest.approx(0.56 + 0.56 + 0.56)
    assert float(parameters["as"]) * 3 == pytest.approx(1.14 + 0.56 + 0.56)
    assert float(parameters["ps"]) * 3 == pytest.approx(8.57 + 4.28 + 4.28)
    assert (parameters["w"], parameters["l"]) == ("4", "2")


def test_single_and_narrower_fingers_stay_apart():
    devices = _devices(reduce_netlist((CASES / "fingers.spice").read_text())[0])
    assert "m" not in devices["X3"][1]
    assert devices["X5"][1]["w"] == "2"
    assert "m" not in devices["X5"][1]


def test_shorted_dummy_is_dropped_and_other_lines_kept():
    text = reduce_netlist((CASES / "fingers.spice").read_text())[0]
    assert "X4 " not in text
    assert "X6 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=3.45 w=6.9" in text
    assert "Cw0 IN VSS 1.25e-15" in text
    assert text.splitlines()[-1] == ".ends mirror"


def test_order_of_fingers_does_not_matter():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    flipped = "\n".join([lines[0], lines[1], lines[3], lines[2], *lines[4:]])
    first = _devices(reduce_netlist((CASES / "fingers.spice").read_text())[0])
    second = _devices(reduce_netlist(flipped)[0])
    assert first["X0"][1]["m"] == "3"
    assert float(second["X1"][1]["ad"]) == pytest.approx(float(first["X0"][1]["ad"]))


@pytest.mark.parametrize("text, message", [
    ("* empty\n", "no subcircuit"),
    (".subckt a x y\nX0 x y x y sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends a\n", "without ad"),
    (".subckt a x y\nX0 x y x y sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=1 l=1\n", "no .ends"),
    ("+ w=1\n", "continuation"),
    (".subckt a x y\nX0 x y x y sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=1 l=1 m=2\n.ends a\n", "multiplied"),
    (".subckt a x y\nX0 x y x y sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=1 l\n.ends a\n", "without a value"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        reduce_netlist(text)
