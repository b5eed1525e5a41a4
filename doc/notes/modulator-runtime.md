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
