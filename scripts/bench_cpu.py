"""CPU time of each bench at each corner in sign-off folders, longest first."""

import re
import sys
from collections import defaultdict
from pathlib import Path

# Command benches print their simulators' CPU as cpu_s. A plain deck's log gives only ngspice's
# elapsed time, which is the CPU time of its one thread plus any wait for a core, so it is an upper
# bound. A deck with a control block prints no time at all, so its run is timed from the deck's
# file to the log's last write.
CPU = re.compile(r"^cpu_s = ([\d.]+)", re.M)
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([\d.]+)", re.M)
SAMPLE = re.compile(r"_sample_\d+$")


def run_seconds(log):
    """(seconds, basis) of one run's log, or (None, reason) where it gives no figure."""
    text = log.read_text(errors="replace")
    if log.name == "command.log":
        found = CPU.findall(text)
        return (float(found[-1]), "cpu") if found else (None, "no cpu_s line in command.log")
    found = ELAPSED.findall(text)
    if found:
        return sum(map(float, found)), "elapsed"
    deck = log.with_suffix(".sp")
    if deck.is_file() and text.rstrip().endswith("Note: Simulation executed from .control section"):
        return max(0.0, log.stat().st_mtime - deck.stat().st_mtime), "files"
    return None, "no elapsed time in run.log"


def bench_times(roots):
    """{(name, basis): [seconds of each run]} over every run log under the roots."""
    times = defaultdict(list)
    missing = []
    for root in map(Path, roots):
        for log in sorted([*root.rglob("command.log"), *root.rglob("run.log")]):
            name = SAMPLE.sub("", str(log.parent.relative_to(root.parent)))
            seconds, basis = run_seconds(log)
            if seconds is None:
                missing.append(f"{name}: {basis}")
            else:
                times[name, basis].append(seconds)
    return times, missing


def main(roots):
    times, missing = bench_times(roots)
    if not times and not missing:
        raise SystemExit(f"bench_cpu: no bench runs under {' '.join(roots)}")
    total = 0.0
    for (name, basis), runs in sorted(times.items(), key=lambda item: -sum(item[1])):
        count = f" ({len(runs)} samples)" if len(runs) > 1 else ""
        print(f"{sum(runs):9.1f} s  {basis:7s}  {name}{count}")
        total += sum(runs)
    for line in missing:
        print(f"      n/a             {line}")
    print(f"{total:9.1f} s  in all; 'elapsed' rows are decks timed by ngspice's clock, 'files' rows by their files")


if __name__ == "__main__":
    main(sys.argv[1:])
