"""Block simulations that give the behavioural model its parameters at a corner."""

import math
import os
import re
import resource
from pathlib import Path

import numpy as np

from testbench import KIT_CELLS, ROOT, environment, simulate

from analysis.loop_gain import read_complex_table
from analysis.waveforms import SimulationOutputError, crossings, read_rows, read_table

BOLTZMANN = 1.380649e-23

# OTA loads a side. OTA2 sees one adder unit, Cf2 (1 - beta) with beta near 0.45, and its own wiring.
OTA1_LOAD = 1.65e-12
OTA2_LOAD = 0.26e-12
# Cp1 is read from the input admittance at 1 MHz, where it is flat up to the OTA's poles. Below
# 100 kHz the open-loop output swings far, and the folding nodes carry it back to the gates.
CP_FREQUENCY = 1e6
NOISE_BAND = (10.0, 10e3)
WHITE_BAND = (1e6, 20e6)

# Settling run, clocked as benches/settling.sp
FAST_PERIOD = 781.25e-9
FAST_CYCLES = 12
SLOW_PERIOD = 4e-6
SLOW_START = FAST_CYCLES * FAST_PERIOD + SLOW_PERIOD / 2
PHASE = 385e-9
CM_TOLERANCE = 20e-3
TAIL = (1e-2, 5e-4)
SLEW_SPAN = 2e-9

ADDER_STEP = 0.1
COMPARATOR_PERIOD = 50e-9
COMPARATOR_CYCLES = 300
COMPARATOR_RAMP = 30e-3
# supply charge is taken over whole clock periods late in the ramp
CHARGE_CYCLES = 150
# StrongARM integration: the pair's drains fall by about a PMOS threshold before the latch takes over
INTEGRATION_SWING = 0.45
GM_OVER_ID = 20.0
GAMMA = 1.0

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def settings_here():
    settings = environment()
    settings["temp"] = os.environ.get("SIGNOFF_TEMP")
    return settings


def kelvin(settings):
    temp = settings.get("temp") or os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise SystemExit("SIGNOFF_TEMP is not set: run this bench through signoff")
    return float(temp) + 273.15


def includes(settings, parents=(), kit=False):
    lines = [f'.include "{settings["header"]}"', f'.include "{settings["netlist"]}"']
    lines += [f'.include "{ROOT / name}"' for name in parents]
    if kit:
        lines.append(f'.include "{KIT_CELLS}"')
    return "\n".join(lines)


def pulse(period, delay, count=""):
    """A clock from 0 to vdd with 1 ns edges and a 50 % duty cycle."""
    return f"pulse(0 {{vdd}} {delay:.6e} 1n 1n {period / 2 - 1e-9:.6e} {period:.6e} {count})"


def printed_values(path, names):
    """Values printed as "name = number" in an ngspice log; the last one of each name counts."""
    path = Path(path)
    if not path.is_file():
        raise SimulationOutputError(f"{path}: no such simulator output")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = match[2]
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationOutputError(f"{path}: no value printed for {', '.join(missing)}")
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except ValueError:
            raise SimulationOutputError(f"{path}: {name} = {found[name]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise SimulationOutputError(f"{path}: {name} is not finite")
    return values


def columns(path, names):
    """Real columns of a wrdata file by name, whatever its scale is called."""
    header, table = read_rows(path, "points")
    missing = [name for name in names if name not in header]
    if missing:
        raise SimulationOutputError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(header)})")
    return {name: table[:, header.index(name)] for name in names}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# figures from the tables

def unity_gain_frequency(frequency, gain):
    """First frequency at which |gain| falls through 1, interpolated on log axes."""
    magnitude = np.abs(np.asarray(gain))
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0 or below[0] == 0:
        raise SimulationOutputError("the gain does not fall through unity inside the sweep")
    k = below[0]
    slope = np.log(magnitude[k] / magnitude[k - 1])
    share = -np.log(magnitude[k - 1]) / slope
    return float(np.exp(np.log(frequency[k - 1]) + share * np.log(frequency[k] / frequency[k - 1])))


