#!/usr/bin/env python3
"""Magic's antenna check of the drawn cells, read from build/layout/*.gds."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CELLS = ["passive_adder", "comparator", "ota"]
CLOSING = "antennacheck finished."
VIOLATION = re.compile(
    r"Antenna violation detected at plane (\S+)\s*\n"
    r"Effective antenna ratio ([0-9.eE+-]+) > limit ([0-9.eE+-]+)\s*\n"
    r"Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)")
NODE = re.compile(r"^gate_node (\d+) (.*)$", re.MULTILINE)

CHECK = """gds read {gds}
load {cell}
select top cell
extract do local
extract all
antennacheck debug
antennacheck
quit -noprompt
"""

# Magic prints a violation but not its net, so a second pass names the gate under each rectangle.
NAME = """gds read {gds}
load {cell}
select top cell
extract do local
extract all
units internal
snap internal
{lookups}quit -noprompt
"""
LOOKUP = """select clear
box values {x1} {y1} {x2} {y2}
select area
set gates {{}}
foreach type [lindex [what -list] 0] {{
  if {{![string match *well* $type] && ![string match *sub* $type]}} {{lappend gates $type}}
}}
select clear
if {{[llength $gates]}} {{select area [join $gates ,]}}
puts "gate_node {index} [getnode]"
"""


def magic(script, folder, rcfile):
    """Magic's log of one script; a run that times out returns what it printed, without the closing line."""
    (folder / "run.tcl").write_text(script)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "run.tcl"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as error:
        return (error.stdout or b"").decode(errors="replace") + "\nantenna_check: Magic timed out after 600 s\n"
    return result.stdout + result.stderr


def check(cell, gds, folder, rcfile):
    """Returns (violations, error); each violation is (net, plane, ratio, limit)."""
    folder.mkdir(parents=True, exist_ok=True)
    if not gds.is_file():
        return [], f"no GDS at {gds}"

    log = magic(CHECK.format(gds=gds.resolve(), cell=cell), folder, rcfile)
    (folder / "antenna.log").write_text(log)
    if f'Reading "{cell}"' not in log:
        return [], f"Magic did not read the cell {cell} (see {folder / 'antenna.log'})"
    if CLOSING not in log:
        return [], f"Magic's log has no closing line '{CLOSING}' (see {folder / 'antenna.log'})"
    found = VIOLATION.findall(log)
    if len(found) != log.count("Antenna violation detected"):
        return [], f"a violation in {folder / 'antenna.log'} could not be read"
    if not found:
        return [], None

    # name the gates
    lookups = "".join(LOOKUP.format(index=index, x1=entry[3], y1=entry[4], x2=entry[5], y2=entry[6])
                      for index, entry in enumerate(found))
    names_log = magic(NAME.format(gds=gds.resolve(), cell=cell, lookups=lookups), folder, rcfile)
    (folder / "names.log").write_text(names_log)
    names = {int(index): nodes.split() for index, nodes in NODE.findall(names_log)}
    violations = []
    for index, (plane, ratio, limit, *rectangle) in enumerate(found):
        nodes = names.get(index) or ["?"]
        violations.append(("/".join(sorted(set(nodes))), plane, float(ratio), float(limit)))
    return violations, None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--gds", default="build/layout", help="folder of the drawn cells' GDS")
    parser.add_argument("--out", default="build/antenna", help="folder for Magic's runs and logs")
    arguments = parser.parse_args()

    # tools
    if shutil.which("magic") is None:
        print("antenna: FAIL, magic is not on the PATH")
        return 1
    rcfile = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        print(f"antenna: FAIL, no Magic start-up file at {rcfile} (is PDK_ROOT set?)")
        return 1

    failed = False
    for cell in arguments.cells:
        violations, error = check(cell, Path(arguments.gds) / f"{cell}.gds", Path(arguments.out) / cell, rcfile)
        if error:
            print(f"{cell}: FAIL, {error}")
            failed = True
            continue
        if not violations:
            print(f"{cell}: no violation")
            continue
        failed = True
        worst = max(violations, key=lambda entry: entry[2])
        print(f"{cell}: {len(violations)} violations, worst ratio {worst[2]:g} on {worst[0]} "
              f"(limit {worst[3]:g} on {worst[1]})")
        for net, plane, ratio, limit in sorted(violations, key=lambda entry: -entry[2]):
            print(f"  {net:24s} {plane:8s} ratio {ratio:9.2f}  limit {limit:g}")

    print("antenna: FAIL" if failed else "antenna: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
