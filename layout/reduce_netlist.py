"""Merges the parallel fingers of an extracted netlist, which is what sign-off simulates."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

GEOMETRY = ("ad", "as", "pd", "ps")
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_transistor(line):
    """(name, drain, gate, source, bulk, model, parameters) of a kit transistor line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xX" or not TRANSISTOR.match(words[5]):
        return None
    parameters = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"transistor parameter without a value: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l", *GEOMETRY):
        if key not in parameters:
            raise NetlistError(f"transistor without {key}: {line}")
    if "m" in parameters or "mult" in parameters or parameters.get("nf", "1") != "1":
        raise NetlistError(f"transistor already multiplied: {line}")
    return (words[0], *words[1:6], parameters)


def reduce_subcircuit(body):
    """The body of one subcircuit with its parallel fingers merged; returns (lines, fingers, devices)."""
    groups = OrderedDict()
    kept = []
    fingers = 0
    for line in body:
        device = parse_transistor(line)
        if device is None:
            kept.append(line)
            continue
        fingers += 1
        name, drain, gate, source, bulk, model, parameters = device
        # a dummy with every terminal on one net carries nothing, and LVS drops it too
        if drain == gate == source == bulk:
            continue

        # one orientation a group; a flipped finger's drain geometry is its source's
        first, second = sorted((drain, source))
        if drain != first:
            parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
            parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
        extra = tuple((key, value) for key, value in parameters.items() if key not in ("w", "l", *GEOMETRY))
        key = (model, first, gate, second, bulk, parameters["w"], parameters["l"], extra)
        groups.setdefault(key, []).append((name, parameters))

    # Junction charge and leakage are linear in area and perimeter, so N fingers at their mean
    # geometry with m=N carry exactly the fingers' own
    merged = []
    for (model, drain, gate, source, bulk, width, length, extra), members in groups.items():
        count = len(members)
        words = [members[0][0], drain, gate, source, bulk, model, f"w={width}", f"l={length}"]
        for key in GEOMETRY:
            mean = sum(float(parameters[key]) for _, parameters in members) / count
            words.append(f"{key}={mean:.9g}")
        words += [f"{key}={value}" for key, value in extra]
        if count > 1:
            # mult scales the kit's mismatch term to the whole area, as N fingers average
            words += [f"m={count}", f"mult={count}"]
        merged.append(" ".join(words))
    return merged + kept, fingers, len(groups)


def reduce_netlist(text):
    """The whole netlist reduced; returns (text, [(subcircuit, fingers, devices)])."""
    output = []
    counts = []
    body = None
    name = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if body is not None:
                raise NetlistError(f"nested subcircuit {words[1]}")
            name = words[1]
            body = []
            output.append(line)
        elif keyword == ".ends":
            if body is None:
                raise NetlistError(".ends outside a subcircuit")
            lines, fingers, devices = reduce_subcircuit(body)
            output += lines
            output.append(line)
            counts.append((name, fingers, devices))
            body = None
        elif body is not None:
            body.append(line)
        else:
            output.append(line)
    if body is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    if not counts:
        raise NetlistError("no subcircuit")
    return "\n".join(output) + "\n", counts


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("reduced", type=Path)
    arguments = parser.parse_args()
    try:
        text, counts = reduce_netlist(arguments.extracted.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"reduce_netlist: {arguments.extracted}: {error}")
    header = (f"* generated by layout/reduce_netlist.py from {arguments.extracted}: "
              "parallel fingers merged, shorted dummies dropped\n")
    arguments.reduced.parent.mkdir(parents=True, exist_ok=True)
    arguments.reduced.write_text(header + text)
    for name, fingers, devices in counts:
        print(f"{name}: {fingers} transistor fingers as {devices} devices")


if __name__ == "__main__":
    main()