def band_power(frequency, density, low, high):
    """Integral of a one-sided density (V^2/Hz) over [low, high], trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise SimulationOutputError(f"the spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz "
                                    f"misses {low:g} to {high:g} Hz")
    if np.any(density <= 0):
        raise SimulationOutputError("a noise density is zero or negative")
    grid = np.log(frequency)
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[np.log(low)], grid[inside], [np.log(high)]])
    weighted = np.interp(points, grid, np.log(density * frequency))
    values = np.exp(weighted)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def white_floor(frequency, density, gbw):
    """Thermal floor W of a fit of W + K/f from WHITE_BAND's lower edge to the lower of its upper edge and the GBW.

    The fit takes out the flicker that is still there at a few MHz.
    """
    low, high = WHITE_BAND[0], min(WHITE_BAND[1], gbw)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 5:
        raise SimulationOutputError(f"fewer than five noise points from {low:g} to {high:g} Hz")
    weight = 1 / density[inside]
    basis = np.column_stack([weight, weight / frequency[inside]])
    (white, _), *_ = np.linalg.lstsq(basis, np.ones(np.count_nonzero(inside)), rcond=None)
    if not white > 0:
        raise SimulationOutputError("the fitted thermal noise floor is not positive")
    return float(white)


def falloff_points(output, gain, drop_db=20.0):
    """Outputs on the negative and positive side at which the gain has fallen drop_db from its value at zero output.

    output is the differential output along the sweep and gain the small-signal gain there, in volts per volt.
    """
    output = np.asarray(output, dtype=float)
    gain_db = 20 * np.log10(np.abs(np.asarray(gain, dtype=float)))
    order = np.argsort(output)
    output, gain_db = output[order], gain_db[order]
    if not output[0] < 0 < output[-1]:
        raise SimulationOutputError("the sweep does not pass through zero output")
    target = np.interp(0.0, output, gain_db) - drop_db
    centre = np.searchsorted(output, 0.0)
    points = []
    for side in (range(centre - 1, -1, -1), range(centre, output.size)):
        previous = None
        for k in side:
            if gain_db[k] < target:
                if previous is None:
                    raise SimulationOutputError("the gain is already down at the first point beside zero output")
                share = (gain_db[previous] - target) / (gain_db[previous] - gain_db[k])
                points.append(float(output[previous] + share * (output[k] - output[previous])))
                break
            previous = k
        else:
            raise SimulationOutputError(f"the gain does not fall by {drop_db:g} dB inside the sweep")
    return tuple(points)


def swing(output, gain, drop_db=20.0):
    """The smaller magnitude of the two falloff points."""
    negative, positive = falloff_points(output, gain, drop_db)
    return min(-negative, positive)


def input_capacitance(frequency, admittance, at):
    """Capacitance of one OTA input (gate, its wiring and the Miller part) from its AC admittance, at one frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise SimulationOutputError(f"the AC sweep does not reach {at:g} Hz")
    susceptance = np.interp(np.log(at), np.log(frequency), np.imag(admittance))
    capacitance = susceptance / (2 * np.pi * at)
    if not capacitance > 0:
        raise SimulationOutputError(f"the input admittance at {at:g} Hz is not capacitive")
    return float(capacitance)


def sweep_gain(vin, vout):
    """Small-signal gain along a DC sweep, both vectors differentiated against the sweep index."""
    return np.gradient(np.asarray(vout, dtype=float)) / np.gradient(np.asarray(vin, dtype=float))


