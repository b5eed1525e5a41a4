"""OTA1's noise shares by device, on the schematic netlist of OTA1."""

import resource
import sys
from pathlib import Path

from testbench import ROOT, environment, simulate

sys.path.insert(0, str(ROOT))
from analysis.waveforms import SimulationOutputError  # noqa: E402

# The extracted OTA1 has renumbered devices, so the shares name the schematic's devices and this
# bench reads cells/ota.spice itself. Its circuit is the one of benches/ota1_noise.sp.
CIRCUIT = ROOT / "benches/ota1_noise.sp"
SCHEMATIC = ROOT / "cells/ota.spice"

GROUPS = {
    "pair": ["xinp", "xinn"],
    "sinks": ["xsfp", "xsfn", "xscp", "xscn"],
    "sources": ["xtpp", "xtpn"],
    "cascodes": ["xcnp", "xcnn", "xcpp", "xcpn"],
    "tail": ["xtail", "xtailc"],
}
SWITCH_PREFIX = "xr"
BIAS_TREE = ["xbias.xref.msky130_fd_pr__nfet_01v8", "xbias.xib1.msky130_fd_pr__nfet_01v8"]

# plots of the two noise runs: integrated over the band, and the density at 10 MHz
PLOTS = {"inband": ("noise2", "onoise_total", "onoise_total"), "10meg": ("noise3", "onoise_spectrum", "onoise")}


def transistors():
    """OTA1's transistors by instance name, with the vector name of each one's noise."""
    found = {}
    for line in SCHEMATIC.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and len(fields) > 5 and "fet" in fields[5]:
            found[fields[0].lower()] = f"xota1.{fields[0].lower()}.m{fields[5]}"
    if not found:
        raise SimulationOutputError(f"{SCHEMATIC}: no transistors")
    return found


def shares(devices):
    """The control lines that print each device's and each group's share in both plots."""
    groups = dict(GROUPS)
    groups["switches"] = [name for name in devices if name.startswith(SWITCH_PREFIX)]
    grouped = {name for members in groups.values() for name in members}
    groups["bias"] = [name for name in devices if name not in grouped]
    lines = []
    for label, (plot, total, prefix) in PLOTS.items():
        lines += [f"setplot {plot}", f"let output = {total}^2"]
        names = []
        for name, vector in devices.items():
            if name.startswith(SWITCH_PREFIX):
                continue
            lines.append(f"let ota1_{label}_pct_{name} = 100 * {prefix}.m.{vector}^2 / output")
            names.append(f"ota1_{label}_pct_{name}")
        for group, members in groups.items():
            if group == "switches":
                terms = " + ".join(f"{prefix}.m.{devices[name]}^2" for name in members)
                lines.append(f"let ota1_{label}_pct_{group} = 100 * ({terms}) / output")
            else:
                lines.append(f"let ota1_{label}_pct_{group} = " + " + ".join(f"ota1_{label}_pct_{name}" for name in members))
            names.append(f"ota1_{label}_pct_{group}")
        terms = " + ".join(f"{prefix}.m.{vector}^2" for vector in BIAS_TREE)
        lines.append(f"let ota1_{label}_pct_bias_tree = 100 * ({terms}) / output")
        names.append(f"ota1_{label}_pct_bias_tree")
        lines += [f"print {' '.join(names[k:k + 6])}" for k in range(0, len(names), 6)]
    return "\n".join(lines)


def control(devices):
    return f""".control
op
let shift = v(vcm) - v(xota1.vbn)
alter @vshift[dc] = shift

* in-band noise by device (plots noise1 and noise2)
noise v(outp, outn) vdrive dec 40 10 10k 1

* densities by device at 10 MHz (plot noise3)
noise v(outp, outn) vdrive lin 1 10meg 10meg 1

* Shares in percent of OTA1's output noise, integrated 10 Hz to 10 kHz (inband) and as density
* at 10 MHz (10meg). The gain is flat in the band, so an output share is also an input-referred share.
{shares(devices)}
.endc
.end
"""


def circuit():
    """The noise bench's elements, without its title, its includes and its control block."""
    lines = CIRCUIT.read_text().splitlines()[1:]
    if ".control" not in lines:
        raise SimulationOutputError(f"{CIRCUIT}: no control block")
    lines = lines[:lines.index(".control")]
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def main():
    settings = environment()
    deck = "\n".join([f"* OTA1 noise shares by device at {settings['corner']} (schematic OTA1)",
                      f'.include "{settings["header"]}"', f'.include "{settings["netlist"]}"',
                      f'.include "{SCHEMATIC}"', circuit(), control(transistors())])
    folder = simulate(settings, deck, "ota1_noise_shares")
    for line in (folder / "ota1_noise_shares.log").read_text(errors="replace").splitlines():
        if line.startswith("ota1_"):
            print(line)
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
