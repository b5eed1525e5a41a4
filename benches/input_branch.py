"""Distortion of integrator 1's input branch, from a sine transient of its network at a corner."""

import os
import time
from pathlib import Path

import numpy as np

from testbench import FULL_SCALE, PERIOD, simulate

from analysis.waveforms import SimulationOutputError, crossings, sample_at
from blocks import columns, cpu_seconds, includes, pulse, settings_here

# The tone sits in bin 1 of 128 cycles, at 10 kHz, the band's upper edge, where the tracking
# error through the gates and the 1 kOhm is largest. Its harmonics land in bins 2 and 3.
CYCLES = 128
TONE_BIN = 1
TONE_HZ = TONE_BIN / (CYCLES * PERIOD)
WARMUP_CYCLES = 4
AMPLITUDE = FULL_SCALE / 2
COMMON_MODE = 0.9
# At reltol 1e-5 a corner takes 210 to 240 s of CPU and the floor is near -93 dBc. 1e-6 took 474 s
# at ss_cold and lowered it by 22 dB. INPUT_BRANCH_RELTOL sets another tolerance.
RELTOL = os.environ.get("INPUT_BRANCH_RELTOL", "1e-5")
TMAX = 20e-9

# Each phase 1's charge is taken from a quarter period before PH1E rises to a quarter period
# after it falls. Both ends lie in phase 2, where the summing nodes are cut off from the network.
MARGIN = PERIOD / 4
# Every bin of a bin-1 tone is a harmonic. Those from the 10th up are taken as the solver's error,
# and their largest is the floor, because that error is not white (at reltol 1e-5 single bins stood
# 10 dB over the median and fell with the tolerance). HD5 and HD7 are real at ss_cold.
# A harmonic counts only this far above the floor.
FLOOR_HARMONIC = 10
RESOLUTION_DB = 6.0
TABLE = "input_branch.txt"
SAVED = ["summing_current", "v(ph1e)", "v(ph2e)"]


def input_branch_deck(settings):
    start = (WARMUP_CYCLES - 0.5) * PERIOD
    stop = start + (CYCLES + 1.5) * PERIOD
    return f"""* Integrator 1 input branch, {CYCLES} cycles of a {TONE_HZ / 1e3:g} kHz tone at {settings['corner']}
{includes(settings, kit=True)}

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vcm vcm 0 {COMMON_MODE}
vcmi vcmi 0 0.5
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5

* -6 dBFS through the channel amplifier's 1 kOhm
vinp inp_src 0 sin({COMMON_MODE} {AMPLITUDE / 2} {TONE_HZ:.9e} 0)
vinn inn_src 0 sin({COMMON_MODE} {-AMPLITUDE / 2} {TONE_HZ:.9e} 0)
rinp inp_src inp 1k
rinn inn_src inn 1k

vclk clk_src 0 {pulse(PERIOD, PERIOD / 2)}
xclkbuf clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xphases vddd 0 clk 0 vddd 0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmpclk clock_phases
ccmpclk cmpclk 0 5f

* code 4 throughout, RUN high
vhigh sel_high 0 {{vdd}}
vlow sel_low 0 0
vrun run 0 {{vdd}}

* The OTA is left out. Ideal sources hold the summing nodes at VCMI and carry their charge,
* and the outputs sit at VCM.
vsp sp vcmi 0
vsn sn vcmi 0
xnetwork vdda 0 vddd 0 inp inn vcm vcmi vrefp vrefn sp sn vcm vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+ sel_low sel_low sel_low sel_high sel_high sel_high sel_high run int1_network

* Trapezoidal integration, so that the trapezoid sum of the source current is exactly the charge
* the solver moved. Gear's currents don't sum that way, and at reltol 1e-5 they gave a gain 0.45 %
* low and an HD2 of -70 dBc that trapezoidal integration does not show. The floor follows the
* truncation-error tolerance, so trtol and chgtol keep their defaults. KLU and device bypass
* only make each time point cheaper. Bypass is safe here, though the long runs keep it off,
* because ideal sources hold the summing nodes and no integrator state can drift.
.options klu bypass=1 method=trap reltol={RELTOL} vntol=1e-9
.save i(vsp) i(vsn) v(ph1e) v(ph2e)
.tran 0.5n {stop:.6e} {start:.6e} {TMAX:.3e}

.control
run
let summing_current = i(vsp) - i(vsn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {TABLE} {' '.join(SAVED)}
.endc
.end
"""


def input_branch_parameters(settings):
    return input_branch_figures(simulate(settings, input_branch_deck(settings), "input_branch"))