def tail_time_constant(time, error, upper=TAIL[0], lower=TAIL[1]):
    """Time constant of an exponential fitted to |error| between upper and lower, after its last time above upper."""
    time = np.asarray(time, dtype=float)
    magnitude = np.abs(np.asarray(error, dtype=float))
    above = np.flatnonzero(magnitude > upper)
    start = above[-1] + 1 if above.size else 0
    below = np.flatnonzero(magnitude[start:] < lower)
    if below.size == 0:
        raise SimulationOutputError(f"the error never falls below {lower:g} of the step")
    stop = start + below[0]
    if stop - start < 5:
        raise SimulationOutputError(f"only {stop - start} points on the tail between {upper:g} and {lower:g}")
    slope, _ = np.polyfit(time[start:stop], np.log(magnitude[start:stop]), 1)
    if slope >= 0:
        raise SimulationOutputError("the tail does not decay")
    return float(-1 / slope)


def largest_slope(time, signal, span=SLEW_SPAN):
    """Largest |dV/dt| taken over the given span, on a uniform grid."""
    time = np.asarray(time, dtype=float)
    if time[-1] - time[0] < 2 * span:
        raise SimulationOutputError("the window is shorter than two slope spans")
    grid = np.arange(time[0], time[-1], span / 8)
    values = np.interp(grid, time, np.asarray(signal, dtype=float))
    return float(np.max(np.abs(values[8:] - values[:-8])) / span)


def step_figures(time, differential, rise, end):
    """Time constant, slew and signed error at PHASE of the step that starts at rise and has settled by end."""
    before = float(np.interp(rise - 10e-9, time, differential))
    settled = float(np.interp(end, time, differential))
    step = settled - before
    if abs(step) < 1e-3:
        raise SimulationOutputError(f"the integrator stepped by only {1e3 * step:.3f} mV")
    inside = (time >= rise) & (time <= end)
    time, differential = time[inside], differential[inside]
    error = (settled - differential) / step
    late = float(np.interp(rise + PHASE, time, differential))

    # The switches first kick the output away from its target, and the kick's recovery is feedthrough
    # charge returning, not slewing. The slope is taken from one span after the output has passed
    # its starting level.
    peak = int(np.argmax(error))
    passed = np.flatnonzero(error[peak:] <= 1)
    if passed.size == 0:
        raise SimulationOutputError("the output never passes its starting level")
    start = np.searchsorted(time, time[peak + passed[0]] + SLEW_SPAN)
    return {
        "tau_s": tail_time_constant(time, error),
        "slew_v_per_s": largest_slope(time[start:], differential[start:]),
        "step_error": (settled - late) / step,
        "step_v": step,
    }


def comparator_noise(charge, vdd, kelvin_temperature):
    """1-sigma input noise estimate of the StrongARM from the charge of one decision (see comparator_parameters)."""
    if charge <= 0:
        raise SimulationOutputError(f"a decision drew {charge:g} C from VDDA")
    drain = charge / vdd / 2
    variance = 2 * BOLTZMANN * kelvin_temperature * GAMMA / (drain * INTEGRATION_SWING * GM_OVER_ID)
    return math.sqrt(variance), drain


# OTA open loop

