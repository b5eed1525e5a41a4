import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from bench_cpu import bench_times, main  # noqa: E402


def run_folder(root, bench, run, name, text):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_command_and_deck_runs(tmp_path):
    root = tmp_path / "adder_modulator"
    run_folder(root, "modulator", "tt", "command.log", "swing1_pct = 23.1\ncpu_s = 5943.4\n")
    run_folder(root, "modulator", "ss_cold", "command.log", "cpu_s = 12.0\ncpu_s = 6192.6\n")
    run_folder(root, "comparator_offset", "ss_cold_sample_1", "run.log", "Total elapsed time (seconds) = 2.5 \n")
    run_folder(root, "comparator_offset", "ss_cold_sample_2", "run.log", "Total elapsed time (seconds) = 1.5 \n")
    times, missing = bench_times([root])
    assert times["adder_modulator/spec/modulator/ss_cold", "cpu"] == [6192.6]
    assert times["adder_modulator/spec/modulator/tt", "cpu"] == [5943.4]
    assert sorted(times["adder_modulator/spec/comparator_offset/ss_cold", "elapsed"]) == [1.5, 2.5]
    assert missing == []


def test_longest_first(tmp_path, capsys):
    root = tmp_path / "adder_modulator"
    run_folder(root, "power", "tt", "command.log", "cpu_s = 10.0\n")
    run_folder(root, "modulator", "tt", "command.log", "cpu_s = 20.0\n")
    main([str(root)])
    lines = capsys.readouterr().out.splitlines()
    assert "modulator/tt" in lines[0] and "power/tt" in lines[1]
    assert lines[-1].split()[0] == "30.0"


def test_garbled_log_is_listed(tmp_path, capsys):
    root = tmp_path / "adder_modulator"
    run_folder(root, "power", "tt", "command.log", "cpu_s = lots\n")
    run_folder(root, "settling", "tt", "run.log", "ngspice aborted\n")
    times, missing = bench_times([root])
    assert not times
    assert sorted(missing) == ["adder_modulator/spec/power/tt: no cpu_s line in command.log",
                               "adder_modulator/spec/settling/tt: no elapsed time in run.log"]


def test_no_runs_fails(tmp_path):
    with pytest.raises(SystemExit, match="no bench runs"):
        main([str(tmp_path / "missing")])


def test_control_block_deck_timed_by_files(tmp_path):
    import os
    root = tmp_path / "adder_modulator"
    run_folder(root, "stability", "tt", "run.sp", "* deck\n")
    run_folder(root, "stability", "tt", "run.log", "pm = 70\nNote: Simulation executed from .control section\n")
    folder = root / "spec" / "stability" / "tt"
    os.utime(folder / "run.sp", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1042.5, 1042.5))
    times, missing = bench_times([root])
    assert times["adder_modulator/spec/stability/tt", "files"] == [42.5]
    assert missing == []
