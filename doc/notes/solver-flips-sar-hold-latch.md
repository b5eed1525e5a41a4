# The solver set the SAR clock's hold latch with READY low

## Seen

With the completion-timed SAR clock in place, the three 256-cycle runs gave SINAD of 52.4,
52.1 and 42.5 dB and swings of 82 to 88 % FS for both integrators at tt, ss_cold and ff_hot
(CI run of commit 34f69cc, 80 to 92 minutes of CPU each). A 64-cycle run at tt
(`make modulator-debug CORNER=tt CYCLES=64`) showed the same swings, with the model's replay
following the transistors within 0.1 % and 0.7 %, so the integrators were doing what the codes
asked. Its codes matched the ideal quantization of the sampled Y except in a few cycles, where
the first decision disagreed with Y by 17 to 90 mV at the comparator.

A 12-cycle run at tt that saved the quantizer's nodes showed conversions with up to 33
comparator clocks. In those, the comparator clock rose, the StrongARM regenerated slowly
(about 12 ns for 10 to 20 mV with its weak tail), and the clock then fell with READY still
low, so the controller took no bit, the DAC never moved, and the comparator fired again.

We first moved the long runs to reltol 3e-4, where a 7-cycle run at tt gave three clocks in
every conversion. That only made the fault rarer: a 24-cycle run at tt at reltol 3e-4, with
the quantizer core extracted, later gave four clocks in conversions 8 and 16, and codes that
parted from the other corners' from conversion 18 on.

## Cause

The hold was a cross-coupled NOR latch of kit cells (`hold_n = NOR(READY, hold)`,
`hold = NOR(hold_n, hold_clear)`), set by READY and cleared through a MIM-loaded AND gate one
ramp after READY fell. With READY low it has two stable states.

A 12-cycle run at tt at reltol 1e-3 on that circuit, saving READY, the latch's four nodes and
DONE and SETTLED (`MODULATOR_CYCLES=12 MODULATOR_RELTOL=1e-3 MODULATOR_SAVE=...`, schematic
gates, core extracted), gave 4, 5, 6, 3, 3, 3, 33, 3, 11, 5, 33 and 5 clocks in its 12
conversions. In conversion 6 the comparator clock was high from 10.9 ns after the sampling
edge. At 20.21 ns the latch was reset (hold 0 V, hold_n 1.80 V); the next accepted point,
0.42 ns later after a 1.23 ns step, had hold at 1.47 V and hold_n at 0.03 V, and the
comparator clock falling. READY, DONE, ready_n and hold_clear did not move at either point or
after. Nothing drove the latch, so the solver's step landed it in its other stable state,
and this is not a race that the silicon shares. It then repeated every 11.5 ns for the rest of
the conversion. Why the step was accepted was not traced; we expect the latch's few fC of
swing to lie below the truncation check at trtol 7 and chgtol 1 fC, but no run has shown it.

## Fix

The hold is now a stage with one stable state for each level of READY: READY empties hold_n
through a wide nfet, a narrow pfet refills it into a 10 x 10 um MIM load after READY falls,
and `hold = INV(hold_n)`. With READY low the equations have only the reset solution, so no
time step can leave the hold set. It holds the comparator in reset for the same kind of ramp
after any READY pulse, and SETTLED takes over once the controller's request reaches the DAC.

On the rewritten gates, 24-cycle runs (`MODULATOR_CYCLES=24`, core extracted) gave three
comparator clocks in every conversion at every corner, at reltol 3e-4 and at 1e-3, with the
same codes at both tolerances. At ss_cold and ff_hot the codes were also those of the old
circuit at 3e-4; at tt they part from conversion 18, after the old circuit's extra clocks.
The numbers are in the runtime note. The modulator and conversion benches print the fewest
and the most comparator clocks in a conversion, and project rows require exactly three at
every corner.