def ota_deck(settings):
    return f"""* OTA1 and OTA2 open loop at {settings['corner']}
{includes(settings)}

vdda vdda 0 {{vdd}}
* each OTA on its own supply source, for its current
vdda1 vdda1 0 {{vdd}}
vdda2 vdda2 0 {{vdd}}
vcm vcm 0 0.9
vcmi vcmi 0 0.5
vph1on ph1on 0 {{vdd}}
vph1off ph1off 0 0
ibias vdda ibias 5u
xbias vdda 0 ibias ib1 ib2 bias_tree

* one differential drive for AC and noise, one output offset for the DC sweep
vdrive drive 0 dc 0 ac 1
vswing swing 0 dc 0

* input through 1 F, DC feedback from each output to the opposite input through 1 GH
.subckt openloop inp inn outp outn vcmi drive swing
eap ap vcmi drive 0 0.5
ean an vcmi drive 0 -0.5
cip inps ap 1
vsense inps inp 0
cin inn an 1
lfp outp fp 1g
vsp fp sp 0.4
esp sp inn swing 0 0.5
lfn outn fn 1g
vsn fn sn 0.4
esn sn inp swing 0 -0.5
.ends

* The SC common-mode loop has no DC point. A 1 Gohm bleed holds CMC at vbn plus the output
* common-mode error, with vbn found by a first operating point.
.subckt bleed outp outn cmc
rmp outp mid 1g
rmn outn mid 1g
vsh mid cmcref 0.2
rcm cmcref cmc 1g
.ends

xota1 vdda1 0 in1p in1n out1p out1n ib1 vcm cmc1 ph1on ph1off ph1off ph1on ota
xloop1 in1p in1n out1p out1n vcmi drive swing openloop
xbleed1 out1p out1n cmc1 bleed
cl1p out1p 0 {OTA1_LOAD:.4e}
cl1n out1n 0 {OTA1_LOAD:.4e}

xota2 vdda2 0 in2p in2n out2p out2n ib2 vcm cmc2 ph1on ph1off ph1off ph1on ota2
xloop2 in2p in2n out2p out2n vcmi drive swing openloop
xbleed2 out2p out2n cmc2 bleed
cl2p out2p 0 {OTA2_LOAD:.4e}
cl2n out2n 0 {OTA2_LOAD:.4e}

* Tight tolerances, because the DC sweep's input steps are microvolts. No KLU, which breaks .noise.
.options reltol=1e-7 vntol=1e-12 abstol=1e-16

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let ota1_supply = -i(vdda1)
let ota2_supply = -i(vdda2)
print ota1_supply ota2_supply
let shift1 = v(vcm) - v(xota1.vbn)
let shift2 = v(vcm) - v(xota2.vbn)
alter @v.xbleed1.vsh[dc] = shift1
alter @v.xbleed2.vsh[dc] = shift2

ac dec 20 10 1g
let gain1 = (v(out1p) - v(out1n)) / (v(in1p) - v(in1n))
let gain2 = (v(out2p) - v(out2n)) / (v(in2p) - v(in2n))
let input1 = v.xloop1.vsense#branch / v(in1p)
wrdata blocks_ota_ac.txt gain1 gain2 input1

noise v(out1p, out1n) vdrive dec 20 1 100meg
setplot noise1
wrdata blocks_ota_noise.txt inoise_spectrum

dc vswing -2.4 2.4 10m
let vin1 = v(in1p) - v(in1n)
let vout1 = v(out1p) - v(out1n)
let vin2 = v(in2p) - v(in2n)
let vout2 = v(out2p) - v(out2n)
wrdata blocks_ota_dc.txt vin1 vout1 vin2 vout2
.endc
.end
"""


def ota_parameters(settings):
    return ota_figures(simulate(settings, ota_deck(settings), "blocks_ota"))


def ota_figures(folder):
    folder = Path(folder)
    ac = read_complex_table(folder / "blocks_ota_ac.txt", ["gain1", "gain2", "input1"])
    noise = columns(folder / "blocks_ota_noise.txt", ["frequency", "inoise_spectrum"])
    dc = columns(folder / "blocks_ota_dc.txt", ["vin1", "vout1", "vin2", "vout2"])

    printed = printed_values(folder / "blocks_ota.log", ["ota1_supply", "ota2_supply"])
    result = {f"ota{number}_supply_a": printed[f"ota{number}_supply"] for number in (1, 2)}
    result["ota1_cp_f"] = input_capacitance(ac["frequency"], ac["input1"], CP_FREQUENCY)
    for number in (1, 2):
        gain = ac[f"gain{number}"]
        result[f"ota{number}_gain_db"] = float(20 * np.log10(np.abs(gain[0])))
        result[f"ota{number}_gbw_hz"] = unity_gain_frequency(ac["frequency"], gain)
        # The swing is the differential output at which the DC gain is 20 dB below its value at zero output.
        gain = sweep_gain(dc[f"vin{number}"], dc[f"vout{number}"])
        result[f"ota{number}_swing_v"] = swing(dc[f"vout{number}"], gain)
        result[f"ota{number}_swing_1db_v"] = swing(dc[f"vout{number}"], gain, drop_db=1.0)

    # ngspice gives noise densities in V/sqrt(Hz)
    density = noise["inoise_spectrum"] ** 2
    result["ota1_noise_inband_v2"] = band_power(noise["frequency"], density, *NOISE_BAND)
    result["ota1_noise_white_v2_per_hz"] = white_floor(noise["frequency"], density, result["ota1_gbw_hz"])
    return result


