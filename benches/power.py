"""Mean power of the whole modulator at transistor level, controller included as kit cells."""

import resource

import numpy as np

from testbench import PERIOD, ROOT, START, deck, environment, read_table, simulate

from analysis.waveforms import mean_power

# The mean is taken over cycles 9 to 16 after the release, once the start-up of the loop has passed.
# The same run gave 164.729 uW over cycles 9 to 16 and 164.692 uW over cycles 9 to 24, which take
# 34.5 simulated periods in place of 26.5.
CYCLES = 16
FIRST, LAST = 9, 16
# every bench source but the input tone; IBIAS is fed from VDDA, so its power is in vdda's
SOURCES = {"vdda": None, "vddd": None, "vclock": None, "vcm": 0.9, "vcmi": 0.5, "vrefp": 1.3, "vrefn": 0.5,
           "vrefpq": 1.0, "vrefnq": 0.8}
NETLIST = ROOT / "build/controller/sar_dwa_controller.spice"
CONTROLLER = f""".include "{NETLIST}"
.subckt controller VDDD VSSD CLK RST_N READY DATA DOUT2 DOUT1 DOUT0 DONE MUP MDN LUP LDN
+ SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 RUN
xgates VDDD VSSD CLK RST_N READY DATA DOUT2 DOUT1 DOUT0 DONE MUP MDN LUP LDN
+ SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 RUN controller_gates
.ends"""


def main():
    settings = environment()
    if not NETLIST.is_file():
        raise SystemExit(f"{NETLIST} is missing: run 'make build' first")
    vdd = float(settings["vdd"])
    saved = ["v(clk)", *(f"i({name})" for name in SOURCES)]
    text = deck(settings, CYCLES, "cells/controller_gates.spice", CONTROLLER, saved, "power.txt")
    folder = simulate(settings, text, "power")
    table = read_table(folder / "power.txt", saved[1:])
    time = table["time"]
    start, stop = START + (FIRST - 1) * PERIOD, START + LAST * PERIOD
    total = 0.0
    for name, volts in SOURCES.items():
        level = np.full(time.size, vdd if volts is None else volts)
        # A reference that absorbs charge still costs its buffer power, so each source counts by magnitude.
        watts = abs(mean_power(time, level, -table[f"i({name})"], start, stop))
        print(f"{name}_uw = {1e6 * watts:.3f}")
        total += watts
    print(f"total_uw = {1e6 * total:.3f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
