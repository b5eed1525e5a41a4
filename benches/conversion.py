"""SAR conversion time and quantizer transfer, with the integrator inputs away from VCM."""

import resource

from testbench import KIT_CELLS, PERIOD, ROOT, controller, environment, run_and_write, simulate

from analysis.quantizer import (STEP, THRESHOLDS, bisect_threshold, clocks_per_conversion, conversions, top_gain,
                                wrong_codes)
from analysis.waveforms import read_table

DELAY = 100e-9
# X1 and X2 at 25 % of full scale, differential
OFFSET_SWING = 0.2
PATTERNS = [(1, 1), (-1, -1), (1, -1), (-1, 1)]
# Y that puts 1 mV at the comparator, from the schematic's top-plate gain at tt (0.934 / 4)
NEAR = 1e-3 / 0.2334
GUARD = 0.5e-3
SAVED = ["v(clk)", "v(cmpclk)", "v(ready)", "v(xdut.topp)", "v(xdut.topn)", "v(dout2)", "v(dout1)", "v(dout0)"]


def cases():
    """(Y, X1, X2) of each conversion: the code centres, then 1 mV either side of each threshold.

    X1 and X2 take the four sign patterns in turn, skipping one that would put U beyond full scale.
    """
    targets = [STEP * (k - 3.5) for k in range(8)]
    for j in THRESHOLDS:
        targets += [STEP * j + NEAR, STEP * j - NEAR]
    result = []
    turn = 0
    for y in targets:
        for _ in PATTERNS:
            sign1, sign2 = PATTERNS[turn % len(PATTERNS)]
            turn += 1
            x1, x2 = sign1 * OFFSET_SWING, sign2 * OFFSET_SWING
            if abs(y - 2 * x1 - x2) <= 0.8:
                result.append((y, x1, x2))
                break
    return result


def pwl(values, sign):
    """One pin's source: each value is set in Phi2 of the cycle before its conversion."""
    points = [(0.0, 0.9)]
    for number, value in enumerate(values):
        change = DELAY + PERIOD / 2 + (number + 1) * PERIOD + 300e-9
        points += [(change, points[-1][1]), (change + 1e-9, 0.9 + sign * value / 2)]
    return " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points)


def deck(settings, runs, table):
    """Quantizer, clock phases and controller, with one conversion for each (Y, X1, X2)."""
    stop = DELAY + (len(runs) + 2.6) * PERIOD
    u = [y - 2 * x1 - x2 for y, x1, x2 in runs]
    x1 = [run[1] for run in runs]
    x2 = [run[2] for run in runs]
    return f"""* quantizer conversions at {settings['corner']}
.include "{settings['header']}"
.include "{settings['netlist']}"
.include "{ROOT / 'cells/quantizer.spice'}"
.include "{controller(settings, 'cells/controller_cosim.spice')}"
.include "{KIT_CELLS}"

* supplies and references through their source resistance
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vcm vcm_source 0 0.9
rcm vcm_source vcm 50
vrefpq vrefpq_source 0 1.0
rrefpq vrefpq_source vrefpq 50
vrefnq vrefnq_source 0 0.8
rrefnq vrefnq_source vrefnq 50

* clock and reset through kit buffers
vclk clock_source 0 pulse(0 {{vdd}} {DELAY} 1n 1n {PERIOD / 2 - 1e-9} {PERIOD})
xclk clock_source 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
vrst reset_source 0 pwl(0 0 {DELAY + PERIOD / 4} 0 {DELAY + PERIOD / 4 + 1e-9} {{vdd}})
xrst reset_source 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2

* input and integrator outputs, each pin through 1 kOhm
vup up_source 0 pwl({pwl(u, 1)})
vun un_source 0 pwl({pwl(u, -1)})
vx1p x1p_source 0 pwl({pwl(x1, 1)})
vx1n x1n_source 0 pwl({pwl(x1, -1)})
vx2p x2p_source 0 pwl({pwl(x2, 1)})
vx2n x2n_source 0 pwl({pwl(x2, -1)})
rup up_source up 1k
run un_source un 1k
rx1p x1p_source x1p 1k
rx1n x1n_source x1n 1k
rx2p x2p_source x2p 1k
rx2n x2n_source x2n 1k

xphases vddd 0 clk ready done settled ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmpclk clock_phases
xdut vdda 0 vddd 0 up un x1p x1n x2p x2n vcm vrefpq vrefnq
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmpclk mup mdn lup ldn data ready settled quantizer
xlogic vddd 0 clk rst_n ready data dout2 dout1 dout0 done mup mdn lup ldn
+ sel6 sel5 sel4 sel3 sel2 sel1 sel0 running controller

* DWA selection loads, one integrator DAC element each
csel6 sel6 0 10f
csel5 sel5 0 10f
csel4 sel4 0 10f
csel3 sel3 0 10f
csel2 sel2 0 10f
csel1 sel1 0 10f
csel0 sel0 0 10f
crunning running 0 10f
cdout2 dout2 0 5f
cdout1 dout1 0 5f
cdout0 dout0 0 5f

* from zero node voltages, since the latches have no unique operating point
.option klu reltol=1e-4 vntol=1e-6
.save {' '.join(SAVED)}
.tran 0.5n {stop:.6e} 0 2n uic
{run_and_write(SAVED, table)}"""


def convert(settings, runs, name):
    """Simulates the conversions and returns their records, each with its count of comparator clocks."""
    folder = simulate(settings, deck(settings, runs, f"{name}.txt"), name)
    table = read_table(folder / f"{name}.txt", SAVED)
    vdd = float(settings["vdd"])
    records = conversions(table, vdd, len(runs), PERIOD)
    clocks = clocks_per_conversion(table["time"], table["v(cmpclk)"], [r["edge"] for r in records], PERIOD, vdd / 2)
    for record, count in zip(records, clocks):
        record["clocks"] = int(count)
    return records


def main():
    settings = environment()
    runs = cases()
    records = convert(settings, runs, "transfer")
    gain = top_gain([y for y, _, _ in runs[:8]], [record["top"] for record in records[:8]])

    # common offset: the input at which the first decision turns, X1 and X2 at VCM, to 0.25 mV
    trials = []

    def first_decision(y):
        record = convert(settings, [(y, 0.0, 0.0)], f"offset{len(trials)}")[0]
        trials.append((y, record))
        return record["code"] >= 4, record["top"]

    offset = bisect_threshold(first_decision, -4 * NEAR, 4 * NEAR, 5)

    for number, ((y, x1, x2), record) in enumerate(zip(runs, records)):
        print(f"conversion {number}: y {y:+.5f} x1 {x1:+.2f} x2 {x2:+.2f} top {1e3 * record['top']:+.3f} mV "
              f"code {record['code']} time {1e9 * record['time']:.1f} ns")
    for y, record in trials:
        print(f"offset search: y {y:+.6f} top {1e3 * record['top']:+.3f} mV code {record['code']}")
    clocks = [record["clocks"] for record in records] + [record["clocks"] for _, record in trials]
    print(f"time_ns = {1e9 * max(record['time'] for record in records):.2f}")
    print(f"comparator_clocks_fewest = {min(clocks)}")
    print(f"comparator_clocks_most = {max(clocks)}")
    print(f"offset_mv = {1e3 * offset:.3f}")
    print(f"top_gain = {4 * gain:.5f}")
    print(f"wrong_codes = {wrong_codes([r['top'] for r in records], [r['code'] for r in records], gain, offset, GUARD)}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
