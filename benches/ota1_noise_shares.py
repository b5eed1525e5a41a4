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

CONTROL = """.control
op
let shift = v(vcm) - v(xota1.vbn)
alter @vshift[dc] = shift

* in-band noise by device (plots noise1 and noise2)
noise v(outp, outn) vdrive dec 40 10 10k 1

* densities by device at 10 MHz (plot noise3)
noise v(outp, outn) vdrive lin 1 10meg 10meg 1

* Shares in percent of OTA1's output noise, integrated 10 Hz to 10 kHz (inband) and as density
* at 10 MHz (10meg). The gain is flat in the band, so an output share is also an input-referred share.

* shares in the band
setplot noise2
let output = onoise_total^2
let ota1_inband_pct_xinp = 100 * onoise_total.m.xota1.xinp.msky130_fd_pr__pfet_01v8_lvt^2 / output
let ota1_inband_pct_xinn = 100 * onoise_total.m.xota1.xinn.msky130_fd_pr__pfet_01v8_lvt^2 / output
let ota1_inband_pct_pair = ota1_inband_pct_xinp + ota1_inband_pct_xinn
let ota1_inband_pct_xsfp = 100 * onoise_total.m.xota1.xsfp.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_xsfn = 100 * onoise_total.m.xota1.xsfn.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_xscp = 100 * onoise_total.m.xota1.xscp.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_xscn = 100 * onoise_total.m.xota1.xscn.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_sinks = ota1_inband_pct_xsfp + ota1_inband_pct_xsfn + ota1_inband_pct_xscp + ota1_inband_pct_xscn
let ota1_inband_pct_xtpp = 100 * onoise_total.m.xota1.xtpp.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_xtpn = 100 * onoise_total.m.xota1.xtpn.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_sources = ota1_inband_pct_xtpp + ota1_inband_pct_xtpn
let ota1_inband_pct_xcnp = 100 * onoise_total.m.xota1.xcnp.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_xcnn = 100 * onoise_total.m.xota1.xcnn.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_xcpp = 100 * onoise_total.m.xota1.xcpp.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_xcpn = 100 * onoise_total.m.xota1.xcpn.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_cascodes = ota1_inband_pct_xcnp + ota1_inband_pct_xcnn + ota1_inband_pct_xcpp + ota1_inband_pct_xcpn
let ota1_inband_pct_xtail = 100 * onoise_total.m.xota1.xtail.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_xtailc = 100 * onoise_total.m.xota1.xtailc.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_tail = ota1_inband_pct_xtail + ota1_inband_pct_xtailc
let ota1_inband_pct_xbp = 100 * onoise_total.m.xota1.xbp.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_xbpc = 100 * onoise_total.m.xota1.xbpc.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_xbn1 = 100 * onoise_total.m.xota1.xbn1.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_xbc1 = 100 * onoise_total.m.xota1.xbc1.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_xbc4 = 100 * onoise_total.m.xota1.xbc4.msky130_fd_pr__pfet_01v8^2 / output
let ota1_inband_pct_xbnc = 100 * onoise_total.m.xota1.xbnc.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_xbn2 = 100 * onoise_total.m.xota1.xbn2.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_xbc2 = 100 * onoise_total.m.xota1.xbc2.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_xbc3 = 100 * onoise_total.m.xota1.xbc3.msky130_fd_pr__nfet_01v8^2 / output
let ota1_inband_pct_bias = ota1_inband_pct_xbp + ota1_inband_pct_xbpc + ota1_inband_pct_xbn1 + ota1_inband_pct_xbc1 + ota1_inband_pct_xbc4 + ota1_inband_pct_xbnc + ota1_inband_pct_xbn2 + ota1_inband_pct_xbc2 + ota1_inband_pct_xbc3
let ota1_inband_pct_switches = 100 * (onoise_total.m.xota1.xr1p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xota1.xr1n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xota1.xr2p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xota1.xr2n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xota1.xr3p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xota1.xr3n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xota1.xr4p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xota1.xr4n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xota1.xr1pp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xota1.xr1np.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xota1.xr3pp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xota1.xr3np.msky130_fd_pr__pfet_01v8_lvt^2) / output
let ota1_inband_pct_bias_tree = 100 * (onoise_total.m.xbias.xref.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xbias.xib1.msky130_fd_pr__nfet_01v8^2) / output
print ota1_inband_pct_xinp ota1_inband_pct_xinn ota1_inband_pct_pair ota1_inband_pct_xsfp ota1_inband_pct_xsfn ota1_inband_pct_xscp
print ota1_inband_pct_xscn ota1_inband_pct_sinks ota1_inband_pct_xtpp ota1_inband_pct_xtpn ota1_inband_pct_sources ota1_inband_pct_xcnp
print ota1_inband_pct_xcnn ota1_inband_pct_xcpp ota1_inband_pct_xcpn ota1_inband_pct_cascodes ota1_inband_pct_xtail ota1_inband_pct_xtailc
print ota1_inband_pct_tail ota1_inband_pct_xbp ota1_inband_pct_xbpc ota1_inband_pct_xbn1 ota1_inband_pct_xbc1 ota1_inband_pct_xbc4
print ota1_inband_pct_xbnc ota1_inband_pct_xbn2 ota1_inband_pct_xbc2 ota1_inband_pct_xbc3 ota1_inband_pct_bias ota1_inband_pct_switches
print ota1_inband_pct_bias_tree

* shares at 10 MHz
setplot noise3
let output = onoise_spectrum^2
let ota1_10meg_pct_xinp = 100 * onoise.m.xota1.xinp.msky130_fd_pr__pfet_01v8_lvt^2 / output
let ota1_10meg_pct_xinn = 100 * onoise.m.xota1.xinn.msky130_fd_pr__pfet_01v8_lvt^2 / output
let ota1_10meg_pct_pair = ota1_10meg_pct_xinp + ota1_10meg_pct_xinn
let ota1_10meg_pct_xsfp = 100 * onoise.m.xota1.xsfp.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_xsfn = 100 * onoise.m.xota1.xsfn.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_xscp = 100 * onoise.m.xota1.xscp.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_xscn = 100 * onoise.m.xota1.xscn.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_sinks = ota1_10meg_pct_xsfp + ota1_10meg_pct_xsfn + ota1_10meg_pct_xscp + ota1_10meg_pct_xscn
let ota1_10meg_pct_xtpp = 100 * onoise.m.xota1.xtpp.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_xtpn = 100 * onoise.m.xota1.xtpn.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_sources = ota1_10meg_pct_xtpp + ota1_10meg_pct_xtpn
let ota1_10meg_pct_xcnp = 100 * onoise.m.xota1.xcnp.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_xcnn = 100 * onoise.m.xota1.xcnn.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_xcpp = 100 * onoise.m.xota1.xcpp.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_xcpn = 100 * onoise.m.xota1.xcpn.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_cascodes = ota1_10meg_pct_xcnp + ota1_10meg_pct_xcnn + ota1_10meg_pct_xcpp + ota1_10meg_pct_xcpn
let ota1_10meg_pct_xtail = 100 * onoise.m.xota1.xtail.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_xtailc = 100 * onoise.m.xota1.xtailc.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_tail = ota1_10meg_pct_xtail + ota1_10meg_pct_xtailc
let ota1_10meg_pct_xbp = 100 * onoise.m.xota1.xbp.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_xbpc = 100 * onoise.m.xota1.xbpc.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_xbn1 = 100 * onoise.m.xota1.xbn1.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_xbc1 = 100 * onoise.m.xota1.xbc1.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_xbc4 = 100 * onoise.m.xota1.xbc4.msky130_fd_pr__pfet_01v8^2 / output
let ota1_10meg_pct_xbnc = 100 * onoise.m.xota1.xbnc.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_xbn2 = 100 * onoise.m.xota1.xbn2.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_xbc2 = 100 * onoise.m.xota1.xbc2.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_xbc3 = 100 * onoise.m.xota1.xbc3.msky130_fd_pr__nfet_01v8^2 / output
let ota1_10meg_pct_bias = ota1_10meg_pct_xbp + ota1_10meg_pct_xbpc + ota1_10meg_pct_xbn1 + ota1_10meg_pct_xbc1 + ota1_10meg_pct_xbc4 + ota1_10meg_pct_xbnc + ota1_10meg_pct_xbn2 + ota1_10meg_pct_xbc2 + ota1_10meg_pct_xbc3
let ota1_10meg_pct_switches = 100 * (onoise.m.xota1.xr1p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota1.xr1n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota1.xr2p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota1.xr2n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota1.xr3p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota1.xr3n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota1.xr4p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota1.xr4n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota1.xr1pp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xota1.xr1np.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xota1.xr3pp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xota1.xr3np.msky130_fd_pr__pfet_01v8_lvt^2) / output
let ota1_10meg_pct_bias_tree = 100 * (onoise.m.xbias.xref.msky130_fd_pr__nfet_01v8^2 + onoise.m.xbias.xib1.msky130_fd_pr__nfet_01v8^2) / output
print ota1_10meg_pct_xinp ota1_10meg_pct_xinn ota1_10meg_pct_pair ota1_10meg_pct_xsfp ota1_10meg_pct_xsfn ota1_10meg_pct_xscp
print ota1_10meg_pct_xscn ota1_10meg_pct_sinks ota1_10meg_pct_xtpp ota1_10meg_pct_xtpn ota1_10meg_pct_sources ota1_10meg_pct_xcnp
print ota1_10meg_pct_xcnn ota1_10meg_pct_xcpp ota1_10meg_pct_xcpn ota1_10meg_pct_cascodes ota1_10meg_pct_xtail ota1_10meg_pct_xtailc
print ota1_10meg_pct_tail ota1_10meg_pct_xbp ota1_10meg_pct_xbpc ota1_10meg_pct_xbn1 ota1_10meg_pct_xbc1 ota1_10meg_pct_xbc4
print ota1_10meg_pct_xbnc ota1_10meg_pct_xbn2 ota1_10meg_pct_xbc2 ota1_10meg_pct_xbc3 ota1_10meg_pct_bias ota1_10meg_pct_switches
print ota1_10meg_pct_bias_tree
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
                      f'.include "{SCHEMATIC}"', circuit(), CONTROL])
    folder = simulate(settings, deck, "ota1_noise_shares")
    for line in (folder / "ota1_noise_shares.log").read_text(errors="replace").splitlines():
        if line.startswith("ota1_"):
            print(line)
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