# integrators

def integrator_deck(settings):
    tslow = SLOW_START
    stop = tslow + 1.5 * SLOW_PERIOD + 100e-9
    saved = "v(x1p) v(x1n) v(x2p) v(x2n) v(ph1e)"
    return f"""* Integrator steps with a 2 us phase 1 at {settings['corner']}
{includes(settings, ["cells/integrator1.spice", "cells/integrator2.spice"], kit=True)}

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vcm vcm 0 0.9
vcmi vcmi 0 0.5
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
ibias vdda ibias 5u

* U = +FS/8 through the channel amplifier's 1 kOhm
vinp inp_src 0 0.95
vinn inn_src 0 0.85
rinp inp_src inp 1k
rinn inn_src inn 1k

* normal cycles in reset, then 4 us cycles
vclkfast clk_fast 0 {pulse(FAST_PERIOD, FAST_PERIOD / 2, FAST_CYCLES)}
vclkslow clk_src clk_fast {pulse(SLOW_PERIOD, tslow)}
xclkbuf clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xphases vddd 0 clk 0 vddd 0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmpclk clock_phases
ccmpclk cmpclk 0 5f

* code 5, then code 2: X1 steps by -FS/4 and then +FS/2, X2 by -FS/4 in the second integration
vhigh sel_high 0 {{vdd}}
vlow sel_low 0 0
vmid sel_mid_src 0 pwl(0 {{vdd}} {tslow + 0.75 * SLOW_PERIOD:.6e} {{vdd}} {tslow + 0.75 * SLOW_PERIOD + 1e-9:.6e} 0)
rmid sel_mid_src sel_mid 100
vrun run_src 0 pwl(0 0 {tslow:.6e} 0 {tslow + 1e-9:.6e} {{vdd}})
rrun run_src run 100

xbias vdda 0 ibias ib1 ib2 bias_tree
xint1 vdda 0 vddd 0 inp inn vcm vcmi vrefp vrefn ib1 x1p x1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+ sel_low sel_low sel_mid sel_mid sel_mid sel_high sel_high run integrator1
xint2 vdda 0 vddd 0 x1p x1n vcm vcmi ib2 x2p x2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb run integrator2

* adder bottom plates
xa1p1 x1p vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa1p2 x1p vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa1n1 x1n vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa1n2 x1n vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa2p x2p vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xa2n x2n vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.options klu method=gear reltol=1e-4 vntol=1e-6
.save {saved}
.tran 0.5n {stop:.6e} {tslow + 0.9 * SLOW_PERIOD:.6e} 1n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata blocks_integrators.txt {saved}
.endc
.end
"""


def integrator_parameters(settings):
    folder = simulate(settings, integrator_deck(settings), "blocks_integrators")
    return integrator_figures(folder, float(settings["vdd"]))


