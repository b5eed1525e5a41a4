"""Whole-modulator testbench: the deck around adder_modulator, its run and its sampled outputs."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from analysis.waveforms import SimulationOutputError, codes_at, crossings, read_table, sample_at  # noqa: E402

PERIOD = 781.25e-9
TONE_HZ = 5e3
FULL_SCALE = 0.8
# The run starts from zero node voltages (uic): the deck has no DC operating point, since the
# OTAs' switched-capacitor common-mode loops leave their capacitors' charge undefined at DC.
# Eight reset cycles let the bias and the common-mode loops settle. RST_N rises in Phi2 of
# cycle 8; the controller leaves reset at the second CLK fall after that, converts once, and
# releases the integrators at the following CLK rise, where the tone starts.
RELEASE = 8.25 * PERIOD
START = 10.5 * PERIOD
# Simulator settings of the long runs: KLU, Gear integration, reltol 3e-4, a time step that may grow
# to 5 ns between edges, absolute tolerances of 10 uV and 100 pA, and xtrtol=7, which keeps SPICE's
# usual truncation-error tolerance where ngspice would lower it to 1 for the whole deck because of
# the XSPICE controller. With reltol 1e-3 the solver stepped 0.4 ns across a slow comparator
# decision and landed the SAR clock's hold latch set with READY low, so the comparator fired again
# on an unchanged DAC and the controller took no bit (33 clocks in one conversion at tt). On the
# same 7-cycle run at tt, reltol 3e-4 and trtol 1 both gave three clocks and three READY pulses in
# every conversion, at 192 s and 224 s of CPU. A 20 ns step decided the first conversion wrongly
# (code 6 for a zero input), so the step stays at 5 ns.
# chgtol stays at 1 fC, a tenth of ngspice's default. At the default the steps on the logic's
# femtofarad nodes grew and a 24-cycle run took 0.70 of the CPU, but X2 moved 0.93 mV from runs at
# 1 fC and 0.1 fC, which agreed within 0.07 mV (tt). Device bypass let X2 drift 3.3 mV in 24 cycles.
TMAX = 5e-9
# MODULATOR_RELTOL sets another tolerance for a debugging run (make modulator-debug RELTOL=...)
RELTOL = os.environ.get("MODULATOR_RELTOL", "3e-4")


def solver_options(chgtol="1e-15"):
    """The long runs' .options line, with another chgtol where a bench has shown that it may."""
    return f"klu method=gear reltol={RELTOL} abstol=1e-10 vntol=1e-5 chgtol={chgtol}"


OPTIONS = solver_options()

PARENTS = ["cells/integrator1.spice", "cells/integrator2.spice", "cells/quantizer.spice", "cells/adder_modulator.spice"]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
SAVED = ["v(clk)", "v(xdut.ph1e)", "v(xdut.run)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)",
         "v(dout2)", "v(dout1)", "v(dout0)"]


def environment():
    """Paths and conditions that signoff gives a command bench."""
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "corner")}
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff") from None


def controller(settings, name):
    """The controller's netlist for this run's folder.

    ngspice lowers the case of a d_cosim path, so the compiled model is reached through a link here.
    """
    folder = Path(settings["dir"])

    def link(match):
        target = ROOT / match[1]
        if not target.is_file():
            raise SystemExit(f"{target} is missing: run 'make build' first")
        place = folder / target.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f'sim_args=["./{place.name}"]'

    text = re.sub(r'sim_args=\["\$ROOT/([^"]+)"\]', link, (ROOT / name).read_text())
    (folder / Path(name).name).write_text(text)
    return Path(name).name


