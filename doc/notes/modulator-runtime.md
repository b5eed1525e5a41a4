# The whole-modulator run: no DC point, slow, and a latch the solver can flip

## No DC operating point

Seen: the whole-modulator deck fails its DC operating point (gmin and source stepping both
fail) and, started from the operating point, hangs. The conversion bench did the same: its
transient operating point ran for over 9 minutes at tt before it was stopped.

Cause: the OTAs' switched-capacitor common-mode loops leave the charge on their capacitors
undefined at DC, so no DC point exists; the quantizer's latches have two.

Fix: both decks start from zero node voltages (`uic`). The modulator has eight reset cycles
for the bias and the common-mode loops, the conversion bench two before its first conversion.

## Too slow for the 20-minute budget

Seen: about 15 s of CPU a cycle at tt in the first 14-cycle development run (218 s with a 5 ns
maximum step, 333 s with 1 ns, 392 s with Gear). ngspice prints "Reducing trtol to 1 for
xspice 'A' devices": the controller's d_cosim instance makes ngspice tighten the
truncation-error tolerance of the whole deck seven times.

Fix so far: `set xtrtol=7` restores the usual tolerance, and KLU solves the matrix. On
4-cycle runs at tt this took the CPU time from 119 s to 50 s. A 20 ns maximum step was
faster still but decided the first conversion wrongly, so the step stays at 5 ns.

## The solver flipped the comparator

Seen: the first 256-cycle run with trapezoidal integration and xtrtol=7 gave a SINAD of
43.2 dB and integrator swings of 76 % and 73 % at tt (signoff sim, CPU 1610 s). Its samples
showed both integrators following their difference equations exactly, but 56 of 255 codes
more than half a step away from the adder's sum. A 20-cycle run that saved the top plates
and the comparator's nodes showed the cause: the solver took one 0.8 ns step across the
comparator's clock edge and landed the StrongARM latch on the wrong side of inputs of up to
45 mV (7 of 60 decisions wrong).