def phase_windows(time_points, ph1e, ph2e):
    """Sampling instants and charge windows of the first CYCLES whole phase-1 periods in the run."""
    half = (np.max(ph1e) + np.min(ph1e)) / 2
    rises = crossings(time_points, ph1e, half, rising=True)
    falls = crossings(time_points, ph1e, half, rising=False)
    openings = crossings(time_points, ph2e, (np.max(ph2e) + np.min(ph2e)) / 2, rising=False)
    windows = []
    for rise in rises:
        after = falls[falls > rise]
        before = openings[openings < rise]
        if after.size == 0 or before.size == 0:
            continue
        start, stop = rise - MARGIN, after[0] + MARGIN
        if start >= time_points[0] and stop <= time_points[-1]:
            windows.append((before[-1], start, stop))
    if len(windows) < CYCLES:
        raise SimulationOutputError(f"only {len(windows)} of {CYCLES} phase-1 periods are in the run")
    windows = np.array(windows[:CYCLES])

    # A tone in an exact bin needs evenly spaced samples.
    spacing = np.diff(windows[:, 0])
    if np.max(np.abs(spacing - PERIOD)) > 1e-9:
        raise SimulationOutputError(f"the sampling instants are spaced {spacing.min():.6e} to {spacing.max():.6e} s, "
                                    f"not {PERIOD:.6e} s")
    return windows


def window_charge(time_points, current, start, stop):
    inside = (time_points > start) & (time_points < stop)
    grid = np.concatenate([[start], time_points[inside], [stop]])
    values = np.concatenate([sample_at(time_points, current, [start]), current[inside],
                             sample_at(time_points, current, [stop])])
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def distortion_figures(charges, first_sample):
    """HD2, HD3 and the polynomial on the input that gives them, from one charge per cycle.

    The sequence is taken as q = q0 + g (u + a2 u^2 + a3 u^3) with u = AMPLITUDE sin(2 pi f t) at the
    sampling instants. For u = A sin(x), a2 u^2 puts -a2 A^2/2 cos(2x) at 2f and a3 u^3 puts
    -a3 A^3/4 sin(3x) at 3f. The source's phase at the first sample fixes the sign of g, and with it
    the signs of a2 and a3. A harmonic in quadrature with its term (memory, such as a
    signal-dependent delay) still counts in full, with the sign of its in-phase part.
    """
    charges = np.asarray(charges, dtype=float)
    size = charges.size
    spectrum = np.fft.rfft(charges) / (size / 2)
    fundamental, second, third = (spectrum[harmonic * TONE_BIN] for harmonic in (1, 2, 3))
    phase = 2 * np.pi * TONE_HZ * first_sample

    # cosine phasors of u, of u^2 at 2f and of u^3 at 3f
    gain = fundamental / (AMPLITUDE * np.exp(1j * (phase - np.pi / 2)))
    a2 = second / (gain * -AMPLITUDE**2 / 2 * np.exp(2j * phase))
    a3 = third / (gain * -AMPLITUDE**3 / 4 * np.exp(1j * (3 * phase - np.pi / 2)))
    # the fundamental also carries 3 a3 A^2/4 of gain
    a3 = a3 / (1 - 3 * a3 * AMPLITUDE**2 / 4)
    a2 = a2 * (1 + 3 * a3 * AMPLITUDE**2 / 4)

    others = spectrum[FLOOR_HARMONIC * TONE_BIN:size // 2]
    floor_db = float(20 * np.log10(np.max(np.abs(others)) / np.abs(fundamental)))

    result = {"input_floor_db": floor_db}
    for order, harmonic, coefficient in ((2, second, a2), (3, third, a3)):
        level_db = float(20 * np.log10(np.abs(harmonic) / np.abs(fundamental)))
        resolved = level_db > floor_db + RESOLUTION_DB
        # An unresolved harmonic gets a bound in place of its level, and no coefficient.
        result[f"input_hd{order}_db"] = level_db if resolved else max(level_db, floor_db)
        result[f"input_a{order}"] = float(np.copysign(np.abs(coefficient), coefficient.real)) if resolved else 0.0
        result[f"input_a{order}_phase_deg"] = float(np.degrees(np.angle(coefficient)))
        result[f"input_hd{order}_resolved"] = float(resolved)
    result["input_gain_f"] = float(np.abs(gain))
    return result


def input_branch_figures(folder):
    table = columns(Path(folder) / TABLE, ["time", *SAVED])
    time_points = table["time"]
    if np.any(np.diff(time_points) <= 0):
        raise SimulationOutputError(f"{Path(folder) / TABLE}: time does not increase")
    windows = phase_windows(time_points, table["v(ph1e)"], table["v(ph2e)"])
    charges = [window_charge(time_points, table["summing_current"], start, stop) for _, start, stop in windows]
    return distortion_figures(charges, windows[0, 0])


def main():
    started = time.process_time()
    result = input_branch_parameters(settings_here())
    result["cpu_s"] = cpu_seconds() + time.process_time() - started
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
