# The solver set the SAR clock's hold latch with READY low

## Seen

With the completion-timed SAR clock in place, the three 256-cycle runs gave SINAD of 52.4,
52.1 and 42.5 dB and swings of 82 to 88 % FS for both integrators at tt, ss_cold and ff_hot
(CI run of commit 34f69cc, 80 to 92 minutes of CPU each). A 64-cycle run at tt
(`make modulator-debug CORNER=tt CYCLES=64`) showed the same swings, with the model's replay
following the transistors within 0.1 % and 0.7 %, so the integrators were doing what the codes
asked. Its codes matched the ideal quantization of the sampled Y except in a few cycles, where
the first decision disagreed with Y by 17 to 90 mV at the comparator.

## Cause

A 12-cycle run at tt that saved the quantizer's nodes showed conversions with up to 33
comparator clocks. In those, the comparator clock rose, the StrongARM regenerated slowly
(about 12 ns for 10 to 20 mV with its weak tail), and the clock then fell with READY still
low, so the controller took no bit, the DAC never moved, and the comparator fired again. The
hold latch in `clock_phases` went from reset to set within one 0.42 ns time step, right after
a 1.23 ns step, while READY, the only signal that can set it, stayed at 0 V at every time
point. That is the solver landing the latch in its other state, not the circuit. The
conversion bench, at reltol 1e-4 and trapezoidal integration, never showed it.

## Fix

The long runs now use reltol 3e-4. The same 7-cycle run at tt gave three comparator clocks
and three READY pulses in every conversion at reltol 3e-4 (192 s of CPU) and at trtol 1 (224
s), where reltol 1e-3 gave 4, 5, 6 and 33 clocks in four of its seven conversions. The
spurious clocks also cost time: the 7-cycle run at reltol 3e-4 took 11 s of CPU a simulated
clock period (reset cycles included), against about 19 s for the 64-cycle run at reltol 1e-3.

## Result

The CI run of commit b347b1d, at reltol 3e-4 with the quantizer core extracted, gave SINAD of
53.17, 51.54 and 50.08 dB and swings of 24.90, 23.69 and 23.65 % FS for X1 and 13.30, 12.91
and 13.45 % FS for X2 at tt, ss_cold and ff_hot, each 256-cycle run taking 3963.4 to 4855.8 s
of CPU.