Fix: Gear integration with xtrtol=7. On the same 20 cycles it gave the same 60 decisions as
runs with reltol 1e-4 (16 s a cycle) and with trtol 1 (9 s a cycle), at 7 s a cycle. Three of
those decisions differ from the input's sign, all within 2.1 mV; they are the comparator's
own error (see the note on the comparator's decision-dependent threshold).

Still open: the 266-cycle run (reset and 256 cycles) took 2202.5 s of CPU at tt in CI
(2402.7 s at ss_cold, 2114.5 s at ff_hot; signoff run of commit a86c251, schematic) and
2144.7 s at tt in the next CI run (commit f90e3a0), over the 20-minute budget
of design review R9; it stays on the pending list with its measured time. Fewer kit cells in
the switch drivers and the controller's buffers are the next step. Since then the SAR clock's
waits (below) and reltol 3e-4 (see the note on the solver and the SAR clock's hold latch) have
raised it to 4366.6 s at tt, 4855.8 s at ss_cold and 3963.4 s at ff_hot (CI run of commit
b347b1d), and the bench's minutes is 150.

## The SAR clock's waits cost time

Seen: after the fix of the SAR clock's race, the three 256-cycle runs timed out at 90
minutes (signoff sim at tt, ss_cold and ff_hot side by side, with 66 minutes of CPU each,
on a machine loaded 8 to 18 deep). The same 8.6-cycle conversion deck at ss, 1.62 V, 85 C
took 121 s of CPU with the old cells and 192 s with the new hold latch and settled flag,
run side by side on one thread each.

Cause: the new waits were chains of three MIM-loaded kit gates for each of three plate
groups, so each conversion added nine slow ramps through kit cells.

Fix: each settle delay is now one kit buffer into a larger MIM load, and the READY hold one
loaded gate. On a two-conversion deck at ss, 1.62 V, 85 C this took 104 s of CPU against
136 s for the three-gate chains, with the same codes. The weak comparator tail costs no
time: the strong one took 121 s on the same deck. The CPU time of each corner's 256-cycle
run in CI is in the closing table of the README.


## Kit cells in the loop

Seen: CI may get two cores and must finish in 7,200 s, but the CI run of commit b347b1d took
about 19,000 s of CPU, 13,186 s of it in the three 256-cycle runs. Short runs at tt showed
device evaluation at 73 % of the CPU, 534 of the deck's 876 MOSFETs inside 117 kit cells, and
removing the controller's 20 output buffers alone saving 22 %. The kit cells were the switch
drivers' interlocks, the clock phases and the first integrator's DAC logic.

Fix: those gates are now transistors in `adder_drivers`, `clock_phases`, `int1_network` and
`int2_network`, with the logic library's unit sizes and one instance a device (fingers as nf).
The deck with the extracted core now holds 590 MOSFETs, 122 of them in kit cells (the
controller's 20 output buffers, which the flow places, and the testbench's clock buffer). The
hold latch went too (see the note on the solver and the SAR clock's hold latch).

Measured on 24-cycle runs (`MODULATOR_CYCLES=24`, signoff sim, core extracted), each pair run
side by side on a loaded machine, so only the ratios within a pair mean anything:

| corner | kit gates, reltol 3e-4 | transistors, 3e-4 | ratio | transistors, 1e-3 | ratio to 3e-4 |
|---|---|---|---|---|---|
| tt | 871.2 s | 660.5 s | 0.76 | 513.0 s | 0.78 |
| ss_cold | 900.4 s | 664.7 s | 0.74 | 527.1 s | 0.79 |
| ff_hot | 792.5 s | 624.2 s | 0.79 | 478.3 s | 0.77 |

The tt pairs ran in one batch. The 1e-3 runs at ss_cold and ff_hot ran in a later batch than
their 3e-4 pairs, beside the 256-cycle runs, so their ratios carry the change of load as well.

## reltol 1e-3 changes the codes over 256 cycles

Seen: with the hold that has one stable state, 24-cycle runs at reltol 1e-3 gave the same codes
and three comparator clocks a conversion at every corner, for 0.77 to 0.79 of the CPU. The
256-cycle pair at tt on the same gates (signoff sim, core extracted, side by side) did not hold
that: 3297.8 s of CPU at 1e-3 against 4530.2 s at 3e-4 (0.73), but 33 of the 256 codes
differed from conversion 143 on, and X1's swing was 23.570 % FS against 23.628 %. At ss_cold
the pair took 3532.0 s against 4864.2 s (0.73), 82 codes differed from conversion 98 on, and
X1's swing was 23.700 % FS against 24.042 %.

Cause: with the same codes, the second integrator's samples drifted apart between the two
tolerances, steadily, to 8.5 mV at tt and 10.4 mV at ss_cold by the conversion before the first
different code, while X1 stayed within 0.25 mV. At that conversion the run at 1e-3 put Y within
2.7 mV (tt) and 4.2 mV (ss_cold) of a threshold, and its code moved by one step. From there
the loop's later codes follow another path.

Fix: none. The long runs stay at reltol 3e-4, because a looser setting must keep the codes of a
256-cycle run and its swings within 0.05 % FS. `MODULATOR_RELTOL` sets another tolerance for a
debugging run only.

## The CI run with the transistor gates

The CI run of commit 01ac3ec (`.ci/run` in a clean clone under `taskset -c 2-7`, while a second
clean clone ran the same CI on cores 0 and 1) passed every configuration, with three comparator
clocks in every conversion at every corner. It took 7070 s of wall time and 28,061 s of CPU
(user and system, `/usr/bin/time -v`). CPU a bench:

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| modulator, 256 cycles | 5830.9 s | 6122.7 s | 5238.3 s |
| power | 2581.5 s | | |
| overload | | 879.8 s | |
| conversion | 334.2 s | 391.7 s | 317.2 s |
| model | 130.9 s | 128.2 s | 141.5 s |

The 256-cycle runs cost more than in the CI run of commit b347b1d (4366.6, 4855.8 and
3963.4 s), which had the machine to itself; no pair of runs under equal load has compared the
two circuits over 256 cycles, so only the 24-cycle pairs above measure the gates' effect. The
50 mismatch samples of the comparator's offset at ss_cold run in both the comparator's and the
whole modulator's configuration, about 1,600 s of CPU each. The clone on two cores had not
finished after 7,200 s: its 256-cycle runs at tt and ss_cold had started 43 minutes in, after
the comparator's samples, and the run at ff_hot had not started.

## Where the short steps come from

Seen: in the 12-cycle run at tt that opened this work, 1,320 accepted time points a cycle, a
median step of 23 ps and 28 % of all steps rejected. To find which nodes set the steps we saved
every node of a 3-cycle run at tt (the modulator deck of a signoff sim run, `.save all`, from one
cycle after the release) and, for each accepted step, took the node whose third divided
difference, scaled by the step cubed and by the node's tolerance (reltol times its value plus
vntol), was largest. That is the node whose truncation error the step is nearest to. The
blocks below own the steps in each window (accepted points a cycle):

| block | CLK rise, first 30 ns | after CLK fall, first 90 ns | rest of the period |
|---|---|---|---|
| clock phases and SAR clock (NOR pair, gap chains, hold, go_n, CMPCLK) | 175 (127 under 20 ps) | 365 (183) | 2 |
| adder switch drivers and SETTLED | 172 (55) | 221 (80) | 75 |
| comparator, DATA and READY | 0 | 163 (30) | 47 |
| controller interface (input gates, bridges, kit output buffers) | 48 (42) | 138 (122) | 0 |
| integrator networks (DWA logic, switches) | 51 (36) | 60 (45) | 4 |
| testbench clock buffer | 25 (9) | 12 (5) | 0 |
| analog nodes (OTAs, integrator outputs) | 2 | 3 | 7 |
| all | 473 | 963 | 135 |

Cause: each logic edge of the loop costs 5 to 20 points, and a cycle holds about a hundred of
them one after another. The CLK rise window is the phase generator's chain (clock inverters,
NOR pair, gap chains, PH1E, PH1, PH2E, PH2) and the drivers and DAC gates that follow it; the
conversion window is three rounds of SETTLED, CMPCLK, the StrongARM's regeneration (10 ns at
tt, at 200 to 550 ps steps), SETA or SETB, the output latch, READY, the controller's bridges and
buffers, MUP/MDN or LUP/LDN, the drivers' interlocks and the hold. The shortest steps, 3 to 5 ps,
fall on the controller's input gates (buffers whose only load is the bridge), the DOUT and SEL
buffers behind the 200 ps bridge ramps and the phase drivers' outputs. The analog nodes own
almost no step: the integrators settle inside steps that the logic has already made short.

