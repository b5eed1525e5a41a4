# A fourth comparator clock at every CLK rise

## What failed

The conversion bench's saved comparator clock showed, after the three decisions of each
conversion, a fourth pulse at the CLK rise, sometimes two. The comparator decided and
READY pulsed while the adder's top plates were being released for tracking.

## Cause

The comparator clock was PH2 and the start delay and "idle" (neither READY, its held copy,
nor DONE). At the CLK rise the controller clears its SAR step at once, so DONE falls a
little before PH2 does; for that moment all three inputs of the gate were high. The
controller ignored the decision (its SAR register is held clear while CLK is high), but the
comparator's kickback reached the top plates at the start of tracking, and each pulse cost
power.

## Fix

The gate is now a four-input AND with the inverted CLK, which falls one inverter after CLK
rises and so closes the conversion window before DONE can fall. A development copy of the conversion
bench after the fix (signoff sim, tt) shows three comparator clocks a conversion: 49 clocks
in 16 conversions and the start-up, against 69 before.