def integrator_figures(folder, vdd):
    table = read_table(Path(folder) / "blocks_integrators.txt", ["v(x1p)", "v(x1n)", "v(x2p)", "v(x2n)", "v(ph1e)"])
    time = table["time"]
    half = vdd / 2

    # the second slow phase 1, measured from the early phase's rise as the settling bench does
    rises = crossings(time, table["v(ph1e)"], half, rising=True)
    falls = crossings(time, table["v(ph1e)"], half, rising=False)
    if rises.size == 0:
        raise SimulationOutputError("phase 1 of the measured cycle never rose")
    rise = rises[-1]
    falls = falls[falls > rise]
    if falls.size == 0 or falls[0] - rise < 1.5e-6:
        raise SimulationOutputError("phase 1 of the measured cycle is cut short")
    end = falls[0] - 5e-9

    # Twelve reset cycles are enough for the CMFB only if the common modes have arrived.
    for number in (1, 2):
        common = (table[f"v(x{number}p)"] + table[f"v(x{number}n)"]) / 2
        for instant in (rise - 10e-9, end):
            if abs(np.interp(instant, time, common) - 0.9) > CM_TOLERANCE:
                raise SimulationOutputError(f"X{number}'s common mode is {np.interp(instant, time, common):.4f} V "
                                            f"at {instant:.4e} s, not settled at VCM")

    result = {}
    for number in (1, 2):
        differential = table[f"v(x{number}p)"] - table[f"v(x{number}n)"]
        figures = step_figures(time, differential, rise, end)
        result[f"int{number}_tau_s"] = figures["tau_s"]
        result[f"int{number}_slew_v_per_s"] = figures["slew_v_per_s"]
        result[f"int{number}_step_error"] = figures["step_error"]
    return result


# passive adder

def adder_deck(settings):
    period = 781.25e-9
    delay = 100e-9
    step = ADDER_STEP / 2
    t1 = delay + 1.5 * period + 300e-9
    t2, t3, t4 = t1 + period, t1 + 2 * period, t1 + 3 * period

    def steps(start, stop, sign):
        return (f"pwl(0 0.9 {start:.6e} 0.9 {start + 1e-9:.6e} {0.9 + sign * step:.4f} "
                f"{stop:.6e} {0.9 + sign * step:.4f} {stop + 1e-9:.6e} 0.9)")

    samples = "\n".join(f".meas tran top_{name}_{side} find v(xdut.top{side}) at={at - 100e-9:.6e}"
                        for name, at in (("zero", t1), ("u", t2), ("x1", t3), ("x2", t4)) for side in "pn")
    return f"""* Passive adder top-plate samples at {settings['corner']}
{includes(settings, ["cells/quantizer.spice"], kit=True)}

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vcm vcm_src 0 0.9
rcm vcm_src vcm 50
vrefpq vrefpq_src 0 1.0
rrefpq vrefpq_src vrefpq 50
vrefnq vrefnq_src 0 0.8
rrefnq vrefnq_src vrefnq 50

vclk clk_src 0 {pulse(period, delay)}
xclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* 100 mV differential on each input in its own cycle, after a zero cycle, landing in Phi2
vup up_src 0 {steps(t1, t2, 1)}
vun un_src 0 {steps(t1, t2, -1)}
vx1p x1p_src 0 {steps(t2, t3, 1)}
vx1n x1n_src 0 {steps(t2, t3, -1)}
vx2p x2p_src 0 {steps(t3, t4, 1)}
vx2n x2n_src 0 {steps(t3, t4, -1)}
rup up_src up 1k
run un_src un 1k
rx1p x1p_src x1p 1k
rx1n x1n_src x1n 1k
rx2p x2p_src x2p 1k
rx2n x2n_src x2n 1k

* DONE held high, so the comparator stays in reset
xphases vddd 0 clk ready vddd settled ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmpclk clock_phases
xdut vdda 0 vddd 0 up un x1p x1n x2p x2n vcm vrefpq vrefnq
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmpclk 0 0 0 0 data ready settled quantizer

.option klu reltol=1e-5 vntol=1e-8
.tran 5n {t4 + 200e-9:.6e}
{samples}
.end
"""


def adder_parameters(settings):
    return adder_figures(simulate(settings, adder_deck(settings), "blocks_adder"))