Because the number of points an edge costs depends on its shape more than on its speed, slower
edges do not help: 1 ns bridge ramps in place of 200 ps gave 30,028 time points against 29,983
in a 6-cycle run at tt.

## Levers, judged in pairs

A lever is kept only where 24-cycle runs at every corner give the reference's codes and three
comparator clocks in every conversion, and 256-cycle runs at tt and ss_cold keep X1 and X2
within 0.5 mV of the reference up to the first different code, with agreement figures within 1.2
times the reference's. The 24-cycle runs below are ngspice on the modulator deck of a signoff sim
run with one setting changed (core extracted). CPU time per iteration on this machine moved by
up to 30 % with the load, so the ratios come from runs side by side, or from Newton iterations
where both runs evaluate the same devices at every iteration.

| lever (6-cycle screen at tt, then 24 cycles) | time points | Newton iterations | CPU | codes |
|---|---|---|---|---|
| reference: reltol 3e-4, chgtol 1e-15 | 72,586 / 75,955 / 70,110 | 251,756 / 266,207 / 238,431 | 1 | |
| chgtol 1e-14 (ngspice's default) | 40,832 / 42,092 / 39,273 | 177,436 / 181,337 / 165,695 | 0.70 at ff_hot side by side (425.1 s against 605.4 s); iterations 0.70 / 0.68 / 0.69 | same at tt and ss_cold; at ff_hot the first two differ (see below) |
| chgtol 1e-13, with the pin loads below | 22,405 at tt | 116,869 at tt | iterations 0.46 | differ from the start; X1 reached 795 mV at tt |
| device bypass, with chgtol 1e-14 and the pin loads | 40,194 at ff_hot | 161,209 at ff_hot | 0.70 at ff_hot side by side (269.8 s against 384.0 s without bypass) | same codes at ff_hot, but X2 drifted 3.34 mV and X1 0.42 mV from the run without bypass in 24 cycles |
| bridge ramps of 1 ns | 30,028 (6 cycles) | 102,943 | 0.99 | same |
| 10 ns step limit (with bypass) | 39,931 at tt | 169,971 at tt | 1.03 against bypass alone | differ from conversion 18 |
| trtol 10 (with bypass) | 37,521 at tt | 161,906 at tt | 0.98 against bypass alone | differ from the start |
| the logic's pin loads on the controller's input gates (20, 7, 30 and 25 fF), with chgtol 1e-14 | 42,122 at tt | 174,625 at tt | iterations 0.98 of chgtol 1e-14 alone | same at ss_cold; X2 moved 0.96 mV there |
| Gear of order up to 3 and 4 (`maxord`; 6 cycles at tt, ngspice on copies of one signoff sim run's deck, one core each, side by side with the reference) | 21,630 and 21,635 against 21,641 | 102,854 and 103,116 against 102,449 | 1.08 and 0.98 (316.5 s and 285.8 s against 292.1 s) | same; X1 within 0.27 mV and X2 within 0.20 mV of the reference at every point after 2 us |
| abstol 1e-9 in place of 1e-10 (6 cycles at tt, beside its own reference run on copies of the same deck) | 20,516 against 21,641 | 96,854 against 102,449 | 0.94 (234.1 s against 249.0 s) | the first four after release 0 7 7 0 against 4 3 3 4, then the same; X2 3.07 mV apart at the end |

Three figures are given as tt / ss_cold / ff_hot. The 6-cycle screens of bypass and chgtol
ran side by side at tt: 225.3 s for the reference, 172.9 s with bypass and 176.7 s with chgtol
1e-14. A higher Gear order left the number of time points within 11 of the reference's in 6
cycles; ngspice's order at each step was not read.

chgtol sets the floor of the truncation check on a capacitor's charge. A floor of 1e-15 C only
shortens the steps on nodes that hold less than a few femtocoulombs, the logic's own nodes and
the comparator's inside. It is still not kept for the long runs. At ss_cold, 24-cycle runs at
chgtol 1e-16 and at reltol 1e-4 put X1 and X2 within 0.012 and 0.072 mV of the reference, and
the run at 1e-14 within 0.062 and 0.084 mV of both, but at tt the run at 1e-14 moved X2 by
0.93 mV from the run at 1e-16, which stayed within 0.07 mV of the reference. X1's differences
stayed under 0.09 mV but mostly had one sign from cycle 11 on, and X2, which integrates X1,
moved steadily with them. At 1e-13 Gear's longer
steps held the StrongARM at its balance point: in a 1-cycle run at tt (with bypass and the pin
loads), in the conversion that the controller makes as it leaves reset, the top plates differed
by 0.48 mV, the comparator clocked once and never gave READY, so no bit was taken.

Bypass skips a device's model while its terminal voltages stay within the tolerances. The
integrators' samples drift under it while the codes stay the same, so it stays off in the
long runs. The input branch's run has no integrator state and uses it (see the note on that run).

The conversion that the controller makes as it leaves reset sees U, X1 and X2 all at VCM, so its
first decision is on a top-plate difference of about 0.5 mV, near the comparator's own offset.
Runs that differ by tenths of a millivolt there take either branch: the reference at tt and
ff_hot starts with codes 3 3 4, at ss_cold with 5 2 4, and the chgtol 1e-14 runs start 3 3 4 at
tt and 5 2 4 at ss_cold and ff_hot. From the third code on the codes were the same at every
corner, with X1 within 0.45 mV after the first cycle at ff_hot and X2 within 0.74 mV.

## The other long benches

| bench | change | figure before and after | CPU before and after |
|---|---|---|---|
| comparator offset, 50 samples at ss_cold in two configurations | a 13-clock successive-approximation search in place of a 300-clock ramp (note on the offset search) | sigma 3.377 and 3.381 mV on the same seeds | 29.1 and 1.67 s a sample |
| power at tt | mean over cycles 9 to 16 in place of 9 to 24, so 26.5 simulated periods in place of 34.5 | 164.692 and 164.729 uW, both from the run at chgtol 1e-15 | 2447.1 s for the old bench beside the others; in CI 2745.2 s (commit af93696) and 1622.2 s (commit 0e2c927) |
| overload recovery at ss_cold | chgtol 1e-14 | 14 and 14 cycles | 850.4 and 517.4 s, side by side |
| input-branch run of the model bench | KLU and device bypass (note on the input-branch run) | HD3 at ss_cold -86.4 and -85.2 dBc, -85.4 dBc at reltol 1e-6 | 331.3 and 238.1 s side by side at tt |
| narrow-pair fault | aimed at `ota1_inband_noise_ss_cold`, one ota1_noise run, in place of `sndr_worst_corner`, the model bench at every corner | fails by 7.5 uV | about 1,700 s and 1.2 s |

The power bench stays at chgtol 1e-15. A run at 1e-14 (beside the one above) gave 161.191 uW,
with the digital supply at 23.544 uW in place of 26.753 uW, and the digital supply moved by
1.1 uW between windows of the same run where it moved by 0.15 uW at 1e-15. The logic's supply
charge sits on femtofarad nodes, which is where chgtol acts. The model bench's own comparator
run is still the 300-clock ramp, because it also takes the supply charge of late ramp cycles.

## The CI's schedule

signoff starts a configuration's benches in the order of the rows that first use them, and the
locked rows come first, so the order of the `[[bench]]` entries does not change it. In the CI
run of commit 0e2c927 on six cores, the model bench started first, then the comparator's
samples, the adder weights, the conversion and settling benches, and the three 256-cycle runs
3, 4 and 7 minutes after `.ci/run` started. On two cores the first two 256-cycle runs started
23 and 24 minutes in, and the third only when one of them ended. The project can't reorder
the locked rows, so that stays on the pending list. `make signoff` ends with the time of every
bench at every corner, longest first (`scripts/bench_cpu.py`). Command benches report their
simulators' CPU (`cpu_s`). Plain decks report ngspice's elapsed time, and decks with a control
block, which print no time, are timed from the deck file to the log. The controller's bench and
flow print no CPU time, and the folders of the faults' own sign-off runs hold signoff's log,
not a bench's, so the list shows them as n/a.

## The CI run of commit 0e2c927

`.ci/run` in a clean clone under `taskset -c 2-7` (six cores), with an empty HOME, while a
second clean clone ran the same CI under `taskset -c 0,1`. Every configuration ended with
SIGNOFF PASS. CPU of each bench, against the CI run of commit af93696 (also six cores, beside
other work on the remaining two):

| bench | af93696 | 0e2c927 | what changed |
|---|---|---|---|
| modulator, 256 cycles, tt / ss_cold / ff_hot | 5943.4 / 6192.6 / 5792.0 s | 5251.7 / 5395.3 / 4802.7 s | nothing in the bench; the same figures, so the load |
| power, tt | 2745.2 s | 1622.2 s | cycles 9 to 16 in place of 9 to 24 |
| overload, ss_cold | 969.7 s | 490.5 s | chgtol 1e-14 |
| model, each corner | about 570 s | 445.7 to 451.0 s | KLU and bypass in the input-branch run |
| conversion, each corner | 347.3 to 421.0 s | 317.0 to 378.7 s | nothing in the bench |
| comparator offset, 50 samples, whole-modulator and comparator configurations | about 1,600 s each | 180.6 and 168.5 s | the 13-clock search |
| narrow-pair fault | about 1,700 s (model bench at every corner) | 0.4 s (ota1_noise at ss_cold) | aimed at the OTA1 noise row |
| adder weights, 21 samples at tt, passive-adder configuration | not listed | 741.8 s | nothing |
| whole `.ci/run`, user and system | 32,041 s | 22,630 s | |
| whole `.ci/run`, wall | 8130 s | 6055 s | |

The whole-modulator configuration's spec check took 5850 s of wall time, bound by the
256-cycle run at ss_cold. The 256-cycle runs are 15,450 s of the 22,630 s, so the CPU target of
10,000 s needs them under about 940 s each while the rest stays as it is.

The clone under `taskset -c 0,1` ended with SIGNOFF PASS in every configuration and the same
values, after 11,857 s of wall time and 23,011 s of CPU (user 22,894.2 s, system 117.1 s). For
its first 101 minutes the other six cores ran the six-core clone, then the model runs and the
6-cycle screens above. Its 256-cycle runs at tt and ss_cold started 23 and 24 minutes in and
took 5109.5 and 5587.6 s of CPU; the one at ff_hot started 111 minutes in, when the first of
them ended, and took 4919.4 s. With two cores the wall time is about half of the whole CPU, so
6,000 s on two cores needs the whole CI under about 12,000 s of CPU.

## The CI runs of commits 753d59b and b01908d, with OTA1 extracted

Each is `.ci/run` in a clean clone on all eight cores, not pinned, with an empty HOME and
nothing else running. Every configuration, OTA1's new one too, ended with SIGNOFF PASS in both.
Between the two commits only the layout script's code changed, and every cell's GDS stayed the
same (an XOR of the shapes is empty). Both runs gave the same values in every configuration,
and each 256-cycle run had the same number of time points in both (439,321 at tt, 455,670 at
ss_cold and 427,572 at ff_hot). CPU of each bench, against the CI run of commit 0e2c927 (OTA1
its schematic, six cores):

| bench | 0e2c927 | 753d59b | b01908d | simulates OTA1 |
|---|---|---|---|---|
| modulator, 256 cycles, tt / ss_cold / ff_hot | 5251.7 / 5395.3 / 4802.7 s | 6063.1 / 6286.7 / 5798.6 s | 4768.0 / 4649.8 / 4347.7 s | yes, extracted |
| power, tt | 1622.2 s | 2040.5 s | 1531.2 s | yes, extracted |
| overload, ss_cold | 490.5 s | 827.7 s | 520.7 s | yes, extracted |
| model, each corner | 445.7 to 451.0 s | 435.5 to 457.7 s | 387.7 to 403.0 s | only its small-signal benches |
| conversion, each corner | 317.0 to 378.7 s | 303.8 to 397.8 s | 266.7 to 281.7 s | no |
| comparator offset, 50 samples, whole-modulator and comparator configurations | 180.6 and 168.5 s | 115.9 and 116.1 s | 101.5 and 117.8 s | no |
| adder weights, 21 samples at tt, passive-adder configuration | 741.8 s | 672.6 s | 570.1 s | no |
| OTA1 stability, OTA1's configuration, tt / ss_cold / ff_hot | not run | 28.9 / 19.9 / 12.6 s | 22.6 / 12.5 / 25.3 s | yes, extracted |
| whole `.ci/run`, user and system | 22,630 s | 26,427 s | 20,408 s | |
| whole `.ci/run`, wall | 6055 s | 6851 s | 5171 s | |

The 256-cycle runs, step for step the same simulations, took 21 to 26 % less CPU in the second
run than in the first, and the whole CI 23 % less. The power, overload, model, conversion and
adder-weight benches took 11 to 37 % less; only the short ones (the comparator's offset samples
and OTA1's stability runs, under 120 s each) moved either way. The machine's speed thus varies
by about a quarter from one CI run to the next. The first run alone seemed to show the
extracted OTA1 slowing the long runs by 15 to 69 % against commit 0e2c927; the second shows
that this was the machine. In the second run the 256-cycle runs took 9 to 14 % less than for
commit 0e2c927, and the conversion bench, which does not simulate OTA1, 11 to 30 % less, so no
run so far shows the extracted OTA1 changing the CPU either way. The whole CI is 10,408 s over
the 10,000 s target in the faster run. The two-core clone was not repeated.

## One device a finger

Seen: Magic's extraction, as signoff writes it, has one transistor a finger. OTA1's 37
schematic devices come out as 152 and the passive adder's 44 as 120, and the comparator has 57,
as its schematic does, of which 33 remain once parallel fingers are merged. 18 of OTA1's and 4
of the comparator's are dummies whose four terminals are on one net.
The modulator deck of the CI run of commit b01908d holds 737 kit transistors in its own cells,
and device evaluation takes 71 % of its CPU (`rusage all` of a 14-period run at tt: 126.8 s of
load time in 178.4 s of analysis).

Fix: `layout/reduce_netlist.py` merges the fingers that share all four nets, width and length
into one instance with `m=N` and `mult=N` (the kit's mismatch term scales with `mult`), at the
fingers' mean drain and source areas and perimeters, and drops the shorted dummies. The
junction charge and leakage are linear in area and perimeter, so the merged device carries the
fingers' own. The kit's transistors are subcircuits, and ngspice must pass `m` down to the
device inside: three nfet_01v8 fingers of 4 by 1 um at 0.9 V on the gate and 1.8 V on the
drain, against one instance with `m=3` at their mean geometry, gave the same DC drain current
to the ten printed digits and the same 100 MHz drain admittance within 1e-6 of its value.

`make pex` writes the reduced netlists to build/pex from `signoff extract` of
each cell, and every configuration names them as the cells' extracted netlists, so signoff
still checks each one against the schematic and against Magic's wiring capacitance. The deck
then holds 522 kit transistors in its own cells and 3,558 circuit equations in place of 4,633.

The modulator deck at tt, ngspice on copies of the run's deck side by side, one core each,
over 14 periods (8 of reset) and over 24:

| netlist | periods | accepted / rejected points | Newton iterations | load time | analysis time |
|---|---|---|---|---|---|
| one device a finger | 14 | 14,939 / 5,550 | 69,337 | 126.8 s | 178.4 s |
| parallel fingers merged | 14 | 14,916 / 5,505 | 69,049 | 76.8 s | 110.9 s |
| one device a finger | 24 | 31,664 / 12,479 | 152,360 | 356.0 s | 488.3 s |
| parallel fingers merged | 24 | 31,556 / 12,327 | 151,551 | 233.8 s | 328.8 s |

The merged netlist takes 0.62 of the CPU over 14 periods and 0.67 over 24, where the loop
converts in 16 of them. The 14-period pair gave the codes 4 3 3 after release in both, and X1
and X2 at the three sampling edges agree within 0.7 uV. The power bench, whose gate-level
controller holds most of its devices, took 0.85 of the CPU over 10 periods side by side
(342.5 s against 401.7 s). OTA1's stability rows in its own configuration came out the same to the last printed
digit (72.197, 72.79 and 69.666 degrees). Runs with mismatch draw their samples per merged
device in place of per finger, so their figures move within the sampling spread: the
comparator's offset sigma over its 50 samples at ss_cold went from 3.381 mV to 3.564 mV in the
comparator's configuration.

## The CI run of commit ec1b241, with the fingers merged

`.ci/run` in a clean clone on all eight cores, not pinned, with an empty HOME. Every
configuration ended with SIGNOFF PASS, after 5817 s of wall time and 22,723 s of CPU (user
22,588.8 s, system 134.7 s). The whole-modulator configuration's spec check took 5547 s, bound
by the 256-cycle run at ss_cold, and its faults 220 s after it. CPU of each bench, against the
CI run of commit b01908d:

| bench | b01908d | ec1b241 |
|---|---|---|
| modulator, 256 cycles, tt / ss_cold / ff_hot | 4768.0 / 4649.8 / 4347.7 s | 4934.8 / 5345.8 / 4834.1 s |
| power, tt | 1531.2 s | 1973.6 s |
| overload, ss_cold | 520.7 s | 610.6 s |
| model, each corner | 387.7 to 403.0 s | 436.4 to 449.9 s |
| conversion, each corner | 266.7 to 281.7 s | 307.9 to 332.6 s |
| whole `.ci/run`, user and system | 20,408 s | 22,723 s |
| whole `.ci/run`, wall | 5171 s | 5817 s |

Every bench took more CPU than in the run of commit b01908d, although the side-by-side pairs
above give the merged netlist 0.62 to 0.85 of the CPU. The machine was slower in this run: the
power bench, 0.85 in its pair, took 1.29 times its earlier CPU, and the 256-cycle runs, 0.67 in
their pair, 1.03 to 1.15 times. With the fingers one device each, the run at ss_cold would have
taken about 8,000 s on this machine (5345.8 s over the pair's 0.67), past CI's 7,200 s. The CI
run of commit a5d24f5, which had those netlists, did not finish within 7,200 s.

The 256-cycle runs kept three comparator clocks in every conversion and X1's swing (23.397,
24.212 and 24.370 % FS, the same as before to the printed digit). At ss_cold and ff_hot all 256
codes were those of the run of commit b01908d, with X1 within 3.0 and 6.9 uV of it at every
sample. At tt 3 codes differed (conversions 175 to 177), with X1 within 6.5 uV before them, and
the SINAD went from 52.604 to 53.239 dB.

## The CI run of commit 908cb34

The next commit changed only documents. Its CI run, the same way on all eight cores, ended with
SIGNOFF PASS in every configuration and the same values as the run of commit ec1b241, after
4505 s of wall time and 17,444 s of CPU (user 17,333.2 s, system 110.5 s). The 256-cycle runs
took 3714.1 s at tt, 4124.3 s at ss_cold and 3831.1 s at ff_hot, the power bench 1473.6 s, the
overload run 388.8 s, the model bench 352.6 to 357.8 s and the conversion bench 221.7 to 236.7
s. The whole-modulator spec check took 4289 s and its faults 167 s. The same netlists thus took
about a quarter less CPU than two hours before, which is the machine's own spread.
