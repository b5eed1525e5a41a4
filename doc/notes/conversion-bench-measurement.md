# The conversion bench's own measurement was wrong

## What failed

Once the conversion bench ran to its end (from zero node voltages, see the note on the
modulator's run time), its figures were wrong: 19 wrong codes at ss_cold, inputs of -1.6 V in
its listing, and ngspice errors "ambiguous output redirect" on every conversion.

## Cause

Three slips in the control script. `compose ys values -0.7 -0.5 ...` reads neighbouring
negative numbers as one difference, so the list of inputs was short and wrong, and with it
the measured top-plate gain. A `>` in a `let` is taken as an output redirect, so the code of
each conversion was never computed. And the clock buffer, starting from zero node voltages,
makes an extra falling edge at the start, so every sampling edge was counted one cycle early.

## Fix

Each input is set by its own `let`, comparisons use `gt`, `lt` and `ne`, and the clock edges
are counted from 50 ns on. The listing now gives each conversion's input, sampled top-plate
voltage, code and ideal code.
