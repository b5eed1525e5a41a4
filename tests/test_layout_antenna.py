"""Reading Magic's antenna log, on logs of the form that Magic prints."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import antenna_check  # noqa: E402

HEAD = 'Loading "run.tcl" from command line.\nReading "passive_adder".\nRunning antenna checks.\n'
VIOLATION = ("Cell: passive_adder\nAntenna violation detected at plane metal3\n"
             "Effective antenna ratio 1281.33 > limit 400\n"
             "Gate rect (22653 -1759) to (22683 -1659)\nAntenna rect (72 -2230) to (22728 -2218)\n")
CLOSING = "antennacheck finished.\n"


@pytest.fixture
def gds(tmp_path):
    path = tmp_path / "passive_adder.gds"
    path.write_bytes(b"")
    return path


def replay(monkeypatch, *logs):
    answers = list(logs)
    monkeypatch.setattr(antenna_check, "magic", lambda script, folder, rcfile: answers.pop(0))


def test_a_clean_log_passes(monkeypatch, gds, tmp_path):
    replay(monkeypatch, HEAD + CLOSING)
    assert antenna_check.check("passive_adder", gds, tmp_path / "run", None) == ([], None)


def test_a_violation_is_read_with_its_net(monkeypatch, gds, tmp_path):
    replay(monkeypatch, HEAD + VIOLATION + CLOSING, "gate_node 0 PH1E\n")
    violations, error = antenna_check.check("passive_adder", gds, tmp_path / "run", None)
    assert error is None
    assert violations == [("PH1E", "metal3", 1281.33, 400.0)]


@pytest.mark.parametrize("log", [HEAD, HEAD + VIOLATION, CLOSING, HEAD + "Antenna violation detected\n" + CLOSING])
def test_a_log_cut_short_or_unread_fails(monkeypatch, gds, tmp_path, log):
    replay(monkeypatch, log)
    violations, error = antenna_check.check("passive_adder", gds, tmp_path / "run", None)
    assert error


def test_a_missing_layout_fails(tmp_path):
    violations, error = antenna_check.check("passive_adder", tmp_path / "none.gds", tmp_path / "run", None)
    assert error


def test_no_magic_fails(monkeypatch, capsys):
    monkeypatch.setattr(antenna_check.shutil, "which", lambda name: None)
    monkeypatch.setattr(sys, "argv", ["antenna_check.py"])
    assert antenna_check.main() == 1
    assert "FAIL" in capsys.readouterr().out