def adder_figures(folder):
    names = [f"top_{name}_{side}" for name in ("zero", "u", "x1", "x2") for side in "pn"]
    values = printed_values(Path(folder) / "blocks_adder.log", names)
    sample = {name: values[f"top_{name}_p"] - values[f"top_{name}_n"] for name in ("zero", "u", "x1", "x2")}
    u = sample["u"] - sample["zero"]
    if abs(u) < 1e-4:
        raise SimulationOutputError(f"the top plates moved by only {1e3 * u:.4f} mV for 100 mV on U")
    # The top plates carry -Y/4.
    return {
        "adder_attenuation": u / (-ADDER_STEP / 4),
        "adder_weight_x1": (sample["x1"] - sample["zero"]) / u,
        "adder_weight_x2": (sample["x2"] - sample["zero"]) / u,
    }


# comparator

def comparator_deck(settings):
    ramp = COMPARATOR_CYCLES * COMPARATOR_PERIOD
    start = (COMPARATOR_CYCLES - 1 - CHARGE_CYCLES) * COMPARATOR_PERIOD
    stop = (COMPARATOR_CYCLES - 1) * COMPARATOR_PERIOD
    return f"""* Comparator offset on a slow ramp at {settings['corner']}
{includes(settings, kit=True)}

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}

* differential ramp at VCM through the top-plate impedance
vinp psrc 0 pwl(0 {0.9 - COMPARATOR_RAMP / 2:.4f} {ramp:.6e} {0.9 + COMPARATOR_RAMP / 2:.4f})
vinn nsrc 0 pwl(0 {0.9 + COMPARATOR_RAMP / 2:.4f} {ramp:.6e} {0.9 - COMPARATOR_RAMP / 2:.4f})
rinp psrc inp 10k
rinn nsrc inn 10k
cinp inp 0 400f
cinn inn 0 400f

vclk clk_src 0 {pulse(COMPARATOR_PERIOD, COMPARATOR_PERIOD / 2)}
xclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

xdut vdda 0 vddd 0 inp inn clk data ready comparator
cdata data 0 5f
cready ready 0 10f

.option klu
.tran 0.2n {ramp:.6e}
.meas tran vpflip find v(psrc) when v(data)={{vdd/2}} rise=last
.meas tran vnflip find v(nsrc) when v(data)={{vdd/2}} rise=last
.meas tran supply_charge integ i(vdda) from={start:.6e} to={stop:.6e}
.end
"""


def comparator_parameters(settings):
    folder = simulate(settings, comparator_deck(settings), "blocks_comparator")
    return comparator_figures(folder, float(settings["vdd"]), kelvin(settings))


def comparator_figures(folder, vdd, kelvin_temperature):
    values = printed_values(Path(folder) / "blocks_comparator.log", ["vpflip", "vnflip", "supply_charge"])
    # The source's current flows into its positive node, so a drawn charge is negative.
    charge = -values["supply_charge"] / CHARGE_CYCLES

    # Noise estimate, not a simulation: devices are silent in transient. The pair integrates its
    # own thermal noise on its drain capacitance until the drains fall by INTEGRATION_SWING, which
    # gives sigma^2 = 2 k T gamma / (C_d dV gm/Id). C_d is Q/VDD of one decision, split over both sides.
    noise, _ = comparator_noise(charge, vdd, kelvin_temperature)
    return {"comparator_offset_v": values["vpflip"] - values["vnflip"], "comparator_noise_v": noise,
            "comparator_charge_c": charge}


def measure(settings):
    start = cpu_seconds()
    result = {}
    for block in (ota_parameters, integrator_parameters, adder_parameters, comparator_parameters):
        result.update(block(settings))
    result["cpu_s"] = cpu_seconds() - start
    return result


if __name__ == "__main__":
    for name, value in measure(settings_here()).items():
        print(f"{name} = {value:.6g}")