def deck(settings, cycles, controller_file, controller_lines="", saved=SAVED, table="table.txt", amplitude=0.2,
         sources=None, options=OPTIONS):
    """The deck text. amplitude is the peak of each input pin's swing, so 0.2 V is -6 dBFS.

    sources, when given, holds the deck lines that drive source_p and source_n in place of the tone.
    """
    stop = START + cycles * PERIOD + 0.5 * PERIOD
    tone = f"""vinp source_p 0 sin(0.9 {amplitude} {TONE_HZ} {START})
vinn source_n 0 sin(0.9 {-amplitude} {TONE_HZ} {START})"""
    parents = "\n".join(f'.include "{ROOT / name}"' for name in PARENTS)
    # Kit cells that no listed cell uses (the parents', the controller's and the bench's own) come from
    # the kit's library last; ngspice keeps the first definition of a subcircuit.
    return f"""* adder modulator, {cycles} cycles at {settings['corner']}
.include "{settings['header']}"
.include "{settings['netlist']}"
{parents}
.include "{controller(settings, controller_file)}"
{controller_lines}
.include "{KIT_CELLS}"

* supplies and references
vdda vdda 0 {{vdd}}
vssa vssa 0 0
vddd vddd 0 {{vdd}}
vssd vssd 0 0
vclock clock_supply 0 {{vdd}}
vcm vcm 0 0.9
vcmi vcmi 0 0.5
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vrefpq vrefpq 0 1.0
vrefnq vrefnq 0 0.8
ibias vdda ibias 5u

* clock through a kit buffer, reset released in Phi2
vclk clock_source 0 pulse(0 {{vdd}} {PERIOD / 2} 1n 1n {PERIOD / 2 - 1e-9} {PERIOD})
xclk clock_source 0 0 clock_supply clock_supply clk sky130_fd_sc_hd__clkbuf_4
vrst rst_n 0 pwl(0 0 {RELEASE} 0 {RELEASE + 1e-9} {{vdd}})

* input tone through the channel amplifier's 1 kOhm
{sources or tone}
rinp source_p inp 1k
rinn source_n inn 1k

xdut vdda vssa vddd vssd inp inn vcm vcmi vrefp vrefn vrefpq vrefnq ibias clk rst_n dout2 dout1 dout0 adder_modulator
cdout2 dout2 0 10f
cdout1 dout1 0 10f
cdout0 dout0 0 10f

.options {options}
.save {' '.join(saved)}
.tran 1n {stop:.6e} 0 {TMAX:.3e} uic
{run_and_write(saved, table)}"""


def run_and_write(saved, table):
    """The deck's control block: runs the transient and writes the saved vectors to a table.

    xtrtol=7 keeps SPICE's usual truncation-error tolerance, which ngspice lowers to 1 for the
    whole deck once an XSPICE device is in it.
    """
    return f""".control
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {table} {' '.join(saved)}
.endc
.end
"""


def simulate(settings, text, name):
    """Runs ngspice in the bench's folder and fails loudly when it does."""
    folder = Path(settings["dir"])
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or "simulation(s) aborted" in text or "Timestep too small" in text:
        raise SystemExit(f"ngspice failed (exit {done.returncode}); see {folder / name}.log")
    return folder


def sampled(table, vdd, cycles):
    """X1, X2 (differential, volts) at the sampling edges and DOUT read at CLK fall, over the run's cycles.

    DOUT changes at CLK rise, so the reading at an edge's own CLK fall is the code of the edge
    before it. A code goes with its own samples one reading later.
    """
    time = table["time"]
    half = vdd / 2
    released = crossings(time, table["v(xdut.run)"], half, rising=True)
    if released.size == 0 or abs(released[0] - START) > 0.05 * PERIOD:
        raise SimulationOutputError(f"RUN rose at {released[:1]} s, not at the CLK rise at {START:.4e} s")
    edges = crossings(time, table["v(xdut.ph1e)"], half, rising=False)
    edges = edges[edges > START][:cycles]
    falls = crossings(time, table["v(clk)"], half, rising=False)
    falls = falls[falls > START][:cycles]
    if edges.size < cycles or falls.size < cycles:
        raise SimulationOutputError(f"only {min(edges.size, falls.size)} of {cycles} cycles were simulated")
    x1 = sample_at(time, table["v(xdut.x1p)"] - table["v(xdut.x1n)"], edges)
    x2 = sample_at(time, table["v(xdut.x2p)"] - table["v(xdut.x2n)"], edges)
    codes = codes_at(time, [table["v(dout2)"], table["v(dout1)"], table["v(dout0)"]], falls, half)
    return edges, x1, x2, codes


def integrator_inputs(table, edges, vdd):
    """Differential input at the first Phi2 top-plate opening after each sampling edge."""
    openings = crossings(table["time"], table["v(xdut.ph2e)"], vdd / 2, rising=False)
    following = np.searchsorted(openings, edges)
    if following.size == 0 or following[-1] >= openings.size:
        raise SimulationOutputError("the run ends before integrator 1 samples the last cycle's input")
    return sample_at(table["time"], table["v(inp)"] - table["v(inn)"], openings[following])
